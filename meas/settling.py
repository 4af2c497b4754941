"""Settling time of a waveform into a band about its final value."""
import numpy as np

from meas.spicedata import DataError


def settle_time(time, value, start, final, band):
    """Time from start to the last exit from final +- band, interpolated; None if it ends outside the band."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise DataError("time and value must match and hold two or more points")
    if band <= 0:
        raise DataError("the band must be positive")
    if start < time[0] or start > time[-1]:
        raise DataError(f"start {start:g} s lies outside the run")
    after = time >= start
    time, value = time[after], value[after]
    outside = np.abs(value - final) > band
    if outside[-1]:
        return None
    exits = np.nonzero(outside)[0]
    if exits.size == 0:
        return 0.0
    last = exits[-1]
    error_out = abs(value[last] - final) - band
    error_in = abs(value[last + 1] - final) - band
    share = error_out / (error_out - error_in)
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
