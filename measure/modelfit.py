"""Parameters of the behavioural model from block measurements."""

import numpy as np

# points over one period for the describing functions
POINTS = 512
_THETA = 2 * np.pi * (np.arange(POINTS) + 0.5) / POINTS


def fundamental(shape, amplitude):
    """Fundamental peak amplitude of shape(amplitude sin theta), shape odd."""
    return float(2.0 / POINTS * np.sum(shape(amplitude * np.sin(_THETA)) * np.sin(_THETA)))


def tanh_gain(amplitude, knee):
    """Describing function of knee tanh(v / knee) at a sine of this amplitude, 1 at small signal."""
    if amplitude <= 0 or knee <= 0:
        raise ValueError("amplitude and knee must be positive")
    return fundamental(lambda v: knee * np.tanh(v / knee), amplitude) / amplitude


def fit_compression(amplitude, gain, *, smallest=1e-3, largest=100.0):
    """Fit gain(A) = g tanh_gain(A, knee) to measured fundamental gains.

    amplitude holds the sine amplitudes at the input and gain the complex or
    real gain at each. Returns (g, knee) with g the small-signal magnitude.
    The fit is least squares on the gain in dB, and a knee at largest means
    that the branch does not compress inside the sweep.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if amplitude.ndim != 1 or amplitude.shape != magnitude.shape or amplitude.size < 3:
        raise ValueError("need at least three amplitudes with one gain each")
    if np.any(amplitude <= 0) or np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("amplitudes and gains must be positive and finite")
    measured = np.log(magnitude)

    def residual(knee):
        shape = np.log([tanh_gain(one, knee) for one in amplitude])
        scale = np.mean(measured - shape)
        return float(np.sum((measured - shape - scale) ** 2)), float(np.exp(scale))

    # coarse grid, then golden section around the best point
    knees = np.geomspace(smallest, largest, 81)
    errors = [residual(knee)[0] for knee in knees]
    best = int(np.argmin(errors))
    low = np.log(knees[max(best - 1, 0)])
    high = np.log(knees[min(best + 1, knees.size - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(np.exp(left))[0] < residual(np.exp(right))[0]:
            high = right
        else:
            low = left
    knee = float(np.exp((low + high) / 2))
    return residual(knee)[1], knee


def branch(gain, frequency):
    """Signed low-frequency transconductance and delay from the small-signal complex gain.

    A branch that inverts reads about 180 degrees; its sign goes into g and the
    rest of the phase is read as one pole, g_dc / (1 + j w tau). A leading
    phase leaves tau at zero and is returned as the unmodelled residue.
    """
    gain = complex(gain)
    if not np.isfinite(abs(gain)) or abs(gain) == 0:
        raise ValueError("branch gain must be finite and nonzero")
    sign = 1.0 if gain.real >= 0 else -1.0
    phase = float(np.angle(sign * gain))
    omega = 2 * np.pi * frequency
    if phase < 0:
        tau = float(np.tan(-phase) / omega)
        residue = 0.0
    else:
        tau = 0.0
        residue = phase
    return sign * abs(gain) * float(np.hypot(1.0, omega * tau)), tau, residue


def parallel_rc(impedance, frequency):
    """Resistance and capacitance of a parallel RC with this impedance at this frequency."""
    admittance = 1.0 / complex(impedance)
    if admittance.real <= 0:
        raise ValueError(f"impedance {impedance} has no positive resistance")
    return 1.0 / admittance.real, admittance.imag / (2 * np.pi * frequency)


def _solve_rising(function, target, low, high, steps=100):
    """Where a rising function of a positive variable meets target, by bisection in log."""
    low, high = np.log(low), np.log(high)
    for _ in range(steps):
        middle = (low + high) / 2
        if function(np.exp(middle)) < target:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def limiter_fundamental(amplitude, limit, knee):
    """Fundamental of limit tanh(v / knee) at a sine of this amplitude."""
    return fundamental(lambda v: limit * np.tanh(v / knee), amplitude)


def fit_limiter(inputs, outputs):
    """limit and knee of out = limit tanh(in / knee) from two fundamental amplitude pairs."""
    order = np.argsort(inputs)
    small_in, large_in = (float(inputs[i]) for i in order)
    small_out, large_out = (float(outputs[i]) for i in order)
    if not 0 < small_in < large_in or not 0 < small_out < large_out:
        raise ValueError("a limiter needs two rising inputs with rising outputs")
    target = large_out / small_out
    if not 1 < target < large_in / small_in:
        raise ValueError(f"output ratio {target:.4f} lies outside 1 to {large_in / small_in:.4f}, "
                         "no tanh limiter fits")

    # the ratio falls from in ratio (linear) to 1 (hard limit) as the knee shrinks
    def ratio(knee):
        return limiter_fundamental(large_in, 1.0, knee) / limiter_fundamental(small_in, 1.0, knee)

    knee = _solve_rising(ratio, target, small_in * 1e-3, large_in * 1e3)
    return small_out / limiter_fundamental(small_in, 1.0, knee), knee


def switching_fundamental(lo_amplitude, limit, knee, switch):
    """Fundamental of tanh(limit tanh(v / knee) / switch) at an LO sine of this amplitude."""
    return fundamental(lambda v: np.tanh(limit * np.tanh(v / knee) / switch), lo_amplitude)


def fit_switch(lo_amplitudes, commutation, limit, knee):
    """Switching voltage from the commutation measured at two LO amplitudes.

    commutation is proportional to the switching function's fundamental at
    each LO amplitude, with an unknown common factor; the ratio fixes the
    switching voltage, since the factor cancels.
    """
    order = np.argsort(lo_amplitudes)
    small, large = (float(lo_amplitudes[i]) for i in order)
    small_c, large_c = (float(commutation[i]) for i in order)
    if not 0 < small < large or small_c <= 0 or large_c <= 0:
        raise ValueError("need two distinct LO amplitudes with positive commutation")
    target = large_c / small_c

    def ratio(switch):
        return (switching_fundamental(large, limit, knee, switch)
                / switching_fundamental(small, limit, knee, switch))

    # the ratio rises from 1 (hard switching) to the buffer's own ratio as the switch softens
    low, high = np.log(1e-5), np.log(10.0)
    if not ratio(np.exp(low)) < target < ratio(np.exp(high)):
        raise ValueError(f"commutation ratio {target:.4f} lies outside {ratio(np.exp(low)):.4f} "
                         f"to {ratio(np.exp(high)):.4f}, no switching voltage fits")
    return _solve_rising(ratio, target, np.exp(low), np.exp(high))



# a residual phase this close to 90 degrees leaves the sign of a share open
AMBIGUOUS = np.radians(30.0)


def commutated_share(collectors, current, bases, load, fundamental, *, polarity=1):
    """Signed share of a test current that the quad commutates, and the residual phase in radians.

    Phasors are peak amplitudes A of Re(A exp(j w t)): collectors is the IF
    line across the collectors, current the test current drawn out of a quad
    emitter, bases the LO line across the quad bases, and load the collectors'
    differential impedance at the IF. fundamental is the peak of the
    commutation's fundamental, taken in phase with the bases. A share k puts
    -polarity k Z I conj(S) / 4 across the collectors, with polarity -1 for a
    branch that enters the quad's IF current with a minus sign.
    """
    values = {"collectors": collectors, "current": current, "bases": bases, "load": load,
              "fundamental": fundamental}
    for name, number in values.items():
        if number is None:
            raise ValueError(f"commutated share: no {name}")
        if not np.isfinite(complex(number)):
            raise ValueError(f"commutated share: {name} is {number}")
    if polarity not in (1, -1):
        raise ValueError(f"commutated share: polarity {polarity} is not 1 or -1")
    if any(abs(complex(values[name])) == 0 for name in ("collectors", "current", "bases", "load")):
        raise ValueError("commutated share: the IF line, the test current, the LO at the bases and the load "
                         "must be nonzero")
    if isinstance(fundamental, complex) or float(fundamental) <= 0:
        raise ValueError(f"commutated share: fundamental {fundamental} must be real and positive")

    switching = float(fundamental) * complex(bases) / abs(complex(bases))
    expected = -polarity * complex(load) * complex(current) * np.conj(switching) / 4
    ratio = complex(collectors) / expected
    sign = 1.0 if ratio.real >= 0 else -1.0
    residual = float(np.angle(sign * ratio))
    if abs(residual) > np.pi / 2 - AMBIGUOUS:
        raise ValueError(f"commutated share: residual phase {np.degrees(residual):+.1f} deg lies within "
                         f"{np.degrees(AMBIGUOUS):.0f} deg of 90, so the sign is open")
    return sign * abs(ratio), residual

