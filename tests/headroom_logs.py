"""Headroom bench logs with chosen operating points."""

from howlevelagc.headroom import DEVICES

# default distance past Vdsat or overdrive of each group, in volts, all well inside the margins
DEFAULTS = {"sink": 0.20, "bleed": 0.30, "sense": 0.30, "in_pair": 0.30, "out_pair": 0.40}
PMOS_GROUPS = ("bleed", "sense")


def device_lines(name, vds, vdsat, vgs=0.6, vth=0.45, model="nfet_01v8_lvt"):
    base = f"@m.{name}.msky130_fd_pr__{model}"
    return [f"{base}[vds] = {vds:.10e}", f"{base}[vdsat] = {vdsat:.10e}",
            f"{base}[vgs] = {vgs:.10e}", f"{base}[vth] = {vth:.10e}"]


def end_lines(end, margins=None, leave_out=()):
    """Lines the bench prints at one control end, with margins {device: volts} set where given."""
    margins = margins or {}
    lines = [f"end {end}"]
    lines += [f"v(o{n}p) = {0.9 + 0.01 * n:.10e}" for n in range(1, 5)]
    lines.append("v(outp) = 1.2000000000e+00")
    for name, (group, _) in DEVICES.items():
        if name in leave_out:
            continue
        margin = margins.get(name, DEFAULTS[group])
        if group == "sense":
            lines += device_lines(name, 0.0, -0.6, -(0.6 + margin), -0.6, "pfet_01v8_lvt")
        elif group in PMOS_GROUPS:
            lines += device_lines(name, -(0.3 + margin), -0.3, -0.8, -0.5, "pfet_01v8_lvt")
        else:
            lines += device_lines(name, 0.1 + margin, 0.1)
    return lines


def log_text(most=None, least=None, leave_out=()):
    """Both control ends in the bench's order, most gain (1.3 V) first."""
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "No. of Data Rows : 1"]
    lines += end_lines("1.3", most, leave_out)
    lines += ["No. of Data Rows : 1"]
    lines += end_lines("0.8", least, leave_out)
    lines += ["Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"
