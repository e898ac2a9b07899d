"""Line amplitudes and noise densities from a transient."""

from dataclasses import dataclass

import numpy as np

# a window must hold whole grid periods to this fraction of a period
PERIOD_TOLERANCE = 1e-6

# linear interpolation of a record loses sinc^2(f h), 0.07 dB at f h = 0.05
MAX_STEP_CYCLES = 0.05

# a density needs this many half-overlapping segments for its spread
MIN_SEGMENTS = 4

# steps of a linearized record may differ by rounding only
UNIFORM_TOLERANCE = 1e-6


def check_window(duration: float, grid: float, min_periods: int = 1) -> int:
    """Return the number of grid periods in the window, or raise."""
    periods = duration * grid
    whole = round(periods)
    if abs(periods - whole) > PERIOD_TOLERANCE:
        raise ValueError(f"window of {duration:.6g} s holds {periods:.6f} periods "
                         f"of the {grid:.6g} Hz grid, not a whole number")
    if whole < min_periods:
        raise ValueError(f"window of {duration:.6g} s is shorter than {min_periods} "
                         f"period(s) of the {grid:.6g} Hz grid")
    return whole


def check_on_grid(frequency: float, grid: float) -> int:
    harmonic = frequency / grid
    if abs(harmonic - round(harmonic)) > 1e-9 * max(1.0, harmonic):
        raise ValueError(f"{frequency:.6g} Hz is not on the {grid:.6g} Hz grid")
    return round(harmonic)


def resample(time, value, start: float, duration: float, points: int):
    """Return a uniform grid of points samples over [start, start + duration) and the record on it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be vectors of one length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    _check_inside(time, start, duration)
    samples = start + duration * np.arange(points) / points
    return samples, np.interp(samples, time, value)


def _check_inside(time, start, duration):
    stop = start + duration
    slack = 1e-9 * duration
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s is outside the record "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")


def lines(time, value, frequencies, *, start: float, duration: float, grid: float,
          points: int | None = None) -> np.ndarray:
    """Return the complex peak amplitude A of each line, with value ~ Re(A exp(j 2 pi f t)).

    The phase is taken against absolute time, not the window start.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    check_window(duration, grid)
    for frequency in frequencies:
        check_on_grid(frequency, grid)

    # check record step against the highest line
    time = np.asarray(time, dtype=float)
    _check_inside(time, start, duration)
    inside = (time >= start) & (time <= start + duration)
    steps = np.diff(time[inside])
    highest = frequencies.max()
    if steps.size == 0 or steps.max() * highest > MAX_STEP_CYCLES:
        largest = steps.max() if steps.size else duration
        raise ValueError(f"record step {largest:.3g} s is too coarse for {highest:.6g} Hz")

    if points is None:
        points = max(2 * int(inside.sum()), 256)
    samples, record = resample(time, value, start, duration, points)

    # project onto each line
    amplitudes = np.array([np.exp(-2j * np.pi * frequency * samples) @ record
                           for frequency in frequencies]) * (2.0 / points)
    amplitudes[frequencies == 0] /= 2.0
    return amplitudes


def line(time, value, frequency: float, **window) -> complex:
    return complex(lines(time, value, [frequency], **window)[0])


def purity_db(time, value, *, start: float, duration: float, signal: float = 150e6,
              band: tuple[float, float] = (10e6, 1e9), grid: float = 50e6,
              points: int | None = None) -> float:
    """Return the signal line over the largest other grid line in band, in dB."""
    low, high = band
    first = int(np.ceil(low / grid - 1e-9))
    last = int(np.floor(high / grid + 1e-9))
    others = [harmonic * grid for harmonic in range(first, last + 1)
              if harmonic != check_on_grid(signal, grid)]
    if not others:
        raise ValueError(f"no grid line other than {signal:.6g} Hz in band")

    amplitudes = np.abs(lines(time, value, [signal, *others], start=start,
                              duration=duration, grid=grid, points=points))
    return float(20 * np.log10(amplitudes[0] / amplitudes[1:].max()))


@dataclass(frozen=True)
class BandDensity:
    density: float
    error: float
    segments: int
    bins: int


def band_density(time, value, band: tuple[float, float], *, start: float, duration: float,
                 segment: float) -> BandDensity:
    """Return the mean one-sided density of a record over a band, in unit^2/Hz.

    The record must be uniformly sampled, as ngspice's linearize leaves it.
    The window is cut into Hann-windowed segments that overlap by half
    (Welch's method), and each segment's density is averaged over the bins
    inside the band. error is the standard error of the mean of those
    segment averages.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be vectors of one length, with two points at least")
    if not np.all(np.isfinite(value)):
        raise ValueError("the record holds values that are not finite")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.any(np.abs(np.diff(time) - step) > UNIFORM_TOLERANCE * step):
        raise ValueError("the record is not uniformly sampled; linearize it first")
    _check_inside(time, start, duration)

    # cut the window into half-overlapping segments
    first = int(round((start - time[0]) / step))
    count = int(round(duration / step))
    length = int(round(segment / step))
    if length < 16:
        raise ValueError(f"segment of {segment:.6g} s holds {length} samples, fewer than 16")
    hop = length // 2
    starts = range(first, first + count - length + 1, hop)
    if len(starts) < MIN_SEGMENTS:
        raise ValueError(f"window of {duration:.6g} s holds {len(starts)} segments of "
                         f"{segment:.6g} s, fewer than {MIN_SEGMENTS}")

    # pick the bins inside the band
    low, high = band
    frequency = np.fft.rfftfreq(length, step)
    if not 0 < low < high < frequency[-1]:
        raise ValueError(f"band {low:.6g} to {high:.6g} Hz must lie between 0 and "
                         f"{frequency[-1]:.6g} Hz")

    # take a bin on a band edge, whatever its rounding
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"band {low:.6g} to {high:.6g} Hz holds no bin of a {segment:.6g} s segment")

    # average each segment's periodic Hann periodogram over the band
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    scale = 2 * step / np.sum(window ** 2)
    averages = []
    for index in starts:
        piece = value[index:index + length]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        averages.append(scale * np.mean(np.abs(spectrum[inside]) ** 2))
    averages = np.array(averages)
    return BandDensity(float(averages.mean()), float(averages.std(ddof=1) / np.sqrt(averages.size)),
                       averages.size, int(inside.sum()))


def pooled(records) -> BandDensity:
    """Pool band densities of independent records, each weighted by its segments."""
    records = list(records)
    if not records:
        raise ValueError("no record to pool")
    if len({record.bins for record in records}) != 1:
        raise ValueError("records to pool must hold the same bins")
    weights = np.array([record.segments for record in records], dtype=float)
    densities = np.array([record.density for record in records])
    errors = np.array([record.error for record in records])
    if np.any(weights <= 0) or not np.all(np.isfinite(densities)) or not np.all(np.isfinite(errors)):
        raise ValueError("a record to pool has no segment or a value that is not finite")
    total = weights.sum()
    return BandDensity(float(weights @ densities / total), float(np.sqrt(np.sum((weights * errors) ** 2)) / total),
                       int(total), records[0].bins)


def held_sigma(density: float, interval: float) -> float:
    """Return the sigma of a gaussian sequence held for interval that has this one-sided density.

    A held sequence has the one-sided density 2 sigma^2 interval sinc^2(f interval).
    """
    if density < 0 or interval <= 0:
        raise ValueError("density must not be negative and interval must be positive")
    return float(np.sqrt(density / (2 * interval)))
