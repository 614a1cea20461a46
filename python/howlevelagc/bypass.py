"""Bypass figures from the bypass bench: MSH over RS at the 50 mV and 0.5 mV operating points."""

import os
import sys
from pathlib import Path

import numpy as np

from .law import read_value

# forward gains that hold the output at 200 mV peak for 50 mV and 0.5 mV inputs
GAIN_50_MV = 20 * np.log10(200 / 50)
GAIN_0P5_MV = 20 * np.log10(200 / 0.5)


def read_points(text):
    """(vctl, gain in dB, MSH resistance in Ohm) of each 'bypass' line, in order of vctl."""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("bypass ")]
    if len(rows) < 3 or any(len(row) != 3 for row in rows):
        raise ValueError(f"{len(rows)} readable bypass points found, 3 or more needed")
    points = np.array(rows, float)
    if not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
        raise ValueError("a bypass point is not a positive number")
    return points[np.argsort(points[:, 0])]


def shunt_at_gain(points, gain_db):
    """MSH resistance where the law crosses gain_db, interpolated in log(R) along vctl."""
    vctl, gain, ohm = points.T
    if np.any(np.diff(gain) <= 0):
        raise ValueError("the law does not rise monotonically with vctl")
    if not gain[0] <= gain_db <= gain[-1]:
        raise ValueError(f"{gain_db:.1f} dB lies outside the law's {gain[0]:.1f} to {gain[-1]:.1f} dB")
    at = np.interp(gain_db, gain, vctl)
    return float(np.exp(np.interp(at, vctl, np.log(ohm)))), float(at)


def figures(text):
    rs = read_value(text, "rs_ohm")
    if rs <= 0:
        raise ValueError(f"RS of {rs} Ohm is not positive")
    points = read_points(text)
    low, low_at = shunt_at_gain(points, GAIN_50_MV)
    high, high_at = shunt_at_gain(points, GAIN_0P5_MV)
    return {"rs_ohm": rs, "vctl_50mv_v": low_at, "msh_over_rs_50mv": low / rs,
            "vctl_0p5mv_v": high_at, "msh_over_rs_0p5mv": high / rs}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = figures(log.read_text())
    except (OSError, ValueError) as error:
        print(f"bypass: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
