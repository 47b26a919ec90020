"""Plots for the README from a signoff run folder (default: the last full run).

Writes doc/sparam_tt.png and doc/p1db_tt.png. Run as
python3 doc/plot_results.py [build/signoff/lna/spec]
"""

import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import rawfile  # noqa: E402
from measure.p1db import measure_step  # noqa: E402

SPEC = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lna/spec"
OUT = os.path.dirname(__file__)


def sparam_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for mode, style in (("hg", "-"), ("lg", "--")):
        plot = rawfile.last_plot(os.path.join(SPEC, "sparam", "tt", f"sparam_{mode}.raw"), ("frequency", "s_2_1", "s_1_1"))
        frequency = np.real(plot["frequency"]) / 1e9
        label = "high gain" if mode == "hg" else "low gain"
        axis.plot(frequency, 20 * np.log10(np.abs(plot["s_2_1"])), "C0" + style, label=f"S21 {label}")
        axis.plot(frequency, 20 * np.log10(np.abs(plot["s_1_1"])), "C1" + style, label=f"S11 {label}")
    axis.axvspan(26.5, 29.5, color="0.9")
    axis.axvspan(37, 40, color="0.95")
    axis.set_xlim(1, 70)
    axis.set_ylim(-40, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("S-parameters at tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "sparam_tt.png"))


def p1db_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for mode, label in (("lg", "low gain"), ("hg", "high gain")):
        paths = glob.glob(os.path.join(SPEC, "p1db", "tt", f"p1db_{mode}_*.raw"))
        if not paths:
            raise SystemExit(f"no p1db_{mode}_*.raw in {SPEC}/p1db/tt")
        steps = [measure_step(path, 28e9, 20) for path in paths]
        points = sorted((step.input_dbm, step.gain_db) for step in steps)
        axis.plot(*zip(*points), "o-", label=label)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    axis.set_title("single-tone gain at 28 GHz, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "p1db_tt.png"))


if __name__ == "__main__":
    sparam_plot()
    p1db_plot()
