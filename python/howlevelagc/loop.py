"""Closed loop on transistors, started where the static model says it settles."""

import sys
from pathlib import Path

import numpy as np

from . import measure, model, spicerun

ROOT = Path(__file__).resolve().parents[2]
CARRIER = 5e6
VREF = 0.40
CONTROL = np.round(np.arange(0.70, 1.4001, 0.025), 4)
DETECTOR_AMPLITUDES = (0.10, 0.14, 0.18, 0.22, 0.26, 0.30)
INPUTS = {"lo": 0.5e-3, "mid": 5e-3, "hi": 50e-3}
RUN_US = 30
FIT_CYCLES = 5


def head(header, netlist, title):
    fixture = (ROOT / "benches/include/forward_fixture.sp").read_text().replace("$ROOT", str(ROOT))
    # the core must come from the netlist that signoff hands us, which is its extraction once it is drawn
    if "vga_core.spice" in fixture:
        raise spicerun.SimulationError("forward fixture includes the hand-written vga_core")
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", fixture, ""])


def gain_law(header, netlist, folder):
    deck = head(header, netlist, "gain law at 5 MHz")
    points = " ".join(f"{v:g}" for v in CONTROL)
    deck += f""".param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5
.control
save outp outn
op
print v(outp) v(outn)
foreach v {points}
  alterparam vctl_v=$v
  reset
  ac lin 1 {CARRIER:g} {CARRIER:g}
  let g = db(v(outp)-v(outn))
  echo law $v $&g
end
.endc
.end
"""
    spicerun.run(deck, folder, "gain_law")
    text = (folder / "gain_law.log").read_text()
    rows = [line.split()[1:3] for line in text.splitlines() if line.startswith("law ")]
    if len(rows) != len(CONTROL):
        raise spicerun.SimulationError(f"gain law: {len(rows)} of {len(CONTROL)} points printed")
    law = np.array(rows, float)
    common = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith(("v(outp) =", "v(outn) ="))]
    if len(common) != 2:
        raise spicerun.SimulationError("gain law: output common mode not printed")
    return law[:, 0], law[:, 1], sum(common) / 2


def detector(header, netlist, folder, common):
    """vdet against output amplitude, the detector driven through the output stage's load resistors."""
    deck = "\n".join([f"* detector transfer", f".include {header}", f".include {netlist}", f"""
vsup vdd 0 {{vdd}}
xbias vdd 0 ib_gc ib_out ib_det ib_int bias_cgm
xgc ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xout ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xint ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdet vdd 0 outp outn vdet ib_det peak_det
.param amp=0.2
vsp srcp 0 sin({common:.4f} {{amp/2}} {CARRIER:g})
vsn srcn 0 sin({common:.4f} {{-amp/2}} {CARRIER:g})
rsp srcp outp 2.5k
rsn srcn outn 2.5k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.control
save vdet
foreach a {' '.join(f'{a:g}' for a in DETECTOR_AMPLITUDES)}
  alterparam amp=$a
  reset
  tran 2n 12u 0 2n
  meas tran vd avg v(vdet) from=11u to=12u
  echo det $a $&vd
end
.endc
.end
"""])
    spicerun.run(deck, folder, "detector")
    text = (folder / "detector.log").read_text()
    rows = np.array([line.split()[1:3] for line in text.splitlines() if line.startswith("det ")], float)
    if len(rows) != len(DETECTOR_AMPLITUDES):
        raise spicerun.SimulationError("detector: not every amplitude printed")
    return rows[:, 0], rows[:, 1]


def closed_loop(header, netlist, folder, name, amplitude, vctl_start):
    deck = "\n".join([f"* closed loop {name}", f".include {header}", f".include {netlist}",
                      f".include {ROOT}/spice/forward.spice",
                      f".include {ROOT}/spice/agc.spice", f"""
vsup vdd 0 {{vdd}}
xagc vdd 0 inp inn outp outn vref vctl agc
vref vref 0 {VREF}
rsrcp src_p inp 50
rsrcn src_n inn 50
vsp src_p 0 sin(0.9 {amplitude / 2:g} {CARRIER:g})
vsn src_n 0 sin(0.9 {-amplitude / 2:g} {CARRIER:g})
cloadp outp 0 0.5p
cloadn outn 0 0.5p
* the integrator starts at the model's vctl, and the hold at vref as it stands once settled
.ic v(vctl)={vctl_start:.5f} v(xagc.vdet)={VREF}
.control
save outp outn vctl xagc.vdet
tran 1n {RUN_US}u 0 2n
set wr_singlescale
set wr_vecnames
wrdata {name}.wrdata v(outp) v(outn) v(vctl)
meas tran vctl_end avg v(vctl) from={RUN_US - 1}u to={RUN_US}u
.endc
.end
"""])
    values = spicerun.run(deck, folder, name, minutes=40)
    time, (plus, minus) = measure.read_wrdata(folder / f"{name}.wrdata", ["outp", "outn"])
    fit = measure.differential_amplitude(time, plus, minus, CARRIER, FIT_CYCLES)
    return fit.amplitude, values["vctl_end"]


def main():
    header, netlist, folder = spicerun.signoff_inputs()
    vctl, gain_db, common = gain_law(header, netlist, folder)
    amplitudes, vdet = detector(header, netlist, folder, common)
    for v, g in zip(vctl, gain_db):
        print(f"law {v:.3f} V {g:.2f} dB")
    for a, d in zip(amplitudes, vdet):
        print(f"detector {a * 1e3:.0f} mV {d:.4f} V")

    law_vctl, law_db = model.rising_part(vctl, gain_db)
    results = {}
    for name, amplitude in INPUTS.items():
        expected, vctl_start = model.settle(law_vctl, law_db, amplitudes, vdet, VREF, amplitude)
        measured, vctl_end = closed_loop(header, netlist, folder, f"loop_{name}", amplitude, vctl_start)
        print(f"{name}: model {expected * 1e3:.1f} mV at vctl {vctl_start:.4f} V, transistors {measured * 1e3:.1f} mV, vctl at end {vctl_end:.4f} V")
        results[name] = (expected, measured)

    print(f"out_lo_mv = {results['lo'][1] * 1e3:.2f}")
    print(f"out_mid_mv = {results['mid'][1] * 1e3:.2f}")
    print(f"out_hi_mv = {results['hi'][1] * 1e3:.2f}")
    expected, measured = results["mid"]
    print(f"agree_db = {abs(20 * np.log10(measured / expected)):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, model.ModelError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
