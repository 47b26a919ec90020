import glob
import os
import sys

import numpy as np

from measure import rawfile

DRIVE = "v(drive_v)"  # voltage injection run, loop output side of the break
LINE = "v(line_v)"  # voltage injection run, loop input side of the break
PROBE = "i(probe_i)"  # current injection run, current of the series source


class LoopError(Exception):
    pass


def loop_gain(drive_v, line_v, probe_i):
    """Return ratio from both injection runs. The current injection is 1 A into the line side."""
    voltage_ratio = -drive_v / line_v
    current_ratio = -probe_i / (probe_i + 1.0)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, gain):
    """Lowest phase margin in degrees over every unity crossing of |gain|."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopError("loop gain needs at least two frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("loop gain holds zero or non-finite points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequency must rise from above zero")

    magnitude = np.log(np.abs(gain))
    if magnitude[0] <= 0:
        raise LoopError(f"|T| is {np.abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, not above 1")
    if gain[0].real <= 0:
        raise LoopError(f"T at {frequency[0]:.3g} Hz has phase {np.degrees(np.angle(gain[0])):.0f} deg, so the loop is not negative feedback")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log(frequency)
    margins = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing, np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))))
    if not margins:
        raise LoopError(f"|T| never reaches 1 up to {frequency[-1]:.3g} Hz")
    return min(margins)


def measure_file(path):
    plot = rawfile.last_plot(path, ("frequency", DRIVE, LINE, PROBE))
    frequency = plot["frequency"].real
    gain = loop_gain(plot[DRIVE], plot[LINE], plot[PROBE])
    try:
        return phase_margin(frequency, gain)
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from error


def loop_name(path):
    stem = os.path.splitext(os.path.basename(path))[0]
    return stem[len("loop_"):]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.loop DIR", file=sys.stderr)
        return 2
    folder = argv[0]
    paths = sorted(glob.glob(os.path.join(folder, "loop_*.raw")))
    if not paths:
        print(f"error: no loop_*.raw in {folder}", file=sys.stderr)
        return 1

    results = {}
    try:
        for path in paths:
            results[loop_name(path)] = measure_file(path)
    except (LoopError, rawfile.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (margin, crossover) in results.items():
        print(f"phase_margin_{name}_deg = {margin:.2f}")
        print(f"unity_gain_{name}_mhz = {crossover / 1e6:.2f}")
    print(f"phase_margin_deg = {min(margin for margin, _ in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
