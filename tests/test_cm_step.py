import math
from pathlib import Path

import numpy as np
import pytest

from howlevelagc import cm_step
from howlevelagc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 11e-6 + 0.5e-9, 1e-9)
RISE, FALL = 1.001e-6, 6.001e-6


def drive(time=TIME):
    return np.interp(time, [0, 1e-6, 1.002e-6, 6e-6, 6.002e-6, 11e-6], [0, 0, 1, 1, 0, 0])


def first_order(tau, lag):
    return np.where(tau >= 0, np.exp(-np.maximum(tau, 0) / lag), 0.0)


def second_order(tau, zeta, omega):
    """Error of a unit step response of the standard two-pole loop, 1 at tau = 0."""
    t = np.maximum(tau, 0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    error = np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return np.where(tau >= 0, error, 0.0)


def common_mode(shape, excursion=3e-3, base=1.25):
    """Excursion on the rising edge, the same back on the falling edge."""
    return base + excursion * (shape(TIME - RISE) - shape(TIME - FALL))


def write(path, cm, edge=None):
    edge = drive() if edge is None else edge
    np.savetxt(path, np.column_stack([TIME, cm, edge]), header="time cm v(edge)", comments="")
    return path


# known answers

def test_first_order_settles_in_ln100_time_constants(tmp_path):
    lag = 100e-9
    found = cm_step.record(write(tmp_path / "r.wrdata", common_mode(lambda tau: first_order(tau, lag))))
    assert [edge for edge, _, _ in found] == ["rising", "falling"]
    for _, overshoot, settle in found:
        assert overshoot == pytest.approx(0, abs=1e-6)
        assert settle == pytest.approx(lag * math.log(100), abs=1.5e-9)


@pytest.mark.parametrize("excursion", [3e-3, -3e-3])
def test_second_order_overshoot_and_settling_either_sign(tmp_path, excursion):
    zeta, omega = 0.5, 2 * math.pi * 5e6
    shape = lambda tau: second_order(tau, zeta, omega)
    found = cm_step.record(write(tmp_path / "r.wrdata", common_mode(shape, excursion)))

    fine = np.arange(0, 2e-6, 1e-12)
    expected_settle = fine[np.nonzero(np.abs(shape(fine)) > 0.01)[0][-1]]
    for _, overshoot, settle in found:
        assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=2e-3)
        assert settle == pytest.approx(expected_settle, abs=1.5e-9)


def test_edges_end_before_the_next_ramp():
    found = cm_step.edges(TIME, drive())
    assert [(round(start * 1e9, 3), round(stop * 1e9, 3), rising) for start, stop, rising in found] == [
        (1001.0, 6000.0, True), (6001.0, 11000.0, False)]


# worst pick

@pytest.mark.parametrize("first, second", [((4.0, 300e-9), (1.0, 800e-9)), ((1.0, 800e-9), (4.0, 300e-9))])
def test_worst_takes_each_figure_from_either_end(first, second):
    results = {"1.3": [("rising", *first), ("falling", 0.5, 100e-9)],
               "0.8": [("rising", 0.2, 100e-9), ("falling", *second)]}
    assert cm_step.worst(results) == (4.0, 800e-9)


# inputs that must fail

def test_flat_drive_fails(tmp_path):
    path = write(tmp_path / "r.wrdata", common_mode(lambda tau: first_order(tau, 100e-9)), np.zeros_like(TIME))
    with pytest.raises(MeasurementError, match="never moves"):
        cm_step.record(path)


def test_response_still_moving_at_the_next_edge_fails(tmp_path):
    path = write(tmp_path / "r.wrdata", common_mode(lambda tau: first_order(tau, 2e-6)))
    with pytest.raises(MeasurementError, match="not settled"):
        cm_step.record(path)


def test_record_cut_before_the_falling_edge_fails(tmp_path):
    keep = TIME < 5e-6
    cm = common_mode(lambda tau: first_order(tau, 100e-9))[keep]
    path = tmp_path / "r.wrdata"
    np.savetxt(path, np.column_stack([TIME[keep], cm, drive()[keep]]), header="time cm v(edge)", comments="")
    with pytest.raises(MeasurementError, match="one rising and one falling"):
        cm_step.record(path)


def test_no_response_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no response"):
        cm_step.record(write(tmp_path / "r.wrdata", np.full_like(TIME, 1.25)))


@pytest.mark.parametrize("name", ["garbled.wrdata", "truncated.wrdata"])
def test_garbled_records_fail(name):
    with pytest.raises(MeasurementError):
        cm_step.record(CASES / name)


def test_missing_control_end_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "cm_step_1.3.wrdata", common_mode(lambda tau: first_order(tau, 100e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_step.main() == 1
    assert "cm_step_0.8.wrdata" in capsys.readouterr().err


def test_both_ends_print_the_worst(tmp_path, monkeypatch, capsys):
    write(tmp_path / "cm_step_1.3.wrdata", common_mode(lambda tau: first_order(tau, 100e-9)))
    write(tmp_path / "cm_step_0.8.wrdata", common_mode(lambda tau: second_order(tau, 0.5, 2 * math.pi * 5e6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_step.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["overshoot_pct"]) == pytest.approx(16.30, abs=0.05)
    assert float(printed["settle_ns"]) == pytest.approx(100 * math.log(100), abs=1.5)
