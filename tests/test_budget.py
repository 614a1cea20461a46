import json
import math
import shutil
from pathlib import Path

import pytest

from howlevelagc import budget
from howlevelagc.budget import (NEPER_DB, BudgetError, Loop, db, detector_gain_share, finite_gain_share,
                                headroom_table, loop_response, loop_tau, main, noise_share, offset_share,
                                read_run, relative_share, ripple_share, worst)
from howlevelagc.headroom import margins, read_log

from headroom_logs import log_text

CASE = Path(__file__).parent / "cases" / "budget" / "run"
SPEC = "agc/spec"


@pytest.fixture
def run(tmp_path):
    """A copy of the hand-written run, free to edit."""
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def plain_loop(**changes):
    values = dict(kdet=2.0, vdet_top=1.5, attack=2e-6, decay=2e-6, gm=1e-6, source=600e-9, sink=500e-9,
                  cap=250e-12, kappa=300 / NEPER_DB)
    values.update(changes)
    return Loop(**values)


# shares with known answers

def test_offset_share_of_14_mv_on_vref():
    assert offset_share(14e-3 / 3, 0.40) == pytest.approx(0.3, abs=0.01)
    assert offset_share(14e-3 / 3, 0.40) == pytest.approx(-db(1 - 0.035))
    assert offset_share(4e-3 / 3, 0.40, mean=-10e-3) == offset_share(14e-3 / 3, 0.40)


def test_relative_share_takes_the_worse_sign():
    assert relative_share(0.1) == pytest.approx(-db(0.9))
    assert relative_share(-0.1) == relative_share(0.1)
    assert relative_share(1.0) == math.inf


def test_detector_gain_share_either_side():
    assert detector_gain_share(2.0) == 0.0
    assert detector_gain_share(1.9) == pytest.approx(-db(0.95))
    assert detector_gain_share(2.2) == pytest.approx(db(1.1))


def test_finite_gain_share():
    vctl_span = math.log(100) / 12.4
    assert finite_gain_share(vctl_span, 100, 0.40) == pytest.approx(-db(1 - vctl_span / 100 / 0.40))
    assert finite_gain_share(vctl_span, 10, 0.40) > 5 * finite_gain_share(vctl_span, 100, 0.40)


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


def test_worst_in_either_order():
    assert worst({"tt": 0.1, "ss_cold": 0.3}) == ("ss_cold", 0.3)
    assert worst({"ss_cold": 0.3, "tt": 0.1}) == ("ss_cold", 0.3)
    assert worst({"tt": 0.3, "ss_cold": 0.1}) == ("tt", 0.3)
    with pytest.raises(BudgetError):
        worst({})


# loop dynamics

def test_loop_tau():
    plan = plain_loop(cap=64e-12, gm=1e-6, kappa=12.4)
    assert loop_tau(plan) == pytest.approx(12.9e-6, rel=1e-3)
    assert loop_tau(plan._replace(gm=2e-6)) == pytest.approx(6.45e-6, rel=1e-3)


def test_small_step_decays_with_tau():
    loop = plain_loop(attack=10e-9, decay=10e-9, source=1e-3, sink=1e-3)
    tau = loop_tau(loop)
    start = 0.1
    vdet = loop.kdet * loop.target * math.exp(start / NEPER_DB)
    time, error = loop_response(loop, start, vdet, 3 * tau)
    assert error[-1] == pytest.approx(start * math.exp(-3), rel=0.02)


def test_error_is_taken_from_the_settled_level():
    # kdet 5 % high settles 0.45 dB low, which the detector gain share holds, not the dynamics
    loop = plain_loop(kdet=2.1)
    _, error = loop_response(loop, 0.0, loop.vref, 20e-6)
    assert abs(error).max() == pytest.approx(0.0, abs=1e-9)
    _, error = loop_response(loop, 1.0, loop.vref, 200e-6)
    assert abs(error[-1]) < 1e-3


def test_slew_limit_by_direction():
    # a large step runs at the limit of its own side: sink for an output above target
    loop = plain_loop(attack=10e-9, decay=10e-9, gm=20e-6)
    ramp = 1e-6
    for start, limit in ((20.0, loop.sink), (-20.0, loop.source)):
        vdet = min(loop.kdet * loop.target * 10 ** (start / 20), loop.vdet_top)
        _, error = loop_response(loop, start, vdet, ramp)
        moved = abs(error[-1] - start)
        assert moved == pytest.approx(NEPER_DB * loop.kappa * limit / loop.cap * ramp, rel=0.02)


# figures read from the run

def test_figures_of_the_case():
    found = read_run(CASE)
    assert found.commit == "0123456789abcdef0123456789abcdef01234567" and found.clean
    assert found.verdict == "OPEN"
    assert list(found.corners) == ["tt", "ss_cold"]
    tt, cold = found.corners["tt"], found.corners["ss_cold"]

    # straight laws of 300 and 240 dB/V, detector 2 V/V, so 200 mV settles
    assert tt.kappa.value == pytest.approx(300 / NEPER_DB, rel=1e-6)
    assert cold.kappa.value == pytest.approx(240 / NEPER_DB, rel=1e-6)
    assert tt.vctl_low.value == pytest.approx(0.9 + db(0.2 / 0.5e-3) / 300, abs=1e-9)
    assert tt.vctl_high.value == pytest.approx(0.9 + db(0.2 / 50e-3) / 300, abs=1e-9)

    assert (tt.kdet.value, cold.kdet.value) == (2.0, 1.9)
    assert tt.kdet.source == "det_transfer kdet" and cold.kdet.corner == "ss_cold"
    assert cold.gm.value == pytest.approx(0.8e-6) and cold.gain.value == 500
    assert cold.source_top.value == pytest.approx(350e-9)
    assert (cold.source.value, cold.sink.value) == pytest.approx((450e-9, 400e-9))
    assert cold.cap.value == pytest.approx(180e-12)
    assert (cold.attack.value, cold.vdet_top.value) == pytest.approx((2.5e-6, 1.4))
    assert tt.noise_rms.value == pytest.approx(50e-6) and tt.noise_band.value == pytest.approx(50e6)

    assert found.int_offset.mean == pytest.approx(0.0, abs=1e-12)
    assert found.int_offset.sigma == pytest.approx(1e-3)
    assert found.out_offset.mean == pytest.approx(10e-3)
    assert found.loop_mismatch.sigma == pytest.approx(2e-3)


def test_shares_of_the_case():
    table = budget.shares(read_run(CASE))
    assert table["detector gain spread"] == (pytest.approx(-db(0.95)), "ss_cold")
    # closed loop 1 % sigma on vref, with the integrator's 1 mV
    sigma = math.hypot(0.01 * 0.40, 1e-3)
    assert table["detector and integrator offset"][0] == pytest.approx(relative_share(3 * sigma, 0.40))
    assert table["integrator finite gain"] == (pytest.approx(relative_share(40 / 240 / 500, 0.40)), "ss_cold")
    assert table["output-stage offset"][0] == pytest.approx(relative_share(16e-3 * 3e-6 / 30e-3))
    assert table["output noise at 0.5 mV"] == (pytest.approx(noise_share(0.2, 60e-6 * 400, 1)), "ss_cold")


def test_worst_corner_follows_the_figure(run):
    spec = run / SPEC
    edit(spec / "det_transfer/tt/run.log", "kdet = 2.0000000000e+00", "kdet = 1.8500000000e+00")
    assert budget.shares(read_run(run))["detector gain spread"] == (pytest.approx(-db(0.925)), "tt")

    edit(spec / "det_transfer/ss_cold/run.log", "kdet = 1.9000000000e+00", "kdet = 2.2000000000e+00")
    assert budget.shares(read_run(run))["detector gain spread"] == (pytest.approx(db(1.1)), "ss_cold")


def test_source_limit_is_the_smaller_of_two_benches(run):
    assert budget.loop_of(read_run(run).corners["tt"]).source == pytest.approx(550e-9)
    edit(run / SPEC / "int_headroom/tt/run.log", "5.5000000000e-01", "7.5000000000e-01")
    assert budget.loop_of(read_run(run).corners["tt"]).source == pytest.approx(600e-9)


# missing, garbled or unfinished inputs

@pytest.mark.parametrize("change, message", [
    (lambda run: (run / "commit.txt").unlink(), "commit.txt"),
    (lambda run: (run / "agc/report.json").unlink(), "report.json"),
    (lambda run: (run / "agc/report.json").write_text("{\"verdict\": "), "report.json"),
    (lambda run: shutil.rmtree(run / SPEC / "det_offset/ss_cold"), "no run at ss_cold"),
    (lambda run: shutil.rmtree(run / SPEC / "int_offset/tt_sample_2"), "without a gap"),
    (lambda run: (run / SPEC / "int_dc/tt/run.log").write_text("int_gm_us = 1.0\n"), "no 'int_gm_rout = value'"),
    (lambda run: edit(run / SPEC / "det_transfer/tt/run.log", "kdet = 2.0000000000e+00", "kdet = nan"), "nan"),
    (lambda run: edit(run / SPEC / "int_headroom/tt/run.log", "5.5000000000e-01", "fifty"), "not a number"),
    (lambda run: edit(run / SPEC / "model/tt/command.log", "C 250.00 pF", "C pF"), "unparsed line"),
    (lambda run: edit(run / SPEC / "model/tt/command.log", "noise: 50.0 uV", "nothing: 50.0 uV"), "'noise:'"),
    (lambda run: edit(run / SPEC / "model/tt/command.log", "clamp: 0.0200 nA", "clamped: 0.0200 nA"), "'clamp:'"),
    (lambda run: edit(run / SPEC / "model/ss_cold/command.log", "1.5000 nA at", "1.5000 uA at"), "unparsed line"),
    (lambda run: edit(run / SPEC / "model/tt/command.log", "law 1.050 V 45.00 dB", "law 1.050 V 15.00 dB"),
     "outside the gain range"),
    (lambda run: edit(run / SPEC / "offset/tt_sample_3/run.log", "out_offset_mv = 12", "out_offset_mv = 12\n"
                                                                  "out_offset_mv = 12"), "printed 2 times"),
])
def test_missing_or_garbled_input_fails(run, capsys, change, message):
    change(run)
    with pytest.raises(BudgetError, match=message):
        read_run(run)
    assert main(["--run", str(run)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("report", [{"verdict": "PARTIAL", "not_run": []},
                                    {"verdict": "FAIL", "not_run": ["spec:loop_mismatch"]}])
def test_unfinished_run_fails(run, report):
    path = run / "agc/report.json"
    whole = json.loads(path.read_text())
    whole.update(report)
    path.write_text(json.dumps(whole))
    with pytest.raises(BudgetError, match="partial run"):
        read_run(run)


def test_run_is_required(capsys):
    with pytest.raises(SystemExit):
        main([])


# report and exit status

def test_main_passes_with_the_case(capsys):
    assert main(["--run", str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "0123456789abcdef0123456789abcdef01234567 (clean)" in out
    assert "total" in out and "OVER" not in out and "OUTSIDE" not in out
    assert "det_transfer kdet" in out and "model C" in out


def test_main_fails_on_large_offset(run, capsys):
    edit(run / SPEC / "int_offset/tt_sample_3/run.log", "int_offset_mv = 1.0", "int_offset_mv = 40.0")
    assert main(["--run", str(run)]) == 1
    assert "OVER" in capsys.readouterr().out


def test_main_fails_when_settling_leaves_window(run, capsys):
    edit(run / SPEC / "model/ss_cold/command.log", "C 180.00 pF", "C 20.00 pF")
    assert main(["--run", str(run)]) == 1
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
    assert main(["--run", str(CASE), "--headroom", str(path)]) == 1
    assert "SHORT" in capsys.readouterr().out

    path.write_text(log_text())
    assert main(["--run", str(CASE), "--headroom", str(path)]) == 0


def test_headroom_unreadable_log_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(leave_out=("xout.xmt",)))
    assert main(["--run", str(CASE), "--headroom", str(path)]) == 1
    assert "xout.xmt" in capsys.readouterr().err
    assert main(["--run", str(CASE), "--headroom", str(tmp_path / "absent.log")]) == 1


def test_headroom_needs_both_ends():
    with pytest.raises(ValueError, match="both control ends"):
        read_log("\n".join(log_text().splitlines()[:10]))
    with pytest.raises(ValueError, match="before any control end"):
        read_log("@m.x.msky130_fd_pr__nfet_01v8_lvt[vds] = 0.1")


def test_clamp_leakage_share_at_its_worst_corner(run):
    table = budget.shares(read_run(run))
    value, where = table["clamp leakage"]
    gm = read_run(run).corners["ss_cold"].gm.value
    assert where == "ss_cold"
    assert value == pytest.approx(relative_share(1.5e-9 / gm, 0.40))
