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


# per-step levels and interpolation at the compression point
STEP_TIME = np.arange(0, 60e-9, 0.1e-9)
STEP_STARTS = [0.0, 20e-9, 40e-9]


def test_step_levels_read_each_window():
    trace = np.where(STEP_TIME < 20e-9, 1.5e-3, np.where(STEP_TIME < 40e-9, 1.2e-3, 0.9e-3))
    trace[250] = 0.3e-3
    means, minima = compression.step_levels(STEP_TIME, trace, STEP_STARTS, 20e-9)
    print(f"means {means}, minima {minima}")
    assert means[0] == pytest.approx(1.5e-3)
    assert means[2] == pytest.approx(0.9e-3)
    assert minima.tolist() == pytest.approx([1.5e-3, 0.3e-3, 0.9e-3])


def test_step_levels_of_nan_fail():
    trace = np.ones(STEP_TIME.shape)
    trace[450] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        compression.step_levels(STEP_TIME, trace, STEP_STARTS, 20e-9)


def test_step_levels_of_short_trace_fail():
    with pytest.raises(ValueError, match="samples"):
        compression.step_levels(STEP_TIME, np.ones(10), STEP_STARTS, 20e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_at_input_interpolates_between_steps(order):
    power = np.array([-14.0, -12.0, -10.0, -8.0])
    share = np.array([12.0, 6.0, 2.0, -0.5])
    value = compression.at_input(power[::order], share[::order], -10.5)
    print(f"share at -10.5 dBm {value:.3f} %")
    assert value == pytest.approx(3.0)


def test_at_input_outside_steps_fails():
    with pytest.raises(ValueError, match="outside"):
        compression.at_input([-14.0, -12.0], [12.0, 6.0], -9.0)


def test_at_input_of_garbled_values_fails():
    with pytest.raises(ValueError, match="finite"):
        compression.at_input([-14.0, -12.0], [12.0, np.nan], -13.0)
    with pytest.raises(ValueError, match="one length"):
        compression.at_input([-14.0, -12.0, -10.0], [12.0, 6.0], -13.0)


# dips at the LO crossings under an RF line
DIP_TIME = np.arange(0, 20.5e-9, 2e-12)


def pair_current(rf_peak, dip):
    """1.5 mA with an RF line and a narrow dip at every LO crossing (twice 2.25 GHz)."""
    phase = (DIP_TIME * 4.5e9) % 1.0
    dips = -dip * np.exp(-0.5 * ((phase - 0.5) / 0.03) ** 2)
    return 1.5e-3 + rf_peak * np.sin(2 * np.pi * 2.4e9 * DIP_TIME) + dips


def test_dip_depth_leaves_out_the_rf_line():
    depth = compression.dip_depth(DIP_TIME, pair_current(0.24e-3, 0.46e-3), start=0.0, duration=20e-9,
                                  grid=50e6, remove_hz=2.4e9)
    print(f"dip depth {1e3 * depth:.4f} mA")

    # the dips' own mean is 0.46 mA x 0.03 x sqrt(2 pi) below the baseline
    assert depth == pytest.approx(0.46e-3 * (1 - 0.03 * np.sqrt(2 * np.pi)), rel=0.01)


def test_dip_depth_of_a_clean_line_is_zero():
    depth = compression.dip_depth(DIP_TIME, pair_current(0.24e-3, 0.0), start=0.0, duration=20e-9,
                                  grid=50e6, remove_hz=2.4e9)
    assert depth == pytest.approx(0.0, abs=1e-3 * 0.24e-3)


def test_dip_depth_off_grid_fails():
    with pytest.raises(ValueError, match="grid"):
        compression.dip_depth(DIP_TIME, pair_current(0.24e-3, 0.46e-3), start=0.0, duration=20e-9,
                              grid=50e6, remove_hz=2.41e9)
