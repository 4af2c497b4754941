"""Post script of the startup bench: settling of the unit conductance, vcm excursion and supply current."""
import sys

import numpy as np

from meas.settling import settle_time
from meas.spicedata import DataError, need, read_figures, read_table, run_post

CASES = ("k1_low", "k1_high", "k4_low", "k4_high")
ENABLE_S = 1e-6
BAND = 0.01
HOLD_S = 5e-6  # the gate must stay in the band this long before the end, so that its last value is final


def measure(folder):
    figures = read_figures(folder / "run.log")
    for case in CASES:
        (overdrive,) = need(figures, f"overdrive_{case}")
        if overdrive <= 0:
            raise DataError(f"{case}: the unit has no overdrive at the end of the run ({overdrive:g} V)")
        table = read_table(folder / f"startup_{case}.txt")
        time, gate = table["time"], table["gate"]
        settled = settle_time(time, gate, ENABLE_S, gate[-1], BAND * overdrive)
        if settled is None or ENABLE_S + settled > time[-1] - HOLD_S:
            raise DataError(f"{case}: not inside 1% of its last value for the last {HOLD_S * 1e6:g} us of the run, "
                            "so the run is too short to show a final value")
        after = time >= ENABLE_S
        yield f"settle_us = {settled * 1e6:.2f}"
        yield f"settle_us_{case} = {settled * 1e6:.2f}"
        yield f"vcm_min_v_{case} = {table['v(vcm)'][after].min():.4f}"
        yield f"vcm_max_v_{case} = {table['v(vcm)'][after].max():.4f}"
        if case.startswith("k4"):
            last = time >= time[-1] - 5e-6
            current = np.trapezoid(table["idd"][last], time[last]) / (time[last][-1] - time[last][0])
            yield f"idd_ma = {current * 1e3:.4f}"


def main():
    return run_post("startup", measure)


if __name__ == "__main__":
    sys.exit(main())
