import math

import numpy as np
import pytest

from meas import function_post, noise_post
from meas.cutoff import target_hz
from meas.spicedata import DataError


def unit_figures(out_n, out_p, gds_n=2e-6, gds_p=1e-6, total=10e-6):
    return {"onoise_total": total, "gds_n_a": gds_n, "gds_p_a": gds_p, "out_n_a": out_n, "out_p_a": out_p}


def test_noise_correction_adds_what_the_kit_leaves_out():
    power, total, low, high = noise_post.corrected_power(unit_figures(out_n=1e-6, out_p=2e-6))
    expected = 4e-12 * 2
    assert power == pytest.approx(total**2 + expected - 1e-12)
    assert low == high == pytest.approx(1e-12 / expected)


def test_noise_correction_leaves_a_right_kit_alone():
    figures = unit_figures(out_n=math.sqrt(2) * 2e-6, out_p=2e-6)
    power, total, low, _ = noise_post.corrected_power(figures)
    assert power == pytest.approx(total**2)
    assert low == pytest.approx(1.0)


def test_noise_correction_needs_every_figure():
    figures = unit_figures(out_n=1e-6, out_p=2e-6)
    del figures["out_p_a"]
    with pytest.raises(DataError):
        noise_post.corrected_power(figures)


def test_noise_correction_needs_units():
    with pytest.raises(DataError):
        noise_post.corrected_power({"onoise_total": 1e-6})


def function_run(cutoff_scale, ready_low_at=None):
    c_farad = 31.83e-12
    rref = 100e3
    time = np.linspace(0, 230e-6, 46001)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for frequency, amplitude in ((20e3, 0.15), (100e3, 0.1), (200e3, 0.1)):
        vin += amplitude * np.sin(2 * np.pi * frequency * time)
    for k, start, stop in ((2, 0, 165e-6), (4, 165e-6, 231e-6)):
        inside = (time >= start) & (time < stop)
        cutoff = target_hz(k, rref, c_farad) * cutoff_scale
        for frequency, amplitude in ((20e3, 0.15), (100e3, 0.1), (200e3, 0.1)):
            gain = 1 / math.sqrt(1 + (frequency / cutoff) ** 4)
            vout[inside] += gain * amplitude * np.sin(2 * np.pi * frequency * time[inside])
    ready = np.full_like(time, 1.8)
    if ready_low_at is not None:
        ready[(time > ready_low_at) & (time < ready_low_at + 2e-6)] = 0
    return {"time": time, "vin": vin, "vout": vout, "rref": np.full_like(time, rref), "v(ready)": ready,
            "v(vdd_dig)": np.full_like(time, 1.8)}, c_farad


def test_function_gain_error_is_zero_on_target():
    table, c_farad = function_run(1.0)
    errors = [error for *_, error in function_post.gain_errors_db(table, c_farad)]
    assert len(errors) == 4
    assert errors == pytest.approx([0, 0, 0, 0], abs=2e-3)


def test_function_gain_error_sign_at_cutoff():
    table, c_farad = function_run(1.05)
    errors = {(k, f): error for k, f, _, error in function_post.gain_errors_db(table, c_farad)}
    assert errors[(2, 100e3)] > 0.3
    assert errors[(4, 200e3)] > 0.3
    assert abs(errors[(2, 20e3)]) < 0.01


def test_function_fails_when_not_ready():
    table, c_farad = function_run(1.0, ready_low_at=120e-6)
    with pytest.raises(DataError):
        list(function_post.gain_errors_db(table, c_farad))


def test_function_fails_when_ready_never_rises():
    table, c_farad = function_run(1.0)
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(DataError, match="ready is low"):
        list(function_post.gain_errors_db(table, c_farad))


def test_thd_post_needs_the_tone(tmp_path, monkeypatch):
    from meas import thd

    time = np.linspace(0, 500e-6, 20001)
    vout = 0.5 * np.sin(2 * np.pi * 10e3 * time) + 1e-3 * np.sin(2 * np.pi * 30e3 * time)
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, vout]), header="time vout", comments="")
    (tmp_path / "run.log").write_text("note: no tone printed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main([]) == 1
    (tmp_path / "run.log").write_text("tone_hz = 10000\n")
    assert thd.main([]) == 0


def test_startup_post_reports_settling(tmp_path, monkeypatch, capsys):
    from meas import startup_post

    time = np.linspace(0, 61e-6, 6101)
    lines = []
    for number, case in enumerate(startup_post.CASES):
        tau = (2 + number) * 1e-6
        gate = 3.3 - 1.0 * np.exp(-np.clip(time - 1e-6, 0, None) / tau)
        table = np.column_stack([time, gate, np.full_like(time, 2.5), np.full_like(time, 1e-3), np.full_like(time, 2.5)])
        np.savetxt(tmp_path / f"startup_{case}.txt", table, header="time gate v(vcm) idd v(xdut.rep_mid)", comments="")
        lines.append(f"overdrive_{case} = 1.0")
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 0
    settled = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("settle_us =")]
    expected = [(2 + number) * np.log(100) for number in range(4)]
    assert settled == pytest.approx(expected, rel=2e-3)


def test_startup_post_fails_when_the_run_ends_before_the_gate_settles(tmp_path, monkeypatch):
    from meas import startup_post

    time = np.linspace(0, 61e-6, 6101)
    lines = []
    for case in startup_post.CASES:
        gate = 2.3 + 1.0 * time / time[-1]  # still ramping at the end of the run
        table = np.column_stack([time, gate, np.full_like(time, 2.5), np.full_like(time, 1e-3), np.full_like(time, 2.5)])
        np.savetxt(tmp_path / f"startup_{case}.txt", table, header="time gate v(vcm) idd v(xdut.rep_mid)", comments="")
        lines.append(f"overdrive_{case} = 1.0")
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_fails_without_overdrive(tmp_path, monkeypatch):
    from meas import startup_post

    (tmp_path / "run.log").write_text("overdrive_k1_low = -0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1
