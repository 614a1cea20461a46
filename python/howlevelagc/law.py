"""Gain-law figures from the fwd_law and law_track benches: the largest error from a straight dB-linear fit."""

import os
import sys
from pathlib import Path

import numpy as np


def read_law(text):
    rows = [line.split()[1:3] for line in text.splitlines() if line.startswith("law ")]
    if len(rows) < 3:
        raise ValueError(f"{len(rows)} gain-law points found, 3 or more needed")
    law = np.array(rows, float)
    if not np.all(np.isfinite(law)):
        raise ValueError("a gain-law point is not a number")
    return law[:, 0], law[:, 1]


def fit_error_db(vctl, gain_db):
    """Largest distance of the law from its least-squares straight line, in dB."""
    slope, offset = np.polyfit(vctl, gain_db, 1)
    return float(np.max(np.abs(gain_db - (slope * vctl + offset)))), float(slope)


PLACES = {"vcref_v": 4, "law_slope_db_per_v": 2}


def read_value(text, name):
    """The number on the one line that starts with name."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 1:
        raise ValueError(f"one '{name} V' line expected, found {len(found)}")
    value = float(found[0][0])
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number")
    return value


def tracking_figures(text, tolerance=1e-3):
    """Gain at both ends, fit error and slope of a law swept over vcref - W to vcref + W.

    The sweep must start and end within tolerance of the range that the log's vcref and half
    lines give, so that a run which stopped early or drove the wrong range cannot pass.
    """
    reference = read_value(text, "vcref")
    half = read_value(text, "half")
    if half <= 0:
        raise ValueError(f"half width {half} V is not positive")
    vctl, gain_db = read_law(text)
    order = np.argsort(vctl)
    vctl, gain_db = vctl[order], gain_db[order]
    if abs(vctl[0] - (reference - half)) > tolerance or abs(vctl[-1] - (reference + half)) > tolerance:
        raise ValueError(f"law from {vctl[0]:.4f} to {vctl[-1]:.4f} V does not cover "
                         f"{reference - half:.4f} to {reference + half:.4f} V")
    error, slope = fit_error_db(vctl, gain_db)
    return {"vcref_v": reference, "gain_low_db": float(gain_db[0]), "gain_high_db": float(gain_db[-1]),
            "fit_err_db": error, "law_slope_db_per_v": slope}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        if argv == ["--track"]:
            figures = tracking_figures(text)
        else:
            vctl, gain_db = read_law(text)
            error, slope = fit_error_db(vctl, gain_db)
            figures = {"law_slope_db_per_v": slope, "fit_err_db": error}
    except (OSError, ValueError) as error:
        print(f"law: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{PLACES.get(name, 3)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
