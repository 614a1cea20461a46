"""Figures of the benches that find the loop's operating points themselves: the vctl at which the
forward gain holds 200 mV out for 50 mV and for 0.5 mV in, and what is measured there."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .law import read_value as read_number
from .measure import MeasurementError, differential_amplitude, hd3_dbc, read_wrdata
from .p1db import CARRIER, CYCLES, compression_point, gains

OUTPUT = 0.2
INPUTS = {"50mv": 0.05, "0p5mv": 0.0005}
TARGETS = {name: 20 * math.log10(OUTPUT / applied) for name, applied in INPUTS.items()}

# A search that ran out of range ends at a control end with the wrong gain; 0.1 dB is ten times
# what twelve halvings of 0.5 V leave at 160 dB/V.
GAIN_TOLERANCE_DB = 0.1

# the run of the compression staircase taken for the third harmonic at 50 mV
HARMONIC_INPUT = 0.05
HARMONIC_TOLERANCE = 0.05


def read_operating(text, name):
    """(vctl, gain in dB, further numbers) of the one 'operating NAME' line, its gain checked."""
    rows = [line.split()[2:] for line in text.splitlines() if line.split()[:2] == ["operating", name]]
    if len(rows) != 1 or len(rows[0]) < 2:
        raise ValueError(f"one 'operating {name}' line with vctl and gain expected, found {len(rows)}")
    numbers = [float(word) for word in rows[0]]
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"operating {name}: not a number")
    vctl, gain = numbers[:2]
    if abs(gain - TARGETS[name]) > GAIN_TOLERANCE_DB:
        raise ValueError(f"operating {name}: {gain:.3f} dB at {vctl:.4f} V, the search missed "
                         f"{TARGETS[name]:.3f} dB")
    return vctl, gain, numbers[2:]


def bypass_figures(text):
    """MSH's resistance over RS at both operating points."""
    rs = read_number(text, "rs_ohm")
    if rs <= 0:
        raise ValueError(f"RS of {rs} Ohm is not positive")
    found = {"rs_ohm": rs}
    for name in INPUTS:
        vctl, _, extra = read_operating(text, name)
        if len(extra) != 1 or extra[0] <= 0:
            raise ValueError(f"operating {name}: no positive MSH resistance")
        found[f"vctl_{name}_v"] = vctl
        found[f"msh_over_rs_{name}"] = extra[0] / rs
    return found


def noise_figures(text):
    vctl, _, _ = read_operating(text, "0p5mv")
    noise = read_number(text, "noise_nv")
    if noise <= 0:
        raise ValueError(f"noise of {noise} nV/rtHz is not positive")
    return {"vctl_0p5mv_v": vctl, "noise_in_nv": noise}


def harmonic_run(folder):
    """The staircase record whose input is nearest 50 mV, which must lie within 5 % of it."""
    best = None
    for path in folder.glob("p1db_*.wrdata"):
        time, (inp, inn, outp, outn) = read_wrdata(path, ["inp", "inn", "outp", "outn"])
        applied = differential_amplitude(time, inp, inn, CARRIER, CYCLES).amplitude
        if best is None or abs(applied - HARMONIC_INPUT) < abs(best[0] - HARMONIC_INPUT):
            best = (applied, time, np.asarray(outp) - np.asarray(outn))
    if best is None or abs(best[0] - HARMONIC_INPUT) > HARMONIC_TOLERANCE * HARMONIC_INPUT:
        raise MeasurementError(f"no run of the staircase in {folder} near {HARMONIC_INPUT * 1e3:.0f} mV")
    return best


def compression_figures(text, folder):
    vctl, _, _ = read_operating(text, "50mv")
    points = gains(folder)
    found = compression_point(points)
    if found is None:
        # no 1 dB drop within the steps, so the largest step is a lower bound
        print(f"operating: gain within 1 dB up to {points[-1, 0] * 1e3:.1f} mV, the largest step",
              file=sys.stderr)
        found = points[-1, 0]
    applied, time, output = harmonic_run(folder)
    return {"vctl_50mv_v": vctl, "p1db_in_mv": found * 1e3, "hd3_50mv_dbc": hd3_dbc(time, output, CARRIER, CYCLES)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("bypass", "compression", "noise"))
    bench = parser.parse_args(argv).bench
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        text = log.read_text()
        if bench == "bypass":
            found = bypass_figures(text)
        elif bench == "noise":
            found = noise_figures(text)
        else:
            found = compression_figures(text, folder)
    except (OSError, ValueError) as error:
        print(f"operating: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
