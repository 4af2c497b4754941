import math
import os

import numpy as np
import pytest

from meas import cutoff, noise, settling, thd, tones
from meas.spicedata import DataError, need, read_figures, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def lowpass(freq, fc, gain=1.0):
    s = 1j * freq / fc
    return np.abs(gain / (s**2 + math.sqrt(2) * s + 1))


# cutoff

def test_cutoff_of_butterworth():
    freq = np.logspace(3, 6, 61)
    fc, gain = cutoff.cutoff(freq, lowpass(freq, 100e3))
    assert fc == pytest.approx(100e3, rel=2e-3)
    assert gain == pytest.approx(0.0, abs=1e-3)


def test_cutoff_is_relative_to_passband_gain():
    freq = np.logspace(3, 6, 61)
    fc, gain = cutoff.cutoff(freq, lowpass(freq, 50e3, gain=0.5))
    assert fc == pytest.approx(50e3, rel=2e-3)
    assert gain == pytest.approx(-6.02, abs=0.01)


def test_cutoff_tells_factor_of_two():
    freq = np.logspace(3, 6, 61)
    low, _ = cutoff.cutoff(freq, lowpass(freq, 100e3))
    high, _ = cutoff.cutoff(freq, lowpass(freq, 200e3))
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_tracking_sign():
    target = cutoff.target_hz(2, 100e3, 31.83e-12)
    assert target == pytest.approx(100e3, rel=1e-3)
    assert cutoff.tracking_error_pct(1.02 * target, target) == pytest.approx(2.0)
    assert cutoff.tracking_error_pct(0.98 * target, target) == pytest.approx(-2.0)


def test_cutoff_fails_without_crossing():
    freq = np.logspace(3, 4, 11)
    with pytest.raises(DataError):
        cutoff.cutoff(freq, lowpass(freq, 1e6))


def test_cutoff_fails_on_falling_frequency():
    freq = np.logspace(3, 6, 61)[::-1]
    with pytest.raises(DataError):
        cutoff.cutoff(freq, lowpass(freq, 100e3))


def test_garbled_table_fails():
    with pytest.raises(DataError):
        read_table(os.path.join(CASES, "garbled_ac.txt"))


def test_table_without_header_fails():
    with pytest.raises(DataError):
        read_table(os.path.join(CASES, "no_header.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError):
        read_table(tmp_path / "absent.txt")


def test_cutoff_post_fails_on_missing_figure(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(open(os.path.join(CASES, "run_missing_c.log")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cutoff.main() == 1


def write_ac_run(folder, replica_unit_pct=1.5):
    freq = np.logspace(3, 6.5, 141)
    lines = []
    for k in range(1, 5):
        target = cutoff.target_hz(k, 100e3, 31.83e-12)
        table = np.column_stack([freq, lowpass(freq, target * (1 + 0.01 * k))])
        np.savetxt(folder / f"ac_k{k}.txt", table, header="frequency mag(h)", comments="")
        lines += [f"rref_kohm_k{k} = 100", f"c_pf_k{k} = 31.83", f"rep_unit_pct_k{k} = {replica_unit_pct}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_cutoff_post_fails_on_an_operating_point_with_the_replica_off(tmp_path, monkeypatch):
    write_ac_run(tmp_path, replica_unit_pct=6e31)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cutoff.main() == 1


def test_cutoff_post_prints_each_setting(tmp_path, monkeypatch, capsys):
    write_ac_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cutoff.main() == 0
    errors = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("track_err_pct")]
    assert errors == pytest.approx([1, 2, 3, 4], abs=0.05)


# thd

def sine_run(amplitude, harmonic_levels, frequency=10e3, stop=500e-6, steps=20000):
    time = np.sort(np.concatenate([np.linspace(0, stop, steps), np.random.default_rng(7).uniform(0, stop, 500)]))
    value = amplitude * np.sin(2 * np.pi * frequency * time)
    for order, level in harmonic_levels.items():
        value += level * amplitude * np.sin(2 * np.pi * order * frequency * time + 0.3)
    return time, value + 2.5


def test_thd_of_known_third_harmonic():
    time, value = sine_run(0.5, {3: 1e-3})
    result, amplitude = thd.thd_db(time, value, 10e3)
    assert result == pytest.approx(-60.0, abs=0.2)
    assert amplitude == pytest.approx(0.5, rel=1e-3)


def test_thd_adds_harmonics_in_power():
    time, value = sine_run(0.5, {2: 1e-3, 3: 1e-3})
    result, _ = thd.thd_db(time, value, 10e3)
    assert result == pytest.approx(-60.0 + 10 * math.log10(2), abs=0.2)


def test_thd_tells_factor_of_two():
    time, value = sine_run(0.5, {3: 2e-3})
    result, _ = thd.thd_db(time, value, 10e3)
    assert result == pytest.approx(-53.98, abs=0.2)


def test_thd_wrong_frequency_is_not_quiet():
    time, value = sine_run(0.5, {3: 1e-3})
    result, _ = thd.thd_db(time, value, 7e3, periods=3)
    assert result > -40


def test_thd_window_outside_run_fails():
    time, value = sine_run(0.5, {3: 1e-3}, stop=200e-6)
    with pytest.raises(DataError):
        thd.thd_db(time, value, 10e3, periods=4)


def test_thd_of_pure_sine_fails():
    time = np.linspace(0, 400e-6, 4 * 512 + 1)
    with pytest.raises(DataError):
        thd.thd_db(time, np.zeros_like(time), 10e3)


# noise

def test_white_noise_integral():
    freq = np.logspace(0, 6, 121)
    density = np.full_like(freq, 100e-9)
    assert noise.integrate_rms(freq, density, 1e3, 100e3) == pytest.approx(100e-9 * math.sqrt(99e3), rel=1e-4)


def test_flicker_noise_integral():
    freq = np.logspace(0, 6, 61)
    density = 1e-6 / np.sqrt(freq)
    assert noise.integrate_rms(freq, density, 1e3, 100e3) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-3)


def test_noise_tells_factor_of_two_in_density():
    freq = np.logspace(3, 5, 21)
    one = noise.integrate_rms(freq, np.full_like(freq, 1e-8), 1e3, 1e5)
    two = noise.integrate_rms(freq, np.full_like(freq, 2e-8), 1e3, 1e5)
    assert two / one == pytest.approx(2.0)


def test_noise_band_outside_sweep_fails():
    freq = np.logspace(3, 5, 21)
    with pytest.raises(DataError):
        noise.integrate_rms(freq, np.ones_like(freq), 1, 1e5)


def test_negative_density_fails():
    freq = np.logspace(3, 5, 21)
    density = np.ones_like(freq)
    density[3] = -1
    with pytest.raises(DataError):
        noise.integrate_rms(freq, density, 1e3, 1e5)


# settling

def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 10001)
    value = 1 - np.exp(-np.clip(time - 10e-6, 0, None) / 5e-6)
    result = settling.settle_time(time, value, 10e-6, 1.0, 0.01)
    assert result == pytest.approx(5e-6 * math.log(100), rel=1e-3)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 100e-6, 10001)
    value = 1 - np.exp(-np.clip(time - 10e-6, 0, None) / 5e-6)
    early = settling.settle_time(time, value, 10e-6, 1.0, 0.01)
    late = settling.settle_time(time, value, 20e-6, 1.0, 0.01)
    assert early - late == pytest.approx(10e-6, rel=1e-3)


def test_settle_time_of_falling_edge():
    time = np.linspace(0, 100e-6, 10001)
    value = np.exp(-time / 5e-6)
    assert settling.settle_time(time, value, 0, 0.0, 0.01) == pytest.approx(5e-6 * math.log(100), rel=1e-3)


def test_settle_time_sees_late_ringing():
    time = np.linspace(0, 100e-6, 10001)
    value = np.ones_like(time)
    value[(time > 60e-6) & (time < 61e-6)] = 1.05
    assert settling.settle_time(time, value, 0, 1.0, 0.01) == pytest.approx(61e-6, abs=0.02e-6)


def test_unsettled_run_is_none():
    time = np.linspace(0, 10e-6, 101)
    assert settling.settle_time(time, time, 0, 20e-6, 1e-7) is None


# tones

def test_two_tone_amplitudes():
    time = np.linspace(0, 60e-6, 6001)
    value = 0.3 * np.sin(2 * np.pi * 20e3 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 100e3 * time) + 2.5
    low, high = tones.tone_amplitudes(time, value, [20e3, 100e3], 5e-6, 55e-6)
    assert low == pytest.approx(0.3, rel=1e-3)
    assert high == pytest.approx(0.1, rel=1e-3)


def test_tone_window_too_short_fails():
    time = np.linspace(0, 60e-6, 6001)
    with pytest.raises(DataError):
        tones.tone_amplitudes(time, np.sin(time), [10e3], 5e-6, 55e-6)


def test_butterworth_gain_at_cutoff():
    assert 20 * math.log10(tones.butterworth_gain(100e3, 100e3)) == pytest.approx(-3.0103, abs=1e-4)
    assert tones.butterworth_gain(200e3, 100e3) == pytest.approx(1 / math.sqrt(17))


# figures

def test_read_figures_keeps_numbers_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a = 1.5\nb = nan\nc = text\nnote: d = 2 is prose\ne=3e-3\n")
    figures = read_figures(log)
    assert sorted(figures) == ["a", "b", "e"]
    assert figures["a"] == 1.5 and figures["e"] == 3e-3 and math.isnan(figures["b"])


def test_need_fails_on_a_non_finite_figure_printed_last(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a = 1.5\na = nan\ne = 2\n")
    figures = read_figures(log)
    assert need(figures, "e") == [2.0]
    with pytest.raises(DataError, match="not finite"):
        need(figures, "a")
    with pytest.raises(DataError, match="missing"):
        need(figures, "z")
