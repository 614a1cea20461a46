"""Static model of the loop: where it settles, from the gain law and the detector transfer.

The loop settles where the detector output equals vref, so the output amplitude is the one that
the detector maps onto vref, whatever the input. The control voltage is then the one at which the
forward gain carries the input up to that amplitude.
"""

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
