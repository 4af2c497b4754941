import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meas import margin
from meas.spicedata import DataError

FREQ = np.logspace(-1, 9, 501)


def poles(gain, *pole_hz):
    s = 2j * np.pi * FREQ
    loop = gain * np.ones_like(s)
    for pole in pole_hz:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def exact_margin(gain, *pole_hz):
    def magnitude(log_freq):
        value = gain
        for pole in pole_hz:
            value /= math.hypot(1, 10**log_freq / pole)
        return math.log10(value)

    crossover = 10 ** brentq(magnitude, -1, 9)
    return 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in pole_hz), crossover


def write_loop(path, loop):
    rows = ["frequency t_re t_im"] + [f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(FREQ, loop)]
    path.write_text("\n".join(rows) + "\n")


def test_two_pole_loop_reads_its_margin():
    expected, crossover = exact_margin(1e4, 100, 2e6)
    read, read_crossover = margin.phase_margin(FREQ, poles(1e4, 100, 2e6))
    assert read == pytest.approx(expected, abs=0.5)
    assert read_crossover == pytest.approx(crossover, rel=0.02)
    assert 50 < read < 80


def test_loop_past_minus_180_reads_negative():
    expected, _ = exact_margin(1e4, 100, 1e5, 3e5)
    read, _ = margin.phase_margin(FREQ, poles(1e4, 100, 1e5, 3e5))
    assert expected < -10
    assert read == pytest.approx(expected, abs=0.5)
    assert read < 0


def test_loop_with_wrong_sign_fails():
    with pytest.raises(DataError, match="wrong sign"):
        margin.phase_margin(FREQ, -poles(1e4, 100, 2e6))


def test_loop_past_minus_360_fails():
    with pytest.raises(DataError, match="outside"):
        margin.phase_margin(FREQ, poles(1e8, 10, 1e3, 1e3, 1e3, 1e3))


def test_capacitive_loop_is_judged_where_it_peaks():
    s = 2j * np.pi * FREQ
    integrator = s / (2 * np.pi * 1e3) / (1 + s / (2 * np.pi * 1e3))
    loop = integrator * poles(1e4, 1e3, 5e7)
    read, _ = margin.phase_margin(FREQ, loop)
    expected, _ = exact_margin(1e4, 1e3, 5e7)
    assert read == pytest.approx(expected, abs=1)


def test_loop_never_above_one_fails():
    with pytest.raises(DataError, match="no crossover"):
        margin.phase_margin(FREQ, poles(0.5, 100))


def test_post_reads_every_tuning_loop(tmp_path):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    for name in margin.TUNE_LOOPS:
        write_loop(tmp_path / f"tune_pm_{name}.txt", poles(1e3, 10, 1e6))
    lines = list(margin.measure_tune(tmp_path))
    assert "loop_dc_db = 60.00" in lines
    assert sum(line.startswith("local_deg = ") for line in lines) == 3


def test_post_fails_on_a_transient_operating_point(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    for name in margin.TUNE_LOOPS:
        write_loop(tmp_path / f"tune_pm_{name}.txt", poles(1e3, 10, 1e6))
    with pytest.raises(DataError, match="transient"):
        list(margin.measure_tune(tmp_path))


def test_post_fails_on_a_missing_loop(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    write_loop(tmp_path / "tune_pm_loop.txt", poles(1e3, 10, 1e6))
    with pytest.raises(DataError, match="missing"):
        list(margin.measure_tune(tmp_path))


def test_post_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    for name in margin.TUNE_LOOPS:
        write_loop(tmp_path / f"tune_pm_{name}.txt", poles(1e3, 10, 1e6))
    (tmp_path / "tune_pm_vcp.txt").write_text("frequency t_re t_im\n1 2\n3 4 5\n")
    with pytest.raises(DataError):
        list(margin.measure_tune(tmp_path))


def test_usage_needs_a_bench():
    assert margin.main(["nokit"]) == 2
