import numpy as np

from measure import network
from measure.zero import zeros

DF_POINTS = 512


def y_from_s(s, z0=50.0):
    """Admittance matrices of an N-port from its S-matrices, shape (points, N, N)."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(s.shape[-1])
    return np.linalg.solve((identity + s).transpose(0, 2, 1), (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def band(frequency, low, high):
    """Samples inside [low, high], at least three."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples from {low:g} to {high:g} Hz")
    return inside


def series_rlc(frequency, impedance, low, high, allow_zero_inductance=False):
    """R, L and C of Z = R + jwL + 1/(jwC), least squares over [low, high].

    Fails unless both L and C come out positive, because the model's elements must be. With
    allow_zero_inductance, a negative L is refitted as L = 0, the least squares under that bound.
    """
    inside = band(frequency, low, high)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[inside]
    z = np.asarray(impedance, dtype=complex)[inside]
    centre = np.sqrt(omega[0] * omega[-1])
    design = np.column_stack((omega / centre, -centre / omega))
    (reactance_l, reactance_c), *_ = np.linalg.lstsq(design, z.imag, rcond=None)
    if reactance_l <= 0 and allow_zero_inductance:
        reactance_l = 0.0
        reactance_c = float(np.dot(design[:, 1], z.imag) / np.dot(design[:, 1], design[:, 1]))
        if reactance_c > 0:
            return float(np.mean(z.real)), 0.0, float(1 / (reactance_c * centre))
    inductance, elastance = reactance_l / centre, reactance_c * centre
    if not inductance > 0 or not elastance > 0:
        raise ValueError(f"series fit gives L = {inductance:g} H and 1/C = {elastance:g} 1/F")
    return float(np.mean(z.real)), float(inductance), float(1 / elastance)


def series_rc(frequency, impedance, target):
    """R and C of Z = R + 1/(jwC) at one frequency. Fails unless the reactance there is capacitive."""
    z = at(frequency, impedance, target)
    if not z.imag < 0:
        raise ValueError(f"the reactance at {target:g} Hz is {z.imag:g} ohm, not capacitive")
    return float(z.real), float(-1 / (2 * np.pi * target * z.imag))


def series_lc_error(frequency, impedance, low, high, resistance, inductance, capacitance):
    """Largest error of a series R, L, C fit over [low, high], relative to |Z|."""
    inside = band(frequency, low, high)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[inside]
    z = np.asarray(impedance, dtype=complex)[inside]
    fitted = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return float(np.max(np.abs(fitted - z) / np.abs(z)))


def relative_error(model, data, axis=0):
    """Largest |model - data| relative to the largest |data|, along axis (the frequency)."""
    model = np.asarray(model, dtype=complex)
    data = np.asarray(data, dtype=complex)
    return float(np.max(np.abs(model - data).max(axis=axis) / np.abs(data).max(axis=axis)))


def at(frequency, values, target):
    """Complex value at one frequency, linear between samples."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if target < frequency[0] * (1 - 1e-9) or target > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{target:g} Hz is outside the sweep")
    return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))


# NONLINEAR LEAST SQUARES

def levenberg(residual, start, lower, upper, iterations=300, tolerance=1e-8):
    """Positive parameters within [lower, upper] that minimise the sum of |residual(x)|^2.

    The search runs on log(x). residual returns a complex array. Returns the parameters and the
    final rms residual.
    """
    u = np.log(np.asarray(start, dtype=float))
    lowest, highest = np.log(np.asarray(lower, dtype=float)), np.log(np.asarray(upper, dtype=float))
    if not np.all(np.isfinite(u)) or np.any(u < lowest) or np.any(u > highest):
        raise ValueError("levenberg needs positive start values within the bounds")

    def stacked(values):
        r = np.ravel(residual(np.exp(values)))
        return np.concatenate((r.real, r.imag))

    r = stacked(u)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, u.size))
        for column in range(u.size):
            step = np.zeros(u.size)
            step[column] = 1e-6
            jacobian[:, column] = (stacked(u + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            update = np.clip(u + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient),
                             lowest, highest) - u
            trial = stacked(u + update)
            trial_cost = float(trial @ trial)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return np.exp(u), float(np.sqrt(cost / r.size))
        gain = cost - trial_cost
        u, r, cost = u + update, trial, trial_cost
        damping = max(damping / 3, 1e-12)
        if gain < tolerance * cost:
            break
    return np.exp(u), float(np.sqrt(cost / r.size))


def complex_newton(residual, start, scale, iterations=50, tolerance=1e-9):
    """Complex values x with residual(x) = 0, residual analytic in each value.

    Done when every residual is below tolerance times scale, and fails when that takes more
    steps than given.
    """
    x = np.array(start, dtype=complex)
    for _ in range(iterations):
        r = np.asarray(residual(x), dtype=complex)
        if np.max(np.abs(r)) < tolerance * scale:
            return x
        jacobian = np.empty((r.size, x.size), dtype=complex)
        for column in range(x.size):
            step = 1e-7 * max(abs(x[column]), 1e-6)
            moved = x.copy()
            moved[column] += step
            jacobian[:, column] = (np.asarray(residual(moved)) - r) / step
        x = x + np.linalg.lstsq(jacobian, -r, rcond=None)[0]
    raise ValueError(f"the solution did not settle in {iterations} steps")


# TANH TRANSCONDUCTOR

def describing(drive):
    """Fundamental of tanh(x sin t) per unit of x sin t's amplitude, tanh(x)/x-like, for each drive x."""
    phase = (np.arange(DF_POINTS) + 0.5) * 2 * np.pi / DF_POINTS
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    waveform = np.tanh(np.outer(drive, np.sin(phase)))
    fundamental = 2 * np.mean(waveform * np.sin(phase), axis=1)
    small = drive < 1e-9
    return np.where(small, 1.0, fundamental / np.where(small, 1.0, drive))


def tanh_fundamental(amplitude, gm, imax):
    """Fundamental current amplitude of imax tanh(gm v / imax) driven by v = amplitude sin t."""
    amplitude = np.asarray(amplitude, dtype=float)
    return gm * amplitude * describing(gm * amplitude / imax)


def fit_tanh(amplitude, current, least_compression_db=0.5):
    """gm and imax of the tanh whose fundamental best matches current at each drive amplitude.

    The weakest drive sets gm; imax is then found by bisection on the compression of the
    strongest, and a least-squares step in dB refines both. Fails when the data shows
    less than least_compression_db of compression, because imax is then undecided.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    current = np.asarray(current, dtype=float)
    if amplitude.size < 3 or amplitude.shape != current.shape:
        raise ValueError("a tanh fit needs at least three drive levels with one current each")
    if np.any(amplitude <= 0) or np.any(current <= 0):
        raise ValueError("drive and current amplitudes must be positive")
    order = np.argsort(amplitude)
    amplitude, current = amplitude[order], current[order]

    gain = current / amplitude
    compression_db = 20 * np.log10(gain[0] / gain[-1])
    if compression_db < least_compression_db:
        raise ValueError(f"only {compression_db:.2f} dB of compression at the strongest drive, "
                         f"at least {least_compression_db:g} dB needed to fit the limit")

    gm = gain[0]
    target = gain[-1] / gm
    low, high = 1e-6, 1e3       # drive gm v / imax at the strongest level
    for _ in range(200):
        middle = np.sqrt(low * high)
        if describing(middle)[0] > target:
            low = middle
        else:
            high = middle
    imax = gm * amplitude[-1] / middle

    # Gauss-Newton in log space on (log gm, log imax)
    parameters = np.log([gm, imax])
    for _ in range(30):
        residual = np.log(tanh_fundamental(amplitude, *np.exp(parameters))) - np.log(current)
        jacobian = np.empty((amplitude.size, 2))
        for column in range(2):
            step = np.zeros(2)
            step[column] = 1e-6
            jacobian[:, column] = (np.log(tanh_fundamental(amplitude, *np.exp(parameters + step)))
                                   - np.log(tanh_fundamental(amplitude, *np.exp(parameters)))) / 1e-6
        update, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        parameters += update
        if np.max(np.abs(update)) < 1e-10:
            break
    gm, imax = np.exp(parameters)
    rms_db = float(20 / np.log(10) * np.sqrt(np.mean(
        (np.log(tanh_fundamental(amplitude, gm, imax)) - np.log(current)) ** 2)))
    return float(gm), float(imax), rms_db


# COUPLED PAIR

def pair_y21(frequency, inductance, mutual, resistance, common, bridge):
    """Y21 of the coupled pair with its common return and the bridging capacitor.

    Z11 = r + sL + Zc and Z12 = sM + Zc, with Zc the common return (an array over
    frequency or a number), and the bridge adds -sCc to Y21.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z11 = resistance + s * inductance + common
    z12 = s * mutual + common
    return -z12 / (z11 * z11 - z12 * z12) - s * bridge


def common_return(frequency, resistance, inductance, capacitance):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return resistance + s * inductance + 1 / (s * capacitance)


def pair_zero(inductance, mutual, resistance, common_r, common_l, common_c, bridge,
              low=5e9, high=70e9, points=6501):
    """Frequency of the deepest zero of the pair's Y21 in [low, high], or None."""
    frequency = np.linspace(low, high, points)
    y21 = pair_y21(frequency, inductance, mutual, resistance,
                   common_return(frequency, common_r, common_l, common_c), bridge)
    found = zeros(frequency, y21, low, high)
    return found[0][0] if found else None


def interstage_zero(parameters, low=5e9, high=70e9, points=6501):
    """Frequency of the deepest zero in [low, high] of the Y21 of the model's interstage, or None.

    The interstage is the pair with its common return, Cc, the shunts of n1 and n2 and the core's
    vss strap that they share, as the model holds them, with both stages' ports grounded.
    """
    frequency = np.linspace(low, high, points)
    y21 = network.lna(parameters, frequency, "hg", "interstage")[:, 1, 0]
    found = zeros(frequency, y21, low, high)
    return found[0][0] if found else None


# TWO-TONE INTERMODULATION

def iip3_dbm(input_dbm, fundamental_dbm, intermodulation_dbm):
    """Input third-order intercept from one level, each tone's available power input_dbm."""
    return input_dbm + (fundamental_dbm - intermodulation_dbm) / 2
