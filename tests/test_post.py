"""Figures of the plain benches' post script: the LO line between the IF pins."""

import numpy as np
import pytest

from benches import post


def record(stop=40e-9, lo_peak=7e-3, if_peak=60e-3, seed=5):
    # jittered steps, as ngspice writes them before linearize
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int(stop / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    difference = (if_peak * np.sin(2 * np.pi * 150e6 * time + 0.3)
                  + lo_peak * np.cos(2 * np.pi * 2.25e9 * time - 1.1)
                  + 1e-3 * np.sin(2 * np.pi * 4.5e9 * time))
    return time, {"v(if_p)": 1.28 + difference / 2, "v(if_n)": 1.28 - difference / 2}


def test_lo_line_between_the_if_pins():
    time, plot = record()
    found = post.lo_at_if_mv(time, plot)
    print(f"LO line {found:.4f} mV peak")
    assert found == pytest.approx(7.0, abs=0.01)


def test_convert_figures_include_the_lo_line():
    time, plot = record()
    plot["v(rf)"] = 6e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    figures = post.convert_figures(time, plot)
    assert figures["lo_at_if_mv"] == pytest.approx(7.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(60 / 6), abs=0.01)


def test_missing_if_pin_fails():
    time, plot = record()
    del plot["v(if_n)"]
    with pytest.raises(KeyError):
        post.lo_at_if_mv(time, plot)


def test_record_shorter_than_a_window_fails():
    time, plot = record(stop=15e-9)
    with pytest.raises(ValueError):
        post.lo_at_if_mv(time, plot)
