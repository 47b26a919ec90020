import argparse
import math
import os
import sys

import numpy as np

from measure import rawfile
from measure.pick import worst_item

RF_BAND = (26.5e9, 29.5e9)
LO_BAND = (23e9, 26e9)
BAND_POINTS = 7          # at least one sample per 0.5 GHz across each band
TOLERANCE = 1e-9
FLOOR = 1e-15            # -300 dB, so that an ideal match prints as a number
PORTS = {"rf": "s_1_1", "lop": "s_2_2", "lon": "s_3_3"}
IF_DROP_DB = 1.0


def reflection_db(plot, vector, low, high, path):
    """|Sii| in dB at both ends of [low, high] and at every sample inside it."""
    frequency = np.real(plot["frequency"]).astype(float)
    values = np.asarray(plot[vector])
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise over the sweep")
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise ValueError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                         f"does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: {vector} holds non-finite values")
    inside = (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))
    if np.count_nonzero(inside) < BAND_POINTS:
        raise ValueError(f"{path}: {np.count_nonzero(inside)} samples from {low:g} to {high:g} Hz, "
                         f"at least {BAND_POINTS} needed")

    magnitude_db = 20 * np.log10(np.maximum(np.abs(values), FLOOR))
    strictly = (frequency > low) & (frequency < high)
    ends = [float(np.interp(edge, frequency, magnitude_db)) for edge in (low, high)]
    return ends + list(magnitude_db[strictly])


def if_bandwidth(frequency, impedance, path="IF response"):
    """Lowest frequency at which the IF transimpedance falls 1 dB below its largest value."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    values = np.asarray(impedance)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise over the sweep")
    if not np.all(np.isfinite(values)) or not np.all(np.abs(values) > 0):
        raise ValueError(f"{path}: the IF response holds zero or non-finite values")
    magnitude_db = 20 * np.log10(np.abs(values))
    peak = int(np.argmax(magnitude_db))
    limit = magnitude_db[peak] - IF_DROP_DB
    below = np.nonzero(magnitude_db[peak:] < limit)[0]
    if below.size == 0:
        raise ValueError(f"{path}: the IF response stays within {IF_DROP_DB:g} dB up to {frequency[-1]:g} Hz")
    index = peak + int(below[0])
    low, high = magnitude_db[index - 1], magnitude_db[index]
    return float(frequency[index - 1] + (frequency[index] - frequency[index - 1]) * (low - limit) / (low - high))


def measure(directory, filename="mixer_sparam.raw"):
    path = os.path.join(directory, filename)
    plot = rawfile.last_plot(path, ("frequency",) + tuple(PORTS.values()))
    rf = reflection_db(plot, PORTS["rf"], *RF_BAND, path)
    lo_worst = [worst_item(reflection_db(plot, PORTS[port], *LO_BAND, path), "max") for port in ("lop", "lon")]
    lo_max, port = worst_item([value for value, _ in lo_worst], "max", ["lop", "lon"])
    if_path = os.path.join(directory, "mixer_if.raw")
    if_plot = rawfile.last_plot(if_path, ("frequency", "if_z"))
    bandwidth = if_bandwidth(if_plot["frequency"], if_plot["if_z"], if_path)
    return {"rf_s11_max_db": worst_item(rf, "max")[0], "lo_s11_max_db": lo_max,
            "if_bandwidth_ghz": bandwidth / 1e9}, port


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mixer_sparam",
                                     description="Worst reflection at rf in band and at both LO ports, and the IF port's 1 dB bandwidth.")
    parser.add_argument("directory", help="folder holding mixer_sparam.raw")
    args = parser.parse_args(argv)

    try:
        figures, port = measure(args.directory)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"mixer_sparam: {error}", file=sys.stderr)
        return 1

    print(f"# worst LO port: {port}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
