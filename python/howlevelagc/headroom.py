"""Saturation margins of the forward path from the headroom bench's operating points."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^@m\.(\S+?)\.msky130_fd_pr__(\w+)\[(vds|vdsat|vgs|vth)\]\s*=\s*(\S+)")
NODE = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)")

# least margins, in volts, of the plan's headroom table
SINK_MARGIN = 0.05
BLEED_MARGIN = 0.10
SENSE_OVERDRIVE = 0.15
OUT_PAIR_MARGIN = 0.10


def saturation(values):
    """Distance past Vdsat, either polarity."""
    return abs(values["vds"]) - abs(values["vdsat"])


def overdrive(values):
    return abs(values["vgs"]) - abs(values["vth"])


def read_log(text):
    """{control end: {device or node: {quantity: volts}}} from the printed operating points."""
    points, end = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("end "):
            end = line.split()[1]
            points[end] = {}
        elif (match := LINE.match(line)) or (node := NODE.match(line)):
            if end is None:
                raise ValueError(f"operating point printed before any control end: {line}")
            if match:
                points[end].setdefault(match[1], {})[match[3]] = float(match[4])
            else:
                points[end].setdefault(node[1], {})["v"] = float(node[2])
    if len(points) != 2 or not all(points.values()):
        raise ValueError(f"operating points of both control ends expected, found {sorted(points)}")
    return points


def margins(points):
    """Smallest margin of each group in volts, each with its control end and device."""
    groups = {"sink": [], "bleed": [], "sense": [], "out_pair": []}
    for end, devices in points.items():
        for name, values in devices.items():
            if "vds" not in values:
                continue
            where = (end, name)
            kind = name.rsplit(".", 1)[1]
            if kind in ("xm2", "xm5a", "xm5b", "xm3", "xm4", "xmt"):
                groups["sink"].append((saturation(values), where))
            elif kind in ("xm4a", "xm4b"):
                groups["bleed"].append((saturation(values), where))
            elif kind == "xm8a":
                groups["sense"].append((overdrive(values), where))
            elif ".xout." in name and kind in ("xm1", "xm2"):
                groups["out_pair"].append((saturation(values), where))
    if not all(groups.values()):
        raise ValueError(f"no {', '.join(name for name, found in groups.items() if not found)} devices in the operating points")
    return {name: min(found) for name, found in groups.items()}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = margins(read_log(log.read_text()))
    except (OSError, ValueError, KeyError) as error:
        print(f"headroom: {log}: {error}", file=sys.stderr)
        return 1
    for label, (value, (end, device)) in found.items():
        print(f"{label}: {value * 1e3:.0f} mV at vctl {end} V in {device}")
    print(f"sink_margin_mv = {found['sink'][0] * 1e3:.1f}")
    print(f"bleed_margin_mv = {found['bleed'][0] * 1e3:.1f}")
    print(f"sense_overdrive_mv = {found['sense'][0] * 1e3:.1f}")
    print(f"out_pair_margin_mv = {found['out_pair'][0] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
