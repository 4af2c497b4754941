import os
import shutil

import numpy as np
import pytest

from meas import window
from meas.spicedata import DataError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(vcm=2.5, vtn=1.0, vtp=1.1, slope=100.0, stop=5.0):
    """A unit whose conductance in uS rises by slope per volt of summed overdrive."""
    vcn = np.arange(vcm + 0.3, stop + 1e-9, 0.005)
    overdrive = np.clip(vcn - vcm - vtn, 0, None) + np.clip(vcn - vcm - vtp, 0, None)
    return vcn, slope * overdrive + 1e-3, np.full(vcn.size, vtn), np.full(vcn.size, vtp)


def test_operating_point_known_answer():
    vcn, conductance, vtn, vtp = sweep()
    point = window.operating_point(vcn, conductance, vtn, vtp, 60.0, 2.5)
    # 60 uS at 100 uS/V is 0.6 V of summed overdrive, so vcn - vcm = (0.6 + 1.0 + 1.1) / 2
    assert point["swing"] == pytest.approx(1.35, abs=2e-3)
    assert point["od_n"] == pytest.approx(0.35, abs=2e-3)
    assert point["od_p"] == pytest.approx(0.25, abs=2e-3)


def test_narrow_range_doubles_the_overdrive():
    vcn, conductance, vtn, vtp = sweep(vtn=1.0, vtp=1.0)
    wide = window.operating_point(vcn, conductance, vtn, vtp, 60.0, 2.5)
    narrow = window.operating_point(vcn, conductance / 2, vtn, vtp, 60.0, 2.5)
    assert narrow["od_n"] / wide["od_n"] == pytest.approx(2.0, rel=1e-2)


def test_target_beyond_the_sweep_rails():
    vcn, conductance, vtn, vtp = sweep(stop=3.8)
    assert window.operating_point(vcn, conductance, vtn, vtp, 500.0, 2.5) is None
    assert window.margins(None, 4.5, 0.30, 0.35)["ceiling"] < 0


def test_falling_sweep_fails():
    vcn, conductance, vtn, vtp = sweep()
    with pytest.raises(DataError):
        window.operating_point(vcn[::-1], conductance[::-1], vtn, vtp, 60.0, 2.5)


def test_floor_margin_takes_the_weaker_device_either_way():
    vcn, conductance, vtn, vtp = sweep(vtn=1.0, vtp=1.1)
    low_p = window.margins(window.operating_point(vcn, conductance, vtn, vtp, 60.0, 2.5), 5.0, 0.30, 0.35)
    vcn, conductance, vtn, vtp = sweep(vtn=1.1, vtp=1.0)
    low_n = window.margins(window.operating_point(vcn, conductance, vtn, vtp, 60.0, 2.5), 5.0, 0.30, 0.35)
    assert low_p["floor"] == pytest.approx(-0.10, abs=2e-3)
    assert low_n["floor"] == pytest.approx(-0.10, abs=2e-3)


def test_ceiling_margin_sign():
    point = {"vcn": 4.1, "swing": 1.85, "od_n": 0.8, "od_p": 0.8}
    assert window.margins(point, 4.5, 0.30, 0.35)["ceiling"] == pytest.approx(0.10)
    assert window.margins(point, 4.3, 0.30, 0.35)["ceiling"] == pytest.approx(-0.10)


def flags_of(wide, narrow, narrowest):
    return {"wide": wide, "narrow": narrow, "narrowest": narrowest}


CLEAR, FLOOR, CEILING, BOTH = (False, False, False), (True, False, False), (False, True, False), (True, True, False)
ROOM, ROOM_CEILING = (False, False, True), (False, True, True)


def test_logic_starts_in_the_narrowest_range():
    assert window.settle(flags_of(FLOOR, FLOOR, CLEAR)) == ("narrowest", False)


def test_logic_moves_wider_on_ceiling():
    assert window.settle(flags_of(FLOOR, CLEAR, CEILING)) == ("narrow", False)
    assert window.settle(flags_of(CLEAR, CEILING, CEILING)) == ("wide", False)


def test_floor_starts_the_search_again():
    assert window.settle(flags_of(FLOOR, CLEAR, CLEAR), start=0) == ("narrowest", False)
    assert window.settle(flags_of(FLOOR, CLEAR, CEILING), start=0) == ("narrow", False)
    assert window.settle(flags_of(FLOOR, FLOOR, CEILING), start=0)[1]


def test_floor_holds_the_narrowest_range():
    assert window.settle(flags_of(CLEAR, CLEAR, FLOOR)) == ("narrowest", False)


def test_room_steps_narrower_from_a_wider_start():
    assert window.settle(flags_of(ROOM, ROOM, CLEAR), start=0) == ("narrowest", False)
    assert window.settle(flags_of(ROOM, CLEAR, CEILING), start=0) == ("narrow", False)
    assert window.settle(flags_of(CLEAR, ROOM, CLEAR), start=0) == ("wide", False)


def test_room_needs_the_ceiling_clear():
    assert window.settle(flags_of(CLEAR, ROOM_CEILING, CEILING), start=1) == ("wide", False)


def test_room_onto_a_ceiling_toggles():
    assert window.settle(flags_of(CLEAR, ROOM, CEILING)) == ("narrowest", True)
    assert window.settle(flags_of(ROOM, CEILING, CEILING))[1]


def test_logic_holds_the_wide_range_on_ceiling():
    assert window.settle(flags_of(CEILING, CEILING, CEILING)) == ("wide", False)


def test_holds_lists_every_end():
    assert window.holds(flags_of(CLEAR, CLEAR, CLEAR)) == (["wide", "narrow", "narrowest"], False)
    assert window.holds(flags_of(ROOM, ROOM, CLEAR)) == (["narrowest"], False)
    assert window.holds(flags_of(ROOM, CLEAR, CEILING)) == (["narrow"], False)
    assert window.holds(flags_of(CLEAR, ROOM, CEILING)) == (["wide"], True)
    assert window.holds(flags_of(FLOOR, CLEAR, CLEAR)) == (["narrow", "narrowest"], False)


ROOM_LEVELS = "room_narrow_n_v = 1.80\nroom_narrow_p_v = 1.90\nroom_narrowest_n_v = 2.10\nroom_narrowest_p_v = 2.00\n"


def write_corner(folder, rref_kohm="100.0", room=ROOM_LEVELS):
    folder.mkdir()
    (folder / "run.log").write_text(f"rref_kohm = {rref_kohm}\nvcm_v = 2.5\nvdd_v = 5.0\n{room}")
    vcn, conductance, vtn, vtp = sweep()
    for name, scale in (("wide", 1.0), ("narrow", 0.5), ("narrowest", 0.36)):
        rows = [" v-sweep g_us vtn vtp"] + [f" {a:.6e} {b:.6e} {c:.6e} {d:.6e}"
                                            for a, b, c, d in zip(vcn, conductance * scale, vtn, vtp)]
        (folder / f"window_{name}.txt").write_text("\n".join(rows) + "\n")


def test_main_prints_a_corner(tmp_path, capsys):
    write_corner(tmp_path / "window-tt-5V-27C-typ", rref_kohm="10.0")
    assert window.main([str(tmp_path / "window-tt-5V-27C-typ")]) == 0
    out = capsys.readouterr().out
    # 100 uS: 1.0 V of summed overdrive wide, 2.0 V narrow, 2.78 V narrowest, which passes the
    # ceiling trip of vdd / 30 under vdd, 4.833 V, by 106 mV
    # the wide range sits 250 mV under the lower of its room levels, so it steps narrower, and the
    # narrow range 50 mV over its lower level, so it holds
    assert "tt-5V-27C-typ            wide         1.550   0.550   0.450" in out
    assert "tt-5V-27C-typ            narrow       2.050   1.050   0.950" in out
    assert "tt-5V-27C-typ            narrowest    2.439   1.439   1.339   -106mV" in out
    assert "  -250mV  yes" in out and "    50mV  yes" in out
    assert "logic     narrow; holds narrow\n" in out


def test_main_fails_without_a_legal_range(tmp_path):
    write_corner(tmp_path / "window-ff", rref_kohm="100.0")
    assert window.main([str(tmp_path / "window-ff")]) == 1


def test_main_fails_on_a_missing_table(tmp_path):
    write_corner(tmp_path / "window-ss")
    os.remove(tmp_path / "window-ss" / "window_narrow.txt")
    assert window.main([str(tmp_path / "window-ss")]) == 1


def test_main_fails_on_a_garbled_table(tmp_path):
    write_corner(tmp_path / "window-sf")
    shutil.copy(os.path.join(CASES, "garbled_ac.txt"), tmp_path / "window-sf" / "window_wide.txt")
    assert window.main([str(tmp_path / "window-sf")]) == 1


def test_main_fails_on_a_missing_room_level(tmp_path):
    write_corner(tmp_path / "window-sf", room="room_narrow_n_v = 1.80\n")
    assert window.main([str(tmp_path / "window-sf")]) == 1


def test_main_fails_on_a_missing_figure(tmp_path):
    write_corner(tmp_path / "window-fs")
    (tmp_path / "window-fs" / "run.log").write_text("rref_kohm = 100.0\nvcm_v = 2.5\n")
    assert window.main([str(tmp_path / "window-fs")]) == 1
