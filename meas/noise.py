"""Integrated noise from a noise density."""
import math

import numpy as np

from meas.spicedata import DataError


def integrate_rms(freq, density, low, high):
    """RMS over low to high of a density in units per root hertz, trapezoidal in log frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise DataError("frequency and density must match and hold two or more points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise DataError("frequency must be positive and rising")
    if np.any(density < 0):
        raise DataError("a noise density can't be negative")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise DataError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    total = 0.0
    for index in range(freq.size - 1):
        f1, f2 = max(freq[index], low), min(freq[index + 1], high)
        if f2 <= f1:
            continue
        total += segment_power(freq[index], freq[index + 1], density[index] ** 2, density[index + 1] ** 2, f1, f2)
    return math.sqrt(total)


def segment_power(fa, fb, pa, pb, f1, f2):
    """Integral over f1 to f2 of a power density that follows a power law from (fa, pa) to (fb, pb)."""
    if pa == 0 or pb == 0:
        slope = (pb - pa) / (fb - fa)
        return (pa + slope * ((f1 + f2) / 2 - fa)) * (f2 - f1)
    exponent = math.log(pb / pa) / math.log(fb / fa)
    if abs(exponent + 1) < 1e-9:
        return pa * fa * math.log(f2 / f1)
    return pa * fa / (exponent + 1) * ((f2 / fa) ** (exponent + 1) - (f1 / fa) ** (exponent + 1))


def thermal_ratio(kit_power, expected_power):
    """A device's channel noise in the kit against 4kT g_ds, both as output powers."""
    if expected_power <= 0:
        raise DataError("expected noise power must be positive")
    return kit_power / expected_power
