"""Saturation margins of the forward path from the headroom bench's operating points."""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

DEVICE_LINE = re.compile(r"@m\.(\S+?)\.msky130_fd_pr__\w+\[(vds|vdsat|vgs|vth)\]\s*=\s*(\S+)")
NODE_LINE = re.compile(r"v\((\S+)\)\s*=\s*(\S+)")
# the bench prints its two vctl ends, the clamp's at its corner, as numbers
CONTROL_ENDS = ("bottom", "top")
CELLS = ("x1", "x2", "x3", "x4")


def saturation(values):
    """Distance past Vdsat, either polarity."""
    return abs(values["vds"]) - abs(values["vdsat"])


def overdrive(values):
    return abs(values["vgs"]) - abs(values["vth"])


# least margins, in volts
Group = namedtuple("Group", "measure least figure")
SINK_MARGIN = 0.05
BLEED_MARGIN = 0.10
SENSE_OVERDRIVE = 0.15
IN_PAIR_MARGIN = 0.05
OUT_PAIR_MARGIN = 0.10
GROUPS = {
    "sink": Group(saturation, SINK_MARGIN, "sink_margin_mv"),
    "bleed": Group(saturation, BLEED_MARGIN, "bleed_margin_mv"),
    "sense": Group(overdrive, SENSE_OVERDRIVE, "sense_overdrive_mv"),
    "in_pair": Group(saturation, IN_PAIR_MARGIN, "in_pair_margin_mv"),
    "out_pair": Group(saturation, OUT_PAIR_MARGIN, "out_pair_margin_mv"),
}


# device path ({cell} for each of CELLS), group, and row of the budget's headroom table
DEVICE_PATTERNS = (
    ("x1.xm2a", "sink", "tails of the input cell (input at 0.9 V)"),
    ("x1.xm2b", "sink", "tails of the input cell (input at 0.9 V)"),
    ("x2.xm2", "sink", "tails of cells 2 to 4"),
    ("x3.xm2", "sink", "tails of cells 2 to 4"),
    ("x4.xm2", "sink", "tails of cells 2 to 4"),
    ("{cell}.xm5a", "sink", "load-side sinks"),
    ("{cell}.xm5b", "sink", "load-side sinks"),
    ("{cell}.xm1a", "in_pair", "input pairs"),
    ("{cell}.xm1b", "in_pair", "input pairs"),
    ("{cell}.xm4a", "bleed", "bleed sources"),
    ("{cell}.xm4b", "bleed", "bleed sources"),
    ("{cell}.xm8a", "sense", "sense overdrive at the cell outputs"),
    ("xgc.xm3_1", "sink", "gain_ctrl tails"),
    ("xgc.xm4_1", "sink", "gain_ctrl tails"),
    ("xgc.xm3_2", "sink", "gain_ctrl tails"),
    ("xgc.xm4_2", "sink", "gain_ctrl tails"),
    ("xgc.xm3_3", "sink", "gain_ctrl tails"),
    ("xgc.xm4_3", "sink", "gain_ctrl tails"),
    ("xgc.xm3_4", "sink", "gain_ctrl tails"),
    ("xgc.xm4_4", "sink", "gain_ctrl tails"),
    ("xout.xm1", "out_pair", "output-stage pair"),
    ("xout.xm2", "out_pair", "output-stage pair"),
    ("xout.xmt", "sink", "output-stage tail"),
    ("xout.xms", "sink", "output-stage input bias source"),
)


def device_table(patterns=DEVICE_PATTERNS):
    """{device path: (group, stack)} with every pattern expanded."""
    table = {}
    for pattern, group, stack in patterns:
        for path in dict.fromkeys(pattern.format(cell=cell) for cell in CELLS):
            if path in table:
                raise ValueError(f"{path} is in the device table twice")
            table[path] = (group, stack)
    return table


DEVICES = device_table()


def read_log(text):
    """{'bottom' or 'top': {device or node: {quantity: volts}}} from the printed operating points.

    The lower of the two printed control voltages is the bottom end (least gain).
    """
    points, end = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("end "):
            end = line[4:].strip()
            try:
                float(end)
            except ValueError:
                raise ValueError(f"unexpected control end: {line}") from None
            if end in points:
                raise ValueError(f"control end printed twice: {line}")
            points[end] = {}
            continue
        if not line.startswith(("@", "v(")):
            continue

        device, node = DEVICE_LINE.fullmatch(line), NODE_LINE.fullmatch(line)
        if not (device or node):
            raise ValueError(f"unreadable operating point: {line}")
        if end is None:
            raise ValueError(f"operating point printed before any control end: {line}")
        name, quantity, text_value = (device[1], device[2], device[3]) if device else (node[1], "v", node[2])
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"unreadable operating point: {line}")
        values = points[end].setdefault(name, {})
        if quantity in values:
            raise ValueError(f"{name} {quantity} printed twice at vctl {end} V")
        values[quantity] = value

    if len(points) != 2 or not all(points.values()):
        raise ValueError(f"operating points at both control ends expected, found {sorted(points)}")
    return dict(zip(CONTROL_ENDS, (points[end] for end in sorted(points, key=float))))


def judge(points):
    """(group, stack, control end, device, margin in volts) for every device of the table at both ends."""
    found = []
    for end in CONTROL_ENDS:
        devices = {name: values for name, values in points[end].items() if "v" not in values}
        unknown = sorted(set(devices) - set(DEVICES))
        if unknown:
            raise ValueError(f"devices with no headroom group at the {end} end: {', '.join(unknown)}")
        absent = [name for name in DEVICES if name not in devices]
        if absent:
            raise ValueError(f"devices not printed at the {end} end: {', '.join(absent)}")

        for name, (group, stack) in DEVICES.items():
            try:
                margin = GROUPS[group].measure(devices[name])
            except KeyError as quantity:
                raise ValueError(f"{name} has no {quantity.args[0]} at the {end} end") from None
            found.append((group, stack, end, name, margin))
    return found


def margins(points):
    """Smallest margin of each group in volts, each with its control end and device."""
    worst = {}
    for group, _, end, name, margin in judge(points):
        if group not in worst or margin < worst[group][0]:
            worst[group] = (margin, (end, name))
    return {group: worst[group] for group in GROUPS}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = margins(read_log(log.read_text()))
    except (OSError, ValueError) as error:
        print(f"headroom: {log}: {error}", file=sys.stderr)
        return 1

    for group, (margin, (end, device)) in found.items():
        print(f"{group}: {margin * 1e3:.0f} mV at the {end} end in {device}")
    for group, (margin, _) in found.items():
        print(f"{GROUPS[group].figure} = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
