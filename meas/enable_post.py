"""Post script of the enable bench: settling of the unit conductance after a normal enable, and its final state."""
import sys

from meas.logic_trace import logic_high, rises
from meas.settling import settle_time
from meas.spicedata import DataError, read_table, run_post
from meas.startup_post import BAND, range_at_end, reference_product

HOLD_S = 10e-6  # in the band this long before the end, so that the last value is final


def enable_time(table):
    edges = rises(table["time"], logic_high(table, "en"))
    if edges.size == 0 or not logic_high(table, "en")[-1]:
        raise DataError("en does not rise and stay high")
    return edges[-1]


def measure(folder):
    table = read_table(folder / "enable.txt")
    time, conductance = table["time"], table["g_unit"]
    start = enable_time(table)

    # final state
    low = [flag for flag in ("bias_good", "settled") if not logic_high(table, flag)[-1]]
    if low:
        falls = rises(time, ~logic_high(table, "settled"))
        falls = falls[falls > start]
        last = f", settled last fell {(falls[-1] - start) * 1e6:.2f} us after en" if falls.size else ""
        raise DataError(f"{' and '.join(low)} low at the end of the run{last}")
    if conductance[-1] <= 0:
        raise DataError("the unit does not conduct at the end of the run")
    product = reference_product(table, "k2")

    settled = settle_time(time, conductance, start, conductance[-1], BAND * conductance[-1])
    if settled is None or start + settled > time[-1] - HOLD_S:
        raise DataError(f"the unit conductance is not inside 1% of its last value for the last "
                        f"{HOLD_S * 1e6:g} us of the run, so the run is too short to show a final value")

    ready = rises(time, logic_high(table, "ready"))
    if ready.size == 0 or not logic_high(table, "ready")[-1]:
        raise DataError("ready is low at the end of the run")

    yield f"settle_us = {settled * 1e6:.2f}"
    yield f"conductance_rref = {product:.4f}"
    yield f"range = {range_at_end(table)}"
    yield f"ready_us = {(ready[-1] - start) * 1e6:.2f}"


def main():
    return run_post("enable", measure)


if __name__ == "__main__":
    sys.exit(main())
