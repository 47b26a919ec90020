import numpy as np

from measure.zero import zeros

DF_POINTS = 512


def y_from_s(s, z0=50.0):
    """Admittance matrices of an N-port from its S-matrices, shape (points, N, N)."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(s.shape[-1])
    return np.linalg.solve((identity + s).transpose(0, 2, 1), (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def _band(frequency, low, high):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples from {low:g} to {high:g} Hz")
    return inside


def series_rlc(frequency, impedance, low, high):
    """R, L and C of Z = R + jwL + 1/(jwC), least squares over [low, high].

    Fails unless both L and C come out positive, because the model's elements must be.
    """
    inside = _band(frequency, low, high)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[inside]
    z = np.asarray(impedance, dtype=complex)[inside]
    centre = np.sqrt(omega[0] * omega[-1])
    design = np.column_stack((omega / centre, -centre / omega))
    (reactance_l, reactance_c), *_ = np.linalg.lstsq(design, z.imag, rcond=None)
    inductance, elastance = reactance_l / centre, reactance_c * centre
    if not inductance > 0 or not elastance > 0:
        raise ValueError(f"series fit gives L = {inductance:g} H and 1/C = {elastance:g} 1/F")
    return float(np.mean(z.real)), float(inductance), float(1 / elastance)


def series_lc_error(frequency, impedance, low, high, resistance, inductance, capacitance):
    """Largest error of a series R, L, C fit over [low, high], relative to |Z|."""
    inside = _band(frequency, low, high)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[inside]
    z = np.asarray(impedance, dtype=complex)[inside]
    fitted = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return float(np.max(np.abs(fitted - z) / np.abs(z)))


def shunt_gc(frequency, admittance, low, high):
    """G and C of Y = G + jwC, averaged over [low, high]."""
    inside = _band(frequency, low, high)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[inside]
    y = np.asarray(admittance, dtype=complex)[inside]
    conductance = float(np.mean(y.real))
    capacitance = float(np.dot(omega, y.imag) / np.dot(omega, omega))
    if conductance < 0 or capacitance < 0:
        raise ValueError(f"shunt fit gives G = {conductance:g} S and C = {capacitance:g} F")
    return conductance, capacitance


def at(frequency, values, target):
    """Complex value at one frequency, linear between samples."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if target < frequency[0] * (1 - 1e-9) or target > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{target:g} Hz is outside the sweep")
    return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))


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


# TWO-TONE INTERMODULATION

def iip3_dbm(input_dbm, fundamental_dbm, intermodulation_dbm):
    """Input third-order intercept from one level, each tone's available power input_dbm."""
    return input_dbm + (fundamental_dbm - intermodulation_dbm) / 2
