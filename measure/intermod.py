"""Two-tone intermodulation."""

from dataclasses import dataclass

import numpy as np

from . import spectrum

IF_TONES = (150e6, 170e6)
IM3_LINES = (130e6, 190e6)
GRID = 10e6


@dataclass(frozen=True)
class Intermod:
    tone_dbm: tuple[float, float]
    im3_dbm: tuple[float, float]
    im3_dbc: float
    iip3_dbm: float
    oip3_dbm: float


def intermod(time, value, *, start: float, duration: float, input_dbm: float,
             load: float, tones=IF_TONES, products=IM3_LINES, grid: float = GRID,
             points: int | None = None) -> Intermod:
    """Return IM3 levels and the third-order intercept from a two-tone record.

    input_dbm is the power of each input tone and load the resistance the
    output is developed across. Each IM3 line is taken against the tone on its
    own side (the lower IM3 against the lower tone), and the worst side is
    reported.
    """
    amplitudes = spectrum.lines(time, value, [*tones, *products], start=start,
                                duration=duration, grid=grid, points=points)
    power = 10 * np.log10(np.abs(amplitudes) ** 2 / (2 * load) / 1e-3)
    tone_dbm = power[:2]
    im3_dbm = power[2:]

    # take the intercept on each side
    suppression = tone_dbm - im3_dbm
    iip3 = input_dbm + suppression / 2
    worst = int(np.argmin(iip3))
    return Intermod(
        tone_dbm=(float(tone_dbm[0]), float(tone_dbm[1])),
        im3_dbm=(float(im3_dbm[0]), float(im3_dbm[1])),
        im3_dbc=float(-suppression[worst]),
        iip3_dbm=float(iip3[worst]),
        oip3_dbm=float(iip3[worst] + tone_dbm[worst] - input_dbm),
    )


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    oip3_dbm: float
    fundamental_offset_db: float
    im3_offset_db: float


def intercept(input_dbm, fundamental_dbm, im3_dbm) -> Intercept:
    """Return the third-order intercept from a two-tone power sweep below compression.

    A line of slope 1 is fitted to the fundamental and one of slope 3 to the
    IM3 product, each by least squares with its slope held, and the intercept
    is where the two lines cross. Output powers share one unit and reference.
    """
    columns = [np.asarray(values, dtype=float) for values in (input_dbm, fundamental_dbm, im3_dbm)]
    power, fundamental, im3 = columns
    if any(column.ndim != 1 or column.shape != power.shape for column in columns):
        raise ValueError("input, fundamental and IM3 powers must be vectors of one length")
    if power.size < 2:
        raise ValueError(f"sweep of {power.size} point(s) is too short for a line")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError("two-tone powers must be finite")
    if np.unique(power).size != power.size:
        raise ValueError("input power steps repeat")

    # fit each line with its slope held
    fundamental_offset = float(np.mean(fundamental - power))
    im3_offset = float(np.mean(im3 - 3 * power))
    iip3 = (fundamental_offset - im3_offset) / 2
    return Intercept(iip3, iip3 + fundamental_offset, fundamental_offset, im3_offset)
