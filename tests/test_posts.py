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
    return {"time": time, "vin": vin, "vout": vout, "rref": np.full_like(time, rref), "v(ready)": ready}, c_farad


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
