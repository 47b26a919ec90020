import argparse
import datetime
import math
import os
import shutil
import subprocess
import sys

import numpy as np

from measure import fit, model, rawfile, spice

CONFIG = "signoff/lna.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SWEEPS = "build/sweeps"
RECORD = "doc/sweeps.md"
IIP3_LEVELS = {"hg": tuple(range(-50, -15, 5)), "lg": tuple(range(-40, -5, 5))}
INTERCEPT_POINTS = 3            # the weakest levels, on the 1:1 and 3:1 slopes
BAND = (26.5e9, 29.5e9)
NEAR_BAND = (24e9, 32e9)
MODE_NAMES = {"hg": "high gain", "lg": "low gain"}


class SweepError(Exception):
    pass


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "no git commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def stamp():
    return f"{datetime.date.today().isoformat()}, commit {revision()}"


def folder(bench, corner):
    return os.path.join(SWEEPS, bench, corner)


# RUNS AT EVERY CORNER

def collect(bench):
    """Run one bench at every corner with signoff and keep each run folder."""
    failures = []
    for corner in CORNERS:
        target = folder(bench, corner)
        shutil.rmtree(target, ignore_errors=True)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                                capture_output=True, text=True)
        source = os.path.join("build", "signoff", f"lna.sim.{bench}", "spec", bench, corner)
        if os.path.isdir(source):
            shutil.copytree(source, target)
        else:
            os.makedirs(target)
        with open(os.path.join(target, "signoff.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        log = os.path.join(target, "command.log")
        if result.returncode != 0 or not os.path.isfile(log) or " = " not in open(log).read():
            failures.append(corner)
        print(f"{bench} {corner}: {'failed' if corner in failures else 'done'}")
    if failures:
        raise SweepError(f"{bench} failed at {', '.join(failures)}; see {SWEEPS}/{bench}/CORNER/signoff.log")


def read_figures(path):
    """The name = number lines of a bench's log."""
    if not os.path.isfile(path):
        raise SweepError(f"{path} is missing")
    values = {}
    for line in open(path):
        if line.startswith("#") or " = " not in line:
            continue
        name, value = line.split(" = ")
        values[name.strip()] = float(value)
    if not values:
        raise SweepError(f"{path} holds no figure")
    return values


def printed(corner, bench):
    return read_figures(os.path.join(folder(bench, corner), "command.log"))


def cards(corner):
    path = os.path.join(folder("model", corner), "lna_model.cards")
    if not os.path.isfile(path):
        raise SweepError(f"{path} is missing; run make iip3 or make wideband")
    lines = [line.strip() for line in open(path) if line.strip()]
    found = {line.split()[1]: line for line in lines}
    if set(found) != {"hg", "lg"}:
        raise SweepError(f"{path} does not hold one card per mode")
    return found


# RECORD

def write_section(title, lines):
    """Replace one section of the record, keeping the others."""
    sections = {}
    order = []
    if os.path.isfile(RECORD):
        current = None
        for line in open(RECORD).read().splitlines():
            if line.startswith("## "):
                current = line[3:]
                order.append(current)
                sections[current] = []
            elif current is not None:
                sections[current].append(line)
    if title not in sections:
        order.append(title)
    sections[title] = [""] + lines
    for name in sections:
        while sections[name] and not sections[name][-1].strip():
            sections[name].pop()
        sections[name].append("")
    text = ["# Long sweeps of the model", "",
            "Written by `measure/sweeps.py` (`make iip3`, `make wideband`), which keeps its runs in "
            "`build/sweeps/`. Each section names the date and commit of its run. Figures come from the "
            "Verilog-A model with the parameters that the model bench fitted at each corner on the "
            "extracted core, except where a column says transistors.", ""]
    for name in order:
        text.append(f"## {name}")
        text += sections[name]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(text).rstrip("\n") + "\n")


# IIP3

def sweep_tones(corner, osdi):
    directory = os.path.abspath(os.path.join(folder("model", corner), "iip3"))
    os.makedirs(directory, exist_ok=True)
    # temperature alone: the kit's libraries need signoff's start-up file, and the model needs none of them
    header = os.path.join(directory, "temperature.spice")
    source = os.path.join(folder("model", corner), "header.spice")
    if not os.path.isfile(source):
        raise SweepError(f"{source} is missing")
    with open(header, "w") as handle:
        handle.write("".join(line for line in open(source) if line.startswith((".temp", ".param"))))
    results = {}
    for name, card in cards(corner).items():
        deck = model.tones_deck(directory, os.path.abspath(header), osdi, card, name, IIP3_LEVELS[name])
        spice.run(deck, directory)
        rows = []
        for index, level in enumerate(IIP3_LEVELS[name]):
            rows.append((level, *model.tone_powers(os.path.join(directory, f"model_{name}_tones_{index}.raw"))))
        weak = rows[:INTERCEPT_POINTS]
        for (level_a, fund_a, im_a), (level_b, fund_b, im_b) in zip(weak, weak[1:]):
            step = level_b - level_a
            if abs(fund_b - fund_a - step) > model.IM3_SLOPE_SLACK_DB or \
                    abs(im_b - im_a - 3 * step) > model.IM3_SLOPE_SLACK_DB:
                raise SweepError(f"{corner} {name}: the weakest levels do not follow the 1:1 and 3:1 slopes")
        intercept = float(np.mean([fit.iip3_dbm(*row) for row in weak]))
        results[name] = (intercept, rows)
    return results


def iip3(osdi):
    lines = [f"Run of {stamp()}. Two tones of equal available power at 28.00 and 28.01 GHz, 100 ns analysed "
             f"after 10 ns, levels from {IIP3_LEVELS['hg'][0]} to {IIP3_LEVELS['hg'][-1]} dBm per tone in high "
             f"gain and {IIP3_LEVELS['lg'][0]} to {IIP3_LEVELS['lg'][-1]} dBm in low gain. IIP3 is the mean "
             f"intercept of the {INTERCEPT_POINTS} weakest levels, whose products must rise 1:1 and 3:1 within "
             f"{model.IM3_SLOPE_SLACK_DB:g} dB. The model bench's own IIP3 (two levels) is beside it.", "",
             "| corner | high gain IIP3 (dBm) | bench | low gain IIP3 (dBm) | bench |", "|---|---|---|---|---|"]
    status = 0
    curves = {}
    for corner in CORNERS:
        try:
            results = sweep_tones(corner, osdi)
            bench = printed(corner, "model")
            lines.append(f"| {corner} | {results['hg'][0]:.2f} | {bench['hg_iip3_dbm']:.2f} | "
                         f"{results['lg'][0]:.2f} | {bench['lg_iip3_dbm']:.2f} |")
            curves[corner] = results
        except (SweepError, model.ModelError, rawfile.RawError, ValueError, OSError) as error:
            lines.append(f"| {corner} | failed: {error} | | | |")
            status = 1
    write_section("Two-tone IIP3", lines)
    if "tt" in curves:
        plot_iip3(curves["tt"])
    return status


def plot_iip3(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for (name, (intercept, rows)), colour in zip(results.items(), ("C0", "C1")):
        level, fund, im3 = (np.array(column) for column in zip(*rows))
        gain = np.mean(fund[:INTERCEPT_POINTS] - level[:INTERCEPT_POINTS])
        line = np.linspace(level[0], intercept, 20)
        axis.plot(level, fund, colour + "o-", label=f"{MODE_NAMES[name]}, tone")
        axis.plot(level, im3, colour + "s--", label=f"{MODE_NAMES[name]}, third order, IIP3 {intercept:.1f} dBm")
        axis.plot(line, line + gain, colour + ":", linewidth=0.8)
        axis.plot(line, intercept + gain + 3 * (line - intercept), colour + ":", linewidth=0.8)
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.set_title("Model two-tone products at tt (fitted on the extracted core)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/model_iip3.png")
    plt.close(figure)


# WIDEBAND

def wideband():
    lines = [f"Run of {stamp()}. S-parameters of the model from 1 to 70 GHz in 0.5 GHz steps. The difference "
             "to the transistors (the extracted core with its lumped coils, as the sparam bench) is the "
             "largest over the band named.", "",
             "| corner | mode | S21 at 28 GHz (dB) | peak S21 (dB) at GHz | S21 at 39 GHz (dB) | S11 in band, highest (dB) "
             "| model less transistors, 24 to 32 GHz (dB) | same, 1 to 70 GHz (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    status = 0
    sweeps = {}
    for corner in CORNERS:
        for name in ("hg", "lg"):
            try:
                frequency, s = model.s_matrix(os.path.join(folder("model", corner), f"model_{name}.raw"), 2)
                chain_frequency, chain = model.s_matrix(os.path.join(folder("model", corner), f"chain_{name}.raw"), 2)
                if not np.allclose(frequency, chain_frequency):
                    raise SweepError("model and transistor sweeps differ in frequency")
                s21 = 20 * np.log10(np.abs(s[:, 1, 0]))
                s11 = 20 * np.log10(np.abs(s[:, 0, 0]))
                difference = s21 - 20 * np.log10(np.abs(chain[:, 1, 0]))
                near = (frequency >= NEAR_BAND[0]) & (frequency <= NEAR_BAND[1])
                band = (frequency >= BAND[0]) & (frequency <= BAND[1])
                peak = int(np.argmax(s21))
                worst_near = difference[near][np.argmax(np.abs(difference[near]))]
                worst_all = difference[np.argmax(np.abs(difference))]
                lines.append(f"| {corner} | {MODE_NAMES[name]} | {np.interp(28e9, frequency, s21):.2f} | "
                             f"{s21[peak]:.2f} at {frequency[peak] / 1e9:.1f} | {np.interp(39e9, frequency, s21):.2f} | "
                             f"{s11[band].max():.2f} | {worst_near:+.2f} | {worst_all:+.2f} |")
                sweeps[(corner, name)] = (frequency, s21, s11, 20 * np.log10(np.abs(chain[:, 1, 0])))
            except (SweepError, model.ModelError, rawfile.RawError, ValueError, OSError) as error:
                lines.append(f"| {corner} | {MODE_NAMES[name]} | failed: {error} | | | | | |")
                status = 1
    write_section("Wideband S-parameters", lines)
    if sweeps:
        plot_wideband(sweeps)
    return status


def plot_wideband(sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    for index, corner in enumerate(CORNERS):
        for name, style in (("hg", "-"), ("lg", "--")):
            if (corner, name) not in sweeps:
                continue
            frequency, s21, s11, transistors = sweeps[(corner, name)]
            label = corner if name == "hg" else None
            top.plot(frequency / 1e9, s21, f"C{index}{style}", linewidth=1, label=label)
            bottom.plot(frequency / 1e9, s11, f"C{index}{style}", linewidth=1)
            if corner == "tt":
                top.plot(frequency / 1e9, transistors, "k:", linewidth=1.2,
                         label="transistors, tt" if name == "hg" else None)
    for axis in (top, bottom):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.grid(alpha=0.3)
    top.set_ylim(-40, 30)
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_ylim(-30, 0)
    bottom.set_xlabel("frequency (GHz)")
    top.set_title("Model from 1 to 70 GHz, high gain solid, low gain dashed (fitted on the extracted core)",
                  fontsize=8)
    top.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig("doc/model_wideband.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sweeps", description="Long sweeps outside CI.")
    parser.add_argument("step", choices=("collect", "iip3", "wideband"))
    parser.add_argument("bench", nargs="?", default="model")
    parser.add_argument("--osdi", default=model.OSDI)
    args = parser.parse_args(argv)

    try:
        if args.step == "collect":
            collect(args.bench)
            return 0
        if args.step == "iip3":
            return iip3(os.path.abspath(args.osdi))
        return wideband()
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
