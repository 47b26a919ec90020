import argparse
import math
import os
import sys

from measure import rawfile
from measure.spectrum import fundamental, mean, window_periods
from measure.pick import worst_item
from measure.stress import MOS_PREFIX, VCE_PREFIX, largest

PINS = ("iref1", "iref2")
HEADROOM_PREFIX = "headroom_"       # vcc at the IP's pin less one reference pin
REQUIRED = ("time", "v(rfemf)", "v(rfout)", "supply_v", "supply_i", "iref_i") + tuple(HEADROOM_PREFIX + pin for pin in PINS)


def gain_db(time, plot, freq, window):
    start, periods = window_periods(time, freq, *window)
    emf = abs(fundamental(time, plot["v(rfemf)"].real, freq, start, periods))
    out = abs(fundamental(time, plot["v(rfout)"].real, freq, start, periods))
    if not (emf > 0 and out > 0):
        raise ValueError(f"no tone at {freq:g} Hz from {window[0]:g} to {window[1]:g} s")
    return 20 * math.log10(2 * out / emf)


def measure(directory, freq, high_window, low_window):
    path = os.path.join(directory, "function.raw")
    plot = rawfile.last_plot(path, REQUIRED)
    time = plot["time"].real

    # Power is averaged over the same whole periods as the high-gain tone.
    start, periods = window_periods(time, freq, *high_window)
    power = plot["supply_v"].real * (plot["supply_i"].real + plot["iref_i"].real)
    power_mw = mean(time, power, freq, start, periods) * 1e3
    if not power_mw > 0:
        raise ValueError(f"{path}: supply power is {power_mw:g} mW; supply_i and iref_i must be drawn currents")

    headrooms = [mean(time, plot[HEADROOM_PREFIX + pin].real, freq, start, periods) for pin in PINS]
    headroom, pin = worst_item(headrooms, "min", PINS)

    vce_max, device = largest(plot, VCE_PREFIX, path)
    mos_max, pair = largest(plot, MOS_PREFIX, path)
    figures = {
        "hg_gain_db": gain_db(time, plot, freq, high_window),
        "lg_gain_db": gain_db(time, plot, freq, low_window),
        "power_mw": power_mw,
        "vce_max_v": vce_max,
        "mos_max_v": mos_max,
        "pin_headroom_v": headroom,
    }
    return figures, {"vce_max": device, "mos_max": pair, "pin_headroom": pin}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.function",
                                     description="Gain in both modes, power, stress and pin headroom from the function transient.")
    parser.add_argument("directory", help="folder holding function.raw")
    parser.add_argument("--hg-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="high-gain window in s")
    parser.add_argument("--lg-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="low-gain window in s")
    parser.add_argument("--freq", type=float, default=28e9, help="tone frequency in Hz")
    args = parser.parse_args(argv)

    try:
        figures, worst = measure(args.directory, args.freq, args.hg_window, args.lg_window)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, where in worst.items():
        print(f"# {name} at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
