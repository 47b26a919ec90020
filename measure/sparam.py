import argparse
import math
import os
import sys

import numpy as np
import skrf

from measure import rawfile
from measure.pick import worst
from measure.zero import find_zero

Z0 = 50.0
BAND = (26.5e9, 29.5e9)
CENTRE = 28e9
REJECT = 39e9
REJECT_BAND = (37e9, 40e9)
STABILITY = (1e9, 60e9)
NOTCH = (32e9, 50e9)
NO_NOTCH_GHZ = 0.0       # printed when no zero is found, so that a window row on it fails
BAND_POINTS = 7          # at least one sample per 0.5 GHz across the band
VECTORS = ("frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")
TOLERANCE = 1e-9
FLOOR = 1e-15            # -300 dB, so that an ideal match prints as a number


class Sweep:
    def __init__(self, path):
        plot = rawfile.last_plot(path, VECTORS)
        self.path = path
        self.frequency = np.real(plot["frequency"]).astype(float)
        self.s = np.empty((self.frequency.size, 2, 2), dtype=complex)
        for row in range(2):
            for column in range(2):
                self.s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]

        if self.frequency.size < 2 or np.any(np.diff(self.frequency) <= 0):
            raise ValueError(f"{path}: frequency does not rise over the sweep")
        low, high = STABILITY
        if self.frequency[0] > low * (1 + TOLERANCE) or self.frequency[-1] < high * (1 - TOLERANCE):
            raise ValueError(f"{path}: sweep {self.frequency[0]:g} to {self.frequency[-1]:g} Hz "
                             f"does not cover {low:g} to {high:g} Hz")
        if not np.all(np.isfinite(self.s)):
            raise ValueError(f"{path}: S-parameters hold non-finite values")
        in_band = np.count_nonzero((self.frequency >= BAND[0] * (1 - TOLERANCE))
                                   & (self.frequency <= BAND[1] * (1 + TOLERANCE)))
        if in_band < BAND_POINTS:
            raise ValueError(f"{path}: {in_band} samples from {BAND[0]:g} to {BAND[1]:g} Hz, "
                             f"at least {BAND_POINTS} needed")

    def db(self, row, column):
        return 20 * np.log10(np.maximum(np.abs(self.s[:, row - 1, column - 1]), FLOOR))

    def at(self, row, column, frequency):
        """|Sij| in dB at one frequency, linear in dB between samples."""
        return float(np.interp(frequency, self.frequency, self.db(row, column)))

    def over(self, row, column, low, high):
        """|Sij| in dB at every sample inside [low, high] and at both ends."""
        inside = (self.frequency > low) & (self.frequency < high)
        values = [self.at(row, column, low), self.at(row, column, high)]
        return values + list(self.db(row, column)[inside])

    def stability(self):
        """Rollett K and |delta| at every sample inside the stability range."""
        low, high = STABILITY
        inside = (self.frequency >= low * (1 - TOLERANCE)) & (self.frequency <= high * (1 + TOLERANCE))
        network = skrf.Network(frequency=skrf.Frequency.from_f(self.frequency[inside], unit="hz"),
                               s=self.s[inside], z0=Z0)
        k = network.stability
        s = network.s
        delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
        return k, delta


def mode_figures(sweep):
    figures = {
        "s21_min_db": worst(sweep.over(2, 1, *BAND), "min"),
        "s11_max_db": worst(sweep.over(1, 1, *BAND), "max"),
        "s21_28_db": sweep.at(2, 1, CENTRE),
    }

    # A sample with no transfer either way has an infinite K and cannot be the worst.
    k, delta = sweep.stability()
    finite = k[np.isfinite(k)]
    if finite.size == 0:
        raise ValueError(f"{sweep.path}: S12 S21 is zero at every frequency, so K is undecided")
    figures["k_min"] = worst(finite, "min")
    figures["delta_max"] = worst(delta, "max")
    return figures


def measure(directory):
    high_sweep = Sweep(os.path.join(directory, "sparam_hg.raw"))
    low_sweep = Sweep(os.path.join(directory, "sparam_lg.raw"))
    high = mode_figures(high_sweep)
    low = mode_figures(low_sweep)

    figures = {
        "hg_s21_min_db": high["s21_min_db"],
        "hg_s11_max_db": high["s11_max_db"],
        "lg_s11_max_db": low["s11_max_db"],
        "gain_step_db": high["s21_28_db"] - low["s21_28_db"],
        "hg_rejection_db": high["s21_28_db"] - high_sweep.at(2, 1, REJECT),
        "hg_rejection_band_db": high["s21_28_db"] - worst(high_sweep.over(2, 1, *REJECT_BAND), "max"),
        "hg_k_min": high["k_min"],
        "lg_k_min": low["k_min"],
        "hg_delta_max": high["delta_max"],
        "lg_delta_max": low["delta_max"],
        "hg_s21_28_db": high["s21_28_db"],
        "lg_s21_28_db": low["s21_28_db"],
    }

    notch = find_zero(high_sweep.frequency, high_sweep.s[:, 1, 0], *NOTCH)
    figures["hg_notch_found"] = 0 if notch is None else 1
    figures["hg_notch_ghz"] = NO_NOTCH_GHZ if notch is None else notch / 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sparam",
                                     description="Gain, match, rejection and stability from both .sp sweeps.")
    parser.add_argument("directory", help="folder holding sparam_hg.raw and sparam_lg.raw")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.directory)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    if not figures["hg_notch_found"]:
        print(f"# no transmission zero in high-gain S21 from {NOTCH[0] / 1e9:g} to {NOTCH[1] / 1e9:g} GHz, "
              f"hg_notch_ghz set to {NO_NOTCH_GHZ:g}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
