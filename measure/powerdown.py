"""Power-down readings: window means, echoed values and figure names."""

import re

import numpy as np


def window_mean(time, value, start: float, duration: float) -> float:
    """Mean of a uniformly sampled record over [start, start + duration)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be vectors of one length")
    if duration <= 0 or start < time[0] - 1e-9 * duration or start + duration > time[-1] + 1e-9 * duration:
        raise ValueError(f"window {start:.6g} s to {start + duration:.6g} s is outside the record "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time >= start - 1e-9 * duration) & (time < start + duration * (1 - 1e-9))
    if inside.sum() < 2:
        raise ValueError(f"window {start:.6g} s to {start + duration:.6g} s holds fewer than two samples")
    steps = np.diff(time[inside])
    if np.any(np.abs(steps - steps.mean()) > 1e-6 * steps.mean()):
        raise ValueError("the record is not uniformly sampled; linearize it first")
    if not np.all(np.isfinite(value[inside])):
        raise ValueError("the record holds values that are not finite")
    return float(np.mean(value[inside]))


def echoed(text: str, tag: str, count: int) -> list[float]:
    """Values echoed as 'TAG INDEX VALUE', one for each index below count."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != 3 or not words[1].isdigit():
            raise ValueError(f"cannot read the line '{line.strip()}'")
        index, value = int(words[1]), float(words[2])
        if index in found:
            raise ValueError(f"{tag} {index} is echoed twice")
        found[index] = value
    if missing := [index for index in range(count) if index not in found]:
        raise ValueError(f"no {tag} value for index {', '.join(map(str, missing))}")
    if extra := sorted(set(found) - set(range(count))):
        raise ValueError(f"{tag} values for unknown index {', '.join(map(str, extra))}")
    return [found[index] for index in range(count)]


def slug(role: str) -> str:
    """A role as part of a figure name (CE cell 1 is ce_cell_1)."""
    name = re.sub(r"[^a-z0-9]+", "_", role.lower()).strip("_")
    if not name:
        raise ValueError(f"the role '{role}' gives no name")
    return name
