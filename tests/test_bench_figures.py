import math

import numpy as np
import pytest

from howlevelagc import gc_range, law, model, p1db
from howlevelagc.measure import MeasurementError


# gain law

def test_fit_error_of_a_straight_law_is_zero():
    vctl = np.linspace(0.8, 1.3, 17)
    error, slope = law.fit_error_db(vctl, 108 * vctl - 80)
    assert error == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(108)


def test_fit_error_finds_a_bent_point_in_either_place():
    vctl = np.linspace(0.8, 1.3, 17)
    for bent in (2, 14):
        gain = 108 * vctl - 80
        gain[bent] += 3.0
        error, _ = law.fit_error_db(vctl, gain)
        assert error == pytest.approx(3.0 * (1 - 1 / 17) - 3.0 * (vctl[bent] - vctl.mean()) ** 2
                                      / np.sum((vctl - vctl.mean()) ** 2), rel=1e-6)


def test_law_log_must_have_points():
    assert law.read_law("law 0.8 -1.0\nlaw 0.9 5.0\nlaw 1.0 11.0\n")[1].tolist() == [-1.0, 5.0, 11.0]
    with pytest.raises(ValueError):
        law.read_law("law 0.8 -1.0\n")
    with pytest.raises(ValueError):
        law.read_law("law 0.8 -1.0\nlaw 0.9 nan\nlaw 1.0 2.0\n")


# compression point

def test_compression_point_interpolates_the_1db_drop():
    points = np.array([[0.01, 6.0], [0.05, 5.6], [0.07, 5.0], [0.09, 4.4]])
    # 1 dB below 6.0 is reached at 70 mV exactly
    assert p1db.compression_point(points) == pytest.approx(0.07)
    half = np.array([[0.01, 6.0], [0.06, 5.5], [0.08, 4.5]])
    assert p1db.compression_point(half) == pytest.approx(0.07)


def test_compression_point_absent_when_gain_holds():
    assert p1db.compression_point(np.array([[0.01, 6.0], [0.1, 5.5], [0.2, 5.2]])) is None


def test_compression_needs_runs(tmp_path):
    with pytest.raises(MeasurementError):
        p1db.gains(tmp_path)


def test_compression_from_sine_records(tmp_path):
    time = np.arange(0, 3e-6, 1e-9)
    carrier = np.sin(2 * math.pi * 5e6 * time)
    for amplitude, gain in ((0.01, 2.0), (0.05, 1.9), (0.1, 1.7)):
        inp, out = amplitude / 2 * carrier, amplitude * gain / 2 * carrier
        rows = np.column_stack([time, 0.9 + inp, 0.9 - inp, 1.2 + out, 1.2 - out])
        path = tmp_path / f"p1db_{amplitude}.wrdata"
        np.savetxt(path, rows, header="time v(inp) v(inn) v(outp) v(outn)", comments="")
    points = p1db.gains(tmp_path)
    assert points[:, 0] == pytest.approx([0.01, 0.05, 0.1], rel=1e-3)
    assert points[:, 1] == pytest.approx(20 * np.log10([2.0, 1.9, 1.7]), abs=1e-3)


# gain-control ends

def test_gc_range_figures_pick_the_smaller_bleed_in_either_order():
    for low_bleed, high_bleed in ((5e-6, 20e-6), (20e-6, 5e-6)):
        text = (f"point 0.8 1e-6 99e-6 50e-6 {low_bleed}\n"
                f"point 1.3 98e-6 2e-6 200e-6 {high_bleed * 4}\n")
        low, high, bleed = gc_range.figures(gc_range.read_points(text))
        assert low == pytest.approx(0.01)
        assert high == pytest.approx(0.02)
        assert bleed == pytest.approx(min(low_bleed / 50e-6, high_bleed * 4 / 200e-6))


def test_gc_range_needs_both_ends():
    with pytest.raises(ValueError):
        gc_range.read_points("point 0.8 1e-6 99e-6 50e-6 5e-6\n")
    with pytest.raises(ValueError):
        gc_range.read_points("point 0.8 1e-6 99e-6 50e-6\npoint 1.3 1 2 3 4\n")


# static loop model

def test_settled_amplitude_and_control():
    amplitudes = [0.10, 0.20, 0.30]
    vdet = [0.15, 0.40, 0.70]
    vctl = [0.8, 1.0, 1.3]
    gain_db = [5.0, 30.0, 60.0]
    output, control = model.settle(vctl, gain_db, amplitudes, vdet, 0.40, 5e-3)
    assert output == pytest.approx(0.20)
    # 200 mV from 5 mV needs 32.04 dB, between the 1.0 V and 1.3 V points
    assert control == pytest.approx(1.0 + 0.3 * (32.0412 - 30) / 30, rel=1e-4)


def test_model_refuses_what_it_cannot_invert():
    with pytest.raises(model.ModelError):
        model.settled_amplitude([0.1, 0.2], [0.5, 0.4], 0.4)
    with pytest.raises(model.ModelError):
        model.settled_amplitude([0.1, 0.2], [0.1, 0.3], 0.4)
    with pytest.raises(model.ModelError):
        model.settled_control([0.8, 1.3], [5.0, 60.0], 70.0)


def test_rising_part_keeps_the_longest_rising_run():
    x = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
    y = [5.0, 4.9, 10.0, 30.0, 50.0, 50.0, 49.0]
    rx, ry = model.rising_part(x, y)
    assert list(rx) == [0.8, 0.9, 1.0, 1.1]
    assert list(ry) == [4.9, 10.0, 30.0, 50.0]
