import numpy as np
import pytest

from meas import enable_post

HEADER = ("time g_unit i_rref v_rref v(en) v(bias_good) v(settled) v(ready) v(narrow) v(narrowest) "
          "v(vdd_dig)")
ENABLE_S = 13e-6
READY_S = 81.5e-6
FINAL_S = 10e-6
TAU_S = 4e-6


def rising_conductance(time):
    """From zero at the enable towards 10 uS with one time constant, inside 1% after ln(100) of them."""
    return np.where(time < ENABLE_S, 0.0, FINAL_S * (1 - np.exp(-(time - ENABLE_S) / TAU_S)))


def write_enable(folder, conductance=rising_conductance, rref=1e5, flags=None, narrow=0.0, narrowest=1.8):
    """One run of 86 us; the logic traces are 1.8 V high, and each flag in flags is replaced whole."""
    time = np.linspace(0, 86e-6, 8601)
    high = np.full_like(time, 1.8)
    current = np.where(time < ENABLE_S, 1e-9, -2.5e-6)
    traces = {
        "en": np.where(time < ENABLE_S, 0.0, 1.8),
        "bias_good": np.where(time < ENABLE_S + 1.5e-6, 0.0, 1.8),
        "settled": np.where(time < 40e-6, 0.0, 1.8),
        "ready": np.where(time < READY_S, 0.0, 1.8),
    }
    traces.update(flags or {})
    columns = [time, conductance(time), current, current * rref]
    columns += [traces[name] for name in ("en", "bias_good", "settled", "ready")]
    columns += [np.full_like(time, narrow), np.full_like(time, narrowest), high]
    np.savetxt(folder / "enable.txt", np.column_stack(columns), header=HEADER, comments="")
    return time


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = enable_post.main()
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def test_settling_from_the_enable(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(4 * np.log(100), abs=0.02)
    assert figures["conductance_rref"] == pytest.approx(1.0, abs=1e-4)
    assert figures["range"] == 2
    assert figures["ready_us"] == pytest.approx((READY_S - ENABLE_S) * 1e6, abs=0.02)


def test_settling_takes_the_last_exit_from_the_band(tmp_path, monkeypatch, capsys):
    # a 3% dip from 40 to 45 us, well after the exponential has entered the band
    def dipping(time):
        dip = np.where((time > 40e-6) & (time < 45e-6), 0.97, 1.0)
        return rising_conductance(time) * dip

    write_enable(tmp_path, dipping, narrow=1.8, narrowest=0.0)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(45 - 13, abs=0.02)
    assert figures["range"] == 1


def test_settled_low_at_the_end_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 86e-6, 8601)
    write_enable(tmp_path, flags={"settled": np.where((time > 40e-6) & (time < 85.5e-6), 1.8, 0.0)})
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "settled" in error


def test_bias_good_low_at_the_end_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 86e-6, 8601)
    write_enable(tmp_path, flags={"bias_good": np.where((time > 15e-6) & (time < 85.5e-6), 1.8, 0.0)})
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bias_good" in error


@pytest.mark.parametrize("rref", [0.9e5, 1.1e5, 0.955e5, 1.045e5])
def test_conductance_off_rref_fails(tmp_path, monkeypatch, capsys, rref):
    write_enable(tmp_path, rref=rref)
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "R_ref" in error


@pytest.mark.parametrize("rref", [0.965e5, 1.035e5])
def test_conductance_inside_four_percent_of_rref_passes(tmp_path, monkeypatch, capsys, rref):
    write_enable(tmp_path, rref=rref)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["conductance_rref"] == pytest.approx(rref / 1e5, abs=1e-4)


def test_conductance_still_moving_at_the_end_fails(tmp_path, monkeypatch, capsys):
    # 20 us time constant: 4.6% of its last value in the last 10 us of the run
    def slow(time):
        return np.where(time < ENABLE_S, 0.0, FINAL_S * (1 - np.exp(-(time - ENABLE_S) / 20e-6)))

    write_enable(tmp_path, slow)
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "too short" in error


def test_conductance_ramping_at_the_end_fails(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path, lambda time: FINAL_S * np.clip(time - ENABLE_S, 0, None) / (86e-6 - ENABLE_S))
    status, _, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_conductance_settling_inside_the_hold_fails(tmp_path, monkeypatch, capsys):
    # the band is entered 8 us before the end, less than the hold the final value needs
    def late(time):
        return np.where(time < 78e-6, 0.9 * FINAL_S, FINAL_S)

    write_enable(tmp_path, late)
    status, _, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_ready_low_at_the_end_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 86e-6, 8601)
    write_enable(tmp_path, flags={"ready": np.zeros_like(time)})
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "ready" in error


def test_en_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 86e-6, 8601)
    write_enable(tmp_path, flags={"en": np.zeros_like(time)})
    status, _, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_unsaved_rref_current_fails(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path)
    path = tmp_path / "enable.txt"
    table = np.loadtxt(path, skiprows=1)
    # an unsaved device current is written as its last value on every row
    table[:, 2] = table[-1, 2]
    np.savetxt(path, table, header=HEADER, comments="")
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not saved" in error


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "missing" in error


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path)
    path = tmp_path / "enable.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(lines[5000].split()[1], "1.0e-05x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, _, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path)
    path = tmp_path / "enable.txt"
    table = np.loadtxt(path, skiprows=1)
    np.savetxt(path, table[:, :-1], header=HEADER.rsplit(" ", 1)[0], comments="")
    status, _, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1
