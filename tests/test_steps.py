from pathlib import Path

import numpy as np
import pytest

from howlevelagc import steps
from howlevelagc.measure import MeasurementError, cycle_amplitudes, settling_time

CASES = Path(__file__).parent / "cases"
FREQ = 5e6
PERIOD = 1 / FREQ


# settling time

def test_settling_is_the_last_exit_from_the_band():
    time, amplitude = steps.read_record(CASES / "settles.csv")
    settle, final = settling_time(time, amplitude, 0.0, 5.0)
    assert final == pytest.approx(200.0)
    # 176 mV at 18 us is the last point outside 1 dB, 190 mV at 20 us the next one inside
    assert settle == pytest.approx(18.332, abs=1e-3)


def test_settling_counts_from_the_step():
    time, amplitude = steps.read_record(CASES / "settles.csv")
    settle, _ = settling_time(time + 4.0, amplitude, 4.0, 5.0)
    assert settle == pytest.approx(18.332, abs=1e-3)


def test_record_that_never_settles_fails():
    time, amplitude = steps.read_record(CASES / "never_settles.csv")
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, amplitude, 0.0, 5.0)


def test_record_that_never_leaves_the_band_fails():
    time = np.arange(-2.0, 30.0)
    with pytest.raises(MeasurementError, match="never left"):
        settling_time(time, 200.0 + 0 * time, 0.0, 5.0)


def test_final_span_must_follow_the_step():
    time, amplitude = steps.read_record(CASES / "settles.csv")
    with pytest.raises(MeasurementError, match="after the step"):
        settling_time(time, amplitude, 0.0, 40.0)


def test_bad_amplitude_fails():
    time, amplitude = steps.read_record(CASES / "settles.csv")
    amplitude[5] = 0.0
    with pytest.raises(MeasurementError, match="positive"):
        settling_time(time, amplitude, 0.0, 5.0)


# cycle-by-cycle fit

def test_cycle_amplitudes_follow_a_step():
    rng = np.random.default_rng(5)
    time = np.concatenate(([0.0], np.cumsum(PERIOD / 100 * rng.uniform(0.5, 1.5, 4000))))
    time = np.append(time[time < 30 * PERIOD], 30 * PERIOD)
    envelope = np.where(time < 10 * PERIOD, 0.1, 0.2)
    centres, amplitudes = cycle_amplitudes(time, 0.9 + envelope * np.sin(2 * np.pi * FREQ * time), FREQ)
    assert len(centres) == 30
    assert centres[0] == pytest.approx(PERIOD / 2)
    assert np.allclose(amplitudes[:10], 0.1, rtol=1e-3)
    assert np.allclose(amplitudes[10:], 0.2, rtol=1e-3)


def test_cycle_amplitudes_need_a_whole_cycle():
    time = np.linspace(0, 0.5 * PERIOD, 60)
    with pytest.raises(MeasurementError, match="cycles"):
        cycle_amplitudes(time, np.sin(2 * np.pi * FREQ * time), FREQ)


# record files

def test_record_round_trip(tmp_path):
    path = tmp_path / "steps_5_50.csv"
    steps.write_record(path, [-0.1, 0.1, 0.3], [199.0, 1500.0, 900.0])
    time, amplitude = steps.read_record(path)
    assert time.tolist() == [-0.1, 0.1, 0.3]
    assert amplitude.tolist() == [199.0, 1500.0, 900.0]


def test_record_without_header_fails(tmp_path):
    path = tmp_path / "bare.csv"
    path.write_text("0.1,200\n")
    with pytest.raises(MeasurementError, match="header"):
        steps.read_record(path)
