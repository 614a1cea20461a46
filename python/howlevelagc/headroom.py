"""Saturation margins of the forward path from the headroom bench's operating points."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^@m\.(\S+?)\.msky130_fd_pr__(\w+)\[(vds|vdsat|vgs|vth)\]\s*=\s*(\S+)")

# least margins, in volts, of the plan's headroom table
SINK_MARGIN = 0.05
BLEED_MARGIN = 0.10
SENSE_OVERDRIVE = 0.15


def read_log(text):
    """{control end: {device: {quantity: volts}}} from the printed operating points."""
    points, end = {}, None
    for line in text.splitlines():
        if line.startswith("end "):
            end = line.split()[1]
            points[end] = {}
        elif match := LINE.match(line.strip()):
            if end is None:
                raise ValueError(f"operating point printed before any control end: {line.strip()}")
            points[end].setdefault(match[1], {})[match[3]] = float(match[4])
    if len(points) != 2 or not all(points.values()):
        raise ValueError(f"operating points of both control ends expected, found {sorted(points)}")
    return points


def margins(points):
    """Smallest sink and bleed margin and sense overdrive in volts, each with the device and end."""
    sink, bleed, sense = [], [], []
    for end, devices in points.items():
        for name, values in devices.items():
            where = (end, name)
            kind = name.rsplit(".", 1)[1]
            saturation = abs(values["vds"]) - abs(values["vdsat"])
            if kind in ("xm2", "xm5a", "xm5b", "xm3", "xm4"):
                sink.append((saturation, where))
            elif kind in ("xm4a", "xm4b"):
                bleed.append((saturation, where))
            elif kind == "xm8a":
                sense.append((abs(values["vgs"]) - abs(values["vth"]), where))
    if not (sink and bleed and sense):
        raise ValueError("sinks, bleeds or sense devices missing from the operating points")
    return min(sink), min(bleed), min(sense)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        sink, bleed, sense = margins(read_log(log.read_text()))
    except (OSError, ValueError, KeyError) as error:
        print(f"headroom: {log}: {error}", file=sys.stderr)
        return 1
    for label, (value, (end, device)) in (("sink", sink), ("bleed", bleed), ("sense", sense)):
        print(f"{label}: {value * 1e3:.0f} mV at vctl {end} V in {device}")
    print(f"sink_margin_mv = {sink[0] * 1e3:.1f}")
    print(f"bleed_margin_mv = {bleed[0] * 1e3:.1f}")
    print(f"sense_overdrive_mv = {sense[0] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
