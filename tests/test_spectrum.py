"""Line amplitudes and purity."""

import numpy as np
import pytest

from measure import spectrum

TONES = {150e6: 0.3 * np.exp(0.7j), 300e6: 0.01, 450e6: 0.005j,
         1.2e9: 0.5, 2.4e9: 0.2 * np.exp(-1j)}
OFFSET = 0.1


def record(stop=200e-9, seed=3):
    # jitter the steps, as ngspice does
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int(stop / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    value = OFFSET + sum(np.real(amplitude * np.exp(2j * np.pi * frequency * time))
                         for frequency, amplitude in TONES.items())
    return time, value


@pytest.mark.parametrize("start", [0.0, 37e-9])
def test_known_line(start):
    time, value = record()
    amplitude = spectrum.line(time, value, 150e6, start=start, duration=100e-9, grid=50e6)
    print(f"150 MHz line {abs(amplitude):.5f} V at {np.angle(amplitude):.4f} rad")
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)


def test_few_resampled_points():
    time, _ = record()
    value = 0.3 * np.cos(2 * np.pi * 150e6 * time + 0.7)
    amplitude = spectrum.line(time, value, 150e6, start=0.0, duration=20e-9, grid=50e6, points=40)
    assert amplitude == pytest.approx(0.3 * np.exp(0.7j), rel=1e-4)


def test_several_lines_and_dc():
    time, value = record()
    frequencies = [0.0, 300e6, 450e6, 2.4e9]
    amplitudes = spectrum.lines(time, value, frequencies, start=20e-9, duration=60e-9, grid=50e6)
    expected = [OFFSET, 0.01, 0.005j, 0.2 * np.exp(-1j)]
    np.testing.assert_allclose(amplitudes, expected, atol=2e-4)


def test_purity():
    time, value = record()
    purity = spectrum.purity_db(time, value, start=0.0, duration=100e-9)
    print(f"purity {purity:.3f} dB")
    assert purity == pytest.approx(20 * np.log10(0.3 / 0.01), abs=0.05)


@pytest.mark.parametrize("duration", [25e-9, 110e-9, 10e-9],
                         ids=["fractional", "fractional_long", "short"])
def test_bad_window_fails(duration):
    time, value = record()
    with pytest.raises(ValueError, match="window"):
        spectrum.purity_db(time, value, start=0.0, duration=duration)


def test_window_outside_record_fails():
    time, value = record(stop=150e-9)
    with pytest.raises(ValueError, match="outside the record"):
        spectrum.line(time, value, 150e6, start=60e-9, duration=100e-9, grid=50e6)


def test_line_off_grid_fails():
    time, value = record()
    with pytest.raises(ValueError, match="grid"):
        spectrum.line(time, value, 125e6, start=0.0, duration=100e-9, grid=50e6)


def test_coarse_record_fails():
    time = np.linspace(0, 200e-9, 201)
    with pytest.raises(ValueError, match="too coarse"):
        spectrum.purity_db(time, np.cos(2 * np.pi * 150e6 * time), start=0.0, duration=100e-9)
