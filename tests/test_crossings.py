import pytest

from benches import crossings

CROSSING = ("ss", 4.5, 105, "high")


def ac(*tracking, ranges=("1",)):
    return {"range": list(ranges), "track_err_pct": [str(value) for value in tracking]}


def startup(*settling, range_k1="1"):
    return {"settle_us": [str(value) for value in settling], "range_k1_low": [range_k1], "range_k4_low": ["1"]}


STARTUP = startup(21.5, 23.2, 22.9, 23.1)


def moved(thd_db="-61.2", hot="0", held="1"):
    return {"range_hot": [hot], "range": [held], "thd_db": [thd_db]}


MOVED = moved()


def test_row_of_a_met_crossing():
    row, misses = crossings.crossing_row(CROSSING, ac(-0.2, 0.1, 0.3, 0.4), {"range": ["1"], "thd_db": ["-60.68"]}, STARTUP, MOVED)
    assert row.startswith("ss, 4.5 V, 105 C, high poly")
    assert "narrow " in row and "-0.20 to  +0.40%" in row and "-60.68 dB" in row and "21.5 to  23.2 us" in row
    assert misses == []


@pytest.mark.parametrize("thd_db, missed", [("-54.99", True), ("-55.00", False)])
def test_thd_limit(thd_db, missed):
    _, misses = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["0"], "thd_db": [thd_db]}, startup(20, 20, 20, 20, range_k1="0"), MOVED)
    assert bool(misses) == missed


@pytest.mark.parametrize("tracking", [(4.1, 0, 0, 0), (0, 0, 0, -4.1)])
def test_tracking_limit_either_sign(tracking):
    _, misses = crossings.crossing_row(CROSSING, ac(*tracking), {"range": ["1"], "thd_db": ["-60"]}, STARTUP, MOVED)
    assert misses == ["ss, 4.5 V, 105 C, high poly tracking"]


def test_two_ranges_are_both_shown():
    row, _ = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0, ranges=("2",)), {"range": ["1"], "thd_db": ["-60"]}, STARTUP, MOVED)
    assert "narrow, narrowest" in row


def test_start_up_limit_on_the_slowest_state():
    _, misses = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["-60"]},
                                       startup(20, 50.1, 20, 20), MOVED)
    assert misses == ["ss, 4.5 V, 105 C, high poly start-up"]


def test_a_range_that_only_start_up_reached_is_shown():
    row, _ = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["-60"]},
                                    startup(20, 20, 20, 20, range_k1="0"), MOVED)
    assert "wide, narrow " in row


@pytest.mark.parametrize("ac_figures, thd_figures", [
    (ac(0, 0, 0), {"range": ["1"], "thd_db": ["-60"]}),
    (ac(0, 0, 0, 0), {"range": ["1"]}),
    (ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["nan dB"]}),
    (ac(0, "nan", 0, 0), {"range": ["1"], "thd_db": ["-60"]}),
    ({"error": ["run: ngspice failed"]}, {"range": ["1"], "thd_db": ["-60"]}),
    (ac(0, 0, 0, 0, ranges=("-1",)), {"range": ["1"], "thd_db": ["-60"]}),
    (ac(0, 0, 0, 0, ranges=("3",)), {"range": ["1"], "thd_db": ["-60"]}),
])
def test_missing_or_garbled_figures_fail(ac_figures, thd_figures):
    row, misses = crossings.crossing_row(CROSSING, ac_figures, thd_figures, STARTUP, MOVED)
    assert "not measured" in row and misses == ["ss, 4.5 V, 105 C, high poly"]


def test_move_shows_both_ranges_and_its_thd():
    row, misses = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["-60"]}, STARTUP, MOVED)
    assert row.endswith("     wide to narrow     -61.20 dB") and misses == []


@pytest.mark.parametrize("thd_db, missed", [("-54.99", True), ("-55.00", False)])
def test_thd_limit_after_the_move(thd_db, missed):
    _, misses = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["-60"]}, STARTUP,
                                       moved(thd_db))
    assert misses == (["ss, 4.5 V, 105 C, high poly thd after the move"] if missed else [])


@pytest.mark.parametrize("figures", [moved(hot="-1"), moved(held="3"), {"range_hot": ["0"], "range": ["1"]},
                                     {"error": ["run: ngspice failed"]}, moved(thd_db="nan")])
def test_missing_or_garbled_move_fails(figures):
    row, misses = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["-60"]}, STARTUP, figures)
    assert "not measured" in row and misses == ["ss, 4.5 V, 105 C, high poly"]


def test_missing_start_up_fails():
    row, misses = crossings.crossing_row(CROSSING, ac(0, 0, 0, 0), {"range": ["1"], "thd_db": ["-60"]}, startup(20, 20, 20), MOVED)
    assert "not measured" in row and misses
