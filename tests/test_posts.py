import math

import numpy as np
import pytest

from meas import function_post, noise_post
from meas.cutoff import target_hz
from meas.spicedata import DataError


ENABLED = 48


def unit_figures(out_n, out_p, gds_n=2e-6, gds_p=1e-6, total=10e-6):
    """Every array finger, the disabled columns 2 and 3 with figures the correction must never use."""
    figures = {"onoise_total": total}
    for array in ("rin", "rq", "rfb", "r2"):
        for side in "pn":
            for column in "0123":
                for finger in "abc":
                    unit = f"{array}_{side}{column}{finger}"
                    values = (gds_n, gds_p, out_n, out_p) if column in "01" else (0.0, 0.0, 0.0, 0.0)
                    for name, value in zip(("gds_n", "gds_p", "out_n", "out_p"), values):
                        figures[f"{name}_{unit}"] = value
    return figures


def test_noise_correction_adds_what_the_kit_leaves_out():
    power, total, low, high = noise_post.corrected_power(unit_figures(out_n=1e-6, out_p=2e-6))
    expected = 4e-12 * 2
    assert power == pytest.approx(total**2 + ENABLED * (expected - 1e-12))
    assert low == high == pytest.approx(1e-12 / expected)


def test_noise_correction_leaves_a_right_kit_alone():
    figures = unit_figures(out_n=math.sqrt(2) * 2e-6, out_p=2e-6)
    power, total, low, _ = noise_post.corrected_power(figures)
    assert power == pytest.approx(total**2)
    assert low == pytest.approx(1.0)


def test_noise_correction_needs_every_figure():
    figures = unit_figures(out_n=1e-6, out_p=2e-6)
    del figures["out_p_rq_n1b"]
    with pytest.raises(DataError):
        noise_post.corrected_power(figures)


def test_noise_correction_needs_units():
    with pytest.raises(DataError):
        noise_post.corrected_power({"onoise_total": 1e-6})


def test_noise_correction_needs_every_finger():
    figures = unit_figures(out_n=1e-6, out_p=2e-6)
    del figures["gds_n_r2_p3c"]
    with pytest.raises(DataError):
        noise_post.corrected_power(figures)


CHANGE_S = 150e-6


def function_run(cutoff_scale, ready_low_at=None):
    c_farad = 31.83e-12
    rref = 100e3
    time = np.linspace(0, 240e-6, 48001)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for frequency, amplitude in ((20e3, 0.15), (100e3, 0.1), (200e3, 0.1)):
        vin += amplitude * np.sin(2 * np.pi * frequency * time)
    for k, start, stop in ((2, 0, 165e-6), (4, 165e-6, 241e-6)):
        inside = (time >= start) & (time < stop)
        cutoff = target_hz(k, rref, c_farad) * cutoff_scale
        for frequency, amplitude in ((20e3, 0.15), (100e3, 0.1), (200e3, 0.1)):
            gain = 1 / math.sqrt(1 + (frequency / cutoff) ** 4)
            vout[inside] += gain * amplitude * np.sin(2 * np.pi * frequency * time[inside])
    # ready rises after the start count, falls at the change and rises once the setting has settled
    ready = np.where(((time > 82e-6) & (time < 152e-6)) | (time > 170e-6), 1.8, 0.0)
    if ready_low_at is not None:
        ready[(time > ready_low_at) & (time < ready_low_at + 2e-6)] = 0
    return {"time": time, "vin": vin, "vout": vout, "rref": np.full_like(time, rref), "v(ready)": ready,
            "v(vdd_dig)": np.full_like(time, 1.8), "v(vdd)": np.full_like(time, 5.0)}, c_farad


def errors_of(table, c_farad):
    return {(k, f): error for k, f, _, _, error in function_post.gain_errors_db(table, c_farad, CHANGE_S)}


def test_function_gain_error_is_zero_on_target():
    errors = errors_of(*function_run(1.0))
    assert len(errors) == 4
    assert list(errors.values()) == pytest.approx([0, 0, 0, 0], abs=2e-3)


def test_function_windows_start_where_ready_rises():
    table, _ = function_run(1.0)
    (first, _), (second, _) = function_post.windows(table, CHANGE_S)
    assert first == pytest.approx(82e-6, abs=1e-8)
    assert second == pytest.approx(170e-6, abs=1e-8)


def logic_trace(time, *spans):
    trace = np.zeros_like(time)
    for start, stop in spans:
        trace[(time >= start) & (time < stop)] = 1.8
    return trace


def test_function_steps_and_restarts():
    time = np.linspace(0, 100e-6, 10001)
    table = {"time": time, "v(vdd_dig)": np.full_like(time, 1.8),
             "v(en)": logic_trace(time, (5e-6, 1)),
             # enabled from 10 us, a restart at 40 us for 8 us, then on to the end
             "v(analog_en)": logic_trace(time, (10e-6, 40e-6), (48e-6, 1)),
             # narrowest, narrow from 20 us, narrowest at the restart, wide from 70 us
             "v(narrowest)": logic_trace(time, (0, 20e-6), (40e-6, 70e-6)),
             "v(narrow)": logic_trace(time, (20e-6, 40e-6)),
             "v(fault)": np.zeros_like(time)}
    lines = list(function_post.steps_and_restarts(table))
    assert lines == ["range_step_us = 20.00", "range_after_step = 1", "range_step_us = 70.00",
                     "range_after_step = 0", "restart_us = 40.00", "range_end = 0", "fault_end = 0"]


def test_function_steps_need_the_enable_traces():
    time = np.linspace(0, 100e-6, 101)
    table = {"time": time, "v(vdd_dig)": np.full_like(time, 1.8), "v(narrow)": np.zeros_like(time),
             "v(narrowest)": np.zeros_like(time), "v(fault)": np.zeros_like(time)}
    with pytest.raises(KeyError):
        list(function_post.steps_and_restarts(table))


def test_function_gain_error_sign_at_cutoff():
    errors = errors_of(*function_run(1.05))
    assert errors[(2, 100e3)] > 0.3
    assert errors[(4, 200e3)] > 0.3
    assert abs(errors[(2, 20e3)]) < 0.01


def test_function_fails_when_not_ready():
    with pytest.raises(DataError):
        errors_of(*function_run(1.0, ready_low_at=120e-6))


def test_function_fails_when_ready_never_rises():
    table, c_farad = function_run(1.0)
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(DataError, match="ready is low"):
        errors_of(table, c_farad)


def test_function_fails_when_ready_never_rises_after_the_change():
    table, c_farad = function_run(1.0)
    table["v(ready)"][table["time"] > 152e-6] = 0
    with pytest.raises(DataError, match="setting change"):
        errors_of(table, c_farad)


def test_function_fails_when_ready_rises_while_vdd_ramps():
    table, c_farad = function_run(1.0)
    table["v(vdd)"] = np.clip(table["time"] / 100e-6, 0, 1) * 5.0
    with pytest.raises(DataError, match="ramping"):
        errors_of(table, c_farad)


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


STARTUP_HEADER = ("time g_unit v(vcm) idd v(xdut.rep_mid) v(xdut.a1_p) v(xdut.a1_n) v(vout_p) v(vout_n) "
                  "v(narrow) v(narrowest) v(vdd_dig) i_rref v_rref")
CASES_STARTUP = ("k1_low", "k1_high", "k4_low", "k4_high")


def reference_columns(time, rref):
    """R_ref's current, off until the enable at 1 us and then 2.5 uA the ngspice way round, and its voltage."""
    current = np.where(time < 1e-6, 0.0, -2.5e-6)
    return [current, current * rref]


def startup_table(time, conductance, outputs=(2.5, 2.5, 2.5, 2.5), narrowest=1.8, rref=1e5):
    columns = [time, conductance, np.full_like(time, 2.5), np.full_like(time, 1e-3), np.full_like(time, 2.5)]
    columns += [np.full_like(time, level) for level in outputs]
    columns += [np.zeros_like(time), np.full_like(time, narrowest), np.full_like(time, 1.8)]
    columns += reference_columns(time, rref)
    return np.column_stack(columns)


def write_startup(folder, conductances, outputs=None, narrowest=None, rref=None):
    """Four runs; the conductances settle to 10 uS, so the default R_ref of 100 kohm gives a product of 1."""
    time = np.linspace(0, 61e-6, 6101)
    for number, case in enumerate(CASES_STARTUP):
        table = startup_table(time, conductances(time, number), (outputs or {}).get(case, (2.5, 2.5, 2.5, 2.5)),
                              (narrowest or {}).get(case, 1.8), (rref or {}).get(case, 1e5))
        np.savetxt(folder / f"startup_{case}.txt", table, header=STARTUP_HEADER, comments="")


def settling_conductance(time, number):
    """10 uS less an exponential tail whose time constant grows with the case."""
    return 10e-6 - 3e-6 * np.exp(-np.clip(time - 1e-6, 0, None) / ((2 + number) * 1e-6))


def test_startup_post_fails_on_a_latched_opamp(tmp_path, monkeypatch):
    from meas import startup_post

    # a2 stuck with both outputs near vdd while the unit settles as usual
    write_startup(tmp_path, settling_conductance, {"k1_low": (2.5, 2.5, 4.9, 4.85)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_fails_on_an_output_offset(tmp_path, monkeypatch):
    from meas import startup_post

    write_startup(tmp_path, settling_conductance, {"k4_high": (2.6, 2.4, 2.5, 2.5)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_fails_when_runs_of_a_setting_disagree(tmp_path, monkeypatch):
    from meas import startup_post

    def conductances(time, number):
        return settling_conductance(time, number) * (1.05 if number == 1 else 1.0)

    write_startup(tmp_path, conductances)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_passes_runs_of_a_setting_in_different_ranges_near_rref(tmp_path, monkeypatch, capsys):
    from meas import startup_post

    # k4_low ends wide and k4_high narrowest, both 3% over 1/R_ref and 1% apart
    write_startup(tmp_path, settling_conductance, narrowest={"k4_low": 0.0},
                  rref={"k4_low": 1.03e5, "k4_high": 1.02e5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "range_k4_low = 0" in out and "range_k4_high = 2" in out
    assert "conductance_rref_k4_low = 1.0300" in out
    assert "conductance_rref_k4_high = 1.0200" in out
    assert "conductance_rref_k1_low = 1.0000" in out


@pytest.mark.parametrize("case", ["k1_high", "k4_low"])
@pytest.mark.parametrize("factor", [0.9, 1.1, 0.955, 1.045])
def test_startup_post_fails_on_a_run_off_rref(tmp_path, monkeypatch, case, factor):
    from meas import startup_post

    # the other run of the setting ends at the same conductance, so only the product can fail it
    write_startup(tmp_path, settling_conductance, rref={case: factor * 1e5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


@pytest.mark.parametrize("factor", [0.965, 1.035])
def test_startup_post_passes_a_run_inside_four_percent_of_rref(tmp_path, monkeypatch, factor):
    from meas import startup_post

    write_startup(tmp_path, settling_conductance, rref={"k1_high": factor * 1e5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 0


def test_startup_post_fails_on_an_unsaved_rref_current(tmp_path, monkeypatch):
    from meas import startup_post

    # an unsaved device current is written as its last value on every row
    write_startup(tmp_path, settling_conductance)
    path = tmp_path / "startup_k1_low.txt"
    table = np.loadtxt(path, skiprows=1)
    table[:, -2] = -2.5e-6
    np.savetxt(path, table, header=STARTUP_HEADER, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_passes_outputs_inside_the_bounds(tmp_path, monkeypatch):
    from meas import startup_post

    write_startup(tmp_path, settling_conductance, {"k1_high": (2.51, 2.505, 2.49, 2.485)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 0


def test_startup_post_reports_settling_and_range(tmp_path, monkeypatch, capsys):
    from meas import startup_post

    write_startup(tmp_path, settling_conductance)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 0
    out = capsys.readouterr().out.splitlines()
    settled = [float(line.split("=")[1]) for line in out if line.startswith("settle_us =")]
    # 3 uS of tail falls to 1% of 10 uS after ln(30) time constants
    expected = [(2 + number) * np.log(30) for number in range(4)]
    assert settled == pytest.approx(expected, rel=2e-3)
    assert "range_k1_low = 2" in out


def test_startup_post_fails_when_the_run_ends_before_the_unit_settles(tmp_path, monkeypatch):
    from meas import startup_post

    write_startup(tmp_path, lambda time, number: 7e-6 + 3e-6 * time / time[-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_fails_without_conduction(tmp_path, monkeypatch):
    from meas import startup_post

    write_startup(tmp_path, lambda time, number: np.zeros_like(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def test_startup_post_fails_on_a_missing_run(tmp_path, monkeypatch):
    from meas import startup_post

    write_startup(tmp_path, settling_conductance)
    (tmp_path / "startup_k4_high.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main() == 1


def range_run():
    time = np.linspace(0, 300e-6, 30001)
    ready = np.where(((time > 70e-6) & (time < 150e-6)) | (time > 175e-6), 1.8, 0.0)
    narrow = np.where((time > 100e-6) & (time < 150e-6), 1.8, 0.0)
    track = np.where(ready > 0, 0.5, 5.0)
    track[(time > 100e-6) & (time < 101e-6)] = -1.2
    return {"time": time, "v(ready)": ready, "v(narrow)": narrow, "v(narrowest)": np.zeros_like(time),
            "v(vdd_dig)": np.full_like(time, 1.8),
            "track_pct": track}


def test_range_counts_changes_each_way_and_ready_low_time():
    from meas import range_post

    figures = range_post.range_figures(range_run())
    assert figures["changes_narrower"] == 1
    assert figures["changes_wider"] == 1
    assert figures["ready_low_us"] == pytest.approx(25, abs=0.05)
    assert figures["ready_rise_us"] == pytest.approx(70, abs=0.05)


def test_range_counts_a_step_from_narrowest_to_wide_as_two_ranges_wider():
    # narrowest until 120 us, well after ready rises at 70 us, then wide
    from meas import range_post

    table = range_run()
    time = table["time"]
    table["v(narrow)"] = np.zeros_like(time)
    table["v(narrowest)"] = np.where(time < 120e-6, 1.8, 0.0)
    figures = range_post.range_figures(table)
    assert figures["changes_wider"] == 2
    assert figures["changes_narrower"] == 0


def test_range_tracking_only_while_ready():
    from meas import range_post

    # 5% before ready rises and while it is low, -1.2% and 0.5% while it is high
    assert range_post.range_figures(range_run())["track_err_max_pct"] == pytest.approx(-1.2)


def test_range_fails_when_ready_never_rises():
    from meas import range_post

    table = range_run()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(DataError, match="never rises"):
        range_post.range_figures(table)
