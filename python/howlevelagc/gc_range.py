"""Gain-control end figures from the gc_range bench: how fully each pair steers ig, and the bleed share."""

import os
import sys
from pathlib import Path


PAIRS = 4


def read_points(text):
    """{vctl: (((side a, side b) of each pair), input, bleed currents)} from the bench's 'point' lines."""
    points = {}
    for line in text.splitlines():
        if line.startswith("point "):
            words = line.split()
            if len(words) != 2 * PAIRS + 4:
                raise ValueError(f"unreadable line: {line}")
            currents = [abs(float(word)) for word in words[2:]]
            sides = tuple(zip(currents[0:2 * PAIRS:2], currents[1:2 * PAIRS:2]))
            points[float(words[1])] = (sides, currents[-2], currents[-1])
    if len(points) != 2:
        raise ValueError(f"points at the two clamp ends expected, found {sorted(points)}")
    return points


def figures(points):
    """Largest distance of any pair's s from 0 at the bottom end and from 1 at the top end, and the smaller
    bleed share of the two ends."""
    def shares(v):
        return [a / (a + b) for a, b in points[v][0]]
    bottom, top = sorted(points)
    low = max(shares(bottom))
    high = max(1 - share for share in shares(top))
    bleed = min(points[v][2] / points[v][1] for v in (bottom, top))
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
