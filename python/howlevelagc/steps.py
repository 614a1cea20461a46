"""Settling of the transistor loop after 20 dB input steps, beside the model's settling for the same steps."""

import csv
import math
import sys
import time

import numpy as np

from . import blocks, dynamics, loop, measure, model, spicerun

STEPS = ((0.5e-3, 5e-3), (5e-3, 50e-3), (5e-3, 0.5e-3), (50e-3, 5e-3))
BEFORE_US = 4
AFTER_US = 110
EDGE_NS = 20
FINAL_US = 5
BAND_DB = 1.0
STEP_MINUTES = 60


def source(first, second):
    omega = 2 * math.pi * blocks.CARRIER
    return "\n".join([
        "* carrier envelope, stepped with a real edge",
        f"venv env 0 pwl(0 {first:g} {BEFORE_US}u {first:g} {BEFORE_US * 1000 + EDGE_NS}n {second:g})",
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


def step_response(header, netlist, folder, first, second, vctl_start):
    """Run one step; return (output before the step, final output, settling time), in V and s."""
    name = name_of(first, second)
    deck = loop.loop_deck(header, netlist, name, source(first, second), vctl_start, BEFORE_US + AFTER_US)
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


def main():
    header, netlist, folder = spicerun.signoff_inputs()
    params = blocks.parameters(header, netlist, folder, with_noise=False)

    ratios, failed = [], 0
    for first, second in STEPS:
        label = f"{first * 1e3:g} to {second * 1e3:g} mV"
        _, _, modelled, _ = dynamics.settling(params, first, second)
        # the model's rest at the first input, compression included, so that both start settled
        vctl_start, _ = dynamics.settled_state(params, first)
        started = time.monotonic()
        try:
            before, final, settle = step_response(header, netlist, folder, first, second, vctl_start)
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


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, model.ModelError, measure.MeasurementError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
