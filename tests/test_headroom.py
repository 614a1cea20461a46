from pathlib import Path

import pytest

from howlevelagc import headroom
from howlevelagc.headroom import DEVICES, GROUPS, judge, margins, read_log

from headroom_logs import device_lines, end_lines, log_text

CASES = Path(__file__).parent / "cases"


def run_post(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return headroom.main()


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# device table

def test_every_device_is_filed_by_its_full_path():
    assert DEVICES["x1.xm2a"] == ("sink", "tails of the input cell (input at 0.9 V)")
    assert DEVICES["x3.xm2"] == ("sink", "tails of cells 2 to 4")
    assert DEVICES["xgc.xm3_1"] == ("sink", "gain_ctrl tails")
    assert DEVICES["xgc.xm4_4"] == ("sink", "gain_ctrl tails")
    assert DEVICES["xout.xmt"] == ("sink", "output-stage tail")
    assert DEVICES["xout.xm1"] == ("out_pair", "output-stage pair")
    assert DEVICES["xout.xm2"] == ("out_pair", "output-stage pair")
    assert DEVICES["x4.xm1b"] == ("in_pair", "input pairs")
    assert DEVICES["x2.xm4a"][0] == "bleed"
    assert DEVICES["x2.xm8a"][0] == "sense"
    assert len(DEVICES) == 4 * 8 + 1 + 12
    assert {group for group, _ in DEVICES.values()} == set(GROUPS)


def test_device_table_refuses_a_path_twice():
    with pytest.raises(ValueError, match="twice"):
        headroom.device_table((("xout.xm2", "out_pair", "pair"), ("xout.xm2", "sink", "tail")))


def test_group_margins():
    assert {group: round(item.least * 1e3) for group, item in GROUPS.items()} == {
        "sink": 50, "bleed": 100, "sense": 150, "in_pair": 50, "out_pair": 100}


# worst pick

@pytest.mark.parametrize("first, last", [(0.061, 0.062), (0.062, 0.061)])
def test_worst_of_a_group_in_either_order_within_an_end(first, last):
    points = read_log(log_text(most={"x1.xm2a": first, "xout.xmt": last}))
    margin, (end, device) = margins(points)["sink"]
    assert margin == pytest.approx(min(first, last))
    assert end == "top"
    assert device == ("x1.xm2a" if first < last else "xout.xmt")


@pytest.mark.parametrize("most, least", [(0.121, 0.122), (0.122, 0.121)])
def test_worst_of_a_group_in_either_order_across_the_ends(most, least):
    name = "x3.xm4b"
    points = read_log(log_text(most={name: most}, least={name: least}))
    margin, (end, device) = margins(points)["bleed"]
    assert margin == pytest.approx(min(most, least))
    assert end == ("top" if most < least else "bottom")
    assert device == name


def test_out_stage_m2_is_held_as_the_output_pair(tmp_path, monkeypatch, capsys):
    # 70 mV meets a sink's 50 mV and misses the pair's 100 mV
    points = read_log(log_text(least={"xout.xm2": 0.07}))
    found = margins(points)
    assert found["out_pair"][0] == pytest.approx(0.07)
    assert found["out_pair"][1] == ("bottom", "xout.xm2")
    assert found["sink"][0] == pytest.approx(0.20)

    assert run_post(tmp_path, monkeypatch, log_text(least={"xout.xm2": 0.07})) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["out_pair_margin_mv"] == pytest.approx(70.0)
    assert printed["sink_margin_mv"] == pytest.approx(200.0)


def test_input_pair_is_judged(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, log_text(most={"x2.xm1b": 0.03})) == 0
    output = capsys.readouterr().out
    assert figures(output)["in_pair_margin_mv"] == pytest.approx(30.0)
    assert "in_pair: 30 mV at the top end in x2.xm1b" in output


def test_every_group_is_printed_once(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, log_text()) == 0
    assert figures(capsys.readouterr().out) == {
        "sink_margin_mv": 200.0, "bleed_margin_mv": 300.0, "sense_overdrive_mv": 300.0,
        "in_pair_margin_mv": 300.0, "out_pair_margin_mv": 400.0}


def test_every_device_is_judged_at_both_ends():
    found = judge(read_log(log_text()))
    assert len(found) == 2 * len(DEVICES)
    assert {(end, name) for _, _, end, name, _ in found} == {
        (end, name) for end in ("bottom", "top") for name in DEVICES}


# a real log

def test_log_of_the_bench_at_tt():
    found = margins(read_log((CASES / "headroom_tt.log").read_text()))
    assert found["sink"][0] == pytest.approx(2.0146697751e-01 - 7.7096700896e-02)
    assert found["sink"][1] == ("top", "x1.xm2a")
    assert found["in_pair"][0] == pytest.approx(4.9787592347e-01 - 6.0336401496e-02)
    assert found["in_pair"][1] == ("bottom", "x2.xm1a")


# inputs that must fail

def test_unknown_device_fails(tmp_path, monkeypatch, capsys):
    text = log_text() + "\n".join(device_lines("xout.xmb", 0.3, 0.1)) + "\n"
    with pytest.raises(ValueError, match="no headroom group.*xout.xmb"):
        margins(read_log(text))
    assert run_post(tmp_path, monkeypatch, text) == 1
    assert "xout.xmb" in capsys.readouterr().err


def test_device_left_out_fails():
    with pytest.raises(ValueError, match="not printed.*x3.xm1b"):
        margins(read_log(log_text(leave_out=("x3.xm1b",))))


def test_missing_quantity_fails():
    text = "\n".join(line for line in log_text().splitlines()
                     if not line.startswith("@m.xout.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]"))
    with pytest.raises(ValueError, match="xout.xm2 has no vdsat"):
        margins(read_log(text))


@pytest.mark.parametrize("keep", ["1.3", "0.8"])
def test_missing_control_end_fails(keep, tmp_path, monkeypatch):
    lines = log_text().splitlines()
    start = lines.index("end 0.8")
    text = "\n".join(lines[:start] if keep == "1.3" else lines[start:])
    with pytest.raises(ValueError, match="both control ends"):
        read_log(text)
    assert run_post(tmp_path, monkeypatch, text) == 1


@pytest.mark.parametrize("text, message", [("end 1.3\nend 1.3\n", "printed twice"),
                                           ("end top\n", "unexpected control end")])
def test_repeated_or_unreadable_control_end_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_log(text)


def test_three_control_ends_fail():
    text = log_text() + "\n".join(end_lines("1.05", {}, ())) + "\n"
    with pytest.raises(ValueError, match="both control ends"):
        read_log(text)


@pytest.mark.parametrize("garbled", [
    "@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vd",
    "@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] = 1.64e-0x",
    "@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] =",
    "@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] = nan",
    "v(o1p) = 9.1e-01 9.2e-01",
])
def test_garbled_line_fails(garbled, tmp_path, monkeypatch):
    lines = log_text().splitlines()
    lines.insert(lines.index("end 0.8") + 3, garbled)
    text = "\n".join(lines)
    with pytest.raises(ValueError, match="unreadable operating point"):
        read_log(text)
    assert run_post(tmp_path, monkeypatch, text) == 1


def test_quantity_printed_twice_fails():
    lines = log_text().splitlines()
    lines.insert(lines.index("end 0.8") + 1, lines[lines.index("end 0.8") + 7])
    with pytest.raises(ValueError, match="printed twice"):
        read_log("\n".join(lines))


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert headroom.main() == 1
    assert "run.log" in capsys.readouterr().err
