"""Phase margin of a loop gain written by a stability bench, read in (-180, 180] degrees."""
import sys

import numpy as np

from meas.spicedata import DataError, operating_point_solved, read_table, run_post

# a loop with positive feedback reads near 180 degrees where its gain peaks, a sound one near 0
PEAK_PHASE_TOLERANCE_DEG = 45


def loop_gain(table):
    """The complex loop gain of a wrdata table with columns frequency, t_re and t_im."""
    freq = np.asarray(table["frequency"], dtype=float)
    gain = np.asarray(table["t_re"], dtype=float) + 1j * np.asarray(table["t_im"], dtype=float)
    if freq.size < 3 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise DataError("loop gain needs three or more points at positive, rising frequencies")
    return freq, gain


def phase_margin(freq, gain):
    """Margin and crossover of a loop gain T.

    The phase is judged where |T| peaks, which is dc for a loop with gain at dc and mid-band for an
    op-amp whose only feedback at dc is a capacitor. There it must lie within the tolerance of 0
    modulo 360 degrees, or the loop has the wrong sign. The phase is unwrapped from that point, and
    the margin is 180 degrees plus the phase where |T| next falls through 1.
    """
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if freq.size < 3 or freq.shape != gain.shape or np.any(np.diff(freq) <= 0):
        raise DataError("loop gain needs three or more points at rising frequencies")
    if not np.all(np.isfinite(gain)) or np.any(magnitude == 0):
        raise DataError("loop gain is zero or not finite at some frequency")
    peak = int(np.argmax(magnitude))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[peak] / 360)
    if abs(phase[peak]) > PEAK_PHASE_TOLERANCE_DEG:
        raise DataError(f"loop phase is {phase[peak]:.1f} degrees where the gain peaks at {freq[peak]:g} Hz, "
                        "not 0 modulo 360: the loop has the wrong sign")
    if magnitude[peak] <= 1:
        raise DataError(f"loop gain peaks at {magnitude[peak]:.3g}, no crossover to read")
    below = np.nonzero(magnitude[peak:] < 1)[0]
    if below.size == 0:
        raise DataError("loop gain stays above 1 from its peak to the end of the sweep")
    high = peak + below[0]
    low = high - 1
    log_mag = np.log10(magnitude[[low, high]])
    fraction = log_mag[0] / (log_mag[0] - log_mag[1])
    log_crossover = np.log10(freq[low]) + fraction * (np.log10(freq[high]) - np.log10(freq[low]))
    crossover_phase = phase[low] + fraction * (phase[high] - phase[low])
    margin = 180 + crossover_phase
    if not -180 < margin <= 180:
        raise DataError(f"margin {margin:.1f} degrees lies outside (-180, 180]: "
                        "the phase has passed -360 degrees or leads at crossover")
    return float(margin), float(10**log_crossover)


def margin_of(path):
    return phase_margin(*loop_gain(read_table(path)))


# opamp_pm writes one table for each setting, op-amp and loop
OPAMP_LOOPS = [(k, amp, mode) for k in (1, 4) for amp in (1, 2) for mode in ("dm", "cm")]


def measure_opamp(folder):
    operating_point_solved(folder / "run.log")
    for k, amp, mode in OPAMP_LOOPS:
        margin, crossover = margin_of(folder / f"opamp_pm_k{k}_a{amp}_{mode}.txt")
        yield f"{mode}_deg = {margin:.2f}"
        yield f"{mode}_deg_k{k}_a{amp} = {margin:.2f}"
        yield f"{mode}_crossover_mhz_k{k}_a{amp} = {crossover / 1e6:.3f}"


# tune_pm writes the outer loop first, then each local loop
TUNE_LOOPS = ("loop", "buffer", "vcp", "servo")


def measure_tune(folder):
    operating_point_solved(folder / "run.log")
    for name in TUNE_LOOPS:
        margin, crossover = margin_of(folder / f"tune_pm_{name}.txt")
        if name == "loop":
            table = read_table(folder / f"tune_pm_{name}.txt")
            dc_gain = abs(complex(table["t_re"][0], table["t_im"][0]))
            yield f"loop_deg = {margin:.2f}"
            yield f"loop_dc_db = {20 * np.log10(dc_gain):.2f}"
            yield f"loop_crossover_khz = {crossover / 1e3:.3f}"
        else:
            yield f"local_deg = {margin:.2f}"
            yield f"local_deg_{name} = {margin:.2f}"
            yield f"local_crossover_khz_{name} = {crossover / 1e3:.3f}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"opamp": measure_opamp, "tune": measure_tune}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m meas.margin opamp|tune", file=sys.stderr)
        return 2
    return run_post(f"{argv[0]}_pm", benches[argv[0]])


if __name__ == "__main__":
    sys.exit(main())
