import argparse
import datetime
import os
import re
import subprocess
import sys

import numpy as np
import skrf

from measure import rawfile
from measure.runfolder import (CORE, ROOT, RunError, check_extracted, corner_of, describe_corner, load_config,
                              read_text)
from measure.sparam import VECTORS, Z0

TITLE = "two-range 28 GHz LNA"
MODES = {"hg": "high gain", "lg": "low gain"}
TOLERANCE = 1e-6


# RUN DECK
def deck_values(directory, corner):
    """The run deck's supply, temperature and mode levels, checked against the corner."""
    path = os.path.join(directory, "run.sp")
    text = read_text(path)

    temps = re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    high = re.findall(r"^\.param\s+mode\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    low = re.findall(r"^\s*alterparam\s+mode\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(temps) != 1 or not supplies or len(high) != 1 or len(low) != 1:
        raise RunError(f"{path}: expected one .temp, .param vdd, .param mode and alterparam mode, "
                       f"found {len(temps)}, {len(supplies)}, {len(high)} and {len(low)}")
    try:
        temp = float(temps[0])
        vdd = {float(value) for value in supplies}
        levels = {"hg": float(high[0]), "lg": float(low[0])}
    except ValueError as error:
        raise RunError(f"{path}: {error}") from error

    if abs(temp - corner["temp"]) > TOLERANCE or any(abs(value - corner["vdd"]) > TOLERANCE for value in vdd):
        raise RunError(f"{path}: run at {temp:g} C and vdd {sorted(vdd)}, "
                       f"corner {corner['name']} is {corner['temp']:g} C and {corner['vdd']:g} V")
    return levels


def commit():
    """HEAD of the project, marked when the working tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"cannot read the git commit: {error}") from error
    return head + (" with uncommitted changes" if changes else "")


# SWEEP AND FILE
def read_sweep(path):
    """Frequency, the 2 x 2 S-matrix at each point and the raw file's date line."""
    plot = rawfile.last_plot(path, VECTORS)
    frequency = np.real(plot["frequency"]).astype(float)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise RunError(f"{path}: frequency does not rise over the sweep")
    if not np.all(np.isfinite(s)):
        raise RunError(f"{path}: S-parameters hold non-finite values")

    with open(path, "rb") as handle:
        head = handle.read(4096).decode("latin-1")
    date = re.search(r"^Date:\s*(.+?)\s*$", head, re.MULTILINE)
    if not date:
        raise RunError(f"{path}: no Date line in the header")
    return frequency, s, " ".join(date.group(1).split())


def write(path, frequency, s, comments):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)
    network.frequency.unit = "ghz"
    network.comments = "\n".join(" " + line for line in comments)
    network.write_touchstone(path, form="db", format_spec_freq="{:.6f}",
                             format_spec_A="{:.6f}", format_spec_B="{:.4f}")


def convert(directory, config, corner_name, out, name):
    corner = corner_of(config, corner_name)
    description = describe_corner(corner)
    check_extracted(directory)
    levels = deck_values(directory, corner)
    source = commit()
    written = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    sweeps = {}
    for mode in MODES:
        raw = os.path.join(directory, f"sparam_{mode}.raw")
        sweeps[mode] = (raw, *read_sweep(raw))

    paths = []
    for mode, (raw, frequency, s, date) in sweeps.items():
        comments = [
            f"{name}: {TITLE}, kit {config.get('kit', 'not named')}, S-parameters of the extracted core",
            f"{CORE} extracted from its layout, with the lumped coils and route estimates of the top level",
            f"corner {corner_name}: {description}",
            f"mode {MODES[mode]}: low_gain pin at {levels[mode]:g} V",
            f"{frequency.size} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
            f"ports {Z0:g} ohm",
            f"simulated {date}, from {os.path.relpath(raw, ROOT)}",
            f"written {written}, commit {source}",
        ]
        path = os.path.join(out, f"{name}_{corner_name}_{mode}.s2p")
        write(path, frequency, s, comments)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.touchstone",
                                     description="Touchstone files of both modes from one sparam run folder.")
    parser.add_argument("directory", help="run folder holding sparam_hg.raw, sparam_lg.raw, run.sp and cells.spice")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "lna.toml"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "touchstone"))
    parser.add_argument("--name", default="lna", help="file name prefix")
    args = parser.parse_args(argv)

    try:
        os.makedirs(args.out, exist_ok=True)
        paths = convert(args.directory, load_config(args.config), args.corner, args.out, args.name)
    except (rawfile.RawError, RunError, OSError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
