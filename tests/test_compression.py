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


# VCE extremes over step windows
TIME = np.arange(0, 40e-9, 1e-9)
INSIDE = compression.windows(TIME, [5e-9, 25e-9], 10e-9)


def test_windows_hold_their_samples():
    assert INSIDE.sum() == 20
    assert INSIDE[5] and INSIDE[14] and not INSIDE[15] and not INSIDE[24] and INSIDE[34]


def test_windows_outside_record_fail():
    with pytest.raises(ValueError, match="no sample"):
        compression.windows(TIME, [50e-9], 10e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_extremes_pick_the_worst_device(order):
    low = np.full(TIME.shape, 0.8)
    low[30] = 0.45
    high = np.full(TIME.shape, 0.9)
    high[7] = 1.41
    high[17] = 1.6  # outside every window
    traces = dict(list({"ce": low, "quad": high}.items())[::order])
    print(f"traces in order {list(traces)}")
    assert compression.extreme(traces, INSIDE, largest=True) == (pytest.approx(1.41), "quad")
    assert compression.extreme(traces, INSIDE, largest=False) == (pytest.approx(0.45), "ce")


def test_extreme_of_no_device_fails():
    with pytest.raises(ValueError, match="no traces"):
        compression.extreme({}, INSIDE, largest=False)


def test_extreme_of_short_trace_fails():
    with pytest.raises(ValueError, match="samples"):
        compression.extreme({"cb": np.ones(10)}, INSIDE, largest=True)


def test_extreme_of_nan_fails():
    trace = np.ones(TIME.shape)
    trace[6] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        compression.extreme({"cb": trace}, INSIDE, largest=True)
