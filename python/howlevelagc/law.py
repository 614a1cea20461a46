"""Gain-law figures from the fwd_law bench: both ends, the slope and the largest error from a straight
dB-linear fit over the clamp's range, and where each cell's steering pair crosses half way."""

import os
import sys
from pathlib import Path

import numpy as np

CELLS = 4
PLACES = {"vcref_v": 4, "law_slope_db_per_v": 2}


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


def read_value(text, name):
    """The number on the one line that starts with name."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 1:
        raise ValueError(f"one '{name}' line with one number expected, found {len(found)}")
    value = float(found[0][0])
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number")
    return value


def read_ends(text):
    """(bottom, top) of the clamp range from the one 'ends' line."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["ends"]]
    if len(found) != 1 or len(found[0]) != 2:
        raise ValueError(f"one 'ends' line with two numbers expected, found {len(found)}")
    bottom, top = (float(word) for word in found[0])
    if not (np.isfinite(bottom) and np.isfinite(top)) or not bottom < top:
        raise ValueError(f"clamp ends {bottom} and {top} V are not a range")
    return bottom, top


def tracking_figures(text, tolerance=1e-3):
    """Gain at both ends, fit error and slope of a law swept over the clamp's range.

    The sweep must start and end within tolerance of the range that the log's 'ends' line gives,
    so that a run which stopped early or drove the wrong range cannot pass.
    """
    reference = read_value(text, "vcref")
    bottom, top = read_ends(text)
    vctl, gain_db = read_law(text)
    order = np.argsort(vctl)
    vctl, gain_db = vctl[order], gain_db[order]
    if abs(vctl[0] - bottom) > tolerance or abs(vctl[-1] - top) > tolerance:
        raise ValueError(f"law from {vctl[0]:.4f} to {vctl[-1]:.4f} V does not cover "
                         f"{bottom:.4f} to {top:.4f} V")
    error, slope = fit_error_db(vctl, gain_db)
    return {"vcref_v": reference, "gain_low_db": float(gain_db[0]), "gain_high_db": float(gain_db[-1]),
            "fit_err_db": error, "law_slope_db_per_v": slope}


def read_shares(text):
    """(vctl, shares) from the 'share' lines, shares[:, k] being cell k + 1's side-a share, in order of vctl."""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("share ")]
    if len(rows) < 3 or any(len(row) != CELLS + 1 for row in rows):
        raise ValueError(f"{len(rows)} readable share lines found, 3 or more of {CELLS} cells needed")
    points = np.array(rows, float)
    if not np.all(np.isfinite(points)) or np.any((points[:, 1:] < 0) | (points[:, 1:] > 1)):
        raise ValueError("a steering share is not a number between 0 and 1")
    points = points[np.argsort(points[:, 0])]
    return points[:, 0], points[:, 1:]


def share_centres(vctl, shares):
    """vctl at which each cell's share crosses one half, or None where it stays on one side."""
    centres = []
    for share in shares.T:
        if np.any(np.diff(share) < 0):
            raise ValueError("a steering share falls as vctl rises")
        if not share[0] <= 0.5 <= share[-1]:
            centres.append(None)
            continue
        centres.append(float(np.interp(0.5, share, vctl)))
    return centres


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        figures = tracking_figures(text)
        vctl, shares = read_shares(text)
        centres = share_centres(vctl, shares)
    except (OSError, ValueError) as error:
        print(f"law: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{PLACES.get(name, 3)}f}")

    # each cell's steering centre from vcref, which shows the order in which the cells steer
    for cell, centre in enumerate(centres, 1):
        if centre is None:
            print(f"law: cell {cell}'s share stays on one side of one half, "
                  f"{shares[0, cell - 1]:.3f} to {shares[-1, cell - 1]:.3f}", file=sys.stderr)
        else:
            print(f"centre_cell{cell}_mv = {(centre - figures['vcref_v']) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
