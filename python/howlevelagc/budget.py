"""Regulation error and settling budget of the howlevelagc loop."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .headroom import CONTROL_ENDS, GROUPS, judge, read_log

NEPER_DB = 20 / math.log(10)

# Design numbers, each with the run it comes from. "signoff run" is a whole run of
# signoff/agc.toml on the schematics; the worst corner is taken unless the comment says otherwise.
DESIGN = {
    # regulation point
    "target": 0.200,              # specification: output amplitude, V peak differential
    "vref": 0.40,                 # plan: integrator reference from the bench, V
    "kdet": 2.01,                 # signoff run, det_transfer kdet at tt
    "vdet_max": 0.8,              # plan: detector output range into the integrator, V

    # detector
    "kdet_gm_r_spread": 0.036,    # signoff run, det_transfer kdet 1.927 to 2.073 over the corners against 2.0
    "hold_tau": 1.9e-6,           # peak_det schematic: ROUT 253 kOhm with CH 7.6 pF, s
    "recharge_period": 100e-9,    # full-wave recharges at twice the 5 MHz carrier, s
    "rectifier_exponent": 1,      # peak_det: resistor-referred full-wave rectifier that averages
    "det_offset_sigma": 0.031 * 0.40,  # det_transfer with 30 samples at tt: kdet sigma 3.1 %, taken on vref, V
    "det_dc_sensitivity": 1e-6 / 0.030,  # signoff run, det_offset_pct below 1e-4 % for 30 mV of differential DC, 1/V

    # integrator
    "int_gm": 1.03e-6,            # signoff run, int_dc int_gm_us at tt (0.87 at ss_cold, 1.23 at ff_cold), S
    "int_cap": 65e-12,            # integrator schematic: 36 MIM units of 30 x 30 um, F
    "int_gain": 490,              # signoff run, int_dc int_gm_rout at ss_cold
    "int_current_limit": 0.36e-6, # signoff run, int_headroom int_source_ua at tt with vdet at 0.04 V, A
    "int_offset_sigma": 4.51e-3,  # signoff run, int_offset sigma of 30 samples at tt, V

    # forward path
    "kappa": 18.0,                # loop bench at tt, gain law 156 dB/V between 0.95 and 1.15 V, Np/V
    "out_offset_sigma": 12.2e-3,  # signoff run, offset bench out_offset_mv sigma of 30 samples, V
    "input_noise": 10.8e-9,       # signoff run, fwd_noise noise_in_nv at ss_hot, V/rtHz
    "detector_pole": 13.5e6,      # detector input network, from its AC run at tt, Hz

    # kit corners
    "res_spread": (-0.15, 0.14),  # res_high_po low and high corners
    "cap_spread": (-0.111, 0.116),  # MIM low and high corners (1.778 and 2.231 fF/um2 against 2.0)

    # verification
    "carrier": 5e6,               # Hz
    "start_error_db": 1.0,        # specification: model agreement, so the loop starts no closer than this
    "measure_tolerance": 1e-3,    # tests/test_measure.py holds the sine fit to 0.1%
}

SPEC = {
    "regulation_db": 2.0,
    "input_span_db": 40.0,
    "check_time": 30e-6,
    "measure_cycles": 10,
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
}


def db(ratio):
    return 20 * math.log10(ratio)


def relative_share(error, reference=1.0):
    """Worse of the two signs of 20 log10(1 +- error / reference)."""
    ratio = abs(error) / reference
    if ratio >= 1:
        return math.inf
    return max(abs(db(1 + ratio)), abs(db(1 - ratio)))


def rc_factors(design=DESIGN):
    (res_low, res_high), (cap_low, cap_high) = design["res_spread"], design["cap_spread"]
    return (1 + res_low) * (1 + cap_low), (1 + res_high) * (1 + cap_high)


# regulation shares

def mean_hold(tau, period):
    return tau / period * (1 - math.exp(-period / tau))


def kdet_spread_share(gm_r_spread, tau, period, rc_low, rc_high):
    # The mean droop of a peak hold is part of kdet and moves with RC. We carry it even though a
    # purely averaging hold would show none.
    nominal = mean_hold(tau, period)
    worst = 0.0
    for rc in (rc_low, rc_high):
        for gm_r in (1 - gm_r_spread, 1 + gm_r_spread):
            worst = max(worst, abs(db(gm_r * mean_hold(tau * rc, period) / nominal)))
    return worst


def offset_share(sigma, vref):
    return relative_share(3 * sigma, vref)


def finite_gain_share(span_db, kappa, gain, vref):
    vctl_span = span_db / NEPER_DB / kappa
    return relative_share(vctl_span / gain, vref)


def ripple_share(vdet, tau, period, gm, cap, kappa):
    ripple_pp = vdet * (1 - math.exp(-period / tau))
    fundamental = ripple_pp / math.pi
    vctl_ripple = gm * fundamental / (2 * math.pi / period * cap)
    return NEPER_DB * kappa * vctl_ripple


def out_offset_share(sigma, sensitivity):
    return relative_share(3 * sigma * sensitivity)


def output_noise_rms(input_noise, gain, pole):
    """Output noise that reaches the rectifier: white input noise through the gain and a one-pole filter."""
    return input_noise * gain * math.sqrt(math.pi / 2 * pole)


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

def loop_tau(design=DESIGN):
    return design["int_cap"] / (design["int_gm"] * design["vref"] * design["kappa"])


def loop_response(start_db, vdet_start, duration, design=DESIGN, step=5e-9):
    """Output error in dB against time for the log-domain loop.

    x = ln(A / target) moves with kappa dvctl/dt, the OTA follows a tanh between its current
    limits, and the detector is a first-order lag that clips at vdet_max.
    """
    kappa, cap = design["kappa"], design["int_cap"]
    gm, limit = design["int_gm"], design["int_current_limit"]
    vref, kdet, vmax = design["vref"], design["kdet"], design["vdet_max"]
    target, tau_hold = design["target"], design["hold_tau"]

    count = int(round(duration / step))
    x = start_db / NEPER_DB
    vdet = vdet_start
    trace = np.empty(count + 1)
    trace[0] = x
    for n in range(count):
        current = limit * math.tanh(gm * (vdet - vref) / limit)
        detected = min(kdet * target * math.exp(x), vmax)
        x -= kappa * current / cap * step
        vdet += (detected - vdet) / tau_hold * step
        trace[n + 1] = x
    return np.arange(count + 1) * step, trace * NEPER_DB


def settle_time(step_db, band_db, design=DESIGN, duration=300e-6):
    time, error = loop_response(step_db, design["vref"], duration, design)
    outside = np.nonzero(np.abs(error) > band_db)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        return math.inf
    return time[outside[-1] + 1]


def residual_share(design=DESIGN, spec=SPEC):
    # The hold starts empty, so the integrator ramps vctl up for about one hold time constant
    # before vdet arrives. Together with the start error this sets what is left at 30 us.
    window = spec["measure_cycles"] / design["carrier"]
    worst = 0.0
    for rc in rc_factors(design):
        duration = spec["check_time"] / rc
        for sign in (-1, 1):
            time, error = loop_response(sign * design["start_error_db"], 0.0, duration, design)
            last = time >= duration - window / rc
            worst = max(worst, np.abs(error[last]).max())
    return worst


def settling(design=DESIGN, spec=SPEC):
    """Settling after steps up and down at the nominal and both RC corners.

    Every loop time constant scales with the RC product, since Gm is set by a res_high_po
    degeneration and both capacitors are MIM.
    """
    up = settle_time(spec["step_db"], spec["settle_band_db"], design)
    down = settle_time(-spec["step_db"], spec["settle_band_db"], design)
    rows = []
    for label, rc in zip(("rc low", "nominal", "rc high"), (rc_factors(design)[0], 1.0,
                                                           rc_factors(design)[1])):
        rows.append((label, loop_tau(design) * rc, up * rc, down * rc))
    return rows


def shares(design=DESIGN, spec=SPEC):
    rc_low, rc_high = rc_factors(design)
    offset_sigma = math.hypot(design["det_offset_sigma"], design["int_offset_sigma"])
    return {
        "detector gain spread": kdet_spread_share(
            design["kdet_gm_r_spread"], design["hold_tau"], design["recharge_period"],
            rc_low, rc_high),
        "detector and integrator offset": offset_share(offset_sigma, design["vref"]),
        "integrator finite gain": finite_gain_share(
            spec["input_span_db"], design["kappa"], design["int_gain"], design["vref"]),
        "detector ripple": ripple_share(
            design["vref"], design["hold_tau"], design["recharge_period"], design["int_gm"],
            design["int_cap"], design["kappa"]),
        "output-stage offset": out_offset_share(
            design["out_offset_sigma"], design["det_dc_sensitivity"]),
        "output noise at 0.5 mV": noise_share(
            design["target"],
            output_noise_rms(design["input_noise"], design["target"] / 0.5e-3, design["detector_pole"]),
            design["rectifier_exponent"]),
        "residual settling at 30 us": residual_share(design, spec),
        "amplitude measurement": measurement_share(design["measure_tolerance"]),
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

    points is what headroom.read_log gives: control ends 0.8 (least gain) and 1.3 (most gain).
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
    for end, label in (("0.8", "least"), ("1.3", "most")):
        pair = points[end]["x1.xm1a"]
        outputs = [points[end][node]["v"] for node in ("o1p", "o2p", "o3p", "o4p")]
        found[label] = (pair["vth"], min(outputs), max(outputs))
    return found


# report

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howlevelagc.budget",
                                     description="Print the regulation and settling budget.")
    parser.add_argument("--headroom", help="log of the headroom bench at ss_cold, for the common-mode stacks")
    args = parser.parse_args(argv)
    failed = False

    print(f"{'regulation share':34s} {'dB':>7s} {'plan':>7s}")
    table = shares()
    for name, value in table.items():
        print(f"{name:34s} {value:7.3f} {ALLOWANCE_DB[name]:7.2f}")
    total = sum(table.values())
    verdict = "ok" if total <= SPEC["regulation_db"] else "OVER"
    print(f"{'total':34s} {total:7.3f} {SPEC['regulation_db']:7.2f}  {verdict}")
    failed |= total > SPEC["regulation_db"]

    low, high = SPEC["settle_window"]
    print()
    print(f"{'settling':10s} {'tau us':>8s} {'up us':>8s} {'down us':>8s}")
    for label, tau, up, down in settling():
        inside = all(low <= value <= high for value in (up, down))
        failed |= not inside
        print(f"{label:10s} {tau * 1e6:8.1f} {up * 1e6:8.1f} {down * 1e6:8.1f}  "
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
