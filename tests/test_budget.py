import math

import pytest

from howlevelagc import budget
from howlevelagc.budget import (DESIGN, db, finite_gain_share, headroom_table, kdet_spread_share,
                                loop_response, loop_tau, main, noise_share, offset_share, output_noise_rms,
                                relative_share, ripple_share)
from howlevelagc.headroom import margins, read_log

from headroom_logs import log_text


# shares with known answers

def test_offset_share_of_14_mv_on_vref():
    assert offset_share(14e-3 / 3, 0.40) == pytest.approx(0.3, abs=0.01)
    assert offset_share(14e-3 / 3, 0.40) == pytest.approx(-db(1 - 0.035))


def test_relative_share_takes_the_worse_sign():
    assert relative_share(0.1) == pytest.approx(-db(0.9))
    assert relative_share(-0.1) == relative_share(0.1)
    assert relative_share(1.0) == math.inf


def test_finite_gain_share():
    vctl_span = math.log(100) / 12.4
    assert vctl_span == pytest.approx(0.371, abs=1e-3)
    assert finite_gain_share(40, 12.4, 100, 0.40) == pytest.approx(-db(1 - vctl_span / 100 / 0.40))
    assert finite_gain_share(40, 12.4, 10, 0.40) > 5 * finite_gain_share(40, 12.4, 100, 0.40)


def test_noise_share_square_and_linear_rectifier():
    # square law reads sqrt(A^2 + 2 sigma^2)
    assert noise_share(0.2, 0.02, 2) == pytest.approx(db(math.sqrt(1.02)), rel=1e-3)

    # linear rectifier, folded normal mean averaged over the carrier phase
    sigma, amplitude, count = 0.02, 0.2, 20000
    total = 0.0
    for k in range(count):
        mu = amplitude * math.sin((k + 0.5) * math.pi / count)
        total += (sigma * math.sqrt(2 / math.pi) * math.exp(-mu**2 / (2 * sigma**2))
                  + mu * math.erf(mu / (sigma * math.sqrt(2))))
    expected = db(total / count / (2 * amplitude / math.pi))
    assert noise_share(0.2, 0.02, 1) == pytest.approx(expected, rel=2e-3)
    assert noise_share(0.2, 0.0, 1) == pytest.approx(0.0, abs=1e-9)


def test_ripple_share_by_hand():
    ripple = 0.40 * (1 - math.exp(-0.05)) / math.pi
    vctl = 1e-6 * ripple / (2 * math.pi * 10e6 * 64e-12)
    assert ripple_share(0.40, 2e-6, 100e-9, 1e-6, 64e-12, 12.4) == pytest.approx(
        vctl * 12.4 * 20 / math.log(10))


def test_kdet_spread_share_any_corner_order():
    assert kdet_spread_share(0.0, 2e-6, 100e-9, 1.0, 1.0) == 0.0
    assert kdet_spread_share(0.05, 2e-6, 100e-9, 1.0, 1.0) == pytest.approx(-db(0.95))
    forward = kdet_spread_share(0.0, 2e-6, 100e-9, 0.75, 1.3)
    assert forward == kdet_spread_share(0.0, 2e-6, 100e-9, 1.3, 0.75)
    assert 0.01 < forward < 0.1


# loop dynamics

def test_loop_tau():
    plan = dict(DESIGN, int_cap=64e-12, int_gm=1e-6, vref=0.40, kappa=12.4)
    assert loop_tau(plan) == pytest.approx(12.9e-6, rel=1e-3)
    assert loop_tau(dict(plan, int_gm=2e-6)) == pytest.approx(6.45e-6, rel=1e-3)


def test_output_noise_through_gain_and_pole():
    # 10 nV/rtHz at 400 V/V into a 15 MHz pole: 4 uV/rtHz over 23.6 MHz of noise bandwidth
    assert output_noise_rms(10e-9, 400, 15e6) == pytest.approx(19.4e-3, rel=1e-2)


def test_small_step_decays_with_tau(monkeypatch):
    monkeypatch.setitem(DESIGN, "kdet", DESIGN["vref"] / DESIGN["target"])
    monkeypatch.setitem(DESIGN, "hold_tau", 10e-9)
    monkeypatch.setitem(DESIGN, "int_current_limit", 1e-3)
    tau = loop_tau()
    start = 0.1
    vdet = DESIGN["kdet"] * DESIGN["target"] * math.exp(start / budget.NEPER_DB)
    time, error = loop_response(start, vdet, 3 * tau)
    assert error[-1] == pytest.approx(start * math.exp(-3), rel=0.02)


def test_settling_inside_window_and_down_slower():
    for label, tau, up, down in budget.settling():
        assert 20e-6 <= up <= 100e-6, label
        assert 20e-6 <= down <= 100e-6, label
        assert down > up


# report and exit status

def test_main_passes_with_plan_numbers(capsys):
    assert main([]) == 0
    out = capsys.readouterr().out
    assert "total" in out and "OVER" not in out and "OUTSIDE" not in out


def test_main_fails_on_large_offset(monkeypatch, capsys):
    monkeypatch.setitem(DESIGN, "int_offset_sigma", 27e-3)
    assert main([]) == 1
    assert "OVER" in capsys.readouterr().out


def test_main_fails_when_settling_leaves_window(monkeypatch, capsys):
    monkeypatch.setitem(DESIGN, "int_cap", 16e-12)
    assert main([]) == 1
    assert "OUTSIDE" in capsys.readouterr().out


# headroom

def test_headroom_picks_the_smallest_margin_in_either_order():
    for first, other in ((0.04, 0.22), (0.22, 0.04)):
        points = read_log(log_text(most={"x1.xm2a": first, "x3.xm2": other}))
        rows = {row[0]: row[1:] for row in headroom_table(points)}
        assert rows["tails of the input cell (input at 0.9 V)"] == pytest.approx((0.20, min(first, 0.20), 0.05))
        assert rows["tails of cells 2 to 4"] == pytest.approx((0.20, min(other, 0.20), 0.05))
        assert margins(points)["sink"][0] == pytest.approx(min(first, other))


def test_headroom_table_holds_each_stack_to_its_group():
    rows = {row[0]: row[1:] for row in headroom_table(read_log(log_text(least={"xout.xm2": 0.07})))}
    assert rows["output-stage pair"] == pytest.approx((0.07, 0.40, 0.10))
    assert rows["input pairs"] == pytest.approx((0.30, 0.30, 0.05))
    assert rows["output-stage tail"] == pytest.approx((0.20, 0.20, 0.05))


def test_headroom_short_stack_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(most={"x1.xm2a": 0.02}))
    assert main(["--headroom", str(path)]) == 1
    assert "SHORT" in capsys.readouterr().out

    path.write_text(log_text())
    assert main(["--headroom", str(path)]) == 0


def test_headroom_unreadable_log_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(leave_out=("xout.xmt",)))
    assert main(["--headroom", str(path)]) == 1
    assert "xout.xmt" in capsys.readouterr().err
    assert main(["--headroom", str(tmp_path / "absent.log")]) == 1


def test_headroom_needs_both_ends():
    with pytest.raises(ValueError, match="both control ends"):
        read_log("\n".join(log_text().splitlines()[:10]))
    with pytest.raises(ValueError, match="before any control end"):
        read_log("@m.x.msky130_fd_pr__nfet_01v8_lvt[vds] = 0.1")
