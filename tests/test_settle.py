"""Settling of a line's level over windows."""

import numpy as np
import pytest

from measure import settle

WINDOW = 40e-9
IF_HZ = 150e6
GRID = 50e6
DELAY = 450e-9
TAU = 50e-9
LEVEL = 0.06


def first_order(time, delay=DELAY, tau=TAU):
    return LEVEL * np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0.0)


def test_known_first_order():
    origin = 20e-9
    centres = origin + WINDOW * (np.arange(24) + 0.5)
    result = settle.settle(centres, first_order(centres - origin), origin=origin)
    expected = DELAY + TAU * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    print(f"turn-on {1e9 * result.time:.2f} ns (expected {1e9 * expected:.2f}), tau {1e9 * result.tau:.2f} ns, "
          f"delay {1e9 * result.delay:.2f} ns")
    assert result.time == pytest.approx(expected, abs=0.5e-9)
    assert result.tau == pytest.approx(TAU, rel=1e-3)
    assert result.delay == pytest.approx(DELAY, abs=0.5e-9)
    assert result.settled == pytest.approx(LEVEL, rel=1e-4)


def test_overshoot_reads_its_own_band_edge():
    levels = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.1, 1.08, 1.02, 1.0, 1.0, 1.0])
    centres = WINDOW * (np.arange(levels.size) + 0.5)
    result = settle.settle(centres, levels, origin=0.0)
    # 1.08 is outside +0.5 dB (1.0593) and 1.02 inside, so the crossing lies between their centres
    assert centres[6] < result.time < centres[7]


def test_unsettled_record_fails():
    centres = WINDOW * (np.arange(16) + 0.5)
    with pytest.raises(ValueError, match="not settled"):
        settle.settle(centres, first_order(centres, tau=200e-9), origin=0.0)


@pytest.mark.parametrize("levels, message", [
    ([1.0, 1.0], "three windows"),
    ([0.0, np.nan, 1.0, 1.0], "finite"),
    ([0.0, 0.5, 0.0, 0.0], "no line"),
], ids=["short", "nan", "silent"])
def test_garbled_levels_fail(levels, message):
    centres = WINDOW * (np.arange(len(levels)) + 0.5)
    with pytest.raises(ValueError, match=message):
        settle.settle(centres, levels, origin=0.0)


def test_step_with_nothing_to_fit_fails():
    centres = WINDOW * (np.arange(8) + 0.5)
    with pytest.raises(ValueError, match="fewer than three to fit"):
        settle.settle(centres, [0, 0, 0, 1, 1, 1, 1, 1], origin=0.0)


def test_window_levels_of_a_rising_line():
    time = np.arange(0, 1e-6 + 1e-15, 20e-12)
    value = first_order(time) * np.cos(2 * np.pi * IF_HZ * time) + 0.3 * np.cos(2 * np.pi * 2.4e9 * time)
    centres, levels = settle.window_levels(time, value, IF_HZ, start=10e-9, duration=WINDOW, grid=GRID)
    assert len(centres) == 24
    assert levels[0] < 1e-5 * LEVEL
    # the mean of the envelope over the last window
    assert levels[-1] == pytest.approx(first_order(np.linspace(950e-9, 990e-9, 2001)).mean(), rel=1e-4)


def test_short_record_fails():
    time = np.arange(0, 100e-9, 20e-12)
    with pytest.raises(ValueError, match="fewer than three"):
        settle.window_levels(time, np.zeros_like(time), IF_HZ, start=10e-9, duration=WINDOW, grid=GRID)


def test_incoherent_window_fails():
    time = np.arange(0, 1e-6, 20e-12)
    with pytest.raises(ValueError, match="window"):
        settle.window_levels(time, np.zeros_like(time), IF_HZ, start=0.0, duration=30e-9, grid=GRID)


def test_overshoot_gives_a_time_without_the_fit():
    # a line that jumps past its settled level and decays back leaves no window on the rise to fit
    centres = WINDOW * (np.arange(24) + 0.5)
    levels = LEVEL * (1 + 0.5 * np.exp(-centres / 100e-9))
    with pytest.raises(ValueError, match="fewer than three to fit"):
        settle.settle(centres, levels, origin=0.0)
    result = settle.settle(centres, levels, origin=0.0, fit=False)
    expected = 100e-9 * np.log(0.5 / (10 ** (0.5 / 20) - 1))
    assert result.time == pytest.approx(expected, rel=0.05)
    assert np.isnan(result.tau) and np.isnan(result.delay) and np.isnan(result.fit_rms)
