import argparse
import math
import os
import sys

import numpy as np

from measure import rawfile
from measure.spectrum import fundamental, mean, window_periods
from measure.stress import MOS_PREFIX, VCE_PREFIX, largest

REQUIRED = ("time", "v(rfemf)", "v(rfout)", "supply_v", "supply_i", "iref1_i", "iref2_i")
REFERENCES = ("iref1_i", "iref2_i")

BAND_DB = 1.0               # turn-on band about the final gain
SETTLED_DB = 0.1            # largest change between the halves of the final window
OFF_SHARE = 0.05            # references below this share of their final value before the step
EDGE_S = 2e-9               # references past half their final value by this time after the step
RAMPED_SHARE = 0.99         # supply at least this share of its peak in the standby window


class Undecided(ValueError):
    """The run gives no turn-on time, which leaves that figure out and the other figures standing."""


def tone_db(time, plot, freq, start, periods):
    emf = abs(fundamental(time, plot["v(rfemf)"].real, freq, start, periods))
    out = abs(fundamental(time, plot["v(rfout)"].real, freq, start, periods))
    if not emf > 0:
        raise ValueError(f"no tone at {freq:g} Hz in the EMF from {start:g} s")
    return 20 * math.log10(2 * out / emf) if out > 0 else -math.inf


def check_step(time, plot, freq, step, periods, final_start, final_periods, path):
    """The references must be off in the slice before the step and past half their final value
    in the slice that begins EDGE_S after it. Both are whole-period means, because the tone
    couples into the pins."""
    for name in REFERENCES:
        current = plot[name].real
        final = mean(time, current, freq, final_start, final_periods)
        if not final > 0:
            raise ValueError(f"{path}: {name} is {final:g} A in the final window; it must flow into the pin")
        before = mean(time, current, freq, step - periods / freq, periods)
        if abs(before) > OFF_SHARE * final:
            raise ValueError(f"{path}: {name} is {before:g} A just before the step at {step:g} s, "
                             f"more than {OFF_SHARE:.0%} of its final {final:g} A")
        after = mean(time, current, freq, step + EDGE_S, periods)
        if not after > final / 2:
            raise ValueError(f"{path}: {name} is {after:g} A at {EDGE_S * 1e9:g} ns after the step at {step:g} s, "
                             f"less than half its final {final:g} A")


def turn_on(time, plot, freq, step, final_window, slice_s, path):
    """Final high-gain gain, and the time from the step after which every slice stays within the band."""
    final_start, final_periods = window_periods(time, freq, *final_window)
    if not final_start > step:
        raise ValueError(f"final window from {final_start:g} s does not follow the step at {step:g} s")

    # Settling must show in the run itself, so the halves of the final window must agree.
    final_db = tone_db(time, plot, freq, final_start, final_periods)
    half = final_periods // 2
    if half < 1:
        raise ValueError(f"final window holds {final_periods} period, too few to show settling")
    first = tone_db(time, plot, freq, final_start, half)
    second = tone_db(time, plot, freq, final_start + half / freq, half)
    if not (math.isfinite(final_db) and abs(second - first) <= SETTLED_DB):
        raise Undecided(f"{path}: gain moves from {first:.3f} to {second:.3f} dB across the final window, "
                         f"more than {SETTLED_DB} dB, so the run does not show it settled")

    # Slices run contiguously from the step to the end of the final window.
    slice_periods = int(math.floor(slice_s * freq + 1e-6))
    if slice_periods < 1:
        raise ValueError(f"slice of {slice_s:g} s holds no whole period of {freq:g} Hz")
    length = slice_periods / freq
    check_step(time, plot, freq, step, slice_periods, final_start, final_periods, path)
    count = int(math.floor((final_start + final_periods / freq - step) / length + 1e-6))
    if count < 1:
        raise ValueError(f"no slice of {slice_periods} periods fits between the step and the final window's end")
    last_outside = None
    for index in range(count):
        start = step + index * length
        if not abs(tone_db(time, plot, freq, start, slice_periods) - final_db) <= BAND_DB:
            last_outside = start + length
    if last_outside is None:
        raise Undecided(f"{path}: gain is within {BAND_DB} dB of its final {final_db:.2f} dB from the step on, "
                         "so the run shows no turn-on")
    if last_outside > final_start + 1e-6 / freq:
        raise Undecided(f"{path}: gain is more than {BAND_DB} dB from its final {final_db:.2f} dB until "
                         f"{last_outside:g} s, after the final window starts")
    return last_outside - step, final_db


def worst(plot, prefix, path):
    """Largest value of the prefix vectors over the whole run, its device and its time."""
    value, device = largest(plot, prefix, path)
    trace = plot[prefix + device].real
    if prefix == MOS_PREFIX:
        trace = np.abs(trace)
    return value, device, float(plot["time"].real[np.argmax(trace)])


def measure(directory, freq, standby_window, step, final_window, slice_s):
    path = os.path.join(directory, "standby.raw")
    plot = rawfile.last_plot(path, REQUIRED)
    time = plot["time"].real

    # STANDBY CURRENT
    if standby_window[1] > step:
        raise ValueError(f"standby window ends at {standby_window[1]:g} s, after the step at {step:g} s")
    start, periods = window_periods(time, freq, *standby_window)
    supply_v = plot["supply_v"].real
    inside = (time >= start) & (time <= start + periods / freq)
    if not np.any(inside) or supply_v[inside].min() < RAMPED_SHARE * supply_v.max():
        raise ValueError(f"{path}: supply is still ramping in the standby window from {start:g} s")
    standby_ma = mean(time, plot["supply_i"].real, freq, start, periods) * 1e3
    if not standby_ma > 0:
        raise ValueError(f"{path}: standby current is {standby_ma:g} mA; supply_i must be the drawn current")

    # TURN-ON
    # A turn-on that the run cannot decide leaves its figure out, so that its row fails
    # as unmeasured while the stress figures of the same run are still judged.
    figures = {"standby_ma": standby_ma}
    undecided = None
    try:
        turn_on_s, final_db = turn_on(time, plot, freq, step, final_window, slice_s, path)
        figures.update(turn_on_ns=turn_on_s * 1e9, final_gain_db=final_db)
    except Undecided as error:
        undecided = str(error)

    # STRESS OVER THE WHOLE RUN
    worsts = {"vce_max_v": worst(plot, VCE_PREFIX, path)}
    if plot.names(MOS_PREFIX):
        worsts["mos_max_v"] = worst(plot, MOS_PREFIX, path)
    for name, (value, _, _) in worsts.items():
        figures[name] = value
    return figures, worsts, undecided


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.standby",
                                     description="Standby current, stress with a strong tone and turn-on time.")
    parser.add_argument("directory", help="folder holding standby.raw")
    parser.add_argument("--standby-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="quiet standby window for the supply current, in s")
    parser.add_argument("--step", type=float, required=True, help="time at which both references step on, in s")
    parser.add_argument("--final-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window of the final high-gain gain, in s")
    parser.add_argument("--slice", type=float, default=0.5e-9, help="length of each gain slice after the step, in s")
    parser.add_argument("--freq", type=float, default=28e9, help="tone frequency in Hz")
    args = parser.parse_args(argv)

    try:
        figures, worsts, undecided = measure(args.directory, args.freq, args.standby_window, args.step,
                                  args.final_window, args.slice)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, (_, device, when) in worsts.items():
        state = "standby" if when <= args.step else "after the step"
        print(f"# {name} at {device}, {when * 1e9:.2f} ns ({state}), largest over the whole run")
    if undecided:
        print(f"# turn_on_ns not measured: {undecided}")
        print(f"standby: turn_on_ns not measured: {undecided}", file=sys.stderr)
    if "mos_max_v" not in worsts:
        message = "mos_max_v not measured: standby.raw holds no vmos_* vector, so no sg13_lv pair is probed"
        print(f"# {message}")
        print(f"standby: {message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
