"""Input 1 dB compression from the fwd_p1db bench's stepped-amplitude transients."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, differential_amplitude, read_wrdata

CARRIER = 5e6
CYCLES = 5


def gains(folder):
    """(input amplitude, gain in dB) of each run, smallest input first."""
    points = []
    for path in folder.glob("p1db_*.wrdata"):
        time, (inp, inn, outp, outn) = read_wrdata(path, ["inp", "inn", "outp", "outn"])
        applied = differential_amplitude(time, inp, inn, CARRIER, CYCLES).amplitude
        output = differential_amplitude(time, outp, outn, CARRIER, CYCLES).amplitude
        points.append((applied, 20 * np.log10(output / applied)))
    if len(points) < 3:
        raise MeasurementError(f"{len(points)} amplitude runs found in {folder}, 3 or more needed")
    return np.array(sorted(points))


def compression_point(points):
    """Input amplitude at which the gain has fallen 1 dB below that of the smallest input."""
    amplitude, gain = points[:, 0], points[:, 1]
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if not len(beyond):
        return None
    k = beyond[0]
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [amplitude[k - 1], amplitude[k]]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        points = gains(folder)
    except MeasurementError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    for applied, gain in points:
        print(f"compression {applied * 1e3:.1f} mV {gain:.2f} dB")
    found = compression_point(points)
    if found is None:
        # no 1 dB drop within the steps, so the largest step is a lower bound
        print(f"p1db: gain within 1 dB up to {points[-1, 0] * 1e3:.1f} mV, the largest step", file=sys.stderr)
        found = points[-1, 0]
    print(f"p1db_in_mv = {found * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
