"""Cutoff and passband gain of a low-pass response, and tracking against k/(2 pi R_ref C)."""
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from meas.spicedata import DataError, need, operating_point_solved, read_figures, read_table, run_post

CUTOFF_DROP_DB = 20 * math.log10(math.sqrt(2))
# a replica more than this far from a unit's conductance means an operating point other than the
# settled loop, such as the state with the replica off and vcn at vss
REPLICA_UNIT_LIMIT_PCT = 100


def passband_gain_db(freq, gain_db, passband_hz):
    """Gain at the lowest frequency point, which must lie a decade or more below the cutoff."""
    if freq[0] > passband_hz:
        raise DataError(f"sweep starts at {freq[0]:g} Hz, above the passband point {passband_hz:g} Hz")
    return float(np.interp(math.log10(passband_hz), np.log10(freq), gain_db))


def cutoff(freq, magnitude, passband_hz=None):
    """Frequency where the gain first falls 3.01 dB below its passband value, log-interpolated."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size < 3 or freq.shape != magnitude.shape:
        raise DataError("cutoff needs matching frequency and magnitude vectors of three or more points")
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise DataError("frequency must be positive and rising")
    if np.any(magnitude <= 0):
        raise DataError("magnitude must be positive")
    gain_db = 20 * np.log10(magnitude)
    passband = passband_gain_db(freq, gain_db, passband_hz or freq[0])
    level = passband - CUTOFF_DROP_DB
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0 or below[0] == 0:
        raise DataError("the response never crosses 3.01 dB below its passband within the sweep")
    high = below[0]
    low = high - 1
    log_freq = np.log10(freq)
    curve = CubicSpline(log_freq, gain_db - level)
    log_fc = brentq(curve, log_freq[low], log_freq[high])
    return 10**log_fc, passband


def target_hz(k, rref_ohm, c_farad):
    return k / (2 * math.pi * rref_ohm * c_farad)


def tracking_error_pct(measured_hz, target):
    return 100 * (measured_hz / target - 1)


def measure(folder):
    """Post script of the ac bench: reads ac_k1.txt to ac_k4.txt and the R_ref and C figures of run.log."""
    operating_point_solved(folder / "run.log")
    figures = read_figures(folder / "run.log")
    for k in range(1, 5):
        rref_kohm, c_pf, replica_unit = need(figures, f"rref_kohm_k{k}", f"c_pf_k{k}", f"rep_unit_pct_k{k}")
        if abs(replica_unit) > REPLICA_UNIT_LIMIT_PCT:
            raise DataError(f"k = {k}: replica and unit differ by {replica_unit:.3g}%, "
                            "so the operating point is not the settled loop")
        table = read_table(folder / f"ac_k{k}.txt")
        fc, gain = cutoff(table["frequency"], table["mag(h)"], passband_hz=1e3)
        target = target_hz(k, rref_kohm * 1e3, c_pf * 1e-12)
        yield f"cutoff_khz_k{k} = {fc / 1e3:.4f}"
        yield f"target_khz_k{k} = {target / 1e3:.4f}"
        yield f"gain_db_k{k} = {gain:.4f}"
        yield f"track_err_pct = {tracking_error_pct(fc, target):.4f}"


def main():
    return run_post("cutoff", measure)


if __name__ == "__main__":
    sys.exit(main())
