# Model parameter fits

import numpy as np
import pytest

from measure import modelfit, spectrum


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



# Synthetic quad record: a test current commutated by tanh of the base voltage into a parallel RC
RF_HZ, LO_HZ, IF_HZ = 2.4e9, 2.25e9, 150e6
STEP = 2e-12
SPAN = 20e-9
WINDOW = {"start": 0.0, "duration": SPAN, "grid": 50e6}
TEST_PEAK = 100e-6
BASE_PEAK = 0.4
SWITCH = 0.089


def load_impedance(frequency):
    return 1 / (1 / 534.0 + 2j * np.pi * frequency * 0.55e-12)


def quad_record(share, polarity=1, delay=0.0, base_phase=0.7):
    """Phasors of the collectors, the test current and the bases, read from the records."""
    points = round(SPAN / STEP)
    time = np.arange(points) * STEP
    current = TEST_PEAK * np.sin(2 * np.pi * RF_HZ * time)
    bases = BASE_PEAK * np.cos(2 * np.pi * LO_HZ * time + base_phase)
    switching = np.tanh(BASE_PEAK * np.cos(2 * np.pi * LO_HZ * (time - delay) + base_phase) / SWITCH)
    steered = polarity * share * current * switching

    # the loads turn half the steered current into the differential voltage, over a whole period
    frequency = np.fft.rfftfreq(points, STEP)
    collectors = np.fft.irfft(-load_impedance(frequency) * np.fft.rfft(steered) / 2, points)

    # close the periodic record at the window's end
    time = np.append(time, SPAN)
    records = [np.append(one, one[0]) for one in (collectors, current, bases)]
    return (spectrum.line(time, records[0], IF_HZ, **WINDOW), spectrum.line(time, records[1], RF_HZ, **WINDOW),
            spectrum.line(time, records[2], LO_HZ, **WINDOW))


def switching_peak():
    return modelfit.fundamental(lambda v: np.tanh(v / SWITCH), BASE_PEAK)


@pytest.mark.parametrize("share", [0.98, -0.98])
@pytest.mark.parametrize("polarity", [1, -1])
def test_commutated_share_keeps_its_sign(share, polarity):
    collectors, current, bases = quad_record(share, polarity)
    fitted, residual = modelfit.commutated_share(collectors, current, bases, load_impedance(IF_HZ),
                                                 switching_peak(), polarity=polarity)
    assert fitted == pytest.approx(share, rel=2e-3)
    assert abs(residual) < np.radians(0.5)


def test_commutated_share_reads_the_quad_delay_as_residual():
    delay = 10e-12
    collectors, current, bases = quad_record(-0.7, delay=delay)
    fitted, residual = modelfit.commutated_share(collectors, current, bases, load_impedance(IF_HZ), switching_peak())
    assert fitted == pytest.approx(-0.7, rel=2e-3)
    assert residual == pytest.approx(2 * np.pi * LO_HZ * delay, rel=1e-2)


def test_commutated_share_magnitude_catches_a_factor_of_two():
    collectors, current, bases = quad_record(0.98)
    load = load_impedance(IF_HZ)
    assert modelfit.commutated_share(2 * collectors, current, bases, load, switching_peak())[0] == pytest.approx(
        1.96, rel=2e-3)
    assert modelfit.commutated_share(collectors, current, bases, load, switching_peak() / 2)[0] == pytest.approx(
        1.96, rel=2e-3)
    assert modelfit.commutated_share(collectors, 2 * current, bases, load, switching_peak())[0] == pytest.approx(
        0.49, rel=2e-3)


@pytest.mark.parametrize("degrees", [65.0, 90.0, 115.0, -75.0])
def test_commutated_share_near_90_degrees_fails(degrees):
    delay = np.radians(degrees) / (2 * np.pi * LO_HZ)
    collectors, current, bases = quad_record(0.98, delay=delay)
    with pytest.raises(ValueError, match="sign is open"):
        modelfit.commutated_share(collectors, current, bases, load_impedance(IF_HZ), switching_peak())


@pytest.mark.parametrize("bad", [None, np.nan, np.inf, 0.0])
@pytest.mark.parametrize("position", range(5))
def test_commutated_share_missing_input_fails(bad, position):
    collectors, current, bases = quad_record(0.98)
    values = [collectors, current, bases, load_impedance(IF_HZ), switching_peak()]
    values[position] = bad
    with pytest.raises(ValueError):
        modelfit.commutated_share(*values)


def test_commutated_share_rejects_a_complex_fundamental_and_bad_polarity():
    collectors, current, bases = quad_record(0.98)
    with pytest.raises(ValueError):
        modelfit.commutated_share(collectors, current, bases, load_impedance(IF_HZ), 1.2 + 0.1j)
    with pytest.raises(ValueError):
        modelfit.commutated_share(collectors, current, bases, load_impedance(IF_HZ), switching_peak(), polarity=0)

