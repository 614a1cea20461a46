"""Gain-law figures from the fwd_law bench: the largest error from a straight dB-linear fit."""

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


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        vctl, gain_db = read_law(log.read_text())
    except (OSError, ValueError) as error:
        print(f"law: {log}: {error}", file=sys.stderr)
        return 1
    error, slope = fit_error_db(vctl, gain_db)
    print(f"law_slope_db_per_v = {slope:.2f}")
    print(f"fit_err_db = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
