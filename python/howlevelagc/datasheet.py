"""Datasheet of howlevelagc, written from the folders of a whole sign-off run."""

import argparse
import itertools
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import plots  # noqa: E402
from .measure import MeasurementError, hd3_dbc, read_wrdata  # noqa: E402

CONFIGS = ("agc", "agc_crossings", "vga_core")
CARRIER = 5e6
HD3_CYCLES = 5
STEPS = ("0.5-5", "5-50", "5-0.5", "50-5")
STEP_AT_US = 20
REGULATION_WINDOW_MV = (158.9, 251.8)

ITEM = re.compile(r"^(?P<worst>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)"
                  r"(?:; (?P<count>\d+) values? from (?P<least>\S+) to (?P<greatest>[^,\s]+)"
                  r"(?:, \d+ outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>\w+) on the [\w ]+?: (?P<text>.*)$")
LIMIT_PART = re.compile(r"^at (least|most) (\S+)$")
EXTRACTED = re.compile(r"^\*\s*\S+, extracted by", re.M)
COMPRESSION = re.compile(r"^compression (\S+) mV (\S+) dB$")

ABOUT = """\
howlevelagc is an automatic gain control loop for a 5 MHz low-IF receiver in SKY130. It holds the
output at 200 mV peak differential while the input moves over 40 dB, from 0.5 mV to 50 mV peak, on
the 1.8 V devices from a 1.62 V to 1.98 V supply and from -40 C to 85 C."""

PORTS = """\
| Port | Direction | Level |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| inp, inn | input | 0.5 mV to 50 mV peak differential at 5 MHz, DC coupled, common mode 0.9 V |
| outp, outn | output | 200 mV peak differential into 0.5 pF per side |
| vref | input | amplitude reference, 0.40 V |
| vctl | analog | the integrator's output, clamped to vcref - 0.25 V (least gain) and vcref + 0.25 V (most gain); vcref is gain_ctrl's reference and moves with the corner; open-loop tests drive it through 10 kOhm |"""

CONDITIONS = """\
| Condition | Range |
|---|---|
| Supply vdd | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Carrier | 5 MHz |
| Input amplitude | 0.5 mV to 50 mV peak differential |
| Input common mode | 0.9 V |
| Load | 0.5 pF per side |
| vref | 0.40 V |"""

DIAGRAM = """\
```
            +----------------------------- vga_core ------------------------------------+
 inp/inn -->| vga_input -> vga_cell -> ac_couple -> vga_cell -> vga_cell -> ac_couple     |--> out_stage --> outp/outn
            |     ^ va, vb, vfix (ia, ib and ig mirrored in each cell), vsh to vga_input   |     | vcm          |
            | gain_ctrl <----------------------------------------------------------- vctl  |<----+              v
            +----------------------------------------------------------------------------+               peak_det
                                                                                                | vdet
   bias_cgm: 25 uA to gain_ctrl, out_stage, peak_det, integrator      integrator (97 pF MIM)<---+-- vref
```"""


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    config: str
    name: str
    about: str
    unit: str
    limit: str
    least: str
    typical: str
    greatest: str
    source: str
    status: str
    note: str = ""
    where: str = ""


# run and configuration

def read_commit(run):
    path = Path(run) / "commit.txt"
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; make signoff records it") from None
    if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{40}", fields[0]) or fields[1] not in ("clean", "modified"):
        raise DatasheetError(f"{path}: expected a commit and 'clean' or 'modified', found {' '.join(fields)!r}")
    return fields[0], fields[1] == "clean"


def _load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(root, name):
    """The configuration with its included files, corners, benches and rows in order."""
    root = Path(root)
    config = _load_toml(root / "signoff" / f"{name}.toml")
    merged = {"corner": [], "bench": [], "spec": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = _load_toml(root / include)
        for key in merged:
            merged[key] += part.get(key, [])
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_report(run, name):
    path = Path(run) / name / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    try:
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
        not_run = report["not_run"]
    except (KeyError, TypeError) as missing:
        raise DatasheetError(f"{path}: no {missing} in the report") from None
    if verdict == "PARTIAL" or not_run:
        raise DatasheetError(f"{path}: a partial run ({', '.join(map(str, not_run)) or verdict}), not a whole one")
    return verdict, {item["name"]: item for item in items}, notes


# figures

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text}")
    return value


def parse_item(text, where):
    """(worst, least, greatest, limits, where) of an item's text, or None when it gives no figure."""
    found = ITEM.match(text)
    if not found:
        return None
    limits = {}
    for part in found["limit"].split(", "):
        bound = LIMIT_PART.match(part)
        if not bound:
            raise DatasheetError(f"{where}: unparsed limit {found['limit']!r}")
        limits["min" if bound[1] == "least" else "max"] = number(bound[2], where)
    worst = number(found["worst"], where)
    least = number(found["least"], where) if found["least"] else worst
    greatest = number(found["greatest"], where) if found["greatest"] else worst
    return worst, least, greatest, limits, found["where"]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise DatasheetError(f"row {spec['name']}: neither min nor max")


def worst_of(values, spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    return min(values) if low is not None else max(values)


def figure_values(folder, logs, name):
    """Every value printed as 'name = value' in the run's logs; a garbled one fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.I)
    values = []
    for log in logs:
        path = folder / log
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        for line_number, line in enumerate(lines, 1):
            found = pattern.match(line)
            if found:
                fields = found[1].split()
                if not fields:
                    raise DatasheetError(f"{path}:{line_number}: unparsed line: {line.strip()}")
                values.append(number(fields[0], f"{path}:{line_number}"))
    if not values:
        raise DatasheetError(f"{folder}: no '{name} = value' line in {', '.join(logs)}")
    return values


def bench_logs(bench):
    if "command" in bench:
        return ["command.log"]
    return ["run.log"] + (["post.log"] if "post" in bench else [])


def typical_folders(spec, corners):
    """Run folders of the row at tt, or None where the run has no typical corner for it."""
    if "tt" not in corners or "tt" not in spec.get("corners", ["tt"]):
        return None
    if "samples" in spec:
        return [f"tt_sample_{k}" for k in range(1, spec["samples"] + 1)]
    if "at" in spec:
        keys = list(spec["at"])
        choices = [value if isinstance(value, list) else [value] for value in spec["at"].values()]
        return ["tt_" + "_".join(f"{key}_{value:g}" if isinstance(value, (int, float)) else f"{key}_{value}"
                                 for key, value in zip(keys, combination))
                for combination in itertools.product(*choices)]
    return ["tt"]


def typical(spec_dir, spec, bench, corners):
    folders = typical_folders(spec, corners)
    if folders is None:
        return None
    name = spec["figure"].split(".", 1)[1]
    worst = [worst_of(figure_values(spec_dir / bench["name"] / folder, bench_logs(bench), name), spec)
             for folder in folders]
    # mismatch rows give the mean of their samples
    return sum(worst) / len(worst) if "samples" in spec else worst_of(worst, spec)


def source(spec_dir, bench_name):
    if bench_name == "model":
        return "model"
    folders = sorted((spec_dir / bench_name).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"{spec_dir / bench_name}: no run folder with cells.spice")
    return "extracted" if EXTRACTED.search(folders[0].read_text()) else "schematic"


def fmt(value):
    if value is None:
        return "-"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def spec_rows(run, root, name):
    config = load_config(root, name)
    verdict, items, notes = read_report(run, name)
    spec_dir = Path(run) / name / "spec"
    corners = [corner["name"] for corner in config["corner"]]
    benches = {bench["name"]: bench for bench in config["bench"]}
    stretch = {}
    for note in notes:
        found = STRETCH_NOTE.match(note)
        if found:
            stretch[found["name"]] = found

    rows = []
    for spec in config["spec"]:
        row_name = spec["name"]
        where = f"{name}:spec:{row_name}"
        bench_name = spec["figure"].split(".", 1)[0]
        if spec.get("stretch"):
            if row_name not in stretch:
                raise DatasheetError(f"{where}: stretch row with no note in the report")
            text, verdict_word = stretch[row_name]["text"], stretch[row_name]["verdict"]
            status, pending = f"stretch, {verdict_word}", None
        else:
            if row_name not in items:
                raise DatasheetError(f"{where}: no item in the report")
            item = items[row_name]
            text, pending = item.get("text", ""), item.get("pending")
            status = "open" if item["status"] == "fail" and pending else item["status"]

        parsed = parse_item(text, where)
        worst_where = ""
        if parsed is None:
            if status == "pass" or status.startswith("stretch"):
                raise DatasheetError(f"{where}: unparsed text {text!r}")
            least = greatest = typ = None
            note = pending or text
            row_source = "model" if bench_name == "model" else "-"
        else:
            _, least, greatest, limits, worst_where = parsed
            for key, value in limits.items():
                if key not in spec or not math.isclose(spec[key], value, rel_tol=1e-9, abs_tol=1e-12):
                    raise DatasheetError(f"{where}: the run judged {key} {value:g}, signoff/{name}.toml says "
                                         f"{spec.get(key)}; the run is not of this configuration")
            if set(limits) != {key for key in ("min", "max") if key in spec}:
                raise DatasheetError(f"{where}: the run's limits differ from signoff/{name}.toml")
            if bench_name not in benches:
                raise DatasheetError(f"{where}: no [[bench]] {bench_name} in signoff/{name}.toml")
            typ = typical(spec_dir, spec, benches[bench_name], corners)
            note = pending or ""
            row_source = source(spec_dir, bench_name)
        rows.append(Row(name, row_name, spec.get("about", ""), spec.get("unit", ""), limit_text(spec),
                        fmt(least), fmt(typ), fmt(greatest), row_source, status, note, worst_where))
    return verdict, config, rows


# curves

def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_table(path, columns):
    """Named numeric columns of a CSV or blank-separated table with a header line."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise DatasheetError(f"{path}: a header and two rows or more needed")
    split = (lambda line: [field.strip() for field in line.split(",")]) if "," in lines[0] else str.split
    header = split(lines[0])
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} among {', '.join(header)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = split(line)
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields where the header has {len(header)}")
        rows.append([number(field, f"{path}:{line_number}") for field in fields])
    data = np.array(rows)
    return [data[:, header.index(column)] for column in columns]


def worst_corner(where):
    return where.split()[0].rstrip(",")


def response(spec_dir, out, bandwidth_corner):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in dict.fromkeys(["tt", bandwidth_corner]):
        for end, color in (("max", "C0"), ("min", "C1")):
            path = spec_dir / "fwd_ac" / corner / f"response_{end}.wrdata"
            try:
                frequency, (gain,) = read_wrdata(path, ["gain"])
            except MeasurementError as error:
                raise DatasheetError(str(error)) from None
            axes.semilogx(frequency, gain, color=color, ls="-" if corner == "tt" else "--",
                          label=f"{'most' if end == 'max' else 'least'} gain, {corner}")
    axes.axvline(CARRIER, color="grey", lw=0.8, ls=":")
    axes.set_ylim(bottom=-40)
    plots._finish(figure, axes, "frequency (Hz)", "forward gain (dB)", out / "response.png")


def compression(spec_dir, out, corner):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name in dict.fromkeys(["tt", corner]):
        path = spec_dir / "fwd_p1db" / name / "post.log"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        points = []
        for line_number, line in enumerate(lines, 1):
            if line.startswith("compression"):
                found = COMPRESSION.match(line)
                if not found:
                    raise DatasheetError(f"{path}:{line_number}: unparsed line: {line}")
                points.append((number(found[1], f"{path}:{line_number}"), number(found[2], f"{path}:{line_number}")))
        if len(points) < 3:
            raise DatasheetError(f"{path}: {len(points)} compression points, 3 or more needed")
        amplitude, gain = np.array(points).T
        axes.plot(amplitude, gain - gain[0], marker=".", label=name)
    axes.axhline(-1, color="grey", lw=0.8, ls="--")
    plots._finish(figure, axes, "input amplitude (mV peak differential)", "gain change at least gain (dB)",
                  out / "compression.png")


def regulation(spec_dir, out, corners):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        model_in, model_out = read_table(spec_dir / "model" / corner / "sweep.csv", ["input_mv", "output_mv"])
        axes.semilogx(model_in, model_out, color=color, label=corner)
        folder = spec_dir / "loop" / corner
        measured = [figure_values(folder, ["command.log"], name)[0]
                    for name in ("out_lo_mv", "out_mid_mv", "out_hi_mv")]
        axes.semilogx([0.5, 5, 50], measured, color=color, ls="none", marker="o")
    for bound in REGULATION_WINDOW_MV:
        axes.axhline(bound, color="grey", lw=0.8, ls="--")
    plots._finish(figure, axes, "input amplitude (mV peak differential)", "output amplitude (mV peak)",
                  out / "regulation.png")


def steps(spec_dir, out):
    folder = spec_dir / "model" / "tt"
    time, *model = read_table(folder / "steps.csv", ["time_us", *STEPS])
    figure, panels = plt.subplots(1, 2, figsize=(5, 3.2), dpi=100, sharey=True)
    for index, step in enumerate(STEPS):
        axes = panels[0 if index < 2 else 1]
        color = f"C{index}"
        axes.plot(time - STEP_AT_US, model[index], color=color, label=f"{step} mV")
        begin, end = step.split("-")
        step_time, amplitude = read_table(spec_dir / "loop" / "tt" / f"steps_{begin}_{end}.csv",
                                          ["time_us", "amplitude_mv"])
        axes.plot(step_time, amplitude, color=color, ls="--")
    for axes, title in zip(panels, ("up", "down")):
        axes.set_title(f"20 dB steps {title}", fontsize=9)
        axes.set_xlabel("time after the step (us)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    panels[0].set_ylabel("output amplitude (mV peak)")
    _save(figure, out / "steps.png")


def burst(spec_dir, out):
    """The 50 mV burst at tt: the model after its silence, the transistor loop from its rest with no input."""
    model_time, model_out = read_table(spec_dir / "model" / "tt" / "burst.csv", ["time_us", "output_mv"])
    loop_time, loop_out = read_table(spec_dir / "loop" / "tt" / "burst.csv", ["time_us", "amplitude_mv"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    shown = model_time <= loop_time[-1]
    axes.plot(model_time[shown], model_out[shown], label="model")
    axes.plot(loop_time, loop_out, ls="--", label="transistors (loop bench)")
    axes.axhline(200 * 10 ** (1 / 20), color="grey", lw=0.8, ls=":")
    axes.axhline(200 * 10 ** (-1 / 20), color="grey", lw=0.8, ls=":")
    axes.set_yscale("log")
    plots._finish(figure, axes, "time after the burst's edge (us)", "output amplitude (mV peak)", out / "burst.png")


def power(spec_dir, out):
    vctl, supply = read_table(spec_dir / "pwr" / "tt" / "power_sweep.txt", ["vctl_v", "power_mw"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(vctl, supply, marker=".", label="tt, 5 mV input")
    plots._finish(figure, axes, "vctl (V)", "supply power (mW)", out / "power.png")
    return vctl, supply


def third_harmonic(spec_dir, corners):
    found = {}
    for corner in corners:
        path = spec_dir / "loop" / corner / "loop_hi.wrdata"
        try:
            time, (plus, minus) = read_wrdata(path, ["outp", "outn"])
            found[corner] = hd3_dbc(time, plus - minus, CARRIER, HD3_CYCLES)
        except MeasurementError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return found


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_rows(config, run_name):
    rows = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     passives, run_name])
    return rows


def write(run, root, out, plot_dir):
    run, root, out, plot_dir = Path(run), Path(root), Path(out), Path(plot_dir)
    commit, clean = read_commit(run)
    results = {name: spec_rows(run, root, name) for name in CONFIGS}
    agc_config = results["agc"][1]
    lock_corners = [corner["name"] for corner in agc_config["corner"]]
    spec_dir = run / "agc" / "spec"
    agc_rows = {row.name: row for row in results["agc"][2]}
    for name in ("bandwidth", "p1db", "power"):
        if not agc_rows.get(name) or not agc_rows[name].where:
            raise DatasheetError(f"agc:spec:{name}: no figure in the run")
    bandwidth_corner = worst_corner(agc_rows["bandwidth"].where)
    p1db_corner = worst_corner(agc_rows["p1db"].where)

    layout = plot_dir / "layout.png"
    if not layout.is_file():
        raise DatasheetError(f"{layout}: missing; make plots draws it from build/layout/vga_core.gds")

    # draw every curve before any is replaced, so that a failed run leaves doc/plots as it was
    with tempfile.TemporaryDirectory() as scratch:
        drawn = Path(scratch)
        try:
            plots.gain_law(spec_dir, drawn, lock_corners)
            plots.detector(spec_dir, drawn, lock_corners)
            plots.closed_loop(spec_dir, drawn)
        except (OSError, ValueError) as error:
            raise DatasheetError(str(error)) from None
        response(spec_dir, drawn, bandwidth_corner)
        compression(spec_dir, drawn, p1db_corner)
        regulation(spec_dir, drawn, lock_corners)
        steps(spec_dir, drawn)
        burst(spec_dir, drawn)
        vctl, supply = power(spec_dir, drawn)
        harmonic = third_harmonic(spec_dir, lock_corners)
        for picture in drawn.glob("*.png"):
            shutil.copy(picture, plot_dir / picture.name)

    short = commit[:7]
    state = "a clean working tree" if clean else "uncommitted changes in the working tree"
    verdicts = ", ".join(f"{name} {results[name][0]}" for name in CONFIGS)
    pictures = os.path.relpath(plot_dir, out.parent)

    notes, spec_table = [], []
    for name in CONFIGS:
        for row in results[name][2]:
            status = row.status
            if row.note:
                notes.append(f"{len(notes) + 1}. `{row.config}:spec:{row.name}` {row.note}")
                status += f" ({len(notes)})"
            spec_table.append([f"`{row.name}`", row.about, row.limit, row.least, row.typical, row.greatest,
                               row.unit, row.source, status, row.config])

    corner_table = (corner_rows(agc_config, "agc")
                    + corner_rows(results["agc_crossings"][1], "agc_crossings"))
    hd3_table = [[corner, f"{harmonic[corner]:.1f}"] for corner in lock_corners]
    power_note = (f"The highest supply power of the sweep is {supply.max():.2f} mW at vctl "
                  f"{vctl[supply.argmax()]:g} V, and the power row reads {agc_rows['power'].greatest} mW "
                  "from the two ends of the range.")

    text = f"""\
<!-- Generated by make datasheet (python/howlevelagc/datasheet.py); do not edit by hand. -->

# howlevelagc datasheet

{ABOUT}

Every figure and curve here comes from the whole sign-off run of commit `{short}` ({commit}), made from
{state}. In that run `signoff run` gave {verdicts}.

## Ports

{PORTS}

## Operating conditions

{CONDITIONS}

The rows below are judged at the lock's corners (agc and vga_core) and at the crossings of the
ranges that the corners do not sample (agc_crossings). Passives are the res and cap models of the kit.

{table(["Corner", "Process", "vdd", "Temperature", "Passives", "Run"], corner_table)}

## Block diagram

A forward path of four dB-linear VGA cells and a fixed-gain output stage amplifies the input. A peak
detector turns the output amplitude into `vdet`, and an OTA-C integrator compares `vdet` with `vref`
and moves `vctl` until they agree.

{DIAGRAM}

## Specification

Every row of the three configurations is listed. Least and greatest are taken over the run's corners
(or crossings, or mismatch samples) as `signoff run` reported them, and typical is the bench's own
output at tt. Rows over mismatch samples give the mean of the samples as typical, and the crossings
hold no tt corner. The source says what was simulated. Extracted rows ran on Magic's extraction of
vga_core with the other blocks as schematics, schematic rows on the xschem netlists alone, and model
rows on the loop model with block parameters from the same corner.

{table(["Row", "Parameter", "Limit", "Least", "Typical", "Greatest", "Unit", "Source", "Status", "Run"], spec_table)}

{chr(10).join(notes) if notes else "No row is open."}

## Curves

### Gain law

![gain law]({pictures}/gain_law.png)

Forward gain at 5 MHz against vctl at the lock's corners, from the fwd_law bench.

### Frequency response

![frequency response]({pictures}/response.png)

Forward gain at both ends of the control range at tt (solid) and at {bandwidth_corner}, where the
bandwidth is least (dashed), from the fwd_ac bench. The dotted line marks the 5 MHz carrier.

### Compression

![compression]({pictures}/compression.png)

Gain change against input amplitude at least gain at tt and at {p1db_corner}, where the 1 dB
compression point is lowest, from the fwd_p1db bench.

### Detector

![detector]({pictures}/detector.png)

Detector output against output amplitude at the lock's corners, from the loop bench. The dashed line
is vref, where the loop settles.

### Regulation

![regulation]({pictures}/regulation.png)

Output amplitude over the 40 dB input range from the model bench (lines), with the closed loop on
transistors at 0.5, 5 and 50 mV from the loop bench (dots). The dashed lines are the loop rows'
limits, 2 dB either side of 200 mV.

### Step responses

![step responses]({pictures}/steps.png)

Output amplitude after 20 dB input steps at tt, from the model bench (solid) and from the
transistor loop of the loop bench, on the extracted core (dashed).

### Acquisition

![burst]({pictures}/burst.png)

Output amplitude after a 50 mV burst at tt, from the clamp's top end: the model bench after 100 us of
silence (solid), and the transistor loop of the loop bench from its operating point with no input,
where the integrator rests on the clamp (dashed). The dotted lines are the 1 dB band.

### Closed loop on transistors

![closed loop]({pictures}/closed_loop.png)

Output peak and vctl of the closed loop at tt, started at the model's vctl, from the loop bench.

### Third harmonic

The third harmonic of the differential output with 50 mV input is fitted over the last
{HD3_CYCLES} carrier cycles of the loop bench's 30 us transient (loop_hi.wrdata).

{table(["Corner", "HD3 (dBc)"], hd3_table)}

### Supply power

![supply power]({pictures}/power.png)

Supply power of the whole loop against vctl at tt, from the pwr bench's sweep. {power_note}

### Layout

![layout]({pictures}/layout.png)

The drawn vga_core, pictured by layout/plot.py from build/layout/vga_core.gds (`make plots`).
"""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howlevelagc.datasheet")
    parser.add_argument("--run", default="build/signoff", help="folder of a whole sign-off run")
    parser.add_argument("--root", default=".", help="the project, for signoff/*.toml")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.root, args.out, args.plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
