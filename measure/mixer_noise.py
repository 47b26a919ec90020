import argparse
import math
import os
import sys

import numpy as np

from measure import rawfile

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
KELVIN = 273.15
POINTS = 20001                      # samples over half an LO period
TOLERANCE = 1e-9
PAIR_SLACK = 0.02                   # the pair's share at balance may read this far below zero

GM_FILE = "mixer_noise_gm.raw"
RF_FILE = "mixer_noise_rf.raw"
PORT_FILE = "mixer_noise_port.raw"
IF_FILE = "mixer_noise_if.raw"


def switching(u0):
    """Fundamental sine coefficient b1 of tanh(u0 sin(theta)) and the time average of sech^2."""
    if not u0 > 0:
        raise ValueError(f"LO drive u0 = {u0:g}")
    theta = np.linspace(0.0, math.pi, POINTS)
    drive = u0 * np.sin(theta)
    coefficient = 2 / math.pi * np.trapezoid(np.tanh(drive) * np.sin(theta), theta)
    decay = np.exp(-2 * np.abs(drive))
    average = np.trapezoid(4 * decay / (1 + decay) ** 2, theta) / math.pi
    return coefficient, average


def lo_drive(lo_dbm, lo_ohms, kelvin):
    """u0, the differential LO peak over 2 VT, for lo_dbm available per side into a matched port."""
    side = math.sqrt(2 * lo_ohms * 1e-3 * 10 ** (lo_dbm / 10))
    return 2 * side / (2 * BOLTZMANN * kelvin / CHARGE)


def sweep(path, vectors):
    plot = rawfile.last_plot(path, ("frequency",) + tuple(vectors))
    frequency = np.real(plot["frequency"]).astype(float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise over the sweep")
    values = [np.asarray(plot[name]) for name in vectors]
    for name, value in zip(vectors, values):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{path}: {name} holds non-finite values")
    return frequency, values


def at(frequency, values, point, path):
    slack = TOLERANCE * point
    if point < frequency[0] - slack or point > frequency[-1] + slack:
        raise ValueError(f"{path}: {point:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.iscomplexobj(values):
        return complex(np.interp(point, frequency, values.real), np.interp(point, frequency, values.imag))
    return float(np.interp(point, frequency, values))


def estimate(directory, lo_hz, if_hz, lo_dbm, lo_ohms, celsius, rs, if_ohms):
    """SSB noise figure and its parts, every density referred to the pair's output current.

    The pair's differential output current i_d carries a current a at f_LO +- f_IF from
    Qg as (b1 / 2) a at the IF, where b1 is the fundamental of tanh(u0 sin(theta)),
    4/pi for an ideal switch. With G the transconductance from the EMF to Qg's current
    and e^2 that current's own noise referred to the EMF (noiseless source resistor):

        S = (b1 / 2)^2 sum over signal and image of |G|^2 (e^2 + 4 k T0 Rs)
            + 4 (S_load + w S_pair)
        F = S / ((b1 / 2)^2 |G(f_s)|^2 4 k T0 Rs)

    S_load and S_pair are referred to a test current into ifp and out of ifn, which is
    i_d / 2, hence the 4. S_load is 4 k T Re(Y) of the port's own admittance Y. S_pair,
    the rest of the IF noise at balance, is scaled by w, the time average of
    sech^2(u0 sin(theta)): the pair's shot noise follows sech^2 and its base-referred
    noise sech^4, so w bounds both.
    """
    kelvin = celsius + KELVIN
    if not kelvin > 0:
        raise ValueError(f"temperature {celsius:g} C")
    if rs <= 0 or if_ohms <= 0 or lo_ohms <= 0:
        raise ValueError("resistances must be positive")
    coefficient, average = switching(lo_drive(lo_dbm, lo_ohms, kelvin))
    weight = (coefficient / 2) ** 2
    source = 4 * BOLTZMANN * T0 * rs

    gm_path, rf_path, port_path, if_path = (os.path.join(directory, name)
                                            for name in (GM_FILE, RF_FILE, PORT_FILE, IF_FILE))
    gm_frequency, (current,) = sweep(gm_path, ("i(lw_leg)",))
    rf_frequency, (density,) = sweep(rf_path, ("inoise_spectrum",))
    port_frequency, (positive, negative) = sweep(port_path, ("v(ifp)", "v(ifn)"))
    if_frequency, (if_density,) = sweep(if_path, ("inoise_spectrum",))

    # TRANSCONDUCTOR, SIGNAL AND IMAGE
    signal_hz, image_hz = lo_hz + if_hz, lo_hz - if_hz
    gains, own = {}, {}
    for point in (signal_hz, image_hz):
        gains[point] = abs(at(gm_frequency, current, point, gm_path))
        if not gains[point] > 0:
            raise ValueError(f"{gm_path}: no transconductance at {point:g} Hz")
        own[point] = at(rf_frequency, np.real(density).astype(float) ** 2, point, rf_path)
        if not own[point] > 0:
            raise ValueError(f"{rf_path}: input-referred noise is {own[point]:g} V^2/Hz at {point:g} Hz")
    transconductor = weight * sum(gains[point] ** 2 * (own[point] + source) for point in gains)
    added = weight * sum(gains[point] ** 2 * own[point] for point in gains)

    # IF SIDE
    impedance = at(port_frequency, positive - negative, if_hz, port_path)
    if impedance == 0:
        raise ValueError(f"{port_path}: no response to the test current at {if_hz:g} Hz")
    load = 4 * BOLTZMANN * kelvin * (1 / impedance - 1 / if_ohms).real
    if load < 0:
        raise ValueError(f"{port_path}: the port's own conductance is negative at {if_hz:g} Hz")
    balance = at(if_frequency, np.real(if_density).astype(float) ** 2, if_hz, if_path)
    if not balance > 0:
        raise ValueError(f"{if_path}: IF noise is {balance:g} A^2/Hz at {if_hz:g} Hz")
    pair = balance - load
    if pair < -PAIR_SLACK * balance:
        raise ValueError(f"the loads' thermal noise {load:g} exceeds the IF noise at balance {balance:g} A^2/Hz")
    pair = max(pair, 0.0)

    signal = weight * gains[signal_hz] ** 2 * source
    total = transconductor + 4 * (load + average * pair)
    return {
        "nf_ssb_db": 10 * math.log10(total / signal),
        "gm_signal_ms": gains[signal_hz] * 1e3,
        "gm_image_ms": gains[image_hz] * 1e3,
        "transconductor_nf_db": 10 * math.log10(transconductor / (transconductor - added)),
        "transconductor_share": transconductor / total,
        "loads_share": 4 * load / total,
        "pair_share": 4 * average * pair / total,
        "pair_weight": average,
        "switching_gain_db": 20 * math.log10(coefficient / 2),
    }


def temperature(celsius):
    """The circuit temperature given on the command line, else the one signoff sets."""
    if celsius is not None:
        return celsius
    if "SIGNOFF_TEMP" not in os.environ:
        raise ValueError("no --temperature and no SIGNOFF_TEMP")
    return float(os.environ["SIGNOFF_TEMP"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mixer_noise",
                                     description="SSB noise figure estimate of the mixer from its .noise and AC runs.")
    parser.add_argument("directory")
    parser.add_argument("--lo", type=float, default=24.5e9, help="LO frequency in Hz")
    parser.add_argument("--if-freq", type=float, default=3.5e9, help="IF in Hz")
    parser.add_argument("--lo-dbm", type=float, default=-6.0, help="LO available power per side")
    parser.add_argument("--lo-ohms", type=float, default=50.0, help="LO source and termination per side")
    parser.add_argument("--temperature", type=float, help="circuit temperature in C, else SIGNOFF_TEMP")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--if-ohms", type=float, default=100.0, help="the bench's differential IF load")
    args = parser.parse_args(argv)

    try:
        celsius = temperature(args.temperature)
        figures = estimate(args.directory, args.lo, args.if_freq, args.lo_dbm, args.lo_ohms, celsius,
                           args.rs, args.if_ohms)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"mixer_noise: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
