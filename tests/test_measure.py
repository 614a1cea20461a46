import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from howlevelagc.measure import (MeasurementError, differential_amplitude, main, read_wrdata,
                                 sine_amplitude, worst_db_error)

CASES = Path(__file__).parent / "cases"
PYTHON_DIR = Path(__file__).parents[1] / "python"
FREQ = 5e6
PERIOD = 1 / FREQ


def uneven_time(cycles, points_per_cycle=64, seed=3):
    rng = np.random.default_rng(seed)
    steps = PERIOD / points_per_cycle * rng.uniform(0.4, 1.6, cycles * points_per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps)))


def carrier(t, amplitude, phase=0.3, offset=0.9, third=0.03):
    w = 2 * np.pi * FREQ
    return (offset + amplitude * np.sin(w * t + phase)
            + third * amplitude * np.sin(3 * w * t + 1.1))


def assert_within_pct(measured, expected, pct):
    assert abs(measured / expected - 1) * 100 <= pct, f"{measured} against {expected}"


def write_wrdata(path, names, rows):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# known amplitude

def test_known_amplitude_with_dc_and_third_harmonic():
    t = uneven_time(14)
    fit = sine_amplitude(t, carrier(t, 0.100), FREQ, 10)
    assert_within_pct(fit.amplitude, 0.100, 0.1)
    assert fit.offset == pytest.approx(0.9, abs=1e-4)
    assert fit.phase == pytest.approx(0.3, abs=2e-3)


def test_factor_of_two_is_caught():
    t = uneven_time(14)
    fit = sine_amplitude(t, carrier(t, 0.050), FREQ, 10)
    with pytest.raises(AssertionError):
        assert_within_pct(fit.amplitude, 0.100, 0.1)


def test_differential_from_file_and_cli(tmp_path, capsys):
    t = uneven_time(12)
    outp = 0.9 + carrier(t, 0.100, offset=0.0)
    outn = 0.9 - carrier(t, 0.100, offset=0.0)
    path = tmp_path / "loop.wrdata"
    write_wrdata(path, ["time", "v(outp)", "v(outn)"], zip(t, outp, outn))

    time, (plus, minus) = read_wrdata(path, ["outp", "outn"])
    assert_within_pct(differential_amplitude(time, plus, minus, FREQ, 10).amplitude, 0.200, 0.1)

    assert main([str(path), "--freq", "5e6", "--cycles", "10", "--plus", "outp",
                 "--minus", "outn", "--name", "out_mv"]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "out_mv"
    assert_within_pct(float(value), 200.0, 0.1)


def test_paired_layout(tmp_path):
    t = uneven_time(12)
    path = tmp_path / "pairs.wrdata"
    rows = zip(t, carrier(t, 0.1), t, carrier(t, 0.2))
    write_wrdata(path, ["time", "v(a)", "time", "v(b)"], rows)
    time, (a, b) = read_wrdata(path, ["b", "v(a)"])
    assert_within_pct(sine_amplitude(time, a, FREQ, 10).amplitude, 0.2, 0.1)
    assert_within_pct(sine_amplitude(time, b, FREQ, 10).amplitude, 0.1, 0.1)


def test_module_entry_point(tmp_path):
    t = uneven_time(12)
    path = tmp_path / "loop.wrdata"
    write_wrdata(path, ["time", "v(outp)", "v(outn)"], zip(t, carrier(t, 0.1), 0 * t + 0.9))
    env = dict(os.environ, PYTHONPATH=str(PYTHON_DIR))
    command = [sys.executable, "-m", "howlevelagc.measure", str(path), "--plus", "outp",
               "--minus", "outn", "--name", "out_mv"]
    good = subprocess.run(command, capture_output=True, text=True, env=env)
    assert good.returncode == 0
    name, value = good.stdout.split("=")
    assert name.strip() == "out_mv"
    assert_within_pct(float(value), 100.0, 0.1)

    command[3] = str(CASES / "truncated.wrdata")
    bad = subprocess.run(command, capture_output=True, text=True, env=env)
    assert bad.returncode != 0 and bad.stdout == "" and "cycles" in bad.stderr


# polarity

def test_swapped_polarity_flips_phase_only():
    t = uneven_time(12)
    outp = 0.9 + carrier(t, 0.05, offset=0.0)
    outn = 0.9 - carrier(t, 0.05, offset=0.0)
    forward = differential_amplitude(t, outp, outn, FREQ, 10)
    swapped = differential_amplitude(t, outn, outp, FREQ, 10)
    assert swapped.amplitude == pytest.approx(forward.amplitude, rel=1e-9)
    turn = (swapped.phase - forward.phase) % (2 * math.pi)
    assert turn == pytest.approx(math.pi, abs=1e-6)


# bad records

def test_truncated_record_fails():
    time, (outp, outn) = read_wrdata(CASES / "truncated.wrdata", ["outp", "outn"])
    assert_within_pct(differential_amplitude(time, outp, outn, FREQ, 3).amplitude, 0.1, 0.1)
    with pytest.raises(MeasurementError, match="cycles"):
        differential_amplitude(time, outp, outn, FREQ, 10)


def test_sparse_window_fails():
    t = np.linspace(0, 12 * PERIOD, 12 * 5 + 1)
    with pytest.raises(MeasurementError, match="too few points"):
        sine_amplitude(t, carrier(t, 0.1), FREQ, 10)


def test_wrong_frequency_fails():
    t = uneven_time(12)
    v = 0.1 * np.sin(2 * np.pi * 0.5 * FREQ * t)
    with pytest.raises(MeasurementError, match="no carrier"):
        sine_amplitude(t, v, FREQ, 10)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match=r"garbled\.wrdata:10: not a number"):
        read_wrdata(CASES / "garbled.wrdata", ["outp", "outn"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.wrdata", ["outp"])
    assert main([str(tmp_path / "absent.wrdata"), "--plus", "outp"]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.wrdata"
    path.write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(path, ["outp"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="'outq' not found"):
        read_wrdata(CASES / "truncated.wrdata", ["outp", "outq"])


@pytest.mark.parametrize("bad, match", [("nan", "NaN"), ("repeat", "time does not increase")])
def test_nan_and_time_order_fail(tmp_path, bad, match):
    t = uneven_time(2)
    v = carrier(t, 0.1)
    if bad == "nan":
        v[20] = np.nan
    else:
        t[20] = t[19]
    path = tmp_path / "bad.wrdata"
    write_wrdata(path, ["time", "v(outp)"], zip(t, v))
    with pytest.raises(MeasurementError, match=match):
        read_wrdata(path, ["outp"])


# worst case

@pytest.mark.parametrize("amplitudes", [[180.0, 230.0], [230.0, 180.0]])
def test_worst_db_error_high_side(amplitudes):
    assert worst_db_error(amplitudes, 200.0) == pytest.approx(20 * math.log10(1.15))


@pytest.mark.parametrize("amplitudes", [[150.0, 210.0, 205.0], [205.0, 210.0, 150.0]])
def test_worst_db_error_low_side(amplitudes):
    assert worst_db_error(amplitudes, 200.0) == pytest.approx(-20 * math.log10(0.75))


def test_worst_db_error_rejects_bad_input():
    with pytest.raises(MeasurementError):
        worst_db_error([], 200.0)
    with pytest.raises(MeasurementError):
        worst_db_error([200.0, -1.0], 200.0)
