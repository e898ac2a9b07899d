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
