# Model parameter fits

import numpy as np
import pytest

from measure import modelfit


def test_tanh_gain_limits():
    assert modelfit.tanh_gain(1e-5, 0.1) == pytest.approx(1.0, abs=1e-6)

    # a hard limiter of level knee gives 4 knee / (pi A)
    assert modelfit.tanh_gain(100.0, 0.1) == pytest.approx(4 * 0.1 / (np.pi * 100.0), rel=1e-3)


def test_fit_compression_recovers_branch():
    amplitude = np.geomspace(0.01, 0.3, 12)
    gain = [-0.026 * modelfit.tanh_gain(one, 0.08) for one in amplitude]
    small, knee = modelfit.fit_compression(amplitude, gain)
    assert small == pytest.approx(0.026, rel=1e-3)
    assert knee == pytest.approx(0.08, rel=1e-3)


def test_fit_compression_linear_branch_takes_largest_knee():
    amplitude = np.geomspace(0.01, 0.3, 6)
    _, knee = modelfit.fit_compression(amplitude, np.full(6, 0.014), largest=10.0)
    assert knee > 5.0


def test_fit_compression_garbled_fails():
    with pytest.raises(ValueError):
        modelfit.fit_compression([0.01, 0.02], [0.01, 0.01])
    with pytest.raises(ValueError):
        modelfit.fit_compression([0.01, 0.02, 0.04], [0.01, np.nan, 0.01])
    with pytest.raises(ValueError):
        modelfit.fit_compression([0.01, -0.02, 0.04], [0.01, 0.01, 0.01])


def test_branch_sign_and_pole():
    omega = 2 * np.pi * 2.4e9
    tau = 10e-12
    gain = -0.014 / (1 + 1j * omega * tau)
    signed, fitted, residue = modelfit.branch(gain, 2.4e9)
    assert signed == pytest.approx(-0.014, rel=1e-9)
    assert fitted == pytest.approx(tau, rel=1e-9, abs=0)
    assert residue == 0.0

    signed, fitted, residue = modelfit.branch(0.026 * np.exp(0.05j), 2.4e9)
    assert signed == pytest.approx(0.026)
    assert fitted == 0.0
    assert residue == pytest.approx(0.05)


def test_parallel_rc():
    frequency = 150e6
    impedance = 1 / (1 / 534.0 + 2j * np.pi * frequency * 0.55e-12)
    resistance, capacitance = modelfit.parallel_rc(impedance, frequency)
    assert resistance == pytest.approx(534.0)
    assert capacitance == pytest.approx(0.55e-12, abs=0)
    with pytest.raises(ValueError):
        modelfit.parallel_rc(-50.0 + 10j, frequency)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fit_limiter_and_switch_either_order(order):
    limit, knee, switch = 0.33, 0.09, 0.089
    drives = [0.17, 0.34]
    outputs = [modelfit.limiter_fundamental(one, limit, knee) for one in drives]
    commutation = [7.0 * modelfit.switching_fundamental(one, limit, knee, switch) for one in drives]
    drives = [drives[i] for i in order]
    outputs = [outputs[i] for i in order]
    commutation = [commutation[i] for i in order]

    fitted_limit, fitted_knee = modelfit.fit_limiter(drives, outputs)
    assert fitted_limit == pytest.approx(limit, rel=1e-4)
    assert fitted_knee == pytest.approx(knee, rel=1e-4)
    assert modelfit.fit_switch(drives, commutation, limit, knee) == pytest.approx(switch, rel=1e-4)


def test_fit_limiter_rejects_impossible_ratio():
    # output grows faster than the drive: no limiter does that
    with pytest.raises(ValueError):
        modelfit.fit_limiter([0.1, 0.2], [0.1, 0.3])
    with pytest.raises(ValueError):
        modelfit.fit_switch([0.1, 0.2], [1.0, 0.5], 0.33, 0.09)

