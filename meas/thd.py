"""Total harmonic distortion of a steady sine from a transient, by FFT over whole periods."""
import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from meas.spicedata import DataError, need, operating_point_solved, read_figures, read_table, run_post


def uniform(time, value, start, stop, points):
    """Resample a transient with its own time steps onto an even grid that leaves out the stop point."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 8:
        raise DataError("time and value must match and hold eight or more points")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, value = time[keep], value[keep]
    if start < time[0] or stop > time[-1]:
        raise DataError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, CubicSpline(time, value)(grid)


def harmonics(samples, periods, count):
    """Amplitudes of the fundamental and its harmonics up to count, from a window of whole periods."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    bins = periods * np.arange(1, count + 1)
    if bins[-1] >= len(spectrum):
        raise DataError(f"harmonic {count} lies above the Nyquist frequency of the window")
    return spectrum[bins]


def thd_db(time, value, frequency, periods=4, count=9, points_per_period=512, end=None):
    """THD of the last whole periods before end, in dB below the fundamental."""
    if frequency <= 0 or periods < 1:
        raise DataError("frequency and periods must be positive")
    stop = time[-1] if end is None else end
    start = stop - periods / frequency
    _, samples = uniform(time, value, start, stop, periods * points_per_period)
    amplitudes = harmonics(samples - samples.mean(), periods, count)
    if amplitudes[0] <= 0:
        raise DataError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        raise DataError("no distortion at all: the waveform is not a simulation")
    return 20 * math.log10(distortion / amplitudes[0]), float(amplitudes[0])


def main(argv=None):
    """Post script of the thd bench: reads thd.txt (time, vout) and the tone_hz figure of run.log."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--file", default="thd.txt")
    args = parser.parse_args(argv)

    def measure(folder):
        operating_point_solved(folder / "run.log")
        (frequency,) = need(read_figures(folder / "run.log"), "tone_hz")
        table = read_table(folder / args.file)
        thd, amplitude = thd_db(table["time"], table["vout"], frequency, args.periods)
        yield f"out_vpp = {2 * amplitude:.4f}"
        yield f"thd_db = {thd:.2f}"

    return run_post("thd", measure)


if __name__ == "__main__":
    sys.exit(main())
