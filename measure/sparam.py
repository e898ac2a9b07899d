"""Input match at the RF port."""

import numpy as np

from . import spectrum

TONES = (2.3e9, 2.4e9, 2.5e9)

# a tone whose incident wave is this far below the largest was not driven
INCIDENT_FLOOR = 1e-3


def s11(voltage, current, z0: float = 50.0):
    """Return S11 from the port voltage and the current flowing into the port.

    Note that ngspice reports a source current flowing into its own positive
    terminal, so the port current of a source-driven port is -i(Vsrc).
    """
    voltage = np.asarray(voltage)
    current = np.asarray(current)
    incident = voltage + z0 * current
    if np.any(incident == 0):
        raise ValueError("no incident wave at the port")
    return (voltage - z0 * current) / incident


def db(reflection):
    return 20 * np.log10(np.abs(reflection))


def worst_s11(frequency, reflection, tones=TONES) -> tuple[float, float]:
    """Return the tone with the largest |S11| and that S11 in dB."""
    frequency = np.real(np.asarray(frequency))
    reflection = np.asarray(reflection)
    if frequency.shape != reflection.shape:
        raise ValueError("frequency and S11 must be vectors of one length")

    # pick each tone exactly
    picked = []
    for tone in tones:
        match = np.flatnonzero(np.abs(frequency - tone) <= 1e-6 * tone)
        if match.size != 1:
            raise ValueError(f"{match.size} points at {tone:.6g} Hz, expected one")
        picked.append(reflection[match[0]])

    worst = int(np.argmax(np.abs(picked)))
    return float(tones[worst]), float(db(picked[worst]))


def tone_s11(time, voltage, current, tones, *, start: float, duration: float, grid: float,
             z0: float = 50.0) -> np.ndarray:
    """Return S11 at each tone of a multi-tone transient at a port.

    voltage is the port voltage and current the current into the port, both
    sampled at time. Every tone must be driven.
    """
    window = {"start": start, "duration": duration, "grid": grid}
    voltage_lines = spectrum.lines(time, voltage, tones, **window)
    current_lines = spectrum.lines(time, current, tones, **window)
    incident = np.abs(voltage_lines + z0 * current_lines)
    quiet = np.flatnonzero(incident < INCIDENT_FLOOR * incident.max())
    if quiet.size:
        missing = ", ".join(f"{tones[index]:.6g}" for index in quiet)
        raise ValueError(f"no tone drives the port at {missing} Hz")
    return s11(voltage_lines, current_lines, z0)
