import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PORTS = ["d", "g", "s", "vss"]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device_with_sums():
    flat = "\n".join([
        ".subckt flat",
        f"X0 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=0.5",
        f"X1 s g d vss {NFET} ad=3 pd=8 as=5 ps=10 w=2 l=0.5",
        f"X2 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=0.5",
        "C0 d vss 1.5f",
        ".ends"])
    text, fingers, count = merge_fingers.merge(flat, PORTS, "cell")
    assert (fingers, count) == (3, 1)
    [device] = devices(text)
    assert device[1:5] == ["d", "g", "s", "vss"]
    found = values(device)
    # the reversed finger's as belongs to the drain d, its ad to the source s
    assert float(found["ad"]) == pytest.approx(1 + 5 + 1)
    assert float(found["as"]) == pytest.approx(2 + 3 + 2)
    assert float(found["pd"]) == pytest.approx(4 + 10 + 4)
    assert float(found["ps"]) == pytest.approx(6 + 8 + 6)
    assert float(found["w"]) == pytest.approx(6)
    assert found["nf"] == "3" and found["l"] == "0.5"
    assert "C0 d vss 1.5f" in text


def test_other_widths_lengths_and_gates_stay_apart():
    flat = "\n".join([
        f"X0 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X1 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=3 l=0.5",
        f"X2 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X3 d s g vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"])
    _, fingers, count = merge_fingers.merge(flat, PORTS, "cell")
    assert (fingers, count) == (4, 4)


def test_suffixes_names_and_floating_metal():
    flat = "\n".join([
        f"X0 a_1_2# g x1/s vss {NFET} ad=1k pd=4 as=1 ps=4 w=2 l=0.5",
        "C0 a_1_2# w_3_4# 2f"])
    text, _, _ = merge_fingers.merge(flat, ["a_1_2", "g", "x1_s", "vss"], "cell")
    found = values(devices(text)[0])
    assert float(found["ad"]) == pytest.approx(1000)
    assert devices(text)[0][1:4] == ["a_1_2", "g", "x1_s"]
    assert "Rfloat0 w_3_4 0 1e15" in text


def test_port_that_reaches_no_device_fails():
    flat = f"X0 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"
    with pytest.raises(SystemExit, match="outp"):
        merge_fingers.merge(flat, [*PORTS, "outp"], "cell")


@pytest.mark.parametrize("line", [f"X0 d g s vss {NFET} ad=1x pd=4 as=1 ps=4 w=2 l=0.5",
                                  "R0 d s 1k",
                                  f"X0 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 l=0.5"])
def test_garbled_lines_fail(line):
    with pytest.raises(SystemExit):
        merge_fingers.merge(line, PORTS, "cell")


def test_schematic_without_the_cell_fails():
    with pytest.raises(SystemExit, match="no .subckt"):
        merge_fingers.ports_of(".subckt other a b\n.ends\n", "cell")
    assert merge_fingers.ports_of(".subckt cell a b\n+ c\n.ends\n", "cell") == ["a", "b", "c"]
