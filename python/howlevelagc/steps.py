"""Settling of the transistor loop after 20 dB input steps, beside the model's settling for the same steps.

The loop bench runs these after its own three loops, from the same block simulations at the corner.
"""

import csv
import math
import os
import sys
import time

import numpy as np

from . import blocks, dynamics, loop, measure, spicerun

STEPS = ((0.5e-3, 5e-3), (5e-3, 50e-3), (5e-3, 0.5e-3), (50e-3, 5e-3))
BEFORE_US = 4
# each step runs 1.5 times the model's settling and two final spans past the step, at most AFTER_US;
# settle_ratio's limit is 1.25, so a loop slower than the window allows fails that row in any case
AFTER_US = 90
WINDOW_OVER_MODEL = 1.5
EDGE_NS = 20
FINAL_US = 5
BAND_DB = 1.0
STEP_MINUTES = 60
# the burst after silence on transistors, at the typical and the slowest corner only (design review, L3). The
# run starts from the loop's operating point with no input, the state that a silence leaves once the
# integrator rests on the clamp's top end (the model's start too), so the silence itself is not simulated
BURST_CORNERS = ("tt", "ss_cold")
BURST_LEAD_US = 1
BURST_AFTER_US = 200
# the operating point must sit on the clamp's top as the integrator bench finds it
START_TOLERANCE = 0.005


def source(first, second, at_us=BEFORE_US):
    """The lines that drive src_p and src_n: a carrier whose envelope steps from first to second at at_us."""
    omega = 2 * math.pi * blocks.CARRIER
    return "\n".join([
        "* carrier envelope, stepped with a real edge",
        f"venv env 0 pwl(0 {first:g} {at_us}u {first:g} {at_us * 1000 + EDGE_NS}n {second:g})",
        f"bsp src_p 0 v=0.9+0.5*v(env)*sin({omega:.10g}*time)",
        f"bsn src_n 0 v=0.9-0.5*v(env)*sin({omega:.10g}*time)"])


def name_of(first, second):
    return f"steps_{first * 1e3:g}_{second * 1e3:g}"


def write_record(path, time_us, amplitude_mv):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "amplitude_mv"])
        writer.writerows((f"{t:.4f}", f"{a:.3f}") for t, a in zip(time_us, amplitude_mv))


def read_record(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["time_us", "amplitude_mv"]:
        raise measure.MeasurementError(f"{path}: no header time_us, amplitude_mv")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise measure.MeasurementError(f"{path}: not a table of two numbers a row") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise measure.MeasurementError(f"{path}: not a table of two numbers a row")
    return data[:, 0], data[:, 1]


def window_us(modelled):
    """Length of a step's run after the step, in us, from the model's settling time in s."""
    return min(AFTER_US, math.ceil(WINDOW_OVER_MODEL * modelled * 1e6) + 2 * FINAL_US)


def step_response(header, netlist, folder, first, second, vctl_start, after_us=AFTER_US):
    """Run one step; return (output before the step, final output, settling time), in V and s."""
    name = name_of(first, second)
    deck = loop.loop_deck(header, netlist, name, source(first, second), vctl_start, BEFORE_US + after_us)
    spicerun.run(deck, folder, name, minutes=STEP_MINUTES)
    record, (plus, minus) = measure.read_wrdata(folder / f"{name}.wrdata", ["outp", "outn"])
    centres, amplitudes = measure.cycle_amplitudes(record, plus - minus, blocks.CARRIER)

    since_step = centres - BEFORE_US * 1e-6
    write_record(folder / f"{name}.csv", since_step * 1e6, amplitudes * 1e3)

    # before the step, the last whole microsecond
    before = amplitudes[(since_step < 0) & (since_step > -1e-6)]
    if len(before) == 0:
        raise measure.MeasurementError(f"{name}: no whole cycle before the step")
    settle, final = measure.settling_time(since_step, amplitudes, 0.0, FINAL_US * 1e-6, BAND_DB)
    return float(np.mean(before)), final, settle


def burst_response(header, netlist, folder, vctl_top):
    """The 50 mV burst from the loop's rest with no input; (final output, settling time, vctl at rest),
    in V, s and V."""
    name = "burst"
    lead = BURST_LEAD_US
    deck = loop.loop_deck(header, netlist, name, source(0.0, dynamics.BURST, lead), None, lead + BURST_AFTER_US)
    spicerun.run(deck, folder, name, minutes=STEP_MINUTES)
    record, (plus, minus, vctl) = measure.read_wrdata(folder / f"{name}.wrdata", ["outp", "outn", "vctl"])
    if abs(vctl[0] - vctl_top) > START_TOLERANCE:
        raise measure.MeasurementError(f"burst: the loop rests at vctl {vctl[0]:.4f} V with no input, not at the "
                                       f"clamp's top {vctl_top:.4f} V")
    burst = record >= lead * 1e-6
    centres, amplitudes = measure.cycle_amplitudes(record[burst], (plus - minus)[burst], blocks.CARRIER)
    since = centres - lead * 1e-6
    write_record(folder / f"{name}.csv", since * 1e6, amplitudes * 1e3)
    after = since > 0
    final = float(np.mean(amplitudes[since > since[-1] - FINAL_US * 1e-6]))
    if abs(measure.db_error(final, dynamics.TARGET)) > dynamics.REGULATED_DB:
        raise measure.MeasurementError(f"burst: {final * 1e3:.1f} mV at the end of {BURST_AFTER_US} us, "
                                       "not regulated")
    settle, final = measure.settling_time(since[after], amplitudes[after], 0.0, FINAL_US * 1e-6, BAND_DB)
    return final, settle, float(vctl[0])


def transistor_steps(header, netlist, folder, params):
    """The burst (at BURST_CORNERS) and the four steps; prints their figures and settle_ratio, returns 0 or 1."""

    if os.environ.get("SIGNOFF_CORNER") in BURST_CORNERS:
        try:
            _, _, modelled, _ = dynamics.burst(params)
            final, settle, rest = burst_response(header, netlist, folder, params.vctl_max)
            print(f"burst {dynamics.BURST * 1e3:g} mV from the rest with no input (vctl {rest:.4f} V, clamp top "
                  f"{params.vctl_max:.4f} V): transistors {final * 1e3:.1f} mV, settled in {settle * 1e6:.2f} us; "
                  f"model after {dynamics.SILENCE_US} us of silence {modelled * 1e6:.2f} us")
            print(f"tacquire_us = {settle * 1e6:.2f}")
        except measure.MeasurementError as error:
            print(f"{error}; no transistor acquisition figure")

    ratios, failed = [], 0
    for first, second in STEPS:
        label = f"{first * 1e3:g} to {second * 1e3:g} mV"
        _, _, modelled, _ = dynamics.settling(params, first, second)
        # the model's rest at the first input, compression included, so that both start settled
        vctl_start, _ = dynamics.settled_state(params, first)
        started = time.monotonic()
        try:
            before, final, settle = step_response(header, netlist, folder, first, second, vctl_start,
                                                  window_us(modelled))
        except measure.MeasurementError as error:
            print(f"{label}: {error}", file=sys.stderr)
            failed += 1
            continue
        minutes = (time.monotonic() - started) / 60
        ratio = settle / modelled
        print(f"{label}: transistors {before * 1e3:.1f} mV before, {final * 1e3:.1f} mV after, settled in "
              f"{settle * 1e6:.2f} us; model {modelled * 1e6:.2f} us; ratio {ratio:.3f} "
              f"(vctl from {vctl_start:.4f} V, {minutes:.1f} min)")
        print(f"tsettle_{'up' if second > first else 'down'}_us = {settle * 1e6:.2f}")
        ratios.append(ratio)

    if failed:
        return 1
    # the worst of the four, as a factor either way
    print(f"settle_ratio = {max(max(ratios), 1 / min(ratios)):.3f}")
    return 0
