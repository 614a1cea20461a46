"""Closed loop on transistors, started where the static model says it settles, beside the model's run.

The same bench then runs the transistor steps and burst of steps.py from the same block simulations,
so that they are made once a corner.
"""

import sys

import numpy as np

from . import blocks, measure, model, spicerun
from .blocks import CARRIER, ROOT, VREF

INPUTS = {"lo": 0.5e-3, "mid": 5e-3, "hi": 50e-3}
RUN_US = 30
FIT_CYCLES = 5
DT = 10e-9
# the transient's largest step: 50 points a carrier cycle. A 0.5 to 5 mV step at tt settled in 43.79 us
# with 2 ns and with 4 ns, its output 0.06 mV apart, and took 81 s in place of 139 s (failures,
# "Simulation time"); 5 ns was no faster
MAX_STEP_NS = 4


def loop_deck(header, netlist, name, source, vctl_start, run_us):
    """The whole loop driven by source (the lines that set src_p and src_n), started at vctl_start.

    With vctl_start None the run starts from the operating point with the source at its first value.
    """
    if vctl_start is None:
        start = "* the loop starts from its own operating point"
    else:
        start = ("* the integrator starts at the model's vctl, and the hold at vref as it stands once settled\n"
                 f".ic v(vctl)={vctl_start:.5f} v(xagc.vdet)={VREF}")
    return "\n".join([f"* closed loop {name}", f".include {header}", f".include {netlist}",
                      f".include {ROOT}/spice/forward.spice",
                      f".include {ROOT}/spice/agc.spice", f"""
vsup vdd 0 {{vdd}}
xagc vdd 0 inp inn outp outn vref vctl agc
vref vref 0 {VREF}
rsrcp src_p inp 50
rsrcn src_n inn 50
{source}
cloadp outp 0 0.5p
cloadn outn 0 0.5p
{start}
.control
save outp outn vctl xagc.vdet
tran 1n {run_us:g}u 0 {MAX_STEP_NS}n
set wr_singlescale
set wr_vecnames
wrdata {name}.wrdata v(outp) v(outn) v(vctl)
meas tran vctl_end avg v(vctl) from={run_us - 1:g}u to={run_us:g}u
.endc
.end
"""])


def closed_loop(header, netlist, folder, name, amplitude, vctl_start):
    source = (f"vsp src_p 0 sin(0.9 {amplitude / 2:g} {CARRIER:g})\n"
              f"vsn src_n 0 sin(0.9 {-amplitude / 2:g} {CARRIER:g})")
    deck = loop_deck(header, netlist, name, source, vctl_start, RUN_US)
    values = spicerun.run(deck, folder, name, minutes=40)
    time, (plus, minus) = measure.read_wrdata(folder / f"{name}.wrdata", ["outp", "outn"])
    fit = measure.differential_amplitude(time, plus, minus, CARRIER, FIT_CYCLES)
    return fit.amplitude, values["vctl_end"]


def model_run(params, amplitude, vctl_start):
    """The model's output amplitude after the same run from the same start as the transistors."""
    steps = int(RUN_US * 1e-6 / DT)
    out, _, _ = model.run(params, np.full(steps, amplitude), DT, vctl_start, VREF)
    return float(np.mean(out[-int(FIT_CYCLES / CARRIER / DT):]))


def main():
    header, netlist, folder = spicerun.signoff_inputs()
    params = blocks.parameters(header, netlist, folder, with_noise=False)
    for v, g in zip(params.law_vctl, params.law_db):
        print(f"law {v:.3f} V {g:.2f} dB")
    for a, d in zip(params.det_mv, params.det_v):
        print(f"detector {a:.0f} mV {d:.4f} V")

    results = {}
    for name, amplitude in INPUTS.items():
        _, vctl_start = model.settle(params.law_vctl, params.law_db, params.det_mv * 1e-3, params.det_v,
                                     VREF, amplitude)
        expected = model_run(params, amplitude, vctl_start)
        measured, vctl_end = closed_loop(header, netlist, folder, f"loop_{name}", amplitude, vctl_start)
        print(f"{name}: from vctl {vctl_start:.4f} V, after {RUN_US} us model {expected * 1e3:.1f} mV, "
              f"transistors {measured * 1e3:.1f} mV, vctl at end {vctl_end:.4f} V")
        results[name] = (expected, measured)

    print(f"out_lo_mv = {results['lo'][1] * 1e3:.2f}")
    print(f"out_mid_mv = {results['mid'][1] * 1e3:.2f}")
    print(f"out_hi_mv = {results['hi'][1] * 1e3:.2f}")
    expected, measured = results["mid"]
    print(f"agree_db = {abs(20 * np.log10(measured / expected)):.3f}")

    from . import steps  # steps builds its decks with loop_deck, so it is imported once loop is loaded
    return steps.transistor_steps(header, netlist, folder, params)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, model.ModelError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
