"""Noise figure from frozen LO phases."""

import fnmatch
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0
SOURCE_DENSITY = 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE

# simulated source noise must match 4 k T0 R |g|^2 this closely
SOURCE_TOLERANCE = 0.01


@dataclass(frozen=True)
class NoiseFigure:
    nf_db: float
    factor: float
    gain: complex
    groups: dict[str, float]
    nf_half_db: float | None = None


def density(plot, name: str) -> np.ndarray:
    """Return a noise1 vector in V^2/Hz (or A^2/Hz), whichever unit ngspice wrote.

    ngspice 45 writes V/sqrt(Hz) (type voltage-density) by default and V^2/Hz
    (type voltage^2-density) under `set sqrnoise`.
    """
    kind = plot.type_of(name)
    values = np.real(plot[name]).astype(float)
    if kind in ("voltage^2-density", "current^2-density"):
        return values
    if kind in ("voltage-density", "current-density"):
        return values ** 2
    raise ValueError(f"{name} has type {kind!r}, not a noise density")


def device_densities(plot, prefix: str = "onoise_") -> dict[str, np.ndarray]:
    """Return each device's output noise in V^2/Hz from a noise1 plot, keyed by device.

    Entries of one device's own sources (r1_thermal beside r1) are dropped, and
    the device sum is checked against onoise_spectrum.
    """
    names = [name for name in plot.names
             if name.lower().startswith(prefix) and name.lower() != prefix + "spectrum"]
    devices = [name for name in names
               if not any(name.lower().startswith(other.lower() + "_")
                          for other in names if other != name)]
    result = {name[len(prefix):]: density(plot, name) for name in devices}

    total = density(plot, prefix + "spectrum")
    summed = sum(result.values(), np.zeros_like(total))
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise ValueError(f"device noise sums to {summed} V^2/Hz, {prefix}spectrum "
                         f"is {total} V^2/Hz")
    return result


def phases(count: int) -> np.ndarray:
    """Return the frozen LO phases, uniform in time and offset by half a step."""
    return 2 * np.pi * (np.arange(count) + 0.5) / count


def conversion_gain(gains, phase) -> complex:
    """Return the first Fourier coefficient of the frozen gains over the LO phase."""
    gains = np.asarray(gains)
    return complex(np.mean(gains * np.exp(-1j * np.asarray(phase))))


def ssb_noise_figure(gain: complex, densities: Mapping[str, float], *,
                     groups: Mapping[str, str] | None = None,
                     source=None) -> NoiseFigure:
    """Return the noise figure of a static two-port from its output noise by device.

    gain runs from the RF source voltage to the output, and densities are in
    V^2/Hz at the output. source names the device(s) of the 50 ohm source,
    whose noise is then checked to be that of 50 ohm at 290 K. groups maps
    each device, by name or by shell pattern, to its block.
    """
    names, table = _table({name: np.atleast_1d(value) for name, value in densities.items()}, 1)
    gain = np.atleast_1d(np.asarray(gain, dtype=complex))
    _check_source(names, table, gain, source)

    contribution = table[:, 0] / (abs(gain[0]) ** 2 * SOURCE_DENSITY)
    factor = float(contribution.sum())
    return NoiseFigure(float(10 * np.log10(factor)), factor, complex(gain[0]),
                       _group(names, contribution, groups))


def dsb_noise_figure(gains, densities: Mapping[str, np.ndarray], *,
                     gain_ratio=None,
                     density_ratio: Mapping[str, np.ndarray] | None = None,
                     groups: Mapping[str, str] | None = None,
                     source=None) -> NoiseFigure:
    """Return the double-sideband noise figure from N frozen LO phases.

    gains holds the frozen gain g_k at each phase of phases(N), from the RF
    source voltage to the IF load at the IF, and densities holds the output
    noise of each device at each phase in V^2/Hz. The frozen circuit is solved
    at the IF, so gain_ratio (per phase) scales g_k to the RF, and
    density_ratio[device] (per phase) scales each front-end contributor by its
    own RF over IF ratio. Devices absent from density_ratio are not scaled.
    groups maps each device, by name or by shell pattern (q.xquad.*), to its
    block. The estimate over every other phase is returned as nf_half_db.
    """
    gains = np.asarray(gains, dtype=complex)
    count = gains.size
    if gains.ndim != 1 or count < 8 or count % 2:
        raise ValueError(f"need an even number of phases, at least 8, got {gains.shape}")
    names, table = _table(densities, count)
    _check_source(names, table, gains, source)

    # scale front end to RF
    if gain_ratio is not None:
        gain_ratio = _per_phase(gain_ratio, count, "gain_ratio")
        _check_source_ratio(gain_ratio, density_ratio or {}, source)
        gains = gains * gain_ratio
    for name, ratio in (density_ratio or {}).items():
        if name not in names:
            raise ValueError(f"density_ratio names {name!r}, which has no noise entry")
        ratio = _per_phase(ratio, count, f"density_ratio[{name!r}]")
        if np.iscomplexobj(ratio) or np.any(ratio < 0):
            raise ValueError(f"density_ratio[{name!r}] must be real and not negative")
        table[names.index(name)] *= ratio

    phase = phases(count)
    factor, gain, contribution = _dsb(gains, table, phase)
    half, _, _ = _dsb(gains[::2], table[:, ::2], phase[::2])
    return NoiseFigure(float(10 * np.log10(factor)), factor, gain,
                       _group(names, contribution, groups),
                       float(10 * np.log10(half)))


def source_output_density(share: float, port_gain_db: float) -> float:
    """Return the 50 ohm source's mean output density in V^2/Hz from its share of the DSB noise factor.

    port_gain_db is 20 log10(2 |c1|), the gain from half the source EMF, and
    a contribution's share is its mean output density over 2 |c1|^2 S_source.
    """
    if share < 0 or not np.isfinite(share) or not np.isfinite(port_gain_db):
        raise ValueError(f"share {share} and port gain {port_gain_db} dB must be finite, the share not negative")
    return float(share * SOURCE_DENSITY * 10 ** (port_gain_db / 10) / 2)


def _dsb(gains, table, phase):
    _check_sign_change(gains)
    gain = conversion_gain(gains, phase)
    contribution = table.mean(axis=1) / (2 * abs(gain) ** 2 * SOURCE_DENSITY)
    return float(contribution.sum()), gain, contribution


def _check_sign_change(gains):
    # project on the principal axis, because g_k can carry a common phase
    axis = np.angle(np.sum(gains ** 2)) / 2
    projection = np.real(gains * np.exp(-1j * axis))
    floor = 1e-6 * np.abs(gains).max()
    if not (projection.max() > floor and projection.min() < -floor):
        raise ValueError("frozen gains keep one sign over the LO phases, "
                         "so the circuit does not commutate")


def _check_source(names, table, gains, source):
    if source is None:
        return
    members = [source] if isinstance(source, str) else list(source)
    missing = [name for name in members if name not in names]
    if missing:
        raise ValueError(f"source device(s) {missing} have no noise entry")
    simulated = sum(table[names.index(name)] for name in members)
    expected = np.abs(gains) ** 2 * SOURCE_DENSITY
    error = np.max(np.abs(simulated / expected - 1))
    if error > SOURCE_TOLERANCE:
        raise ValueError(f"source noise is off 4 k T0 R |g|^2 by {error:.1%}: the source "
                         f"resistor is not {SOURCE_RESISTANCE:g} ohm at {T0:g} K "
                         "(in ngspice 45 hold it with dtemp, not temp)")


def _check_source_ratio(gain_ratio, density_ratio, source):
    # the source reaches the quad through the same path as the signal
    if source is None:
        return
    members = [source] if isinstance(source, str) else list(source)
    for name in members:
        if name not in density_ratio:
            raise ValueError(f"gain_ratio is given but source {name!r} has no density_ratio")
        error = np.max(np.abs(np.asarray(density_ratio[name]) / np.abs(gain_ratio) ** 2 - 1))
        if error > SOURCE_TOLERANCE:
            raise ValueError(f"density_ratio of source {name!r} is off |gain_ratio|^2 by {error:.1%}")


def _table(densities, count):
    if not densities:
        raise ValueError("no noise contributors")
    names = list(densities)
    table = np.array([_per_phase(densities[name], count, f"densities[{name!r}]")
                      for name in names], dtype=float)
    if np.any(table < 0) or not np.all(np.isfinite(table)):
        raise ValueError("noise densities must be finite and not negative")
    return names, table


def _per_phase(values, count, label):
    values = np.asarray(values)
    if values.shape != (count,):
        raise ValueError(f"{label} has shape {values.shape}, expected ({count},)")
    return values


def _group(names, contribution, groups):
    if groups is None:
        return {name: float(value) for name, value in zip(names, contribution)}
    result = {}
    for name, value in zip(names, contribution):
        block = block_of(name, groups)
        result[block] = result.get(block, 0.0) + float(value)
    return result


def block_of(name, groups):
    # take an exact name first, else the one block whose patterns match
    if name in groups:
        return groups[name]
    blocks = {block for pattern, block in groups.items() if fnmatch.fnmatchcase(name, pattern)}
    if len(blocks) != 1:
        raise ValueError(f"device {name!r} matches {len(blocks)} groups, not one")
    return blocks.pop()
