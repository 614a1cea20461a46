import math

import numpy as np
import pytest

from howlevelagc import gc_range, law, model, operating, p1db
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


def tracking_log(reference=1.04, half=0.25, slope=110.0, points=17, bend=None):
    lines = [f"vcref {reference}", f"ends {reference - half:.6f} {reference + half:.6f}"]
    for k, v in enumerate(np.linspace(reference - half, reference + half, points)):
        gain = 32 + slope * (v - reference) + (bend if k == bend_at(points) and bend else 0)
        lines.append(f"law {v:.6f} {gain:.6f}")
    return "\n".join(lines) + "\n"


def bend_at(points):
    return points // 4


def test_tracking_law_ends_and_slope():
    figures = law.tracking_figures(tracking_log(slope=110.0))
    assert figures["gain_low_db"] == pytest.approx(32 - 27.5, abs=1e-4)
    assert figures["gain_high_db"] == pytest.approx(32 + 27.5, abs=1e-4)
    assert figures["law_slope_db_per_v"] == pytest.approx(110.0, rel=1e-6)
    assert figures["fit_err_db"] == pytest.approx(0, abs=1e-4)
    assert figures["vcref_v"] == pytest.approx(1.04)


def test_tracking_law_sees_a_bend_and_a_falling_law():
    bent = law.tracking_figures(tracking_log(bend=2.0))
    assert 1.0 < bent["fit_err_db"] < 2.0
    falling = law.tracking_figures(tracking_log(slope=-110.0))
    assert falling["law_slope_db_per_v"] == pytest.approx(-110.0, rel=1e-6)
    assert falling["gain_low_db"] > falling["gain_high_db"]


def test_tracking_law_in_either_order():
    text = tracking_log()
    header, rows = text.splitlines()[:2], text.splitlines()[2:]
    reversed_text = "\n".join(header + rows[::-1]) + "\n"
    assert law.tracking_figures(reversed_text) == law.tracking_figures(text)


def test_tracking_law_must_cover_its_range():
    with pytest.raises(ValueError):
        law.tracking_figures(tracking_log().replace("ends 0.790000", "ends 0.850000"))
    with pytest.raises(ValueError):
        law.tracking_figures(tracking_log().replace("1.290000\n", "1.165000\n", 1))
    short = "\n".join(tracking_log().splitlines()[:-3]) + "\n"
    with pytest.raises(ValueError):
        law.tracking_figures(short)
    with pytest.raises(ValueError):
        law.tracking_figures(tracking_log().replace("vcref 1.04\n", ""))
    with pytest.raises(ValueError):
        law.tracking_figures(tracking_log().replace("ends 0.790000", "ends nan"))
    with pytest.raises(ValueError):
        law.tracking_figures(tracking_log().replace("ends 0.790000 1.290000", "ends 1.290000 0.790000"))


def shares_log(centres=(-0.15, -0.115, 0.13, 0.195), reference=1.04, half=0.25, points=17):
    lines = []
    for v in np.linspace(reference - half, reference + half, points):
        shares = [1 / (1 + np.exp(-(v - reference - centre) / 0.04)) for centre in centres]
        lines.append(f"share {v:.6f} " + " ".join(f"{share:.6g}" for share in shares))
    return "\n".join(lines) + "\n"


def test_share_centres_name_each_cell_in_either_order():
    vctl, shares = law.read_shares(shares_log())
    centres = law.share_centres(vctl, shares)
    assert [centre - 1.04 for centre in centres] == pytest.approx([-0.15, -0.115, 0.13, 0.195], abs=2e-3)
    lines = shares_log().splitlines()
    assert law.read_shares("\n".join(lines[::-1]) + "\n")[1] == pytest.approx(shares)


def test_share_centre_is_none_where_a_pair_never_crosses_half():
    vctl, shares = law.read_shares(shares_log(centres=(-0.15, -0.115, 0.13, 0.40)))
    assert law.share_centres(vctl, shares)[3] is None


def test_shares_must_be_whole_and_rising():
    with pytest.raises(ValueError):
        law.read_shares(shares_log().replace("share", "shared"))
    short = "\n".join(line.rsplit(" ", 1)[0] for line in shares_log().splitlines()) + "\n"
    with pytest.raises(ValueError):
        law.read_shares(short)
    with pytest.raises(ValueError):
        law.read_shares(shares_log().replace("share 0.790000 ", "share 0.790000 1.5 "))
    vctl, shares = law.read_shares(shares_log())
    with pytest.raises(ValueError):
        law.share_centres(vctl, shares[::-1])


# operating points

def test_operating_targets_are_200_mv_out():
    assert operating.TARGETS["50mv"] == pytest.approx(12.0412, abs=1e-4)
    assert operating.TARGETS["0p5mv"] == pytest.approx(52.0412, abs=1e-4)


def bypass_log(rs=900.0, low=(0.92, 12.03, 540000.0), high=(1.2, 52.05, 90.0)):
    return (f"rs_ohm {rs}\nvcref 1.036\n"
            f"operating 50mv {low[0]} {low[1]} {low[2]}\n"
            f"operating 0p5mv {high[0]} {high[1]} {high[2]}\n")


def test_bypass_reads_msh_over_rs_at_both_points():
    found = operating.bypass_figures(bypass_log())
    assert found["msh_over_rs_50mv"] == pytest.approx(600.0)
    assert found["msh_over_rs_0p5mv"] == pytest.approx(0.1)
    assert found["vctl_50mv_v"] == pytest.approx(0.92)
    assert found["vctl_0p5mv_v"] == pytest.approx(1.2)
    halved = operating.bypass_figures(bypass_log(rs=1800.0))
    assert halved["msh_over_rs_50mv"] == pytest.approx(300.0)
    swapped = "\n".join(bypass_log().splitlines()[::-1]) + "\n"
    assert operating.bypass_figures(swapped) == found


def test_bypass_fails_without_its_inputs():
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log().replace("rs_ohm 900.0\n", ""))
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log().replace("operating 0p5mv", "operating 5mv"))
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log(low=(0.92, 12.03, "nan")))
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log(high=(1.2, 52.05, -90.0)))
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log() + "operating 50mv 0.93 12.04 500000.0\n")


def test_a_search_that_missed_its_gain_fails():
    # ran out of range: ends at vcref + W short of 52 dB
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log(high=(1.286, 49.8, 80.0)))
    with pytest.raises(ValueError):
        operating.bypass_figures(bypass_log(low=(0.786, 12.3, 900000.0)))


def test_noise_at_the_operating_point():
    text = "vcref 1.036\noperating 0p5mv 1.2006 52.048\nnoise_nv 9.53\n"
    assert operating.noise_figures(text) == {"vctl_0p5mv_v": pytest.approx(1.2006), "noise_in_nv": pytest.approx(9.53)}
    with pytest.raises(ValueError):
        operating.noise_figures(text.replace("noise_nv 9.53\n", ""))
    with pytest.raises(ValueError):
        operating.noise_figures(text.replace("52.048", "40.0"))


def write_staircase(folder, gain_db=12.0, compress=0.0, hd3=0.01, amplitudes=(0.01, 0.05, 0.08, 0.12)):
    """Records of a staircase whose output gain falls by compress dB per 10 mV past 10 mV."""
    time = np.arange(0, 3e-6, 1e-9)
    omega = 2 * np.pi * 5e6
    for applied in amplitudes:
        gain = 10 ** ((gain_db - compress * (applied - 0.01) / 0.01) / 20)
        out = applied * gain * (np.sin(omega * time) + hd3 * np.sin(3 * omega * time))
        rows = np.column_stack([time, 0.9 + applied / 2 * np.sin(omega * time), 0.9 - applied / 2 * np.sin(omega * time),
                                0.9 + out / 2, 0.9 - out / 2])
        np.savetxt(folder / f"p1db_{applied}.wrdata", rows, header="time v(inp) v(inn) v(outp) v(outn)", comments="")


def test_compression_and_third_harmonic(tmp_path):
    write_staircase(tmp_path, compress=0.25, hd3=0.01)
    found = operating.compression_figures("operating 50mv 0.92 12.04\n", tmp_path)
    # 1 dB down at 50 mV, where the staircase holds a run
    assert found["p1db_in_mv"] == pytest.approx(50.0, abs=0.5)
    assert found["hd3_50mv_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["vctl_50mv_v"] == pytest.approx(0.92)


def test_compression_needs_a_run_at_50_mv(tmp_path):
    write_staircase(tmp_path, amplitudes=(0.01, 0.04, 0.08, 0.12))
    with pytest.raises(ValueError):
        operating.compression_figures("operating 50mv 0.92 12.04\n", tmp_path)
    with pytest.raises(ValueError):
        operating.compression_figures("", tmp_path)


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

def gc_line(v, sides, input, bleed):
    return f"point {v} " + " ".join(f"{a} {b}" for a, b in sides) + f" {input} {bleed}\n"


def test_gc_range_figures_pick_the_smaller_bleed_in_either_order():
    settled_low, settled_high = [(1e-6, 99e-6)] * 4, [(98e-6, 2e-6)] * 4
    for low_bleed, high_bleed in ((5e-6, 20e-6), (20e-6, 5e-6)):
        text = gc_line(0.8, settled_low, 50e-6, low_bleed) + gc_line(1.3, settled_high, 200e-6, high_bleed * 4)
        low, high, bleed = gc_range.figures(gc_range.read_points(text))
        assert low == pytest.approx(0.01)
        assert high == pytest.approx(0.02)
        assert bleed == pytest.approx(min(low_bleed / 50e-6, high_bleed * 4 / 200e-6))


def test_gc_range_takes_the_worst_pair_wherever_it_sits():
    for worst in range(4):
        low_sides = [(1e-6, 99e-6)] * 4
        high_sides = [(99e-6, 1e-6)] * 4
        low_sides[worst] = (10e-6, 90e-6)
        high_sides[3 - worst] = (80e-6, 20e-6)
        text = gc_line(0.8, low_sides, 50e-6, 10e-6) + gc_line(1.3, high_sides, 50e-6, 10e-6)
        low, high, _ = gc_range.figures(gc_range.read_points(text))
        assert low == pytest.approx(0.10)
        assert high == pytest.approx(0.20)


def test_gc_range_needs_both_ends_and_every_pair():
    with pytest.raises(ValueError):
        gc_range.read_points(gc_line(0.8, [(1e-6, 99e-6)] * 4, 50e-6, 5e-6))
    with pytest.raises(ValueError):
        gc_range.read_points(gc_line(0.8, [(1e-6, 99e-6)] * 3, 50e-6, 5e-6)
                             + gc_line(1.3, [(1e-6, 99e-6)] * 3, 50e-6, 5e-6))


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
