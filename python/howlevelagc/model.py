"""The loop model, from the blocks' simulations at one corner.

Static part: the loop settles where the detector output equals vref, so the output amplitude is the
one that the detector maps onto vref, whatever the input. The control voltage is then the one at
which the forward gain carries the input up to that amplitude.

Dynamic part: the amplitude envelope through the forward gain G(vctl), the detector's transfer with
its attack and decay, and the integrator, C dvctl/dt = I(vdet - vref), with its current's rise and
fall times, its output conductance and its output limits; the input noise enters as a seeded
complex envelope sized from .noise.
"""

from typing import NamedTuple

import numpy as np


class ModelError(ValueError):
    pass


def _monotonic(x, y, what):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ModelError(f"{what}: needs two or more finite points")
    if not np.all(np.diff(y) > 0):
        raise ModelError(f"{what}: not rising over the simulated points, so it can't be inverted")
    return x, y


def rising_part(x, y):
    """The longest run of points over which y strictly rises; the law flattens past its ends."""
    y = np.asarray(y, float)
    best, start = (0, 1), 0
    for k in range(1, len(y) + 1):
        if k == len(y) or not y[k] > y[k - 1]:
            if k - start > best[1] - best[0]:
                best = (start, k)
            start = k
    return np.asarray(x, float)[best[0]:best[1]], y[best[0]:best[1]]


def settled_amplitude(amplitudes, vdet, vref):
    """Output amplitude at which the detector gives vref (linear between simulated points)."""
    amplitudes, vdet = _monotonic(amplitudes, vdet, "detector transfer")
    if not vdet[0] <= vref <= vdet[-1]:
        raise ModelError(f"vref {vref} V lies outside the simulated detector range {vdet[0]:.3f} to {vdet[-1]:.3f} V")
    return float(np.interp(vref, vdet, amplitudes))


def settled_control(vctl, gain_db, needed_db):
    """Control voltage at which the forward gain equals the needed gain."""
    vctl, gain_db = _monotonic(vctl, gain_db, "gain law")
    if not gain_db[0] <= needed_db <= gain_db[-1]:
        raise ModelError(f"{needed_db:.1f} dB lies outside the gain range {gain_db[0]:.1f} to {gain_db[-1]:.1f} dB")
    return float(np.interp(needed_db, gain_db, vctl))


def settle(vctl, gain_db, amplitudes, vdet, vref, input_amplitude):
    """(output amplitude, control voltage) where the loop settles for one input amplitude."""
    output = settled_amplitude(amplitudes, vdet, vref)
    needed_db = 20 * np.log10(output / input_amplitude)
    return output, settled_control(vctl, gain_db, needed_db)


class Loop(NamedTuple):
    """The loop's blocks at one corner, each as the tables and constants its bench gave."""

    law_vctl: np.ndarray      # forward gain at 5 MHz against vctl (V, dB)
    law_db: np.ndarray
    linear_mv: np.ndarray     # output amplitude, small-signal and as it clips (mV)
    output_mv: np.ndarray
    det_mv: np.ndarray        # detector transfer (mV, V)
    det_v: np.ndarray
    tau_attack: float         # detector time constants (s)
    tau_decay: float
    int_delta: np.ndarray     # integrator output current against vdet - vref (V, A)
    int_current: np.ndarray
    int_rise_above: float     # integrator current's rise and fall times, vdet above and below vref (s)
    int_fall_above: float
    int_rise_below: float
    int_fall_below: float
    int_conductance: float    # output conductance about vctl_hold (S)
    vctl_hold: float
    cap: float                # capacitance on vctl (F)
    clamp_vctl: np.ndarray    # clamp current against vctl, positive where it pulls vctl down (V, A)
    clamp_current: np.ndarray
    vctl_min: float           # clamp ends, where the clamp takes the whole slew current
    vctl_max: float
    vref: float
    noise_rms: float          # input-referred noise over the forward band (V rms)
    noise_band: float         # its noise-equivalent bandwidth (Hz)


def gain(loop, vctl):
    """Forward small-signal gain, flat past the law's simulated ends."""
    return 10 ** (np.interp(vctl, loop.law_vctl, loop.law_db) / 20)


def output(loop, linear_mv):
    """Output amplitude for a small-signal output amplitude, linear below the table and held above it."""
    if linear_mv <= loop.linear_mv[0]:
        return linear_mv * loop.output_mv[0] / loop.linear_mv[0]
    return float(np.interp(linear_mv, loop.linear_mv, loop.output_mv))


def detected(loop, output_mv):
    """Settled detector voltage for an output amplitude, through the origin below the table."""
    if output_mv <= loop.det_mv[0]:
        return output_mv * loop.det_v[0] / loop.det_mv[0]
    return float(np.interp(output_mv, loop.det_mv, loop.det_v))


def noise_record(loop, steps, dt, seed):
    """Complex envelope of the input noise, one pole wide enough for the forward band, in V.

    Each quadrature carries the whole rms, so the bandpass noise at the input has the power that
    .noise gives over the band.
    """
    if seed is None or loop.noise_rms <= 0:
        return np.zeros(steps, complex)
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(steps) + 1j * rng.standard_normal(steps)
    pole = min(loop.noise_band / np.pi, 0.25 / dt)
    a = np.exp(-2 * np.pi * pole * dt)
    shaped = np.empty(steps, complex)
    state = 0j
    for k in range(steps):
        state = a * state + (1 - a) * white[k]
        shaped[k] = state
    return shaped * loop.noise_rms / np.sqrt((1 - a) / (1 + a))


def run(loop, input_v, dt, vctl, vdet, seed=None):
    """Time-domain run of the amplitude envelope, one input amplitude (V peak) per step of dt.

    The forward path carries the input to the output at the gain of the present vctl, clipping as
    its bench showed. The detector follows its settled transfer with its attack or decay time
    constant. The integrator's current follows its static current at vdet - vref, less the
    output conductance's share, with the rise or fall time that its step bench gave for that side.
    The clamp acts on vctl directly with the current its bench gave at that vctl:

        tau di/dt = I(vdet - vref) - g_out (vctl - vctl_hold) - i
        C dvctl/dt = i - I_clamp(vctl)

    A run starts with the integrator's current at rest (zero).
    Returns output amplitude (V), vctl and vdet at every step.
    """
    input_v = np.asarray(input_v, float)
    noise = noise_record(loop, len(input_v), dt, seed)
    out, ctl, det = (np.empty(len(input_v)) for _ in range(3))
    current = 0.0
    for k, amplitude in enumerate(input_v):
        envelope = abs(amplitude + noise[k])
        a_out = output(loop, envelope * gain(loop, vctl) * 1e3) * 1e-3
        target = detected(loop, a_out * 1e3)
        vdet += dt * (target - vdet) / (loop.tau_attack if target > vdet else loop.tau_decay)
        static = np.interp(vdet - loop.vref, loop.int_delta, loop.int_current)
        static -= loop.int_conductance * (vctl - loop.vctl_hold)
        current += dt * (static - current) / _integrator_tau(loop, static, current)
        clamp = np.interp(vctl, loop.clamp_vctl, loop.clamp_current)
        vctl += dt * (current - clamp) / loop.cap
        out[k], ctl[k], det[k] = a_out, vctl, vdet
    return out, ctl, det


def _integrator_tau(loop, static, current):
    """Rise time while the current grows towards its static value on one side, fall time otherwise.

    The integrator sinks current from vctl when vdet is above vref, so negative currents are the
    'above' side.
    """
    above = (current if current != 0 else static) < 0
    rising = static * current >= 0 and abs(static) > abs(current)
    if above:
        return loop.int_rise_above if rising else loop.int_fall_above
    return loop.int_rise_below if rising else loop.int_fall_below
