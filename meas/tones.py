"""Amplitudes of known tones in a transient, by a least-squares fit of sines and cosines."""
import numpy as np

from meas.spicedata import DataError
from meas.thd import uniform


def tone_amplitudes(time, value, frequencies, start, stop, points=4096):
    """Amplitude of each frequency over start to stop, with an offset fitted alongside."""
    if not frequencies:
        raise DataError("no tone to fit")
    if any(frequency * (stop - start) < 1 - 1e-6 for frequency in frequencies):
        raise DataError("the window must hold a whole period of every tone")
    grid, samples = uniform(time, value, start, stop, points)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * grid), np.cos(2 * np.pi * frequency * grid)]
    basis = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return [float(np.hypot(solution[1 + 2 * i], solution[2 + 2 * i])) for i in range(len(frequencies))]


def butterworth_gain(frequency, cutoff):
    """Magnitude of the second-order Butterworth low-pass."""
    return 1 / np.sqrt(1 + (frequency / cutoff) ** 4)
