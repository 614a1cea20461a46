"""The loop model at one corner: block parameters from their simulations, 20 dB steps and the 40 dB sweep."""

import sys

import numpy as np

from . import blocks, measure, model, spicerun

TARGET = 0.2
STEPS = (("0.5-5", 0.5e-3, 5e-3), ("5-50", 5e-3, 50e-3), ("5-0.5", 5e-3, 0.5e-3), ("50-5", 50e-3, 5e-3))
SWEEP = np.logspace(np.log10(0.5e-3), np.log10(50e-3), 21)
DT = 10e-9
LEAD_US = 20
STEP_RUN_US = 150
SWEEP_US = 150
SWEEP_WINDOW_US = 50
SEED = 8
FINAL_US = 5
BAND_DB = 1.0
# acquisition: silence, then a 50 mV burst, from the most-gain end of the control range
SILENCE_US = 100
BURST = 50e-3
BURST_US = 1000
REGULATED_DB = 2.0
# the operating points sit about this far in law inside the clamp's ends
INSIDE_DB = 5.0


def describe(params):
    slope = np.gradient(params.law_db, params.law_vctl)
    zero = np.interp(0.0, params.int_delta, params.int_current)
    gm = np.gradient(params.int_current, params.int_delta)[np.argmin(abs(params.int_delta))]
    for v, g in zip(params.law_vctl, params.law_db):
        print(f"law {v:.3f} V {g:.2f} dB")
    for a, d in zip(params.det_mv, params.det_v):
        print(f"detector {a:.0f} mV {d:.4f} V")
    for a, b in zip(params.linear_mv, params.output_mv):
        print(f"compression {a:.1f} mV small-signal {b:.1f} mV out")
    print(f"law slope: {slope.max():.1f} dB/V steepest")
    print(f"detector: attack {params.tau_attack * 1e6:.2f} us, decay {params.tau_decay * 1e6:.2f} us")
    print(f"integrator: Gm {gm * 1e6:.3f} uS, offset current {zero * 1e9:.2f} nA, "
          f"slew limits {params.int_current.max() * 1e9:.1f} and {params.int_current.min() * 1e9:.1f} nA, "
          f"C {params.cap * 1e12:.2f} pF, output conductance {params.int_conductance * 1e9:.3f} nS, "
          f"vctl {params.vctl_min:.3f} to {params.vctl_max:.3f} V")
    print(f"integrator current, vdet above vref: rise {params.int_rise_above * 1e6:.2f} us, "
          f"fall {params.int_fall_above * 1e6:.2f} us; below: rise {params.int_rise_below * 1e6:.2f} us, "
          f"fall {params.int_fall_below * 1e6:.2f} us")
    print(f"noise: {params.noise_rms * 1e6:.1f} uV rms at the input over {params.noise_band / 1e6:.1f} MHz")
    (top, top_current), (bottom, bottom_current) = clamp_leakage(params)
    print(f"clamp: {top_current * 1e9:.4f} nA at {top:.4f} V, {bottom_current * 1e9:.4f} nA at {bottom:.4f} V, "
          f"{INSIDE_DB:g} dB inside the ends")
    source, sink = params.int_current.max(), -params.int_current.min()
    print(f"clamp_leak_pct = {100 * max(top_current / source, bottom_current / sink):.4f}")


def clamp_leakage(params):
    """Clamp current INSIDE_DB of law inside each end of the clamp range, (top, bottom) in A.

    Each is taken in the direction that pulls vctl back into the range, so a clamp that is off reads zero
    or a few pA either way.
    """
    law = lambda v: np.interp(v, params.law_vctl, params.law_db)
    grid = np.linspace(params.vctl_min, params.vctl_max, 2001)
    gains = law(grid)
    top = grid[np.flatnonzero(gains <= law(params.vctl_max) - INSIDE_DB)[-1]]
    bottom = grid[np.flatnonzero(gains >= law(params.vctl_min) + INSIDE_DB)[0]]
    clamp = lambda v: float(np.interp(v, params.clamp_vctl, params.clamp_current))
    return (top, clamp(top)), (bottom, -clamp(bottom))


def settled_state(params, amplitude):
    """Start of a run: vctl from the static solve, then the model run to rest at that input."""
    _, vctl = model.settle(params.law_vctl, params.law_db, params.det_mv * 1e-3, params.det_v,
                           params.vref, amplitude)
    steps = int(LEAD_US * 1e-6 / DT)
    _, ctl, det = model.run(params, np.full(steps, amplitude), DT, vctl, params.vref)
    return ctl[-1], det[-1]


def step(params, first, second):
    """Output amplitude over a run with the input stepping from first to second at LEAD_US; time from the start."""
    vctl, vdet = settled_state(params, first)
    lead = int(LEAD_US * 1e-6 / DT)
    total = int((LEAD_US + STEP_RUN_US) * 1e-6 / DT)
    input_v = np.where(np.arange(total) < lead, first, second)
    out, _, _ = model.run(params, input_v, DT, vctl, vdet)
    return np.arange(1, total + 1) * DT, out


def sweep(params):
    """Settled output over the 40 dB sweep with the input noise, each level from its own rest."""
    levels = []
    steps = int(SWEEP_US * 1e-6 / DT)
    window = int(SWEEP_WINDOW_US * 1e-6 / DT)
    for k, amplitude in enumerate(SWEEP):
        vctl, vdet = settled_state(params, amplitude)
        out, _, _ = model.run(params, np.full(steps, amplitude), DT, vctl, vdet, seed=SEED + k)
        levels.append(float(np.mean(out[-window:])))
    return np.array(levels)


def burst(params):
    """Output over a 50 mV burst after SILENCE_US of silence from the clamp's top end, time from the burst;
    with its settling time to 1 dB and final amplitude."""
    silence = int(SILENCE_US * 1e-6 / DT)
    total = int((SILENCE_US + BURST_US) * 1e-6 / DT)
    input_v = np.where(np.arange(total) < silence, 0.0, BURST)
    out, _, _ = model.run(params, input_v, DT, params.vctl_max, 0.0)
    time = (np.arange(1, total + 1) - silence) * DT
    after = slice(silence, None)
    # a clipped output is flat while vctl still slews along the law's flat end
    end = float(np.mean(out[time > time[-1] - FINAL_US * 1e-6]))
    if abs(measure.db_error(end, TARGET)) > REGULATED_DB:
        raise measure.MeasurementError(f"burst: {end * 1e3:.1f} mV at the end of {BURST_US} us, not regulated")
    settle, final = measure.settling_time(time[after], out[after], 0.0, FINAL_US * 1e-6, BAND_DB)
    return time[after], out[after], settle, final


def settling(params, first, second):
    """The model's step run and its settling time to 1 dB, with its final amplitude."""
    time, out = step(params, first, second)
    settle, final = measure.settling_time(time, out, LEAD_US * 1e-6, FINAL_US * 1e-6, BAND_DB)
    return time, out, settle, final


def main():
    header, netlist, folder = spicerun.signoff_inputs()
    params = blocks.parameters(header, netlist, folder)
    describe(params)

    columns = {}
    for name, first, second in STEPS:
        time, out, settle, final = settling(params, first, second)
        print(f"step {name} mV: {final * 1e3:.1f} mV at the end, settled to 1 dB in {settle * 1e6:.1f} us")
        print(f"settle_{'up' if second > first else 'down'}_us = {settle * 1e6:.2f}")
        columns[name] = out
    keep = slice(None, None, 10)
    header_line = "time_us," + ",".join(columns)
    rows = np.column_stack([time[keep] * 1e6] + [columns[name][keep] * 1e3 for name in columns])
    np.savetxt(folder / "steps.csv", rows, delimiter=",", header=header_line, comments="", fmt="%.5g")

    # a burst that has not regulated is reported in words, so its row reads as not measured while the
    # settling rows are still judged
    try:
        burst_time, burst_out, settle, final = burst(params)
        keep = slice(None, None, 10)
        np.savetxt(folder / "burst.csv", np.column_stack([burst_time[keep] * 1e6, burst_out[keep] * 1e3]),
                   delimiter=",", header="time_us,output_mv", comments="", fmt="%.5g")
        print(f"burst {BURST * 1e3:g} mV after {SILENCE_US} us of silence: {final * 1e3:.1f} mV at the end, "
              f"settled to 1 dB in {settle * 1e6:.1f} us")
        print(f"acquire_us = {settle * 1e6:.2f}")
    except measure.MeasurementError as error:
        print(f"{error}; no acquisition figure")

    levels = sweep(params)
    for amplitude, level in zip(SWEEP, levels):
        print(f"sweep {amplitude * 1e3:.3f} mV in: {level * 1e3:.1f} mV out")
    np.savetxt(folder / "sweep.csv", np.column_stack([SWEEP * 1e3, levels * 1e3]), delimiter=",",
               header="input_mv,output_mv", comments="", fmt="%.5g")
    print(f"sweep_error_db = {measure.worst_db_error(levels, TARGET):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, model.ModelError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
