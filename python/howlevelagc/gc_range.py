"""Gain-control end figures from the gc_range bench: how fully the pair steers ig, and the bleed share."""

import os
import sys
from pathlib import Path


def read_points(text):
    """{vctl: (side a, side b, input, bleed currents)} from the bench's 'point' lines."""
    points = {}
    for line in text.splitlines():
        if line.startswith("point "):
            words = line.split()
            if len(words) != 6:
                raise ValueError(f"unreadable line: {line}")
            points[float(words[1])] = tuple(abs(float(word)) for word in words[2:])
    if len(points) != 2:
        raise ValueError(f"points at the two clamp ends expected, found {sorted(points)}")
    return points


def figures(points):
    """Distance of s from 0 at the bottom end and from 1 at the top end, and the smaller bleed share of the two."""
    share = {v: a / (a + b) for v, (a, b, _, _) in points.items()}
    bottom, top = sorted(points)
    low = share[bottom]
    high = 1 - share[top]
    bleed = min(points[v][3] / points[v][2] for v in (bottom, top))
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
