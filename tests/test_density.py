"""Noise density from a record."""

import numpy as np
import pytest

from measure import spectrum

STEP = 5e-12
BAND = (100e6, 200e6)
STOP = 2e-6
SEGMENT = 100e-9


def white(sigma, seed=4):
    time = np.arange(int(round(STOP / STEP)) + 1) * STEP
    return time, np.random.default_rng(seed).normal(0.0, sigma, time.size)


def density(time, value, **window):
    arguments = {"start": 0.0, "duration": STOP, "segment": SEGMENT} | window
    return spectrum.band_density(time, value, BAND, **arguments)


def test_white_noise_reads_its_density():
    time, value = white(1e-3)
    expected = 2 * 1e-3 ** 2 * STEP
    result = density(time, value)
    print(f"read {result.density:.4g} V^2/Hz, expected {expected:.4g}, error {result.error:.2g}, "
          f"{result.segments} segments of {result.bins} bins")
    assert (result.segments, result.bins) == (39, 11)
    assert result.density == pytest.approx(expected, rel=0.15, abs=0)
    assert 0 < result.error < 0.1 * expected
    assert abs(result.density - expected) < 4 * result.error


def test_held_sequence_reads_the_sized_density():
    # a gaussian sequence held for four samples, as ngspice's trrandom holds it
    target = 8e-19
    interval = 4 * STEP
    sigma = spectrum.held_sigma(target, interval)
    steps = np.random.default_rng(7).normal(0.0, sigma, int(round(STOP / interval)) + 1)
    time = np.arange(steps.size * 4) * STEP
    result = spectrum.band_density(time, np.repeat(steps, 4), BAND, start=0.0,
                                   duration=STOP - 2 * interval, segment=SEGMENT)
    print(f"held sequence of sigma {sigma:.4g} V reads {result.density:.4g} V^2/Hz for {target:.4g}")
    assert sigma == pytest.approx(1.4142e-4, rel=1e-4)
    assert result.density == pytest.approx(target, rel=0.15, abs=0)


def test_line_and_drift_outside_the_band_stay_out():
    time, value = white(1e-3)
    disturbed = value + 0.1 * np.cos(2 * np.pi * 1.0037e9 * time) + 5e3 * time
    clean = density(time, value)
    result = density(time, disturbed)
    print(f"with a 0.1 V line at 1.0037 GHz and a 10 mV drift: {result.density:.4g} V^2/Hz, "
          f"without: {clean.density:.4g}")
    assert result.density == pytest.approx(clean.density, rel=0.02, abs=0)


def test_later_window_and_longer_segment():
    time, value = white(2e-3, seed=9)
    expected = 2 * 2e-3 ** 2 * STEP
    result = density(time, value, start=0.5e-6, duration=1.5e-6, segment=200e-9)
    assert result.segments == 14
    assert result.bins == 21
    assert result.density == pytest.approx(expected, rel=0.15, abs=0)


@pytest.mark.parametrize("stop", [0.0, 200e-9], ids=["empty", "too_short"])
def test_short_record_fails(stop):
    count = int(round(stop / STEP)) + 1
    time = np.arange(count) * STEP if stop else np.array([])
    value = np.zeros_like(time)
    with pytest.raises(ValueError):
        spectrum.band_density(time, value, BAND, start=0.0, duration=stop, segment=SEGMENT)


def test_uneven_steps_fail():
    time, value = white(1e-3)
    time = time.copy()
    time[1000] += 0.4 * STEP
    with pytest.raises(ValueError, match="uniformly"):
        density(time, value)


def test_band_beyond_nyquist_fails():
    time, value = white(1e-3)
    with pytest.raises(ValueError, match="band"):
        spectrum.band_density(time, value, (50e9, 150e9), start=0.0, duration=STOP, segment=SEGMENT)


def test_window_outside_record_fails():
    time, value = white(1e-3)
    with pytest.raises(ValueError, match="outside the record"):
        density(time, value, start=1e-6, duration=STOP)


def test_not_finite_value_fails():
    time, value = white(1e-3)
    value[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        density(time, value)


@pytest.mark.parametrize("target, interval", [(-1e-18, 20e-12), (8e-19, 0.0)])
def test_bad_sizing_fails(target, interval):
    with pytest.raises(ValueError):
        spectrum.held_sigma(target, interval)


def test_pooled_records_weigh_by_segments():
    one = spectrum.BandDensity(1.0, 0.1, 10, 11)
    two = spectrum.BandDensity(4.0, 0.2, 30, 11)
    both = spectrum.pooled([one, two])
    assert both.density == pytest.approx((10 * 1.0 + 30 * 4.0) / 40)
    assert both.error == pytest.approx(np.sqrt((10 * 0.1) ** 2 + (30 * 0.2) ** 2) / 40)
    assert both.segments == 40
    assert spectrum.pooled([two, one]) == both

    # four equal records halve the error of one
    assert spectrum.pooled([one] * 4).error == pytest.approx(0.05)


def test_pooling_nothing_or_unlike_records_fails():
    with pytest.raises(ValueError):
        spectrum.pooled([])
    with pytest.raises(ValueError):
        spectrum.pooled([spectrum.BandDensity(1.0, 0.1, 10, 11), spectrum.BandDensity(1.0, 0.1, 10, 21)])
    with pytest.raises(ValueError):
        spectrum.pooled([spectrum.BandDensity(float("nan"), 0.1, 10, 11)])
