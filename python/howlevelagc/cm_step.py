"""Overshoot and settling of a cell's output common mode after a common-mode current step."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, read_wrdata

CONTROL_ENDS = ("1.3", "0.8")
BAND = 0.01

# The level reached in the last tenth of the time between two edges is taken as settled, and it
# must itself stay inside the band, so a record cut short fails instead of reading fast.
SETTLED_SHARE = 0.1
LEAST_POINTS = 50


def edges(time, drive):
    """(edge time, end of its interval, rising) at each half-swing crossing of the drive.

    An interval ends where the drive last rests at a rail before the next crossing, so the next
    edge's own ramp is never read as settling.
    """
    low, high = float(np.min(drive)), float(np.max(drive))
    if not high > low:
        raise MeasurementError("the step drive never moves")
    level = (low + high) / 2
    resting = np.minimum(drive - low, high - drive) <= BAND * (high - low)
    above = drive > level
    crossings = np.nonzero(above[1:] != above[:-1])[0]

    found = []
    for number, k in enumerate(crossings):
        share = (level - drive[k]) / (drive[k + 1] - drive[k])
        start = float(time[k] + share * (time[k + 1] - time[k]))
        if number + 1 < len(crossings):
            stop = float(time[np.nonzero(resting[:crossings[number + 1] + 1])[0][-1]])
        else:
            stop = float(time[-1])
        found.append((start, stop, bool(above[k + 1])))
    return found


def response(time, cm, start, stop):
    """(overshoot in percent, settling time to 1 % in seconds) of cm after an edge at start."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], cm[inside]
    if len(t) < LEAST_POINTS:
        raise MeasurementError(f"{len(t)} points between {start:.4g} s and {stop:.4g} s")

    tail = t >= stop - SETTLED_SHARE * (stop - start)
    final = float(np.mean(v[tail]))
    deviation = v - final
    peak = int(np.argmax(np.abs(deviation)))
    excursion = float(deviation[peak])
    if excursion == 0:
        raise MeasurementError(f"no response to the edge at {start:.4g} s")
    band = BAND * abs(excursion)
    if np.ptp(v[tail]) > band:
        raise MeasurementError(f"not settled within 1 % before {stop:.4g} s")

    overshoot = max(0.0, float(np.max(-np.sign(excursion) * deviation[peak:]))) / abs(excursion) * 100

    # last point outside the band, then the crossing into it
    k = int(np.nonzero(np.abs(deviation) > band)[0][-1])
    outside, after = abs(deviation[k]), abs(deviation[k + 1])
    settled = t[k] + (outside - band) / (outside - after) * (t[k + 1] - t[k])
    return overshoot, float(settled - start)


def record(path):
    """[(edge, overshoot in percent, settling time in seconds)] of one control end's record."""
    time, (cm, drive) = read_wrdata(path, ["cm", "edge"])
    found = []
    for start, stop, rising in edges(time, drive):
        overshoot, settle = response(time, cm, start, stop)
        found.append(("rising" if rising else "falling", overshoot, settle))
    if [edge for edge, _, _ in found] != ["rising", "falling"]:
        raise MeasurementError(f"{path}: one rising and one falling edge expected")
    return found


def worst(results):
    """Largest overshoot and longest settling over {control end: record(...)}."""
    rows = [row for found in results.values() for row in found]
    return max(overshoot for _, overshoot, _ in rows), max(settle for _, _, settle in rows)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = {end: record(folder / f"cm_step_{end}.wrdata") for end in CONTROL_ENDS}
    except MeasurementError as error:
        print(f"cm_step: {error}", file=sys.stderr)
        return 1

    for end, found in results.items():
        for edge, overshoot, settle in found:
            print(f"vctl {end} V, {edge} edge: overshoot {overshoot:.2f} %, settled to 1 % in {settle * 1e9:.0f} ns")
    overshoot, settle = worst(results)
    print(f"overshoot_pct = {overshoot:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
