import argparse
import math
import os
import sys

import numpy as np

from measure import rawfile
from measure.conversion import GRID as GRID_HZ, LO as LO_HZ, Z0 as SOURCE_OHMS, Z_IF as LOAD_OHMS
from measure.conversion import available_dbm, conversion_db
from measure.spectrum import check_time, fundamental, mean
from measure.stress import MOS_PREFIX, VCE_PREFIX, largest

TONES = (                   # figure, rf tone, IF
    ("gain_2ghz_db", 26.5e9, 2e9),
    ("gain_3p5ghz_db", 28e9, 3.5e9),
    ("gain_5ghz_db", 29.5e9, 5e9),
)
OFF_SHARE = 0.05            # reference below this share of its active value in standby
RAMPED_SHARE = 0.99         # supply at least this share of its peak in both windows
TONE_SPREAD_DB = 0.5        # the three rf tones are equal within this
LO_BALANCE = 0.01           # LO sides equal and opposite within this share of one side

LO = ("v(lop_emf)", "v(lon_emf)")
REQUIRED = ("time", "v(rfemf)", "v(rf)", "v(ifp)", "v(ifn)", "supply_v", "supply_i", "iref_i", "headroom_iref3") + LO
LEAK_REQUIRED = ("time", "v(rfemf)", "v(rf)") + LO


class Window:
    """Whole periods of the 0.5 GHz grid, the last that fit between start and stop."""

    def __init__(self, time, start, stop):
        time = check_time(time)
        if not start < stop:
            raise ValueError(f"window {start:g} to {stop:g} s is empty")
        slack = 1e-6 / GRID_HZ
        if start < time[0] - slack or stop > time[-1] + slack:
            raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
        count = int(math.floor((stop - start) * GRID_HZ + 1e-6))
        if count < 1:
            raise ValueError(f"window {start:g} to {stop:g} s holds no whole period of {GRID_HZ:g} Hz")
        self.time = time
        self.stop = min(stop, time[-1])
        self.length = count / GRID_HZ
        self.start = self.stop - self.length

    def periods(self, freq):
        periods = self.length * freq
        if abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"{freq:g} Hz is not on the {GRID_HZ:g} Hz grid")
        return int(round(periods))

    def phasor(self, values, freq):
        return fundamental(self.time, values, freq, self.start, self.periods(freq))

    def amplitude(self, values, freq):
        return abs(self.phasor(values, freq))

    def mean(self, values):
        return mean(self.time, values, GRID_HZ, self.start, self.periods(GRID_HZ))

    def minimum(self, values):
        inside = (self.time >= self.start) & (self.time <= self.stop)
        return float(np.min(values[inside]))


def dbm(peak, ohms, what):
    power = peak ** 2 / (2 * ohms)
    if not power > 0:
        raise ValueError(f"no {what}")
    return 10 * math.log10(power / 1e-3)


def conversion_gain_db(window, emf, if_diff, rf_freq, if_freq):
    """Power in the IF load at if_freq over the power available from the source at rf_freq."""
    source = window.amplitude(emf, rf_freq)
    if not source > 0:
        raise ValueError(f"no tone at {rf_freq:g} Hz in v(rfemf)")
    output = window.amplitude(if_diff, if_freq)
    if not output > 0:
        raise ValueError(f"no IF at {if_freq:g} Hz between ifp and ifn")
    return conversion_db(source, output)


def check_lo(window, plot, path):
    """Both LO sources must run, equal and opposite, or a quiet rf would pass as no leakage."""
    positive, negative = (window.phasor(plot[name].real, LO_HZ) for name in LO)
    if not abs(positive) > 0:
        raise ValueError(f"{path}: no LO at {LO_HZ:g} Hz in {LO[0]}")
    if abs(positive + negative) > LO_BALANCE * abs(positive):
        raise ValueError(f"{path}: the LO sides are not equal and opposite "
                         f"({abs(positive):g} V and {abs(negative):g} V, {abs(positive + negative):g} V in common)")
    return available_dbm(abs(positive))


def check_tones(window, emf, path):
    amplitudes = [window.amplitude(emf, rf_freq) for _, rf_freq, _ in TONES]
    if not min(amplitudes) > 0:
        raise ValueError(f"{path}: an rf tone is missing from v(rfemf)")
    levels = [available_dbm(amplitude) for amplitude in amplitudes]
    if max(levels) - min(levels) > TONE_SPREAD_DB:
        shown = ", ".join(f"{level:.2f}" for level in levels)
        raise ValueError(f"{path}: the rf tones are not equal ({shown} dBm available)")
    return levels[0]


def lo_rf_dbm(window, plot):
    """LO power delivered into the rf source's own 50 ohm."""
    across = plot["v(rf)"].real - plot["v(rfemf)"].real
    return dbm(window.amplitude(across, LO_HZ), SOURCE_OHMS, f"LO at {LO_HZ:g} Hz at rf")


def check_states(plot, active, off, standby, path):
    if not active.stop <= off + 1e-6 / GRID_HZ:
        raise ValueError(f"window ends at {active.stop:g} s, after the reference goes off at {off:g} s")
    if not standby.start >= off:
        raise ValueError(f"standby window starts at {standby.start:g} s, before the reference goes off at {off:g} s")
    supply_v = plot["supply_v"].real
    for name, window in (("window", active), ("standby window", standby)):
        if window.minimum(supply_v) < RAMPED_SHARE * supply_v.max():
            raise ValueError(f"{path}: supply is not up in the {name} from {window.start:g} s")
    reference = plot["iref_i"].real
    on = active.mean(reference)
    if not on > 0:
        raise ValueError(f"{path}: reference is {on:g} A in the window; it must flow into the pin")
    left = standby.mean(reference)
    if abs(left) > OFF_SHARE * on:
        raise ValueError(f"{path}: reference is still {left:g} A in the standby window, "
                         f"more than {OFF_SHARE:.0%} of its {on:g} A")


def measure(directory, window, off, standby_window):
    path = os.path.join(directory, "mixer.raw")
    plot = rawfile.last_plot(path, REQUIRED)
    time = plot["time"].real
    active = Window(time, *window)
    standby = Window(time, *standby_window)
    check_states(plot, active, off, standby, path)

    # CONVERSION AND LO
    emf = plot["v(rfemf)"].real
    if_diff = plot["v(ifp)"].real - plot["v(ifn)"].real
    levels = {"tone": check_tones(active, emf, path), "LO": check_lo(active, plot, path)}
    figures = {name: conversion_gain_db(active, emf, if_diff, rf_freq, if_freq) for name, rf_freq, if_freq in TONES}
    figures["lo_if_dbm"] = dbm(active.amplitude(if_diff, LO_HZ), LOAD_OHMS, f"LO at {LO_HZ:g} Hz between ifp and ifn")
    figures["lo_rf_dbm"] = lo_rf_dbm(active, plot)

    # SUPPLY AND PIN
    supply_v = plot["supply_v"].real
    power_mw = active.mean(supply_v * (plot["supply_i"].real + plot["iref_i"].real)) * 1e3
    if not power_mw > 0:
        raise ValueError(f"{path}: supply power is {power_mw:g} mW; supply_i and iref_i must be drawn currents")
    figures["power_mw"] = power_mw
    figures["pin_headroom_v"] = active.mean(plot["headroom_iref3"].real)
    standby_ma = standby.mean(plot["supply_i"].real) * 1e3
    if not standby_ma > 0:
        raise ValueError(f"{path}: standby current is {standby_ma:g} mA; supply_i must be the drawn current")
    figures["standby_current_ma"] = standby_ma

    # STRESS BEFORE AND AFTER THE REFERENCE GOES OFF
    worst = {}
    for name, prefix, start, stop in (("vce_max_v", VCE_PREFIX, None, off), ("mos_max_v", MOS_PREFIX, None, off),
                                      ("standby_vce_max_v", VCE_PREFIX, off, None),
                                      ("standby_mos_max_v", MOS_PREFIX, off, None)):
        figures[name], worst[name] = largest(plot, prefix, path, start, stop)
    return figures, worst, levels


def measure_leakage(directory, window):
    path = os.path.join(directory, "mixer_leak.raw")
    plot = rawfile.last_plot(path, LEAK_REQUIRED)
    window = Window(plot["time"].real, *window)
    levels = {"LO": check_lo(window, plot, path)}
    return {"lo_rf_dbm": lo_rf_dbm(window, plot)}, {}, levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mixer",
                                     description="Conversion gain, LO leakage, power, standby and stress of the mixer.")
    parser.add_argument("directory", help="folder holding mixer.raw, or mixer_leak.raw with --leakage-only")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window of the tones with the reference on, in s")
    parser.add_argument("--off", type=float, help="time at which the reference goes off, in s")
    parser.add_argument("--standby-window", type=float, nargs=2, metavar=("START", "STOP"),
                        help="window of the standby current, in s")
    parser.add_argument("--leakage-only", action="store_true", help="LO leakage at rf alone, from mixer_leak.raw")
    args = parser.parse_args(argv)
    if args.leakage_only and (args.off is not None or args.standby_window):
        parser.error("--leakage-only takes the window alone")
    if not args.leakage_only and (args.off is None or not args.standby_window):
        parser.error("--off and --standby-window are needed without --leakage-only")

    try:
        if args.leakage_only:
            figures, worst, levels = measure_leakage(args.directory, args.window)
        else:
            figures, worst, levels = measure(args.directory, args.window, args.off, args.standby_window)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"mixer: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, where in worst.items():
        print(f"# {name} at {where}")
    for name, level in levels.items():
        print(f"# {name} {level:.2f} dBm available per source")
    return 0


if __name__ == "__main__":
    sys.exit(main())
