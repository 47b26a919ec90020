import argparse
import glob
import math
import os
import sys
from dataclasses import dataclass

from measure import rawfile
from measure.pick import worst_item
from measure.spectrum import fundamental

Z0 = 50.0
VCE_PREFIX = "vce_"


@dataclass
class Step:
    path: str
    input_dbm: float      # available input power
    gain_db: float
    vce_max: float
    device: str


def measure_step(path, freq, periods):
    plot = rawfile.last_plot(path, ("time", "v(rfemf)", "v(rfout)"))
    devices = plot.names(VCE_PREFIX)
    if not devices:
        raise ValueError(f"{path}: no {VCE_PREFIX}* vectors")

    time = plot["time"].real
    start = time[-1] - periods / freq
    emf = abs(fundamental(time, plot["v(rfemf)"].real, freq, start, periods))
    out = abs(fundamental(time, plot["v(rfout)"].real, freq, start, periods))
    if not emf > 0:
        raise ValueError(f"{path}: no tone at {freq:g} Hz in v(rfemf)")
    if not out > 0:
        raise ValueError(f"{path}: no tone at {freq:g} Hz in v(rfout)")

    vce_max, device = worst_item([plot[name].real.max() for name in devices], "max", devices)
    return Step(path=path,
                input_dbm=10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3),
                gain_db=20 * math.log10(2 * out / emf),
                vce_max=vce_max,
                device=device[len(VCE_PREFIX):])


def compression(steps):
    """Input 1 dB point in dBm and the index of the first step at or past it.

    The small-signal gain is the gain at the weakest input. The point is interpolated
    linearly in dB between the last step above and the first step below that gain less 1 dB.
    """
    steps = sorted(steps, key=lambda step: step.input_dbm)
    if len(steps) < 2:
        raise ValueError("a compression sweep needs at least two input levels")
    target = steps[0].gain_db - 1
    for index in range(1, len(steps)):
        before, after = steps[index - 1], steps[index]
        if after.gain_db <= target:
            fraction = (before.gain_db - target) / (before.gain_db - after.gain_db)
            return before.input_dbm + fraction * (after.input_dbm - before.input_dbm), index
    raise ValueError(f"gain never falls 1 dB below {steps[0].gain_db:.3f} dB "
                     f"up to {steps[-1].input_dbm:.2f} dBm ({os.path.basename(steps[-1].path)})")


def measure_set(directory, mode, freq, periods, vce_span):
    paths = sorted(glob.glob(os.path.join(directory, f"p1db_{mode}_*.raw")))
    if not paths:
        raise ValueError(f"no p1db_{mode}_*.raw in {directory}")
    steps = sorted((measure_step(path, freq, periods) for path in paths), key=lambda step: step.input_dbm)
    point, index = compression(steps)
    counted = steps if vce_span == "all" else steps[:index + 1]
    vce_max, step = worst_item([step.vce_max for step in counted], "max", counted)
    return {"ip1db_dbm": point, "gain_db": steps[0].gain_db, "vce_max_v": vce_max, "vce_step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.p1db",
                                     description="Input 1 dB compression of both modes from single-tone transients.")
    parser.add_argument("directory", help="folder holding p1db_lg_*.raw and p1db_hg_*.raw")
    parser.add_argument("--freq", type=float, default=28e9, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=20, help="whole periods at the end of each run")
    parser.add_argument("--vce-span", choices=("all", "p1db"), default="all",
                        help="vce over every step, or over the steps up to the first one past the 1 dB point")
    args = parser.parse_args(argv)

    try:
        if args.periods < 1:
            raise ValueError(f"--periods {args.periods}")
        low = measure_set(args.directory, "lg", args.freq, args.periods, args.vce_span)
        high = measure_set(args.directory, "hg", args.freq, args.periods, args.vce_span)
    except (rawfile.RawError, ValueError) as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1

    vce_max, worst_step = worst_item([low["vce_max_v"], high["vce_max_v"]], "max",
                                     [low["vce_step"], high["vce_step"]])
    figures = {
        "lg_ip1db_dbm": low["ip1db_dbm"],
        "hg_ip1db_dbm": high["ip1db_dbm"],
        "lg_gain_db": low["gain_db"],
        "hg_gain_db": high["gain_db"],
        "vce_max_v": vce_max,
        "hg_vce_max_v": high["vce_max_v"],
        "lg_vce_max_v": low["vce_max_v"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"p1db: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"# vce_max at {worst_step.device} in {os.path.basename(worst_step.path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
