"""Post script of the function bench: gain of each tone against the ideal Butterworth at the on-chip target."""
import math
import sys

import numpy as np

from meas.cutoff import target_hz
from meas.spicedata import DataError, need, read_figures, read_table, run_post
from meas.tones import butterworth_gain, tone_amplitudes

TONES_HZ = (20e3, 100e3, 200e3)
WINDOWS = (
    # setting, start, stop, tones judged
    (2, 100e-6, 150e-6, (20e3, 100e3)),
    (4, 180e-6, 230e-6, (20e3, 200e3)),
)


def ready_high(table):
    """ready above half the logic supply, sample by sample."""
    return table["v(ready)"] > 0.5 * table["v(vdd_dig)"]


def gain_errors_db(table, c_farad):
    time = table["time"]
    for k, start, stop, judged in WINDOWS:
        inside = (time >= start) & (time <= stop)
        if not inside.any() or time[-1] < stop:
            raise DataError(f"the run ends before the k = {k} window")
        if not ready_high(table)[inside].all():
            raise DataError(f"ready is low inside the k = {k} window")
        rref = float(np.mean(table["rref"][inside]))
        cutoff = target_hz(k, rref, c_farad)
        outputs = tone_amplitudes(time, table["vout"], list(TONES_HZ), start, stop)
        inputs = tone_amplitudes(time, table["vin"], list(TONES_HZ), start, stop)
        for frequency, out, inp in zip(TONES_HZ, outputs, inputs):
            if frequency in judged:
                error = 20 * math.log10(out / inp / butterworth_gain(frequency, cutoff))
                yield k, frequency, cutoff, error


def measure(folder):
    (c_pf,) = need(read_figures(folder / "run.log"), "c_pf")
    table = read_table(folder / "function.txt")
    ready = ready_high(table)
    if ready.any():
        yield f"ready_rise_us = {table['time'][np.argmax(ready)] * 1e6:.2f}"
    for k, frequency, cutoff, error in gain_errors_db(table, c_pf * 1e-12):
        yield f"target_khz_k{k} = {cutoff / 1e3:.3f}"
        yield f"gain_error_db_k{k}_{frequency / 1e3:.0f}k = {error:.4f}"
        yield f"gain_error_db = {error:.4f}"


def main():
    return run_post("function", measure)


if __name__ == "__main__":
    sys.exit(main())
