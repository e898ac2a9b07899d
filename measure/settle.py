"""Settling of a line's level over successive windows."""

from dataclasses import dataclass

import numpy as np

from measure import spectrum

# the deficits over which a first-order approach is fitted, as shares of the settled level
FIT_DEFICITS = (0.02, 0.7)


@dataclass(frozen=True)
class Settling:
    time: float         # from the windows' origin until the level stays inside the band
    settled: float      # mean of the last two windows' levels
    last_change_db: float
    tau: float          # time constant of the first-order approach
    delay: float        # dead time before it, from the windows' origin
    fit_rms: float      # rms error of the fit in log deficit, over the windows fitted


def window_levels(time, value, frequency: float, *, start: float, duration: float, grid: float):
    """Centres and line amplitudes of successive whole windows from start to the end of the record."""
    time = np.asarray(time, dtype=float)
    spectrum.check_window(duration, grid)
    count = int(np.floor((time[-1] - start) / duration + 1e-9))
    if start < time[0] or count < 3:
        raise ValueError(f"the record from {time[0]:.6g} s to {time[-1]:.6g} s holds {max(count, 0)} windows of "
                         f"{duration:.6g} s from {start:.6g} s, fewer than three")
    starts = start + duration * np.arange(count)
    levels = np.array([abs(spectrum.line(time, value, frequency, start=one, duration=duration, grid=grid))
                       for one in starts])
    if not np.all(np.isfinite(levels)):
        raise ValueError("a window's level is not finite")
    return starts + duration / 2, levels


def _band(ratio, band_db):
    """The band's edge in deficit |1 - ratio| on each window's side of the settled level."""
    return np.where(ratio > 1, 10 ** (band_db / 20) - 1, 1 - 10 ** (-band_db / 20))


def settle(centres, levels, *, origin: float, band_db: float = 0.5, agree_db: float = 0.05,
           fit: bool = True) -> Settling:
    """Time after origin from which the level stays within band_db of its settled value.

    The settled value is the mean of the last two windows, which must agree within agree_db,
    or the record has not settled and nothing is returned. Between the last window outside the band
    and the next, the log of the deficit is interpolated in time, which is exact for a first-order
    approach sampled at the window centres. Without `fit` the first-order approach is not fitted,
    and its time constant, dead time and rms error are NaN.
    """
    centres = np.asarray(centres, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if centres.ndim != 1 or centres.shape != levels.shape or centres.size < 3:
        raise ValueError("centres and levels must be vectors of one length, with three windows at least")
    if np.any(np.diff(centres) <= 0) or not np.all(np.isfinite(levels)) or np.any(levels < 0):
        raise ValueError("centres must rise and levels must be finite and not negative")
    if levels[-1] <= 0 or levels[-2] <= 0:
        raise ValueError("the last windows hold no line")
    change = float(20 * np.log10(levels[-1] / levels[-2]))
    if abs(change) > agree_db:
        raise ValueError(f"the record has not settled: its last two windows differ by {change:+.3f} dB, "
                         f"more than {agree_db} dB")
    settled = float(levels[-2:].mean())

    # find the last window outside the band and the crossing after it
    ratio = levels / settled
    deficit = np.maximum(np.abs(1 - ratio), 1e-12)
    edge = _band(ratio, band_db)
    outside = np.flatnonzero(deficit > edge)
    if outside.size == 0:
        crossing = centres[0]
    else:
        last = outside[-1]
        before, after = np.log(deficit[last] / edge[last]), np.log(deficit[last + 1] / edge[last + 1])
        crossing = centres[last] + (centres[last + 1] - centres[last]) * before / (before - after)

    tau, delay, rms = first_order(centres, ratio) if fit else (np.nan, np.nan, np.nan)
    return Settling(float(max(crossing - origin, 0.0)), settled, change, tau, delay - origin, rms)


def first_order(centres, ratio):
    """Time constant and dead time of 1 - exp(-(t - delay) / tau) fitted to the rising windows.

    Only windows whose deficit lies inside FIT_DEFICITS and that come before the level
    first reaches 98% are fitted, so an overshoot or a slow tail is left out.
    """
    deficit = 1 - np.asarray(ratio, dtype=float)
    low, high = FIT_DEFICITS
    reached = np.flatnonzero(deficit < low)
    end = reached[0] if reached.size else deficit.size
    chosen = np.flatnonzero((deficit[:end] > low) & (deficit[:end] < high))
    if chosen.size < 3:
        raise ValueError(f"{chosen.size} windows lie on the rise between {low:.0%} and {high:.0%} "
                         f"short of the settled level, fewer than three to fit")
    times = np.asarray(centres, dtype=float)[chosen]
    logs = np.log(deficit[chosen])
    slope, intercept = np.polyfit(times, logs, 1)
    if slope >= 0:
        raise ValueError("the level does not approach its settled value")
    tau = -1 / slope
    residual = logs - (slope * times + intercept)
    return float(tau), float(intercept * tau), float(np.sqrt(np.mean(residual ** 2)))
