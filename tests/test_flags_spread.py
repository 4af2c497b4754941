import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import flags_spread
from meas.spicedata import DataError

CASES = Path(__file__).parent / "cases" / "flags_spread"


def corner(**changes):
    """Two samples of every figure, far inside every requirement unless changed."""
    data = {
        "window_low_mv": np.array([-20.0, -18.0]),
        "window_high_mv": np.array([17.0, 19.0]),
        "settled_centre": np.array([1.8, 1.8]),
        "ceiling_vcn_v": np.array([0.25, 0.27]),
        "ceiling_vcp_v": np.array([0.31, 0.33]),
        "railed_vcn_v": np.array([0.006, 0.006]),
        "railed_vcp_v": np.array([0.010, 0.014]),
        "floor_vcn_v": np.array([1.50, 1.52]),
        "floor_vcp_v": np.array([1.46, 1.48]),
        "bias_good_vdd_10u": np.array([4.16, 4.18]),
        "bias_good_vdd_9u": np.array([3.98, 4.00]),
        "room_narrow_vcn_v": np.array([1.815, 1.825]),
        "room_narrow_vcp_v": np.array([1.79, 1.80]),
        "room_narrowest_vcn_v": np.array([2.01, 2.02]),
        "room_narrowest_vcp_v": np.array([1.99, 2.00]),
    }
    data.update({name: np.array(values, dtype=float) for name, values in changes.items()})
    return data


def row(rows, label):
    found = [item for item in rows if item[0] == label]
    assert len(found) == 1, label
    return found[0]


def test_read_run_known_figures():
    figures = flags_spread.read_run(CASES / "good")
    assert figures["window_low_mv"] == pytest.approx(-18.6991)
    assert figures["bias_good_vdd_9u"] == pytest.approx(3.985)
    assert set(figures) == set(flags_spread.FIGURES)


@pytest.mark.parametrize("case", ["garbled", "unmeasured", "missing_figure", "absent"])
def test_read_run_fails_on_a_bad_run(case):
    with pytest.raises(DataError):
        flags_spread.read_run(CASES / case)


def test_read_corner_fails_on_a_missing_seed(tmp_path):
    for seed in (1, 2):
        shutil.copytree(CASES / "good", tmp_path / f"tt-{seed}")
    assert flags_spread.read_corner(tmp_path, "tt", 2)["railed_vcn_v"].size == 2
    with pytest.raises(DataError):
        flags_spread.read_corner(tmp_path, "tt", 3)


def test_spread_known_answer():
    mean, sigma = flags_spread.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_spread_needs_two_finite_samples():
    with pytest.raises(DataError):
        flags_spread.spread([1.0])
    with pytest.raises(DataError):
        flags_spread.spread([1.0, float("nan")])


def test_window_margins_known_answer():
    rows, failures = flags_spread.summarize(corner(), 1.8)
    # edges 19 and 18 mV from the centre, each with sigma sqrt(2) mV
    assert row(rows, "window lower edge")[4] == pytest.approx(19 / math.sqrt(2))
    assert row(rows, "window upper edge")[4] == pytest.approx(18 / math.sqrt(2))
    assert failures == []


def test_window_edge_on_the_wrong_side_fails():
    rows, failures = flags_spread.summarize(corner(window_low_mv=[2.0, 4.0]), 1.8)
    assert row(rows, "window lower edge")[4] == pytest.approx(-3 / math.sqrt(2))
    assert any("lower edge" in item for item in failures)
    rows, failures = flags_spread.summarize(corner(window_high_mv=[-4.0, -2.0]), 1.8)
    assert any("upper edge" in item for item in failures)


def test_window_edge_under_four_sigma_fails():
    # mean 5 mV, sigma 2 * sqrt(2) mV: 1.8 sigma
    rows, failures = flags_spread.summarize(corner(window_high_mv=[3.0, 7.0]), 1.8)
    assert any("upper edge keeps 1.8 sigma" in item for item in failures)


def test_settled_low_at_the_centre_fails():
    _, failures = flags_spread.summarize(corner(settled_centre=[1.8, 0.0]), 1.8)
    assert any("settled was low" in item for item in failures)


@pytest.mark.parametrize("railed", [[0.006, 0.30], [0.30, 0.006]])
def test_railed_driver_under_the_trip_in_one_sample_fails(railed):
    _, failures = flags_spread.summarize(corner(railed_vcn_v=railed), 1.8)
    assert any("vdd - V_cn: the railed driver stays under the trip in 1 samples" in item for item in failures)


def test_ceiling_margin_is_taken_sample_by_sample():
    rows, _ = flags_spread.summarize(corner(ceiling_vcp_v=[0.30, 0.34], railed_vcp_v=[0.00, 0.02]), 1.8)
    # excess 0.30 and 0.32 V: mean 0.31, sigma 0.01 * sqrt(2)
    label, unit, mean, sigma, margin = row(rows, "ceiling, V_cp")
    assert mean == pytest.approx(0.32)
    assert margin == pytest.approx(0.31 / (0.01 * math.sqrt(2)))


def test_bias_good_margin_under_the_lowest_supply():
    rows, failures = flags_spread.summarize(corner(bias_good_vdd_10u=[4.30, 4.40]), 1.8)
    # 0.15 V under 4.5 V with sigma 0.05 * sqrt(2) V
    assert row(rows, "bias-good, 10 uA")[4] == pytest.approx(0.15 / (0.05 * math.sqrt(2)))
    assert any("bias-good, 10 uA keeps 2.1 sigma under 4.5 V" in item for item in failures)
    assert not any("9 uA" in item for item in failures)


def test_bias_good_over_the_tuning_floor():
    rows, failures = flags_spread.summarize(corner(bias_good_vdd_9u=[3.70, 3.80]), 1.8, floor=3.70)
    assert row(rows, "bias-good, 9 uA, over the tuning floor of 3.70 V")[4] == pytest.approx(0.05 / (0.05 * math.sqrt(2)))
    assert any("9 uA keeps 0.7 sigma over the tuning floor" in item for item in failures)
    assert not any("10 uA" in item for item in failures)


def test_room_margin_in_sigma():
    rows, failures = flags_spread.summarize(corner(), 1.8)
    # 10 mV apart is a sigma of 7.07 mV, and 50 mV of allowance is 7.1 sigma
    assert row(rows, "room for narrow, V_cn - vcm")[4] == pytest.approx(7.07, abs=0.01)
    assert failures == []


def test_room_spread_wider_than_the_allowance_fails():
    rows, failures = flags_spread.summarize(corner(room_narrowest_vcp_v=[1.97, 2.00]), 1.8)
    assert row(rows, "room for narrowest, vcm - V_cp")[4] == pytest.approx(2.36, abs=0.01)
    assert any("room for narrowest, vcm - V_cp" in item for item in failures)


def test_tune_floor_known_answer():
    assert flags_spread.tune_floor(CASES / "tune.log") == pytest.approx(3.70)


def test_tune_floor_stops_at_the_first_supply_that_did_not_tune():
    assert flags_spread.tune_floor(CASES / "tune_gap.log") == pytest.approx(4.0)


@pytest.mark.parametrize("case", ["tune_all.log", "absent.log"])
def test_tune_floor_fails_without_a_floor(case):
    with pytest.raises(DataError):
        flags_spread.tune_floor(CASES / case)


def test_table_has_one_column_per_corner():
    summaries = {"tt": flags_spread.summarize(corner(), 1.8)[0],
                 "slow": flags_spread.summarize(corner(), 1.62, floor=3.7)[0]}
    text = flags_spread.table(summaries)
    lines = text.splitlines()
    assert lines[0] == "| figure | tt | slow |"
    assert any(line.startswith("| window lower edge | -19.00 ± 1.41 mV") for line in lines)
    assert any("over the tuning floor" in line and line.split("|")[2].strip() == "" for line in lines)
