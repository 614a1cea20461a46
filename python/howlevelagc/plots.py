"""Datasheet curves from the folders of a whole sign-off run (build/signoff/agc/spec)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .law import read_law  # noqa: E402
from .measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot")


def _finish(figure, axes, xlabel, ylabel, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def gain_law(spec, out, corners=CORNERS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        vctl, gain = read_law((spec / "fwd_law" / corner / "run.log").read_text())
        axes.plot(vctl, gain, marker=".", label=corner)
    _finish(figure, axes, "vctl (V)", "forward gain at 5 MHz (dB)", out / "gain_law.png")


def detector(spec, out, corners=CORNERS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        # "detector 200 mV 0.4025 V", as the loop command prints its table
        rows = [(line.split()[1], line.split()[3])
                for line in (spec / "loop" / corner / "command.log").read_text().splitlines()
                if line.startswith("detector ") and line.split()[2:5:2] == ["mV", "V"]]
        if len(rows) < 2:
            raise ValueError(f"{spec / 'loop' / corner / 'command.log'}: no detector table")
        amplitude, vdet = np.array(rows, float).T
        axes.plot(amplitude, vdet, marker=".", label=corner)
    axes.axhline(0.40, color="grey", lw=0.8, ls="--")
    _finish(figure, axes, "output amplitude (mV peak differential)", "vdet (V)", out / "detector.png")


def closed_loop(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    for name, label in (("loop_lo", "0.5 mV"), ("loop_mid", "5 mV"), ("loop_hi", "50 mV")):
        time, (plus, minus, control) = read_wrdata(spec / "loop" / "tt" / f"{name}.wrdata", ["outp", "outn", "vctl"])
        difference = plus - minus
        # peak of each carrier cycle
        edges = np.arange(0, time[-1], 200e-9)
        index = np.searchsorted(time, edges)
        peaks = [np.abs(difference[a:b]).max() for a, b in zip(index[:-1], index[1:]) if b > a]
        top.plot(edges[1:len(peaks) + 1] * 1e6, np.array(peaks) * 1e3, label=label)
        bottom.plot(time * 1e6, control, label=label)
    top.set_ylabel("output peak (mV)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (us), started at the model's vctl")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "closed_loop.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howlevelagc.plots")
    parser.add_argument("--spec", default="build/signoff/agc/spec", help="run folder of a whole signoff run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        gain_law(spec, out)
        detector(spec, out)
        closed_loop(spec, out)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
