import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import rawfile  # noqa: E402
from measure.runfolder import RunError, load  # noqa: E402
from measure.sparam import BAND  # noqa: E402

SIZE = (6, 3.6)
DPI = 90
MODES = (("hg", "high gain", "-"), ("lg", "low gain", "--"))


# PLOTS
def corner_label(corner):
    return f"{corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C"


def finish(figure, spec, path):
    figure.text(0.01, 0.01, f"extracted core, from the signoff run folders {os.path.relpath(spec, ROOT)}, "
                "drawn by doc/plot_datasheet.py", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def mode_handles():
    return [Line2D([], [], color="0.3", linestyle=style, label=label) for _, label, style in MODES]


def sparam_plot(data, corner_list, spec, path):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for color, corner in enumerate(corner_list):
        for mode, _, style in MODES:
            sweep = data[corner["name"]][mode]
            frequency = sweep.frequency / 1e9
            label = corner_label(corner) if mode == "hg" else None
            gain_axis.plot(frequency, sweep.db(2, 1), style, color=f"C{color}", lw=0.9, label=label)
            match_axis.plot(frequency, sweep.db(1, 1), style, color=f"C{color}", lw=0.9)

    for axis, name, limits in ((gain_axis, "S21", (-50, 30)), (match_axis, "S11", (-30, 0))):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88")
        axis.set_xlim(1, 70)
        axis.set_ylim(*limits)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.set_ylabel(f"{name} (dB)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    match_axis.add_artist(match_axis.legend(handles=mode_handles(), fontsize=6, loc="lower left"))
    match_axis.legend(*gain_axis.get_legend_handles_labels(), fontsize=6, loc="lower right")
    figure.suptitle("S21 and S11 in both modes at five corners, extracted core", fontsize=9)
    finish(figure, spec, path)


def noise_plot(data, corner_list, spec, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for color, corner in enumerate(corner_list):
        frequency, figure_db = data[corner["name"]]
        axis.plot(frequency / 1e9, figure_db, "o-", color=f"C{color}", ms=3, lw=0.9, label=corner_label(corner))
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88")
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("noise figure (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=6, loc="upper left")
    axis.set_title("high-gain noise figure at five corners, extracted core", fontsize=9)
    finish(figure, spec, path)


def p1db_plot(data, corner_list, spec, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for color, corner in enumerate(corner_list):
        for mode, _, style in MODES:
            steps, point = data[corner["name"]][mode]
            label = corner_label(corner) if mode == "hg" else None
            axis.plot([step.input_dbm for step in steps], [step.gain_db for step in steps], style,
                      color=f"C{color}", marker="o", ms=3, lw=0.9, label=label)
            axis.plot(point, steps[0].gain_db - 1, "x", color=f"C{color}", ms=7)
    handles = axis.get_legend_handles_labels()[0] + mode_handles()
    handles.append(Line2D([], [], color="0.3", marker="x", linestyle="none", label="input 1 dB point"))
    axis.set_xlabel("available input power at 28 GHz (dBm)", fontsize=8)
    axis.set_ylabel("gain (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, lw=0.3)
    axis.set_ylim(0, axis.get_ylim()[1] + 8)
    axis.legend(handles=handles, fontsize=6, loc="upper right", ncol=3)
    axis.set_title("single-tone compression in both modes at five corners, extracted core", fontsize=9)
    finish(figure, spec, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of every corner from signoff run folders.")
    parser.add_argument("spec", nargs="?", default=os.path.join("build", "signoff", "lna", "spec"),
                        help="folder holding BENCH/CORNER run folders")
    parser.add_argument("out", nargs="?", default=os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "lna.toml"))
    args = parser.parse_args(argv)

    # Every folder is read before the first PNG is written, so a missing one leaves the old plots alone.
    try:
        corner_list, sparam, noise, p1db = load(args.spec, args.config)
    except (RunError, rawfile.RawError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    plots = (("sparam_corners.png", sparam_plot, sparam), ("noise_hg_corners.png", noise_plot, noise),
             ("p1db_corners.png", p1db_plot, p1db))
    for filename, draw, data in plots:
        path = os.path.join(args.out, filename)
        draw(data, corner_list, args.spec, path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
