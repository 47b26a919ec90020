import glob
import math
import os
import re
from dataclasses import dataclass

from measure import rawfile
from measure.spectrum import check_time, fundamental

Z0 = 50.0                   # source and LO port impedance
Z_IF = 100.0                # differential IF load
GRID = 0.5e9                # every tone, the LO and the IF are whole multiples of it
LO = 24.5e9
LEVEL_DB = 0.05             # largest error of a source's set level
ABSENT = 1e-2               # largest EMF of a tone that is off, against the weakest one on; resampling leaks 1e-4
REQUIRED = ("time", "v(rfemf)", "v(loemf_p)", "if_v")


def grid_window(time, periods, path=""):
    """Start of the last periods of the 0.5 GHz grid in the run."""
    time = check_time(time)
    if periods < 1:
        raise ValueError(f"{periods} periods of the grid")
    start = time[-1] - periods / GRID
    if start < time[0]:
        raise ValueError(f"{path}: {periods} periods of {1 / GRID:g} s do not fit a run of {time[-1] - time[0]:g} s")
    return start


def tone(time, values, freq, start, periods):
    """Complex peak amplitude at freq over the grid window from start."""
    count = freq * periods / GRID
    if freq <= 0 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"{freq:g} Hz is not on the {GRID:g} Hz grid")
    return fundamental(time, values, freq, start, int(round(count)))


def available_dbm(emf):
    """Power available from a peak EMF behind Z0."""
    return 10 * math.log10(abs(emf) ** 2 / (8 * Z0) / 1e-3)


def conversion_db(emf, if_v):
    """IF power into Z_IF over the power available at rf."""
    return 10 * math.log10((abs(if_v) ** 2 / (2 * Z_IF)) / (abs(emf) ** 2 / (8 * Z0)))


def check_level(name, measured, expected, path):
    if abs(measured - expected) > LEVEL_DB:
        raise ValueError(f"{path}: {name} is {measured:.3f} dBm, not {expected:g} dBm")


class Run:
    """One transient: the rf EMF, the LO EMF of the positive side and the differential IF."""

    def __init__(self, path, periods, lo_dbm):
        self.path = path
        self.plot = rawfile.last_plot(path, REQUIRED)
        self.time = self.plot["time"].real
        self.periods = periods
        self.start = grid_window(self.time, periods, path)
        lo_emf = self.tone("v(loemf_p)", LO)
        if not abs(lo_emf) > 0:
            raise ValueError(f"{path}: no LO at {LO:g} Hz in v(loemf_p)")
        self.lo_dbm = available_dbm(lo_emf)
        check_level("the LO", self.lo_dbm, lo_dbm, path)

    def tone(self, name, freq):
        return tone(self.time, self.plot[name].real, freq, self.start, self.periods)

    def gains(self, tones, absent=()):
        """Input level and conversion gain of each rf tone onto its IF, as {rf: (dBm, dB)}.

        Every tone in absent must be off, so that no other tone lands on the same IF.
        """
        found = {}
        for rf, intermediate in tones.items():
            emf = self.tone("v(rfemf)", rf)
            if_v = self.tone("if_v", intermediate)
            if not abs(emf) > 0:
                raise ValueError(f"{self.path}: no tone at {rf:g} Hz in v(rfemf)")
            if not abs(if_v) > 0:
                raise ValueError(f"{self.path}: no IF at {intermediate:g} Hz in if_v")
            found[rf] = (available_dbm(emf), conversion_db(emf, if_v), abs(emf))
        weakest = min(emf for _, _, emf in found.values())
        for rf in absent:
            if abs(self.tone("v(rfemf)", rf)) > ABSENT * weakest:
                raise ValueError(f"{self.path}: a tone at {rf:g} Hz is on in v(rfemf)")
        return {rf: (level, gain) for rf, (level, gain, _) in found.items()}


@dataclass
class Step:
    """One level of a compression sweep, in the form measure.p1db.compression takes."""
    path: str
    input_dbm: float
    gain_db: float


def numbered(directory, prefix):
    """The files PREFIXN.raw of a sweep in the order of N, which must run from 0 without a gap."""
    found = {}
    for path in glob.glob(os.path.join(directory, f"{prefix}*.raw")):
        match = re.fullmatch(re.escape(prefix) + r"(\d+)\.raw", os.path.basename(path))
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise ValueError(f"no {prefix}N.raw in {directory}")
    missing = sorted(set(range(max(found) + 1)) - set(found))
    if missing:
        raise ValueError(f"{directory}: steps {missing} of the {prefix}N.raw sweep are missing")
    return [found[index] for index in sorted(found)]
