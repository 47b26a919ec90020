import argparse
import math
import os
import sys

import numpy as np

from measure import rawfile

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(directory, filename, rs, freq, source="noisy"):
    """Noise figure from the input-referred density at the source.

    With a noisy source resistor at 290 K the density holds the source's own
    noise, so F is their ratio. With a noiseless source resistor it holds the
    amplifier's noise alone, so F is one plus that ratio. The second form
    needs no resistor temperature, which ngspice cannot tie to 290 K at every
    circuit temperature from within a deck.
    """
    path = os.path.join(directory, filename)
    plot = rawfile.last_plot(path, ("frequency", "inoise_spectrum"))
    frequency = np.real(plot["frequency"]).astype(float)
    density = np.real(plot["inoise_spectrum"]).astype(float)
    if frequency.size == 0:
        raise ValueError(f"{path}: noise spectrum is empty")
    if frequency.size > 1 and np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise over the sweep")
    slack = 1e-9 * freq
    if freq < frequency[0] - slack or freq > frequency[-1] + slack:
        raise ValueError(f"{path}: {freq:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if rs <= 0:
        raise ValueError(f"source resistance {rs:g} ohm")

    power = float(np.interp(freq, frequency, density ** 2))
    if not power > 0:
        raise ValueError(f"{path}: input-referred noise is {power:g} V^2/Hz at {freq:g} Hz")
    ratio = power / (4 * BOLTZMANN * T0 * rs)
    if source == "noiseless":
        ratio += 1.0
    return 10 * math.log10(ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise",
                                     description="High-gain noise figure from a .noise spectrum.")
    parser.add_argument("directory")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--freq", type=float, default=28e9, help="frequency in Hz")
    parser.add_argument("--file", default="noise_hg.raw")
    parser.add_argument("--name", default="hg_nf_db", help="figure name")
    parser.add_argument("--source", choices=("noisy", "noiseless"), default="noisy",
                        help="whether the deck's source resistor makes noise at 290 K")
    args = parser.parse_args(argv)

    try:
        figure = noise_figure_db(args.directory, args.file, args.rs, args.freq, args.source)
    except (rawfile.RawError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
