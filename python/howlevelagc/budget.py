"""Regulation error and settling budget of the howlevelagc loop, from the folders of a whole sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model
from .blocks import CARRIER, VREF
from . import datasheet
from .datasheet import DatasheetError, figure_values, read_commit, read_report
from .headroom import CONTROL_ENDS, GROUPS, judge, read_log
from .loop import FIT_CYCLES, RUN_US

NEPER_DB = 20 / math.log(10)
CONFIG = "agc"

# Numbers that no simulation gives, each with its source
TARGET = 0.200                 # specification: output amplitude, V peak differential
LOW_INPUT = 0.5e-3             # specification: ends of the 40 dB input range, V peak differential
HIGH_INPUT = 50e-3
START_ERROR_DB = 1.0           # specification: model agreement, so the transistor loop starts no closer than this
MEASURE_TOLERANCE = 1e-3       # the amplitude measurement's tests hold the sine fit to 0.1 %
RECHARGE_PERIOD = 1 / (2 * CARRIER)  # full-wave recharges at twice the carrier
RECTIFIER_EXPONENT = 1         # peak_det averages a resistor-referred full-wave current, so it is linear in |v|
DC_STEP = 30e-3                # differential DC that the det_offset bench applies, V

SPEC = {
    "regulation_db": 2.0,
    "check_time": RUN_US * 1e-6,
    "measure_cycles": FIT_CYCLES,
    "step_db": 20.0,
    "settle_band_db": 1.0,
    "settle_window": (20e-6, 100e-6),
}

# Plan allowances, printed beside the computed shares for comparison only
ALLOWANCE_DB = {
    "detector gain spread": 0.5,
    "detector and integrator offset": 0.3,
    "integrator finite gain": 0.1,
    "detector ripple": 0.1,
    "output-stage offset": 0.05,
    "output noise at 0.5 mV": 0.3,
    "residual settling at 30 us": 0.3,
    "amplitude measurement": 0.05,
    # not in the plan: the clamp_leak row's 1 % of the slew current, through Gm at tt
    "clamp leakage": 0.06,
}


class BudgetError(ValueError):
    pass


class Figure(NamedTuple):
    value: float
    source: str
    corner: str


class Samples(NamedTuple):
    values: tuple
    source: str

    @property
    def mean(self):
        return float(np.mean(self.values))

    @property
    def sigma(self):
        return float(np.std(self.values, ddof=1))


class Corner(NamedTuple):
    """Every figure of one corner that the budget uses, each with its bench."""

    kdet: Figure            # V/V
    dc_rejection: Figure    # vdet change for 30 mV of differential DC, %
    gm: Figure              # S
    gain: Figure            # Gm Rout, V/V
    source_top: Figure      # source current with vctl at 1.3 V, A
    source: Figure          # source and sink limits with vctl at 1.05 V, A
    sink: Figure
    cap: Figure             # F
    attack: Figure          # s
    decay: Figure
    vdet_top: Figure        # V
    vctl_low: Figure        # operating points at the ends of the input range, V
    vctl_high: Figure
    kappa: Figure           # gain-law slope between them, Np/V
    noise_rms: Figure       # input-referred over the forward band at the 0.5 mV point, V
    noise_band: Figure      # Hz
    clamp_leak: Figure      # clamp current 5 dB of law inside the worse end, toward the range, A


class Run(NamedTuple):
    folder: Path
    commit: str
    clean: bool
    verdict: str
    corners: dict
    int_offset: Samples
    out_offset: Samples
    loop_mismatch: Samples


class Loop(NamedTuple):
    """The figures of one corner that the loop's dynamics need, as plain numbers."""

    kdet: float
    vdet_top: float
    attack: float
    decay: float
    gm: float
    source: float
    sink: float
    cap: float
    kappa: float
    vref: float = VREF
    target: float = TARGET


def loop_of(corner):
    # The source current falls as vctl nears its top, so the smaller of the two benches' is taken.
    return Loop(kdet=corner.kdet.value, vdet_top=corner.vdet_top.value, attack=corner.attack.value,
                decay=corner.decay.value, gm=corner.gm.value,
                source=min(corner.source.value, corner.source_top.value), sink=corner.sink.value,
                cap=corner.cap.value, kappa=corner.kappa.value)


# reading the run

LAW = re.compile(r"^law (\S+) V (\S+) dB$")
DETECTOR_ROW = re.compile(r"^detector (\S+) mV (\S+) V$")
DETECTOR_TIMES = re.compile(r"^detector: attack (\S+) us, decay (\S+) us$")
INTEGRATOR = re.compile(r"^integrator: Gm (\S+) uS, offset current (\S+) nA, slew limits (\S+) and (\S+) nA, "
                        r"C (\S+) pF, output conductance (\S+) nS, vctl (\S+) to (\S+) V$")
NOISE = re.compile(r"^noise: (\S+) uV rms at the input over (\S+) MHz$")
CLAMP = re.compile(r"^clamp: (\S+) nA at (\S+) V, (\S+) nA at (\S+) V, (\S+) dB inside the ends$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def number(text, where):
    try:
        return datasheet.number(text, where)
    except DatasheetError as error:
        raise BudgetError(str(error)) from None


def printed(folder, log, name):
    """The one value printed as 'name = value' in a run folder's log."""
    try:
        values = figure_values(folder, [log], name)
    except DatasheetError as error:
        raise BudgetError(str(error)) from None
    if len(values) != 1:
        raise BudgetError(f"{folder / log}: {name} printed {len(values)} times, once expected")
    return values[0]


def bench_folders(spec, bench):
    """(corner folders, sample folders by number) of one bench in the run."""
    path = spec / bench
    if not path.is_dir():
        raise BudgetError(f"{path}: no such bench in the run")
    corners, samples = [], {}
    for folder in sorted(entry for entry in path.iterdir() if entry.is_dir()):
        found = SAMPLE_FOLDER.match(folder.name)
        if found:
            samples[int(found[2])] = folder
        else:
            corners.append(folder.name)
    return corners, samples


def per_corner(spec, bench, log, name, corners):
    """{corner: value} of a figure printed at each corner; a corner missing from the bench fails."""
    found, _ = bench_folders(spec, bench)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise BudgetError(f"{spec / bench}: no run at {', '.join(missing)}")
    return {corner: printed(spec / bench / corner, log, name) for corner in corners}


def sampled(spec, bench, log, name, scale):
    _, folders = bench_folders(spec, bench)
    if len(folders) < 2:
        raise BudgetError(f"{spec / bench}: {len(folders)} mismatch samples, two or more needed")
    numbers = sorted(folders)
    if numbers != list(range(1, len(numbers) + 1)):
        raise BudgetError(f"{spec / bench}: samples {numbers} are not numbered from 1 without a gap")
    values = tuple(printed(folders[k], log, name) * scale for k in numbers)
    corner = SAMPLE_FOLDER.match(folders[1].name)[1]
    return Samples(values, f"{bench} {name}, {len(values)} samples at {corner}")


def model_log(path):
    """The block parameters that the model bench printed at one corner."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    law, detector, single = [], [], {}
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        if line.startswith("law slope:"):
            continue
        for prefix, pattern, table in (("law ", LAW, law), ("detector ", DETECTOR_ROW, detector),
                                       ("detector:", DETECTOR_TIMES, None), ("integrator:", INTEGRATOR, None),
                                       ("noise:", NOISE, None), ("clamp:", CLAMP, None)):
            if not line.startswith(prefix):
                continue
            found = pattern.match(line)
            if not found:
                raise BudgetError(f"{where}: unparsed line: {line}")
            fields = tuple(number(text, where) for text in found.groups())
            if table is not None:
                table.append(fields)
            elif prefix in single:
                raise BudgetError(f"{where}: a second '{prefix}' line")
            else:
                single[prefix] = fields
    for what, rows in (("law", law), ("detector", detector)):
        if len(rows) < 2:
            raise BudgetError(f"{path}: {len(rows)} '{what}' lines, two or more needed")
    missing = [prefix for prefix in ("detector:", "integrator:", "noise:", "clamp:") if prefix not in single]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(repr(prefix) for prefix in missing)} line")
    return np.array(law), np.array(detector), single


def operating_point(law, detector, amplitude, where):
    # The law is printed to 0.01 dB, so its flat ends can repeat a value: keep the rising part,
    # as the model does.
    vctl, gain_db = model.rising_part(law[:, 0], law[:, 1])
    try:
        return model.settle(vctl, gain_db, detector[:, 0] * 1e-3, detector[:, 1], VREF, amplitude)[1]
    except model.ModelError as error:
        raise BudgetError(f"{where}: {error}") from None


def model_figures(spec, corner):
    path = spec / "model" / corner / "command.log"
    law, detector, single = model_log(path)
    attack, decay = single["detector:"]
    _, _, source, sink, cap, *_ = single["integrator:"]
    noise_rms, noise_band = single["noise:"]
    top_leak, _, bottom_leak, _, _ = single["clamp:"]
    if source <= 0 or sink >= 0:
        raise BudgetError(f"{path}: slew limits {source:g} and {sink:g} nA, expected one of each sign")

    low = operating_point(law, detector, LOW_INPUT, path)
    high = operating_point(law, detector, HIGH_INPUT, path)
    low_db, high_db = np.interp([low, high], law[:, 0], law[:, 1])
    if not low > high:
        raise BudgetError(f"{path}: vctl at 0.5 mV ({low:.4f} V) not above vctl at 50 mV ({high:.4f} V)")
    slope = (low_db - high_db) / (low - high)

    return {
        "source": Figure(source * 1e-9, "model slew limit", corner),
        "sink": Figure(-sink * 1e-9, "model slew limit", corner),
        "cap": Figure(cap * 1e-12, "model C", corner),
        "attack": Figure(attack * 1e-6, "model detector attack", corner),
        "decay": Figure(decay * 1e-6, "model detector decay", corner),
        "vdet_top": Figure(float(detector[:, 1].max()), "model detector table", corner),
        "vctl_low": Figure(low, "model law and detector table", corner),
        "vctl_high": Figure(high, "model law and detector table", corner),
        "kappa": Figure(slope / NEPER_DB, "model law between the two points", corner),
        "noise_rms": Figure(noise_rms * 1e-6, "model noise", corner),
        "noise_band": Figure(noise_band * 1e6, "model noise", corner),
        "clamp_leak": Figure(max(top_leak, bottom_leak) * 1e-9, "model clamp table", corner),
    }


def read_run(run, name=CONFIG):
    """Every figure of the budget from a whole run: run is the folder with commit.txt and NAME/."""
    run = Path(run)
    try:
        commit, clean = read_commit(run)
        verdict, _, _ = read_report(run, name)
    except DatasheetError as error:
        raise BudgetError(str(error)) from None
    spec = run / name / "spec"
    corners, _ = bench_folders(spec, "model")
    if not corners:
        raise BudgetError(f"{spec / 'model'}: no corner folder")
    corners.sort(key=lambda corner: (corner != "tt", corner))

    printed_figures = {
        "kdet": ("det_transfer", "run.log", "kdet", 1.0),
        "dc_rejection": ("det_offset", "run.log", "det_offset_pct", 1.0),
        "gm": ("int_dc", "run.log", "int_gm_us", 1e-6),
        "gain": ("int_dc", "run.log", "int_gm_rout", 1.0),
        "source_top": ("int_headroom", "run.log", "int_source_ua", 1e-6),
    }
    columns = {}
    for key, (bench, log, figure, scale) in printed_figures.items():
        values = per_corner(spec, bench, log, figure, corners)
        columns[key] = {corner: Figure(value * scale, f"{bench} {figure}", corner)
                        for corner, value in values.items()}
    table = {}
    for corner in corners:
        fields = {key: column[corner] for key, column in columns.items()}
        fields.update(model_figures(spec, corner))
        table[corner] = Corner(**fields)

    return Run(folder=run / name, commit=commit, clean=clean, verdict=verdict, corners=table,
               int_offset=sampled(spec, "int_offset", "run.log", "int_offset_mv", 1e-3),
               out_offset=sampled(spec, "offset", "run.log", "out_offset_mv", 1e-3),
               loop_mismatch=sampled(spec, "loop_mid", "command.log", "out_mid_mv", 1e-3))


def worst(values):
    """(key, value) of the largest value; the first key wins a tie."""
    if not values:
        raise BudgetError("no values to take a worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# regulation shares

def db(ratio):
    return 20 * math.log10(ratio)


def relative_share(error, reference=1.0):
    """Worse of the two signs of 20 log10(1 +- error / reference)."""
    ratio = abs(error) / reference
    if ratio >= 1:
        return math.inf
    return max(abs(db(1 + ratio)), abs(db(1 - ratio)))


def detector_gain_share(kdet, vref=VREF, target=TARGET):
    """The loop holds vdet at vref, so a detector gain off vref / target moves the output by its ratio."""
    return abs(db(kdet * target / vref))


def offset_share(sigma, vref, mean=0.0):
    return relative_share(abs(mean) + 3 * sigma, vref)


def finite_gain_share(vctl_span, gain, vref):
    return relative_share(vctl_span / gain, vref)


def ripple_share(vdet, tau, period, gm, cap, kappa):
    ripple_pp = vdet * (1 - math.exp(-period / tau))
    fundamental = ripple_pp / math.pi
    vctl_ripple = gm * fundamental / (2 * math.pi / period * cap)
    return NEPER_DB * kappa * vctl_ripple


def out_offset_share(sigma, sensitivity, mean=0.0):
    return relative_share((abs(mean) + 3 * sigma) * sensitivity)


def noise_share(amplitude, noise_rms, exponent, points=801):
    """Amplitude read by an averaging |v|^p rectifier from a sine plus Gaussian noise."""
    theta = (np.arange(512) + 0.5) * math.pi / 512
    noise = np.linspace(-8, 8, points)
    density = np.exp(-noise**2 / 2)
    density /= density.sum()

    clean = np.mean(np.abs(np.sin(theta)) ** exponent)
    signal = amplitude * np.sin(theta)[:, None] + noise_rms * noise[None, :]
    noisy = np.mean(np.abs(signal) ** exponent @ density)
    read = (noisy / clean) ** (1 / exponent)
    return abs(db(read / amplitude))


def measurement_share(tolerance):
    return relative_share(tolerance)


# loop dynamics

def loop_tau(loop):
    return loop.cap / (loop.gm * loop.vref * loop.kappa)


def loop_response(loop, start_db, vdet_start, duration, step=5e-9):
    """Output error in dB against time for the log-domain loop, from the level where it settles.

    x = ln(A / target) moves with kappa dvctl/dt, the OTA follows a tanh between its sink and
    source limits, and the detector is a first-order lag (attack rising, decay falling) that clips
    at the top of its table. The loop settles where kdet A equals vref; the distance of that level
    from the target is the detector gain's share, so it is left out here.
    """
    settled = math.log(loop.vref / (loop.kdet * loop.target))
    count = int(round(duration / step))
    x = settled + start_db / NEPER_DB
    vdet = vdet_start
    trace = np.empty(count + 1)
    trace[0] = x
    for n in range(count):
        drive = loop.gm * (vdet - loop.vref)
        limit = loop.sink if drive > 0 else loop.source
        current = limit * math.tanh(drive / limit)
        detected = min(loop.kdet * loop.target * math.exp(x), loop.vdet_top)
        x -= loop.kappa * current / loop.cap * step
        vdet += (detected - vdet) / (loop.attack if detected > vdet else loop.decay) * step
        trace[n + 1] = x
    return np.arange(count + 1) * step, (trace - settled) * NEPER_DB


def settle_time(loop, step_db, band_db, duration=300e-6):
    """Time to stay within band_db after the output steps by step_db from a settled detector."""
    time, error = loop_response(loop, step_db, loop.vref, duration)
    outside = np.nonzero(np.abs(error) > band_db)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        return math.inf
    return time[outside[-1] + 1]


def residual(loop, spec=SPEC):
    """Largest error over the last fitted cycles of the transistor loop's run, started 1 dB off.

    The loop bench starts the hold at vref, as it stands once settled.
    """
    duration = spec["check_time"]
    window = spec["measure_cycles"] / CARRIER
    largest = 0.0
    for sign in (-1, 1):
        time, error = loop_response(loop, sign * START_ERROR_DB, loop.vref, duration)
        largest = max(largest, np.abs(error[time >= duration - window]).max())
    return largest


def settling(run, spec=SPEC):
    """(corner, tau, up, down) after 20 dB steps up and down at every corner."""
    rows = []
    for name, corner in run.corners.items():
        loop = loop_of(corner)
        rows.append((name, loop_tau(loop), settle_time(loop, spec["step_db"], spec["settle_band_db"]),
                     settle_time(loop, -spec["step_db"], spec["settle_band_db"])))
    return rows


def shares(run, spec=SPEC):
    """{share: (dB, where)}, each at its worst corner."""
    corners = run.corners

    def at_worst(share):
        return worst({name: share(corner) for name, corner in corners.items()})[::-1]

    # The run has no mismatch samples of the detector alone, so the closed loop's spread at 5 mV
    # stands in for it. That spread also holds the integrator's offset, which is then counted twice.
    loop = run.loop_mismatch
    detector_sigma = loop.sigma / loop.mean * VREF
    offset_sigma = math.hypot(detector_sigma, run.int_offset.sigma)

    dc_where, sensitivity = worst({name: corner.dc_rejection.value / 100 / DC_STEP
                                   for name, corner in corners.items()})
    return {
        "detector gain spread": at_worst(lambda corner: detector_gain_share(corner.kdet.value)),
        "detector and integrator offset": (
            offset_share(offset_sigma, VREF, run.int_offset.mean), "tt samples"),
        "integrator finite gain": at_worst(lambda corner: finite_gain_share(
            corner.vctl_low.value - corner.vctl_high.value, corner.gain.value, VREF)),
        "detector ripple": at_worst(lambda corner: ripple_share(
            VREF, corner.decay.value, RECHARGE_PERIOD, corner.gm.value, corner.cap.value, corner.kappa.value)),
        "output-stage offset": (
            out_offset_share(run.out_offset.sigma, sensitivity, run.out_offset.mean), f"tt samples, {dc_where}"),
        # The detector's input pole near 15 MHz is left out, which overstates this share.
        "output noise at 0.5 mV": at_worst(lambda corner: noise_share(
            TARGET, corner.noise_rms.value * TARGET / LOW_INPUT, RECTIFIER_EXPONENT)),
        "residual settling at 30 us": at_worst(lambda corner: residual(loop_of(corner), spec)),
        "amplitude measurement": (measurement_share(MEASURE_TOLERANCE), "-"),
        # a clamp that pulls vctl inward must be matched by vdet off vref by I / Gm
        "clamp leakage": at_worst(lambda corner: relative_share(
            max(corner.clamp_leak.value, 0.0) / corner.gm.value, VREF)),
    }


# headroom

# reliefs of the plan in the order they are applied, and whether the design uses each
RELIEFS = (
    ("wider tail sinks", True, "cell tails at 7 ia units drawn W/L 560, Vdsat near 75 mV"),
    ("r up to 2.5", False, "r is 1.4, so the bleed carries less at most gain"),
    ("input pairs in deep n-well with body tied to source", True, "M1A and M1B of vga_input and vga_cell"),
)


def headroom_table(points):
    """Rows (stack, least-gain margin, most-gain margin, required) in volts, from the headroom bench.

    points is what headroom.read_log gives: the clamp's bottom (least gain) and top (most gain) ends.
    """
    least, need = {}, {}
    for group, stack, end, _, margin in judge(points):
        least[stack, end] = min(margin, least.get((stack, end), math.inf))
        need[stack] = GROUPS[group].least
    low, high = CONTROL_ENDS
    return [(stack, least[stack, low], least[stack, high], required) for stack, required in need.items()]


def thresholds(points):
    """Cell 1 input-pair threshold and the cell output common modes at both ends, in volts."""
    found = {}
    for end, label in (("bottom", "least"), ("top", "most")):
        pair = points[end]["x1.xm1a"]
        outputs = [points[end][node]["v"] for node in ("o1p", "o2p", "o3p", "o4p")]
        found[label] = (pair["vth"], min(outputs), max(outputs))
    return found


# report

CORNER_ROWS = (
    ("detector gain", "kdet", "V/V", 1, "{:.4f}"),
    ("detector change, 30 mV DC", "dc_rejection", "%", 1, "{:.2e}"),
    ("integrator Gm", "gm", "uS", 1e6, "{:.3f}"),
    ("integrator Gm Rout", "gain", "V/V", 1, "{:.0f}"),
    ("integrator source, vctl 1.3 V", "source_top", "nA", 1e9, "{:.1f}"),
    ("integrator source, vctl 1.05 V", "source", "nA", 1e9, "{:.1f}"),
    ("integrator sink, vctl 1.05 V", "sink", "nA", 1e9, "{:.1f}"),
    ("capacitance on vctl", "cap", "pF", 1e12, "{:.2f}"),
    ("detector attack", "attack", "us", 1e6, "{:.2f}"),
    ("detector decay", "decay", "us", 1e6, "{:.2f}"),
    ("detector top", "vdet_top", "V", 1, "{:.3f}"),
    ("vctl at 0.5 mV", "vctl_low", "V", 1, "{:.4f}"),
    ("vctl at 50 mV", "vctl_high", "V", 1, "{:.4f}"),
    ("gain-law slope there", "kappa", "dB/V", NEPER_DB, "{:.1f}"),
    ("input noise, 0.5 mV point", "noise_rms", "uV rms", 1e6, "{:.1f}"),
    ("its bandwidth", "noise_band", "MHz", 1e-6, "{:.1f}"),
)


def print_figures(run):
    state = "clean" if run.clean else "modified"
    print(f"figures of the {run.verdict} run of {run.commit} ({state}) in {run.folder}")
    names = list(run.corners)
    print(f"{'figure':32s} {'unit':>7s} " + " ".join(f"{name:>9s}" for name in names) + "  from")
    for label, key, unit, scale, form in CORNER_ROWS:
        figures = [getattr(run.corners[name], key) for name in names]
        cells = " ".join(f"{form.format(figure.value * scale):>9s}" for figure in figures)
        print(f"{label:32s} {unit:>7s} {cells}  {figures[0].source}")
    print(f"{'mismatch':32s} {'unit':>7s} {'mean':>9s} {'sigma':>9s}  from")
    for label, samples in (("integrator offset", run.int_offset), ("output offset", run.out_offset),
                           ("closed loop at 5 mV", run.loop_mismatch)):
        print(f"{label:32s} {'mV':>7s} {samples.mean * 1e3:9.3f} {samples.sigma * 1e3:9.3f}  {samples.source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howlevelagc.budget",
                                     description="Print the regulation and settling budget from a whole run.")
    parser.add_argument("--run", required=True,
                        help="folder of the whole sign-off run, holding commit.txt and agc/ (build/signoff)")
    parser.add_argument("--headroom", help="log of the headroom bench at ss_cold, for the common-mode stacks")
    args = parser.parse_args(argv)
    failed = False

    try:
        run = read_run(args.run)
        table = shares(run)
        steps = settling(run)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print_figures(run)
    print()
    print(f"{'regulation share':34s} {'dB':>7s} {'plan':>7s}  worst at")
    for name, (value, where) in table.items():
        print(f"{name:34s} {value:7.3f} {ALLOWANCE_DB[name]:7.2f}  {where}")
    total = sum(value for value, _ in table.values())
    verdict = "ok" if total <= SPEC["regulation_db"] else "OVER"
    print(f"{'total':34s} {total:7.3f} {SPEC['regulation_db']:7.2f}  {verdict}")
    failed |= total > SPEC["regulation_db"]

    low, high = SPEC["settle_window"]
    print()
    print(f"{'settling':10s} {'tau us':>8s} {'up us':>8s} {'down us':>8s}")
    for name, tau, up, down in steps:
        inside = all(low <= value <= high for value in (up, down))
        failed |= not inside
        print(f"{name:10s} {tau * 1e6:8.1f} {up * 1e6:8.1f} {down * 1e6:8.1f}  "
              f"{'ok' if inside else 'OUTSIDE'} {low * 1e6:.0f} to {high * 1e6:.0f} us")

    if args.headroom:
        try:
            points = read_log(Path(args.headroom).read_text())
            stacks = headroom_table(points)
        except (OSError, ValueError) as error:
            print(f"budget: {args.headroom}: {error}", file=sys.stderr)
            return 1
        print()
        print(f"headroom at ss, -40 C, 1.62 V from {args.headroom}")
        for label, (vth, low, high) in thresholds(points).items():
            print(f"  {label} gain: cell 1 input Vth {vth:.3f} V, cell outputs {low:.3f} to {high:.3f} V")
        print(f"{'stack':40s} {'least mV':>9s} {'most mV':>9s} {'need mV':>8s}")
        for label, least, most, need in stacks:
            ok = min(least, most) >= need
            failed |= not ok
            print(f"{label:40s} {least * 1e3:9.0f} {most * 1e3:9.0f} {need * 1e3:8.0f}  {'ok' if ok else 'SHORT'}")
        print("reliefs, in the plan's order:")
        for name, used, where in RELIEFS:
            print(f"  {name}: {'applied, ' + where if used else 'not needed, ' + where}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
