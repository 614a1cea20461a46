"""Carrier amplitude from ngspice transient records."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

# A step longer than this share of a period leaves too few points to fit.
MAX_STEP_CYCLES = 1 / 8

# We reject a fit whose residual rms exceeds its own peak amplitude. Loop outputs with 20 mV rms
# of noise on 200 mV sit near 0.1, and a hard-clipped square wave near 0.34, so only a record at
# the wrong frequency or with no carrier at all trips it.
MAX_RESIDUAL_RATIO = 1.0


class MeasurementError(ValueError):
    pass


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    residual: float


def _match_column(name: str, header: Sequence[str]) -> int:
    wanted = name.strip().lower()
    for index, label in enumerate(header):
        label = label.lower()
        if label == wanted or label == f"v({wanted})":
            return index
    raise MeasurementError(f"column {name!r} not found among {', '.join(header)}")


def read_wrdata(path, columns: Sequence[str]):
    """Return (time, [values, ...]) for the named vectors of a wrdata file.

    Files written with wr_vecnames carry a header of names and are matched by name (outp or
    v(outp)). Both the single-scale layout and the default time/value pairs are accepted.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    header = None
    first = lines[0][1]
    try:
        float(first[0])
    except ValueError:
        header = first
        lines = lines[1:]
    if header is None:
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames)")
    if not lines:
        raise MeasurementError(f"{path}: header but no data")

    # numbers
    rows = []
    for number, fields in lines:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasurementError(f"{path}:{lines[bad][0]}: NaN or infinite value")

    # layout
    scale = header[0].lower()
    paired = (len(header) >= 4 and len(header) % 2 == 0
              and all(label.lower() == scale for label in header[0::2]))
    time = data[:, 0]
    if paired:
        for index in range(2, len(header), 2):
            if not np.array_equal(data[:, index], time):
                raise MeasurementError(f"{path}: vectors do not share one time scale")
    if np.any(np.diff(time) <= 0):
        bad = int(np.argmax(np.diff(time) <= 0)) + 1
        raise MeasurementError(f"{path}:{lines[bad][0]}: time does not increase")

    values = []
    for name in columns:
        index = _match_column(name, header)
        if index == 0 or (paired and index % 2 == 0):
            raise MeasurementError(f"column {name!r} is the time scale")
        values.append(data[:, index])
    return time, values


def _window(t, v, freq: float, cycles: int, order: int = 1):
    """The last whole cycles of the record, with the weight of each point in time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if freq <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("need a positive frequency and a whole number of cycles")
    if len(t) < 2:
        raise MeasurementError("record has fewer than two points")

    period = 1.0 / freq
    stop = t[-1]
    start = stop - cycles * period
    if start < t[0] - 1e-6 * period:
        raise MeasurementError(
            f"record covers {(stop - t[0]) / period:.2f} cycles, {cycles} asked")

    inside = t > start
    tw = np.concatenate(([start], t[inside]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside]))
    steps = np.diff(tw)
    longest = steps.max() if len(steps) else period
    if longest > MAX_STEP_CYCLES * period / order:
        raise MeasurementError(
            f"step of {longest / period:.3f} cycles in the window, too few points to fit"
            + (f" harmonic {order}" if order > 1 else ""))

    # Fit the raw points weighted by the time each one stands for, rather than resampling. Linear
    # interpolation would attenuate the carrier by about 1% at 16 points a cycle.
    weight = np.zeros_like(tw)
    weight[:-1] += steps / 2
    weight[1:] += steps / 2
    return tw, vw, weight


def _fit(tw, vw, weight, freq, order):
    omega = 2 * np.pi * freq
    columns = []
    for harmonic in range(1, order + 1):
        columns += [np.sin(harmonic * omega * tw), np.cos(harmonic * omega * tw)]
    basis = np.column_stack(columns + [np.ones_like(tw)])
    root = np.sqrt(weight * freq)
    terms, *_ = np.linalg.lstsq(basis * root[:, None], vw * root, rcond=None)
    residual = vw - basis @ terms
    residual_rms = math.sqrt(np.sum(weight * residual**2) / np.sum(weight))
    return terms, residual_rms


def sine_amplitude(t, v, freq: float, cycles: int) -> SineFit:
    """Fit v = a sin(wt) + b cos(wt) + c over the last whole cycles of the record.

    Returns the peak amplitude, the phase of A sin(wt + phase) against absolute time, the fitted
    DC term and the residual rms.
    """
    tw, vw, weight = _window(t, v, freq, cycles)
    (a, b, c), residual_rms = _fit(tw, vw, weight, freq, 1)
    amplitude = math.hypot(a, b)
    if residual_rms > MAX_RESIDUAL_RATIO * amplitude:
        raise MeasurementError(
            f"residual {residual_rms:.4g} rms against {amplitude:.4g} peak, "
            f"no carrier at {freq:g} Hz")
    return SineFit(amplitude, math.atan2(b, a), c, residual_rms)


def harmonics(t, v, freq: float, cycles: int, order: int = 5):
    """Peak amplitudes of the carrier and its harmonics up to order, fitted together."""
    if order < 1 or int(order) != order:
        raise MeasurementError("need a whole harmonic order of 1 or more")
    tw, vw, weight = _window(t, v, freq, cycles, order)
    terms, residual_rms = _fit(tw, vw, weight, freq, order)
    amplitudes = np.hypot(terms[0:-1:2], terms[1:-1:2])
    if residual_rms > MAX_RESIDUAL_RATIO * amplitudes[0]:
        raise MeasurementError(
            f"residual {residual_rms:.4g} rms against {amplitudes[0]:.4g} peak, "
            f"no carrier at {freq:g} Hz")
    return amplitudes


def hd3_dbc(t, v, freq: float, cycles: int) -> float:
    """Third harmonic against the carrier, in dBc."""
    amplitudes = harmonics(t, v, freq, cycles, order=3)
    if not amplitudes[2] > 0:
        raise MeasurementError("no third harmonic found")
    return 20 * math.log10(amplitudes[2] / amplitudes[0])


def differential_amplitude(t, vp, vn, freq: float, cycles: int) -> SineFit:
    return sine_amplitude(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float),
                          freq, cycles)


def cycle_amplitudes(t, v, freq: float):
    """Fit every whole carrier cycle of the record on its own; return (cycle centres, amplitudes)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasurementError("time and value must be one-dimensional, equal and two points or more")
    period = 1.0 / freq
    count = int((t[-1] - t[0]) / period + 1e-6)
    if count < 1:
        raise MeasurementError(f"record covers {(t[-1] - t[0]) / period:.2f} cycles, one asked")

    # Each window ends on an interpolated point at its nominal end, as sine_amplitude starts one, so
    # that consecutive cycles neither overlap nor leave gaps.
    ends = t[0] + period * np.arange(1, count + 1)
    amplitudes = np.empty(count)
    for index, end in enumerate(ends):
        first = max(np.searchsorted(t, end - period, side="right") - 1, 0)
        last = np.searchsorted(t, end, side="left")
        tail = np.interp(end, t[last - 1:last + 1], v[last - 1:last + 1])
        window_t = np.append(t[first:last], end)
        window_v = np.append(v[first:last], tail)
        amplitudes[index] = sine_amplitude(window_t, window_v, freq, 1).amplitude
    return ends - period / 2, amplitudes


def settling_time(time, amplitude, step: float, final_span: float, band_db: float = 1.0):
    """Time from the step to the last instant at which the amplitude lies more than band_db from its
    final value, the mean over the record's last final_span. Returns (settling time, final value).

    The instant is interpolated in dB between the last point outside the band and the next one.
    A record that has not settled, or that never leaves the band after the step, raises.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if time.shape != amplitude.shape or time.ndim != 1:
        raise MeasurementError("time and amplitude must be one-dimensional and of equal length")
    if not np.all(np.isfinite(amplitude)) or not np.all(amplitude > 0):
        raise MeasurementError("amplitudes must be finite and positive")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    # final value
    final_start = time[-1] - final_span
    final = time >= final_start
    if np.count_nonzero(final) < 2 or final_start <= step:
        raise MeasurementError(f"fewer than two points in the last {final_span:g} after the step")
    settled = float(np.mean(amplitude[final]))

    # last point outside the band
    after = np.flatnonzero(time >= step)
    error = np.abs(20 * np.log10(amplitude[after] / settled))
    outside = np.flatnonzero(error > band_db)
    if len(outside) == 0:
        raise MeasurementError(f"amplitude never left the {band_db:g} dB band after the step")
    last = outside[-1]
    if time[after[last]] >= final_start:
        raise MeasurementError(
            f"not settled: {error[last]:.2f} dB from the final value at {time[after[last]]:g}, "
            f"inside the last {final_span:g}")

    # crossing into the band
    share = (error[last] - band_db) / (error[last] - error[last + 1])
    crossing = time[after[last]] + share * (time[after[last + 1]] - time[after[last]])
    return float(crossing - step), settled


def db_error(amplitude: float, target: float) -> float:
    if not amplitude > 0 or not target > 0:
        raise MeasurementError(f"amplitude {amplitude} and target {target} must be positive")
    return 20 * math.log10(amplitude / target)


def worst_db_error(amplitudes, target: float) -> float:
    """Largest magnitude of 20 log10(A / target) over several runs."""
    amplitudes = list(amplitudes)
    if not amplitudes:
        raise MeasurementError("no amplitudes")
    return max(abs(db_error(amplitude, target)) for amplitude in amplitudes)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m howlevelagc.measure",
        description="Print the carrier amplitude of a wrdata record in mV.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, default=5e6)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--plus", required=True, help="vector name (outp or v(outp))")
    parser.add_argument("--minus", help="vector subtracted from --plus")
    parser.add_argument("--name", default="amp_mv", help="figure name to print")
    args = parser.parse_args(argv)

    try:
        names = [args.plus] + ([args.minus] if args.minus else [])
        time, values = read_wrdata(args.file, names)
        if args.minus:
            fit = differential_amplitude(time, values[0], values[1], args.freq, args.cycles)
        else:
            fit = sine_amplitude(time, values[0], args.freq, args.cycles)
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {fit.amplitude * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
