"""Power-down readings."""

import numpy as np
import pytest

from measure import powerdown


def test_window_mean_of_whole_periods():
    time = np.arange(0, 30e-9 + 1e-15, 5e-12)
    value = 2e-9 + 3e-5 * np.sin(2 * np.pi * 2.25e9 * time)
    mean = powerdown.window_mean(time, value, 10e-9, 20e-9)
    print(f"mean {mean:.4g} A under a 30 uA line")
    assert mean == pytest.approx(2e-9, abs=1e-12)


@pytest.mark.parametrize("start, duration", [(15e-9, 20e-9), (-1e-9, 20e-9), (10e-9, 0.0)],
                         ids=["late", "early", "empty"])
def test_window_outside_fails(start, duration):
    time = np.linspace(0, 30e-9, 601)
    with pytest.raises(ValueError, match="window"):
        powerdown.window_mean(time, np.zeros_like(time), start, duration)


def test_uneven_record_fails():
    time = np.concatenate([[0.0], np.sort(np.random.default_rng(1).uniform(0, 30e-9, 600)), [30e-9]])
    with pytest.raises(ValueError, match="linearize"):
        powerdown.window_mean(time, np.zeros_like(time), 10e-9, 20e-9)


def test_record_with_nan_fails():
    time = np.linspace(0, 30e-9, 601)
    value = np.zeros_like(time)
    value[400] = np.nan
    with pytest.raises(ValueError, match="finite"):
        powerdown.window_mean(time, value, 10e-9, 20e-9)


def test_echoed_values_in_any_order():
    text = "Circuit: off\n@rbe 1 9936.5\nnoise line\n@rbe 0 2964.8\n"
    assert powerdown.echoed(text, "@rbe", 2) == [2964.8, 9936.5]


@pytest.mark.parametrize("text, message", [
    ("@rbe 0 1.0\n", "no @rbe value for index 1"),
    ("@rbe 0 1.0\n@rbe 1\n", "cannot read"),
    ("@rbe 0 1.0\n@rbe 0 2.0\n@rbe 1 3.0\n", "twice"),
    ("@rbe 0 1.0\n@rbe 1 2.0\n@rbe 2 3.0\n", "unknown index 2"),
    ("", "no @rbe value"),
], ids=["missing", "garbled", "repeated", "extra", "empty"])
def test_echoed_faults_fail(text, message):
    with pytest.raises(ValueError, match=message):
        powerdown.echoed(text, "@rbe", 2)


def test_slug():
    assert powerdown.slug("CE cell 1") == "ce_cell_1"
    assert powerdown.slug("LO pair p") == "lo_pair_p"
    with pytest.raises(ValueError):
        powerdown.slug(" - ")
