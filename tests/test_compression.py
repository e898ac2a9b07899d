"""Input 1 dB compression point."""

import numpy as np
import pytest

from measure import compression

# y = x - c x^3 compresses its line to a (1 - 3 c a^2 / 4), 1 dB down at -10 dBm into 50 ohm
PEAK_AT_P1DB = np.sqrt(2 * 50 * 1e-3 * 0.1)
CUBIC = (1 - 10 ** (-1 / 20)) / (0.75 * PEAK_AT_P1DB ** 2)


def sweep(low, high, step=0.5):
    power = np.arange(low, high + step / 2, step)
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
    return power, 3.0 * peak * (1 - 0.75 * CUBIC * peak ** 2)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_cubic(order):
    power, amplitude = sweep(-40, -6)
    result = compression.p1db(power[::order], amplitude[::order])
    print(f"P1dB {result.input_dbm:.3f} dBm")
    assert result.input_dbm == pytest.approx(-10.0, abs=0.05)
    assert result.small_signal_db == pytest.approx(20 * np.log10(3.0 * np.sqrt(0.1)), abs=0.01)


def test_no_crossing_fails():
    power, amplitude = sweep(-40, -15)
    with pytest.raises(ValueError, match="no 1 dB crossing"):
        compression.p1db(power, amplitude)


def test_compressed_start_fails():
    power, amplitude = sweep(-14, -6)
    with pytest.raises(ValueError, match="small-signal"):
        compression.p1db(power, amplitude)
