"""Post script of the function bench: gain of each tone against the ideal Butterworth at the on-chip target."""
import math
import sys

import numpy as np

from meas.cutoff import target_hz
from meas.logic_trace import logic_high, range_index, rises
from meas.spicedata import DataError, need, read_figures, read_table, run_post
from meas.tones import butterworth_gain, tone_amplitudes

TONES_HZ = (20e3, 100e3, 200e3)
WINDOW_S = 50e-6
SETTINGS = (
    # setting, tones judged
    (2, (20e3, 100e3)),
    (4, (20e3, 200e3)),
)
SUPPLY_UP = 0.9  # of the final vdd, below which ready must stay low


def windows(table, change_s):
    """One window for each setting, starting where ready rises, the second after the setting change."""
    time = table["time"]
    high = logic_high(table, "ready")
    if "v(vdd)" in table:
        ramping = table["v(vdd)"] < SUPPLY_UP * table["v(vdd)"][-1]
        if (high & ramping).any():
            at = time[np.argmax(high & ramping)]
            raise DataError(f"ready is high at {at * 1e6:.1f} us while vdd is still ramping")
    edges = rises(time, high)
    before = edges[edges < change_s]
    after = edges[edges >= change_s]
    if before.size == 0:
        raise DataError("ready is low throughout the first setting")
    if after.size == 0:
        raise DataError("ready is low from the setting change to the end of the run")
    return [(before[0], before[0] + WINDOW_S), (after[0], after[0] + WINDOW_S)]


def steps_and_restarts(table):
    """Each range step and each restart of the analog by the logic, and the state at the end."""
    time = table["time"]
    enabled = logic_high(table, "analog_en")
    index = range_index(table)
    # the range reads narrowest while the analog is off, so only steps with the analog on count
    for edge in np.nonzero(index[1:] != index[:-1])[0] + 1:
        if enabled[edge] and enabled[edge - 1]:
            yield f"range_step_us = {time[edge] * 1e6:.2f}"
            yield f"range_after_step = {int(index[edge])}"
    on = logic_high(table, "en")
    for edge in np.nonzero(enabled[:-1] & ~enabled[1:] & on[1:])[0] + 1:
        yield f"restart_us = {time[edge] * 1e6:.2f}"
    yield f"range_end = {int(index[-1])}"
    yield f"fault_end = {int(logic_high(table, 'fault')[-1])}"


def gain_errors_db(table, c_farad, change_s):
    time = table["time"]
    for (k, judged), (start, stop) in zip(SETTINGS, windows(table, change_s)):
        inside = (time >= start) & (time <= stop)
        if time[-1] < stop:
            raise DataError(f"the run ends before the k = {k} window")
        if k == SETTINGS[0][0] and stop > change_s:
            raise DataError(f"ready rises at {start * 1e6:.1f} us, too late for a k = {k} window before the change")
        if not logic_high(table, "ready")[inside].all():
            raise DataError(f"ready is low inside the k = {k} window")
        rref = float(np.mean(table["rref"][inside]))
        cutoff = target_hz(k, rref, c_farad)
        outputs = tone_amplitudes(time, table["vout"], list(TONES_HZ), start, stop)
        inputs = tone_amplitudes(time, table["vin"], list(TONES_HZ), start, stop)
        for frequency, out, inp in zip(TONES_HZ, outputs, inputs):
            if frequency in judged:
                error = 20 * math.log10(out / inp / butterworth_gain(frequency, cutoff))
                yield k, frequency, cutoff, start, error


def measure(folder):
    c_pf, change_us = need(read_figures(folder / "run.log"), "c_pf", "change_us")
    table = read_table(folder / "function.txt")
    for edge in rises(table["time"], logic_high(table, "ready")):
        yield f"ready_rise_us = {edge * 1e6:.2f}"
    index = range_index(table)
    yield from steps_and_restarts(table)
    for k, frequency, cutoff, start, error in gain_errors_db(table, c_pf * 1e-12, change_us * 1e-6):
        position = np.searchsorted(table["time"], start)
        yield f"target_khz_k{k} = {cutoff / 1e3:.3f}"
        yield f"range_k{k} = {int(index[position])}"
        yield f"gain_error_db_k{k}_{frequency / 1e3:.0f}k = {error:.4f}"
        yield f"gain_error_db = {error:.4f}"


def main():
    return run_post("function", measure)


if __name__ == "__main__":
    sys.exit(main())
