import argparse
import math
import os
import sys

import numpy as np

from measure import mixer_noise, rawfile
from measure.conversion import LO, Run, Step, Z0, Z_IF, numbered
from measure.noise import noise_figure_db
from measure.p1db import compression

# rf tone and its IF
TONES = {26.5e9: 2.0e9, 28e9: 3.5e9, 29.5e9: 5.0e9}
CENTRE = 28e9
IMAGE = 21e9                # LO less the centre's IF
LEVEL_DBM = -40.0           # each of the three tones and the image


def three_tones(path, periods, lo_dbm):
    """Conversion gain of each tone onto its IF, with the image off."""
    run = Run(path, periods, lo_dbm)
    found = run.gains(TONES, absent=(IMAGE,))
    for rf, (level, _) in found.items():
        if abs(level - LEVEL_DBM) > 0.1:
            raise ValueError(f"{path}: the tone at {rf:g} Hz is {level:.2f} dBm, not {LEVEL_DBM:g} dBm")
    return {rf: gain for rf, (_, gain) in found.items()}


def image_gain(path, periods, lo_dbm):
    """Conversion gain from the image onto the centre's IF, with every wanted tone off."""
    run = Run(path, periods, lo_dbm)
    level, gain = run.gains({IMAGE: TONES[CENTRE]}, absent=tuple(TONES))[IMAGE]
    if abs(level - LEVEL_DBM) > 0.1:
        raise ValueError(f"{path}: the image is {level:.2f} dBm, not {LEVEL_DBM:g} dBm")
    return gain


def sweep(directory, periods, lo_dbm):
    """Input 1 dB point and small-signal gain of the low-gain sweep at the centre."""
    steps = []
    for path in numbered(directory, "chain_lg_"):
        run = Run(path, periods, lo_dbm)
        level, gain = run.gains({CENTRE: TONES[CENTRE]}, absent=(IMAGE,))[CENTRE]
        steps.append(Step(path, level, gain))
    point, _ = compression(steps)
    return point, min(steps, key=lambda step: step.input_dbm).gain_db


def at_centre(path, names):
    plot = rawfile.last_plot(path, ("frequency",) + names)
    frequency = np.real(plot["frequency"])
    matches = np.flatnonzero(np.abs(frequency - CENTRE) <= 1e-6 * CENTRE)
    if matches.size != 1:
        raise ValueError(f"{path}: no single point at {CENTRE:g} Hz")
    values = [complex(plot[name][matches[0]]) for name in names]
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"{path}: a value at {CENTRE:g} Hz is not finite")
    return values


def available_gain(forward_path, reverse_path):
    """The LNA's available gain from a 50 ohm source, |S21|^2 / (1 - |S22|^2).

    Both runs drive through Z0 and load with Z0: the forward one from the rf EMF,
    the reverse one from the EMF behind the load.
    """
    emf, output = at_centre(forward_path, ("v(rfemf)", "v(rfout)"))
    if not abs(emf) > 0:
        raise ValueError(f"{forward_path}: the source EMF is zero")
    s21 = 2 * output / emf
    emf, output = at_centre(reverse_path, ("v(outemf)", "v(rfout)"))
    if not abs(emf) > 0:
        raise ValueError(f"{reverse_path}: the load EMF is zero")
    s22 = 2 * output / emf - 1
    if not abs(s22) < 1:
        raise ValueError(f"{reverse_path}: |S22| is {abs(s22):.4f}, so the available gain is undefined")
    return abs(s21) ** 2 / (1 - abs(s22) ** 2)


def friis_db(first_db, gain, second_db):
    """Noise figure of a first stage with available gain gain ahead of a second stage."""
    if not gain > 0:
        raise ValueError(f"available gain {gain:g}")
    first = 10 ** (first_db / 10)
    second = 10 ** (second_db / 10)
    return 10 * math.log10(first + (second - 1) / gain)


def measure(directory, periods, lo_dbm, celsius):
    high = three_tones(os.path.join(directory, "chain_hg.raw"), periods, lo_dbm)
    low = three_tones(os.path.join(directory, "chain_lg.raw"), periods, lo_dbm)
    image = image_gain(os.path.join(directory, "chain_image.raw"), periods, lo_dbm)
    point, low_sweep_gain = sweep(directory, periods, lo_dbm)

    lna_nf = noise_figure_db(directory, "chain_lna_noise.raw", Z0, CENTRE, "noiseless")
    gain = available_gain(os.path.join(directory, "chain_lna_forward.raw"),
                          os.path.join(directory, "chain_lna_reverse.raw"))
    mixer = mixer_noise.estimate(directory, LO, TONES[CENTRE], lo_dbm, Z0, celsius, Z0, Z_IF)["nf_ssb_db"]

    return {
        "hg_gain_2ghz_db": high[26.5e9],
        "hg_gain_3p5ghz_db": high[28e9],
        "hg_gain_5ghz_db": high[29.5e9],
        "lg_gain_3p5ghz_db": low[28e9],
        "step_db": high[CENTRE] - low[CENTRE],
        "lg_ip1db_dbm": point,
        "lg_sweep_gain_db": low_sweep_gain,
        "image_rejection_db": high[CENTRE] - image,
        "lna_nf_db": lna_nf,
        "lna_available_gain_db": 10 * math.log10(gain),
        "mixer_nf_db": mixer,
        "hg_nf_db": friis_db(lna_nf, gain, mixer),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.chain",
                                     description="Conversion gain, gain step, low-gain compression, image rejection "
                                                 "and noise figure of the LNA and the mixer in a chain.")
    parser.add_argument("directory", help="folder of one run of the chain bench")
    parser.add_argument("--periods", type=int, default=1, help="periods of the 0.5 GHz grid at the end of each run")
    parser.add_argument("--lo-dbm", type=float, default=-6.0, help="LO power available per side")
    parser.add_argument("--temperature", type=float, help="circuit temperature in C, else SIGNOFF_TEMP")
    args = parser.parse_args(argv)

    try:
        celsius = mixer_noise.temperature(args.temperature)
        figures = measure(args.directory, args.periods, args.lo_dbm, celsius)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("# hg_nf_db is an estimate: the LNA's .noise, its available gain and the mixer's "
          "estimated noise figure, by Friis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
