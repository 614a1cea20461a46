"""Gain-control end figures from the gc_range bench: how fully the pair switches, and the bleed share."""

import os
import sys
from pathlib import Path


def read_points(text):
    """{vctl: (tail, input, bleed currents)} from the bench's 'point' lines."""
    points = {}
    for line in text.splitlines():
        if line.startswith("point "):
            words = line.split()
            if len(words) != 5:
                raise ValueError(f"unreadable line: {line}")
            points[float(words[1])] = tuple(abs(float(word)) for word in words[2:])
    if sorted(points) != [0.6, 0.8, 1.3, 1.5]:
        raise ValueError(f"points at 0.6, 0.8, 1.3 and 1.5 V expected, found {sorted(points)}")
    return points


def figures(points):
    """Residues at both ends (share of the full tail swing still left past 0.8 and 1.3 V) and the smaller bleed share."""
    tail = {v: currents[0] for v, currents in points.items()}
    swing = tail[1.5] - tail[0.6]
    if swing <= 0:
        raise ValueError("the tail current does not rise with vctl")
    low = (tail[0.8] - tail[0.6]) / swing
    high = (tail[1.5] - tail[1.3]) / swing
    bleed = min(points[v][2] / points[v][1] for v in (0.8, 1.3))
    return low, high, bleed


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        low, high, bleed = figures(read_points(log.read_text()))
    except (OSError, ValueError) as error:
        print(f"gc_range: {log}: {error}", file=sys.stderr)
        return 1
    print(f"residue_low = {low:.4f}")
    print(f"residue_high = {high:.4f}")
    print(f"bleed_share = {bleed:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
