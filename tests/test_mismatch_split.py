import numpy as np
import pytest

from meas.mismatch_split import scope, spread
from meas.spicedata import DataError

CELLS = """.subckt lofilter_rcore vin vout
+ vcn vcp vdd vss
xm1 vin vcn vout vss nfet
.ends lofilter_rcore
.subckt lofilter_tune rep_top vctl vdd vss
xota rep_top vctl vdd vss lofilter_tune_ota
.ends
.subckt lofilter_tune_ota inn out vdd vss
.ends
.subckt lofilter_vcp vctl vcn vdd vss
.ends
.subckt lofilter_opamp inp out vdd vss
.ends
"""


def factors(text):
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".subckt"):
            last = index
            while lines[last + 1].startswith("+"):
                last += 1
            found[line.split()[1]] = lines[last].split()[-1]
    return found


def test_scope_switches_one_block_on():
    found = factors(scope(CELLS, "ota"))
    assert found["lofilter_tune_ota"] == "mismatch_factor=1"
    assert found["lofilter_tune"] == "mismatch_factor=0"
    assert found["lofilter_rcore"] == "mismatch_factor=0"
    assert found["lofilter_vcp"] == "mismatch_factor=0"
    assert found["lofilter_opamp"] == "vss"


def test_scope_puts_the_parameter_after_continued_ports():
    text = scope(CELLS, "arrays")
    assert "+ vcn vcp vdd vss mismatch_factor=1" in text
    assert ".subckt lofilter_rcore vin vout\n" in text


def test_scope_none_switches_every_block_off():
    assert "mismatch_factor=1" not in scope(CELLS, None)


def test_scope_rejects_an_unknown_block():
    with pytest.raises(DataError):
        scope(CELLS, "nokit")


def test_scope_fails_when_a_block_is_missing():
    with pytest.raises(DataError):
        scope(CELLS.replace("lofilter_vcp", "lofilter_other"), "arrays")


def test_spread_about_the_nominal():
    mean, sigma, worst = spread([1.0, 2.0], [[1.0, 2.5], [3.0, 1.5], [2.0, 2.0]])
    assert mean == pytest.approx([1.0, 0.0])
    assert sigma == pytest.approx([1.0, 0.5])
    assert worst == pytest.approx(2.0)


def test_spread_worst_takes_either_sign_in_both_orders():
    assert spread([0.0], [[-3.0], [1.0]])[2] == pytest.approx(3.0)
    assert spread([0.0], [[1.0], [-3.0]])[2] == pytest.approx(3.0)


def test_spread_needs_two_samples():
    with pytest.raises(DataError):
        spread([0.0], [[1.0]])


def test_spread_rejects_garbled_input():
    with pytest.raises(DataError):
        spread([0.0, 0.0], [[1.0, np.nan], [1.0, 2.0]])
    with pytest.raises(DataError):
        spread([0.0, 0.0], [[1.0], [2.0]])
