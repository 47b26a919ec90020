import argparse
import math
import os
import sys

from measure import rawfile
from measure.conversion import LO, Run, Step, check_level, numbered
from measure.p1db import compression
from measure.stress import MOS_PREFIX, VCE_PREFIX, largest

RF = 28e9
IF = RF - LO
IMAGE = LO - IF


def measure_step(path, periods, lo_dbm):
    run = Run(path, periods, lo_dbm)
    level, gain = run.gains({RF: IF}, absent=(IMAGE,))[RF]
    return Step(path=path, input_dbm=level, gain_db=gain), run.plot


def measure(directory, periods, lo_dbm, strong_lo_dbm):
    steps = []
    for path in numbered(directory, "mixer_p1db_"):
        steps.append(measure_step(path, periods, lo_dbm)[0])
    point, _ = compression(steps)
    weakest = min(steps, key=lambda step: step.input_dbm)
    strongest = max(steps, key=lambda step: step.input_dbm)

    path = os.path.join(directory, "mixer_p1db_strong.raw")
    strong, plot = measure_step(path, periods, strong_lo_dbm)
    check_level("the tone", strong.input_dbm, strongest.input_dbm, path)
    vce_max, device = largest(plot, VCE_PREFIX, path)
    mos_max, pair = largest(plot, MOS_PREFIX, path)

    figures = {
        "ip1db_dbm": point,
        "gain_db": weakest.gain_db,
        "strong_input_dbm": strong.input_dbm,
        "strong_gain_db": strong.gain_db,
        "vce_max_v": vce_max,
        "mos_max_v": mos_max,
    }
    return figures, {"vce_max": device, "mos_max": pair}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mixer_p1db",
                                     description="Input 1 dB point of the mixer at 28 GHz and the stress of its strongest tone.")
    parser.add_argument("directory", help="folder holding mixer_p1db_N.raw and mixer_p1db_strong.raw")
    parser.add_argument("--periods", type=int, default=1, help="periods of the 0.5 GHz grid at the end of each run")
    parser.add_argument("--lo-dbm", type=float, default=-6.0, help="LO power available per side in the sweep")
    parser.add_argument("--strong-lo-dbm", type=float, default=-3.0, help="LO power available per side with the strongest tone")
    args = parser.parse_args(argv)

    try:
        figures, where = measure(args.directory, args.periods, args.lo_dbm, args.strong_lo_dbm)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (rawfile.RawError, ValueError) as error:
        print(f"mixer_p1db: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"# vce_max at {where['vce_max']}, mos_max at {where['mos_max']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
