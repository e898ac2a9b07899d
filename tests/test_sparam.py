"""Input match."""

import numpy as np
import pytest

from measure import sparam


def test_known_impedance():
    voltage = 0.4 * np.exp(0.6j)
    current = voltage / 75.0
    reflection = sparam.s11(voltage, current)
    assert reflection == pytest.approx(0.2, abs=1e-12)
    assert sparam.db(reflection) == pytest.approx(-13.98, abs=0.01)

    # a reversed current reads as -75 ohm, far off
    assert abs(sparam.s11(voltage, -current)) == pytest.approx(5.0)


@pytest.mark.parametrize("values, tone", [
    ([0.3, 0.1, 0.2], 2.3e9),
    ([0.1, 0.2, 0.3], 2.5e9),
    ([0.1, 0.3, 0.2], 2.4e9),
])
def test_worst_of_three(values, tone):
    frequency = np.array([2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9])
    reflection = np.array([0.9, *[value * np.exp(1j * index) for index, value in enumerate(values)], 0.9])
    worst, level = sparam.worst_s11(frequency, reflection)
    assert worst == tone
    assert level == pytest.approx(20 * np.log10(0.3), abs=1e-9)


def test_missing_tone_fails():
    with pytest.raises(ValueError, match="2.5e"):
        sparam.worst_s11(np.array([2.3e9, 2.4e9]), np.array([0.1, 0.2]))


SWEEP = 2.2e9 + 50e6 * np.arange(9)


def port_record(impedance, tones=SWEEP, stop=40e-9, seed=3):
    """Port voltage and current of tones at 6.325 mV behind 50 ohm into a load, on jittered steps."""
    steps = np.random.default_rng(seed).uniform(3e-12, 7e-12, int(stop / 3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    voltage = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, tone in enumerate(tones):
        load = impedance(tone)
        source = 6.325e-3 * np.exp(0.7j * index)
        rotation = np.exp(2j * np.pi * tone * time)
        voltage += np.real(source * load / (load + 50.0) * rotation)
        current += np.real(source / (load + 50.0) * rotation)
    return time, voltage, current


@pytest.mark.parametrize("resistance, expected", [(100.0, 1 / 3), (25.0, -1 / 3)])
def test_sweep_of_a_resistor(resistance, expected):
    time, voltage, current = port_record(lambda tone: resistance)
    reflection = sparam.tone_s11(time, voltage, current, SWEEP, start=20e-9, duration=20e-9, grid=50e6)
    assert reflection == pytest.approx(np.full(SWEEP.size, expected), abs=2e-3)


def test_sweep_follows_a_capacitor():
    # series 40 ohm and 1 pF, whose S11 turns with frequency
    def load(tone):
        return 40.0 + 1 / (2j * np.pi * tone * 1e-12)

    time, voltage, current = port_record(load)
    reflection = sparam.tone_s11(time, voltage, current, SWEEP, start=20e-9, duration=20e-9, grid=50e6)
    expected = np.array([(load(tone) - 50) / (load(tone) + 50) for tone in SWEEP])
    assert reflection == pytest.approx(expected, abs=2e-3)
    assert sparam.db(reflection[0]) > sparam.db(reflection[-1]) + 0.3


def test_sweep_undriven_tone_fails():
    time, voltage, current = port_record(lambda tone: 50.0 + 10.0, tones=SWEEP[:-1])
    with pytest.raises(ValueError, match="2.6e"):
        sparam.tone_s11(time, voltage, current, SWEEP, start=20e-9, duration=20e-9, grid=50e6)


def test_sweep_window_outside_record_fails():
    time, voltage, current = port_record(lambda tone: 75.0, stop=30e-9)
    with pytest.raises(ValueError, match="outside the record"):
        sparam.tone_s11(time, voltage, current, SWEEP, start=20e-9, duration=20e-9, grid=50e6)
