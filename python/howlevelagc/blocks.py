"""Block simulations that give the loop model its parameters at one corner."""

from pathlib import Path

import numpy as np

from . import measure, model, spicerun

ROOT = Path(__file__).resolve().parents[2]
CARRIER = 5e6
VREF = 0.40
# gain law: ac points from the clamp's bottom end to its top end, about 36 mV (5 dB of law) apart; each
# costs an operating point of the whole forward path (2.4 s at tt on the schematic core)
LAW_POINTS = 15
# the integrator alone takes gain_ctrl's vcref at the corner from a source through the divider's resistance
VCREF_SOURCE = "vcsrc vcsrc 0 {vcref:.5f}\nrcref vcsrc vcref 100k\n"
# clamp current against vctl: held vctl from this far inside each clamp end to this far past it, at
# CLAMP_STEP there and at MIDDLE_STEP across the straight middle; the end that the integrator drives to
# with its whole current is searched from END_INSIDE inside each end
CLAMP_INSIDE = 0.15
CLAMP_PAST = 0.05
END_INSIDE = 0.05
# every DC point of the integrator costs about 60 ms (each one steps gmin; failures, "Simulation time"),
# so the ends are swept at 2 mV, half of the clamp's narrowest knee (4 mV, int_clamp), the middle at 20 mV,
# and the input at 20 mV, about a thirtieth of the pair's 10 to 90 % width (0.58 V at tt)
CLAMP_STEP = 0.002
MIDDLE_STEP = 0.02
INPUT_STEP = 0.02

# compression: input levels in units of the input that settles at the control voltage
STAIR = (0.5, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.3, 16.0)
STAIR_US = 1.0
# detector: output amplitudes (V), then a step down and back up about 200 mV
DETECTOR_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2)
DETECTOR_US = 12.0
STEP_LEVELS = (0.2, 0.12, 0.2)
FIT_CYCLES = 4
# integrator: large steps of vdet, from vref to the detector's top and to its floor
STEP_ABOVE = 1.4
STEP_BELOW = 0.04
STEP_US = 20.0


def head(header, netlist, title):
    """A deck's first lines: the corner, the cells, and the forward path's fixture."""
    fixture = (ROOT / "benches/include/forward_fixture.sp").read_text().replace("$ROOT", str(ROOT))
    # the core must come from the netlist that signoff hands us, which is its extraction once it is drawn
    if "vga_core.spice" in fixture:
        raise spicerun.SimulationError("forward fixture includes the hand-written vga_core")
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", fixture, ""])


def gain_law(header, netlist, folder, control=None, name="gain_law"):
    """Forward gain at 5 MHz, the output common mode, and the clamp's ends and vcref at the corner.

    The gain is taken at the control voltages given, or at LAW_POINTS from the clamp's bottom end to
    its top end. Returns (vctl, gain in dB, common mode, (bottom, top, vcref)).
    """
    deck = head(header, netlist, "gain law at 5 MHz")
    if control is None:
        points = " ".join(str(k) for k in range(LAW_POINTS))
        place = '  setplot const\n  let point = $bottom + $k*$pitch\n  set v = "$&point"'
    else:
        points = " ".join(f"{v:g}" for v in control)
        place = "  set v = $k"
    deck += f""".param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5
.control
save outp outn top bottom vcref
op
print v(outp) v(outn)
let end_bottom = v(bottom)
let end_top = v(top)
let end_vcref = v(vcref)
echo ends $&end_bottom $&end_top $&end_vcref
let pitch = (end_top - end_bottom)/{LAW_POINTS - 1}
set pitch = "$&pitch"
set bottom = "$&end_bottom"
foreach k {points}
{place}
  alterparam vctl_v=$v
  reset
  ac lin 1 {CARRIER:g} {CARRIER:g}
  let g = db(v(outp)-v(outn))
  echo law $v $&g
end
.endc
.end
"""
    spicerun.run(deck, folder, name)
    text = (folder / f"{name}.log").read_text()
    expected = LAW_POINTS if control is None else len(control)
    rows = [line.split()[1:3] for line in text.splitlines() if line.startswith("law ")]
    if len(rows) != expected:
        raise spicerun.SimulationError(f"gain law: {len(rows)} of {expected} points printed")
    law = np.array(rows, float)
    common = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith(("v(outp) =", "v(outn) ="))]
    if len(common) != 2:
        raise spicerun.SimulationError("gain law: output common mode not printed")
    ends = [line.split()[1:] for line in text.splitlines() if line.startswith("ends ")]
    if len(ends) != 1 or len(ends[0]) != 3:
        raise spicerun.SimulationError("gain law: clamp ends and vcref not printed")
    bottom, top, vcref = (float(word) for word in ends[0])
    return law[:, 0], law[:, 1], sum(common) / 2, (bottom, top, vcref)


def _staircase(levels, length_us):
    points, t = [], 0.0
    for level in levels:
        points += [(t, level), (t + length_us - 0.02, level)]
        t += length_us
    return " ".join(f"{time:.2f}u {level:.6g}" for time, level in points), t


def _bias_deck(header, netlist, title, used):
    """bias_cgm with the mirror inputs of the blocks not under test as diode loads."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", "vsup vdd 0 {vdd}",
             "xbias vdd 0 ib_gc ib_out ib_det ib_int bias_cgm"]
    for node in ("ib_gc", "ib_out", "ib_det", "ib_int"):
        if node != used:
            lines.append(f"xload_{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4")
    return "\n".join(lines) + "\n"


def _forward_deck(header, netlist, title):
    """The forward path and detector from the loop's own netlists."""
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      f".include {ROOT}/spice/forward.spice", f"""
vsup vdd 0 {{vdd}}
xfwd vdd 0 inp inn outp outn vctl ib_det ib_int vcref forward
xdet vdd 0 outp outn vdet ib_det peak_det
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cwdet vdet 0 30f
cwdb ib_det 0 30f
rsrcp src_p inp 50 noisy=0
rsrcn src_n inn 50 noisy=0
"""])


def _integrator_load(deck):
    return deck + "xintin ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4\n"


def compression(header, netlist, folder, vctl, settled_input):
    """Output amplitude against input amplitude at one control voltage, past the output's clipping.

    One transient over a staircase of input levels, from the amplitude-stepped sine of the signal
    generator; each level is fitted over its last microsecond.
    """
    levels = [settled_input * k for k in STAIR]
    pwl, end = _staircase(levels, STAIR_US)
    deck = _integrator_load(_forward_deck(header, netlist, "forward compression")) + f"""
vctl vctl 0 {vctl:.5f}
vamp amp 0 pwl({pwl})
bsp src_p 0 v=0.9+0.5*v(amp)*sin(6.283185307*{CARRIER:g}*time)
bsn src_n 0 v=0.9-0.5*v(amp)*sin(6.283185307*{CARRIER:g}*time)
.control
save outp outn
tran 2n {end:.2f}u 0 2n
set wr_singlescale
set wr_vecnames
wrdata compression.wrdata v(outp) v(outn)
.endc
.end
"""
    spicerun.run(deck, folder, "compression", minutes=40)
    time, (plus, minus) = measure.read_wrdata(folder / "compression.wrdata", ["outp", "outn"])
    outputs = []
    for k in range(len(levels)):
        # the last whole cycles before the ramp to the next level
        stop = ((k + 1) * STAIR_US - 0.02) * 1e-6
        window = (time > stop - FIT_CYCLES / CARRIER - 10e-9) & (time <= stop)
        outputs.append(measure.differential_amplitude(time[window], plus[window], minus[window],
                                                      CARRIER, FIT_CYCLES).amplitude)
    return np.array(levels), np.array(outputs)


def detector(header, netlist, folder, common, levels=DETECTOR_LEVELS, with_steps=True):
    """vdet against output amplitude, and its time constants for a step down and back up.

    The detector is driven through the output stage's 2.5 kOhm load resistors with 0.5 pF of the
    next stage, at the output's common mode, by an amplitude-stepped sine. Without the steps the
    time constants come back as None.
    """
    levels = tuple(levels)
    pwl, end = _staircase(levels + (STEP_LEVELS if with_steps else ()), DETECTOR_US)
    deck = _bias_deck(header, netlist, "detector transfer and step", "ib_det") + f"""
xdet vdd 0 outp outn vdet ib_det peak_det
cwdet vdet 0 30f
vamp amp 0 pwl({pwl})
bsp srcp 0 v={common:.4f}+0.5*v(amp)*sin(6.283185307*{CARRIER:g}*time)
bsn srcn 0 v={common:.4f}-0.5*v(amp)*sin(6.283185307*{CARRIER:g}*time)
rsp srcp outp 2.5k
rsn srcn outn 2.5k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.control
save vdet
tran 5n {end:.2f}u 0 5n
set wr_singlescale
set wr_vecnames
wrdata detector.wrdata v(vdet)
.endc
.end
"""
    spicerun.run(deck, folder, "detector")
    time, (vdet,) = measure.read_wrdata(folder / "detector.wrdata", ["vdet"])
    settled = []
    for k in range(len(levels)):
        stop = (k + 1) * DETECTOR_US * 1e-6
        settled.append(float(np.mean(vdet[(time > stop - 1e-6) & (time <= stop)])))
    if not with_steps:
        return np.array(levels), np.array(settled), None, None
    first = len(levels) * DETECTOR_US
    decay = _time_constant(time, vdet, first + DETECTOR_US, DETECTOR_US)
    attack = _time_constant(time, vdet, first + 2 * DETECTOR_US, DETECTOR_US)
    return np.array(levels), np.array(settled), attack, decay


def _time_constant(time, v, start_us, length_us, least=1e-3):
    """Time to 63 % of a step's final change, from the start of the step; the change must exceed least."""
    start, end = start_us * 1e-6, (start_us + length_us) * 1e-6
    window = (time >= start) & (time <= end)
    t, x = time[window] - start, v[window]
    before = float(np.mean(v[(time > start - 1e-6) & (time <= start)]))
    after = float(np.mean(x[t > t[-1] - 1e-6]))
    if abs(after - before) < least:
        raise spicerun.SimulationError(f"step at {start_us:g} us: no change")
    crossed = np.nonzero((x - before) / (after - before) >= 1 - np.exp(-1))[0]
    if len(crossed) == 0:
        raise spicerun.SimulationError(f"step at {start_us:g} us: no 63 % crossing")
    return float(t[crossed[0]])


def integrator(header, netlist, folder, vcref):
    """Output current against (vdet - vref) with vctl held mid-range, vctl's capacitance, the clamp.

    The currents come from the integrator on its bias alone, with gain_ctrl's vcref at the corner; the
    capacitance on vctl from the whole forward path with the integrator, so that the core's control
    input and the wire count in it. The clamp's current against vctl is what the output loses, at
    balance, to the straight line of its output conductance about vcref.
    """
    source = VCREF_SOURCE.format(vcref=vcref)
    low, high = vcref - 0.25 - CLAMP_PAST, vcref + 0.25 + CLAMP_PAST
    inner_low, inner_high = vcref - 0.25 + CLAMP_INSIDE, vcref + 0.25 - CLAMP_INSIDE
    deck = _bias_deck(header, netlist, "integrator current, capacitance and clamp", "ib_int") + f"""
xint vdd 0 vdet_in vref vctl ib_int vcref integrator
{source}cwib ib_int 0 30f
cwref vref 0 20f
vref vref 0 {VREF}
vin vdet_in 0 {VREF}
vhold vctl 0 dc {vcref:.5f}
.control
save i(vhold)
set wr_vecnames
dc vin 0 2.0 {INPUT_STEP}
let out = i(vhold)
wrdata integrator_current.wrdata out
dc vhold {low:.4f} {inner_low:.4f} {CLAMP_STEP}
let out = i(vhold)
wrdata integrator_output_low.wrdata out
dc vhold {inner_low:.4f} {inner_high:.4f} {MIDDLE_STEP}
let out = i(vhold)
wrdata integrator_output_middle.wrdata out
dc vhold {inner_high:.4f} {high:.4f} {CLAMP_STEP}
let out = i(vhold)
wrdata integrator_output_high.wrdata out
alter vin dc = 0.2
dc vhold {vcref + 0.25 - END_INSIDE:.4f} {high:.4f} {CLAMP_STEP}
let out = i(vhold)
wrdata integrator_high.wrdata out
alter vin dc = 0.6
dc vhold {low:.4f} {vcref - 0.25 + END_INSIDE:.4f} {CLAMP_STEP}
let out = i(vhold)
wrdata integrator_low.wrdata out
.endc
.end
"""
    spicerun.run(deck, folder, "integrator")
    deck = _forward_deck(header, netlist, "capacitance on vctl") + f"""
xint vdd 0 vdet_in vref vctl ib_int vcref integrator
vref vref 0 {VREF}
vin vdet_in 0 {VREF}
vhold vctl 0 dc {vcref:.5f} ac 1
vsp src_p 0 0.9
vsn src_n 0 0.9
.control
ac lin 1 100k 100k
let cap = -imag(i(vhold))/(2*pi*100e3)
print cap
.endc
.end
"""
    values = spicerun.run(deck, folder, "integrator_cap")
    if "cap" not in values:
        raise spicerun.SimulationError("integrator: capacitance not printed")
    vdet, current = _dc_table(folder / "integrator_current.wrdata")
    held, out_current = _joined_tables(folder, ("integrator_output_low", "integrator_output_middle",
                                                 "integrator_output_high"))
    middle = np.argmin(abs(held - vcref))
    slope = np.gradient(out_current, held)[middle]
    clamp = out_current[middle] + slope * (held - vcref) - out_current
    lags = _step_lags(header, netlist, folder, vcref)
    top = _zero_crossing(*_dc_table(folder / "integrator_high.wrdata"))
    bottom = _zero_crossing(*_dc_table(folder / "integrator_low.wrdata"))
    return {"delta": vdet - VREF, "current": current, "cap": values["cap"], "conductance": -slope,
            "hold": vcref, "clamp_vctl": held, "clamp_current": clamp,
            "vctl_min": bottom, "vctl_max": top, **lags}


def _step_lags(header, netlist, folder, vcref):
    """Rise and fall times (to 63 %) of the integrator's current for large steps of vdet.

    Driven far past full switching, the starved side of the input pair lets its mirror's gate
    collapse, and the current then comes back much more slowly than the small-signal poles say.
    The steps go from vref to STEP_ABOVE and back, then to STEP_BELOW and back, with vctl held.
    """
    levels = (VREF, STEP_ABOVE, VREF, STEP_BELOW, VREF)
    pwl, end = _staircase(levels, STEP_US)
    deck = _bias_deck(header, netlist, "integrator current steps", "ib_int") + f"""
xint vdd 0 vdet_in vref vctl ib_int vcref integrator
{VCREF_SOURCE.format(vcref=vcref)}cwib ib_int 0 30f
cwref vref 0 20f
vref vref 0 {VREF}
vin vdet_in 0 pwl({pwl})
vhold vctl 0 dc {vcref:.5f}
.control
save i(vhold)
tran 10n {end:.2f}u 0 10n
set wr_singlescale
set wr_vecnames
let out = i(vhold)
wrdata integrator_step.wrdata out
.endc
.end
"""
    spicerun.run(deck, folder, "integrator_step")
    time, current = _dc_table(folder / "integrator_step.wrdata")
    times = [_time_constant(time, current, k * STEP_US, STEP_US, 1e-9) for k in range(1, 5)]
    return dict(zip(("rise_above", "fall_above", "rise_below", "fall_below"), times))


def _dc_table(path):
    sweep, (current,) = measure.read_wrdata(path, ["out"])
    return sweep, current


def _joined_tables(folder, names):
    """DC tables of adjoining sweeps as one, each shared end point taken once."""
    sweeps, currents = [], []
    for name in names:
        sweep, current = _dc_table(folder / f"{name}.wrdata")
        if sweeps and abs(sweep[0] - sweeps[-1][-1]) < 1e-6:
            sweep, current = sweep[1:], current[1:]
        sweeps.append(sweep)
        currents.append(current)
    sweep, current = np.concatenate(sweeps), np.concatenate(currents)
    if np.any(np.diff(sweep) <= 0):
        raise spicerun.SimulationError(f"integrator: the sweeps {', '.join(names)} do not follow one another")
    return sweep, current


def _zero_crossing(x, y):
    sign = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if len(sign) == 0:
        raise spicerun.SimulationError("integrator: output current never reaches zero, no limit found")
    k = sign[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def noise(header, netlist, folder, vctl):
    """Input-referred noise density at 5 MHz and rms over the forward path's band, at one vctl."""
    deck = _integrator_load(_forward_deck(header, netlist, "forward path noise")) + f"""
vctl vctl 0 {vctl:.5f}
vdiff drive 0 dc 0 ac 1
ep src_p cm drive 0 0.5
en src_n cm drive 0 -0.5
vcm cm 0 0.9
.control
ac lin 1 {CARRIER:g} {CARRIER:g}
let gain = mag(v(outp)-v(outn))
print gain
noise v(outp,outn) vdiff dec 40 100k 500Meg
let total = noise2.onoise_total
print total
noise v(outp,outn) vdiff lin 1 {CARRIER:g} {CARRIER:g}
let density = noise3.onoise_spectrum
print density
.endc
.end
"""
    values = spicerun.run(deck, folder, "noise")
    for key in ("gain", "density", "total"):
        if key not in values:
            raise spicerun.SimulationError(f"noise: {key} not printed")
    return values["density"] / values["gain"], values["total"] / values["gain"]


def parameters(header, netlist, folder, with_noise=True):
    """Simulate every block the model needs at this corner and gather them.

    Without noise, the input noise is left out of the record (a deterministic run).
    """
    law_vctl, law_db, common, (_, _, vcref) = gain_law(header, netlist, folder)
    law_vctl, law_db = model.rising_part(law_vctl, law_db)
    det_amplitude, det_v, attack, decay = detector(header, netlist, folder, common)
    mid = 5e-3
    _, vctl_mid = model.settle(law_vctl, law_db, det_amplitude, det_v, VREF, mid)
    inputs, outputs = compression(header, netlist, folder, vctl_mid, mid)
    linear = inputs * 10 ** (np.interp(vctl_mid, law_vctl, law_db) / 20)
    stage = integrator(header, netlist, folder, vcref)
    density, rms = 0.0, 0.0
    if with_noise:
        _, vctl_low = model.settle(law_vctl, law_db, det_amplitude, det_v, VREF, 0.5e-3)
        density, rms = noise(header, netlist, folder, vctl_low)
    return model.Loop(
        law_vctl=law_vctl, law_db=law_db,
        linear_mv=linear * 1e3, output_mv=np.maximum.accumulate(outputs) * 1e3,
        det_mv=det_amplitude * 1e3, det_v=det_v, tau_attack=attack, tau_decay=decay,
        int_delta=stage["delta"], int_current=stage["current"],
        int_rise_above=stage["rise_above"], int_fall_above=stage["fall_above"],
        int_rise_below=stage["rise_below"], int_fall_below=stage["fall_below"],
        int_conductance=stage["conductance"], vctl_hold=stage["hold"], cap=stage["cap"],
        clamp_vctl=stage["clamp_vctl"], clamp_current=stage["clamp_current"],
        vctl_min=stage["vctl_min"], vctl_max=stage["vctl_max"], vref=VREF,
        noise_rms=rms, noise_band=(rms / density) ** 2 if density > 0 else 0.0)
