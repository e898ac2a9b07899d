"""Two-tone intermodulation."""

import numpy as np
import pytest

from measure import intermod

# -10 dBm tones and -50, -44 dBm IM3 into 50 ohm for -30 dBm per input tone
LINES = {150e6: 0.1, 170e6: 0.1 * np.exp(1j), 130e6: 1e-3 * np.exp(2j), 190e6: 2e-3j,
         2.4e9: 0.05, 2.42e9: 0.05}


def record(stop=320e-9, seed=5):
    # jitter the steps, as ngspice does
    steps = np.random.default_rng(seed).uniform(4e-12, 12e-12, int(stop / 4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    value = sum(np.real(amplitude * np.exp(2j * np.pi * frequency * time))
                for frequency, amplitude in LINES.items())
    return time, value


@pytest.mark.parametrize("start, duration", [(0.0, 100e-9), (15e-9, 300e-9)])
def test_known_levels(start, duration):
    time, value = record()
    result = intermod.intermod(time, value, start=start, duration=duration,
                               input_dbm=-30.0, load=50.0)
    print(f"IM3 {result.im3_dbm[0]:.2f}, {result.im3_dbm[1]:.2f} dBm, IIP3 {result.iip3_dbm:.2f} dBm")
    assert result.tone_dbm == pytest.approx((-10.0, -10.0), abs=0.05)
    assert result.im3_dbm == pytest.approx((-50.0, -10 + 20 * np.log10(0.02)), abs=0.1)
    assert result.im3_dbc == pytest.approx(20 * np.log10(0.02), abs=0.1)
    assert result.iip3_dbm == pytest.approx(-30 - 10 * np.log10(0.02), abs=0.1)
    assert result.oip3_dbm == pytest.approx(result.iip3_dbm + 20.0, abs=0.1)


@pytest.mark.parametrize("duration", [20e-9, 150e-9])
def test_window_not_whole_100ns_fails(duration):
    time, value = record()
    with pytest.raises(ValueError, match="window"):
        intermod.intermod(time, value, start=0.0, duration=duration, input_dbm=-30.0, load=50.0)


def test_intercept_of_known_lines():
    power = np.array([-40.0, -36.0, -32.0, -28.0])
    result = intermod.intercept(power, power + 12.0, 3 * power + 40.0)
    assert result.iip3_dbm == pytest.approx(-14.0, abs=1e-9)
    assert result.oip3_dbm == pytest.approx(-2.0, abs=1e-9)

    # the order of the points does not matter
    order = [2, 0, 3, 1]
    shuffled = intermod.intercept(power[order], power[order] + 12.0, 3 * power[order] + 40.0)
    assert shuffled.iip3_dbm == pytest.approx(-14.0, abs=1e-9)


def test_intercept_averages_scattered_points():
    power = np.array([-40.0, -35.0, -30.0])
    result = intermod.intercept(power, power + 10.0 + np.array([0.1, -0.1, 0.0]),
                                3 * power + 20.0 + np.array([-0.3, 0.3, 0.0]))
    assert result.iip3_dbm == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("columns", [
    ([-40.0, -30.0], [-30.0, -20.0], [-100.0]),
    ([-40.0], [-30.0], [-100.0]),
    ([-40.0, -30.0], [-30.0, np.nan], [-100.0, -70.0]),
    ([-40.0, -40.0], [-30.0, -30.0], [-100.0, -100.0]),
])
def test_intercept_bad_sweep_fails(columns):
    with pytest.raises(ValueError):
        intermod.intercept(*columns)


def test_intercept_moves_by_half_the_im3_change():
    # IM3 6 dB higher puts the intercept 3 dB lower
    power = np.array([-30.0, -24.0])
    clean = intermod.intercept(power, power + 15.0, 3 * power + 17.0)
    worse = intermod.intercept(power, power + 15.0, 3 * power + 23.0)
    assert clean.iip3_dbm - worse.iip3_dbm == pytest.approx(3.0, abs=1e-9)
