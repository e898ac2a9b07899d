"""Input 1 dB compression point."""

from dataclasses import dataclass

import numpy as np

from measure import spectrum


@dataclass(frozen=True)
class Compression:
    input_dbm: float
    small_signal_db: float


def p1db(input_dbm, amplitude, *, small_signal_steps: int = 3,
         flatness_db: float = 0.1) -> Compression:
    """Return the input power at 1 dB compression from a stepped power sweep.

    amplitude is the output line amplitude at each step. The small-signal gain
    is the mean over the lowest-power steps, and the point is interpolated
    linearly between the two steps that bracket 1 dB of compression.
    """
    power = np.asarray(input_dbm, dtype=float)
    amplitude = np.abs(np.asarray(amplitude))
    if power.shape != amplitude.shape or power.ndim != 1:
        raise ValueError("input power and amplitude must be vectors of one length")
    if power.size < small_signal_steps + 1:
        raise ValueError(f"sweep of {power.size} steps is too short")

    # sort by input power
    order = np.argsort(power)
    power = power[order]
    if np.any(np.diff(power) <= 0):
        raise ValueError("input power steps repeat")
    gain = 20 * np.log10(amplitude[order]) - power

    # take small-signal gain from the lowest steps
    first = gain[:small_signal_steps]
    if first.max() - first.min() > flatness_db:
        raise ValueError(f"lowest {small_signal_steps} steps differ by "
                         f"{first.max() - first.min():.3f} dB, not small-signal")
    small_signal = first.mean()
    compression = small_signal - gain

    # interpolate at the first crossing of 1 dB
    above = np.flatnonzero(compression >= 1.0)
    if above.size == 0:
        raise ValueError(f"sweep ends at {compression.max():.3f} dB of compression, "
                         "no 1 dB crossing")
    step = above[0]
    if step == 0:
        raise ValueError("sweep starts beyond 1 dB of compression")
    fraction = (1.0 - compression[step - 1]) / (compression[step] - compression[step - 1])
    point = power[step - 1] + fraction * (power[step] - power[step - 1])
    return Compression(float(point), float(small_signal))


def windows(time, starts, duration):
    """Mask of the samples inside any window [start, start + duration)."""
    time = np.asarray(time, dtype=float)
    inside = np.zeros(time.shape, dtype=bool)
    for start in starts:
        inside |= (time >= start) & (time < start + duration)
    if not inside.any():
        raise ValueError("no sample lies inside the windows")
    return inside


def extreme(traces, inside, *, largest: bool):
    """Return (value, name) of the largest or smallest sample of any trace within a mask.

    traces maps a name (a device) to its waveform, sampled like the mask.
    """
    if not traces:
        raise ValueError("no traces to search")
    inside = np.asarray(inside, dtype=bool)
    if not inside.any():
        raise ValueError("the mask selects no sample")
    found = []
    for name, trace in traces.items():
        values = np.asarray(trace, dtype=float)
        if values.shape != inside.shape:
            raise ValueError(f"{name} has {values.shape} samples, the mask {inside.shape}")
        values = values[inside]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} is not finite inside the mask")
        found.append((float(values.max() if largest else values.min()), name))
    return max(found) if largest else min(found)


def step_levels(time, trace, starts, duration):
    """Mean and smallest sample of a trace in each window, as two arrays."""
    values = np.asarray(trace, dtype=float)
    if values.shape != np.shape(time):
        raise ValueError(f"trace has {values.shape} samples, the time {np.shape(time)}")
    means, minima = [], []
    for start in starts:
        inside = windows(time, [start], duration)
        if not np.all(np.isfinite(values[inside])):
            raise ValueError(f"trace is not finite in the window at {start:.6g} s")
        means.append(values[inside].mean())
        minima.append(values[inside].min())
    if not means:
        raise ValueError("no window to read")
    return np.array(means), np.array(minima)


def at_input(input_dbm, values, point_dbm):
    """A per-step figure at an input power, interpolated between the two steps that bracket it."""
    power = np.asarray(input_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if power.ndim != 1 or power.shape != values.shape or power.size < 2:
        raise ValueError("input power and values must be vectors of one length, two steps at least")
    if not np.all(np.isfinite(values)) or not np.isfinite(point_dbm):
        raise ValueError("values and the point must be finite")
    order = np.argsort(power)
    power, values = power[order], values[order]
    if np.any(np.diff(power) <= 0):
        raise ValueError("input power steps repeat")
    if not power[0] <= point_dbm <= power[-1]:
        raise ValueError(f"{point_dbm:.3f} dBm lies outside the steps ({power[0]:.3f} to {power[-1]:.3f} dBm)")
    return float(np.interp(point_dbm, power, values))


def dip_depth(time, trace, *, start, duration, grid, remove_hz):
    """How far a current falls below its mean once one line is taken out of it.

    The line at remove_hz (the RF signal) is fitted over the window and
    subtracted, so what remains below the mean is the dips that the rest of
    the record holds (the quad's at each LO crossing).
    """
    inside = windows(time, [start], duration)
    values = np.asarray(trace, dtype=float)
    if values.shape != inside.shape or not np.all(np.isfinite(values[inside])):
        raise ValueError("trace must be finite and sampled like the time")
    amplitude = spectrum.line(time, values, remove_hz, start=start, duration=duration, grid=grid)
    moment = np.asarray(time, dtype=float)[inside]
    residual = values[inside] - np.real(amplitude * np.exp(2j * np.pi * remove_hz * moment))
    return float(residual.mean() - residual.min())
