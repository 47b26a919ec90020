import os
import re
import tomllib

import numpy as np

from measure import rawfile
from measure.noise import noise_figure_db
from measure.p1db import compression, measure_step
from measure.sparam import Sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = "lna_core"
MODES = ("hg", "lg")
TONE = 28e9
PERIODS = 20
SOURCE_OHMS = 50.0
LEVEL_SLACK_DB = 0.05    # available power of a step against the level the deck asked for


class RunError(Exception):
    pass


# CONFIGURATION
def load_config(path):
    """The configuration with its included files merged, lists of tables added up."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from error
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_config(os.path.join(ROOT, name))
        for key, value in part.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def corners(config):
    found = config.get("corner", [])
    if not found:
        raise RunError("the configuration names no corner")
    for corner in found:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise RunError(f"corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    return found


def corner_of(config, name):
    for corner in corners(config):
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners(config))
    raise RunError(f"no corner {name} in the configuration; there are {known}")


def describe_corner(corner):
    parts = [f"process {corner['process']}"]
    parts += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    parts += [f"vdd {corner['vdd']:g} V", f"{corner['temp']:g} C"]
    return ", ".join(parts)


# RUN FOLDERS
def read_text(path):
    try:
        with open(path, encoding="latin-1") as handle:
            return handle.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error


def check_extracted(directory, cell=CORE):
    """Fail unless the run's netlist holds the cell as extracted from its layout."""
    path = os.path.join(directory, "cells.spice")
    if not re.search(rf"^\*\s*{cell}, extracted by \w+", read_text(path), re.MULTILINE):
        raise RunError(f"{path}: {cell} is not the extracted netlist (a --schematic run?)")


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise RunError(f"no folder {folder}")
    check_extracted(folder)
    return folder


def deck_levels(folder):
    path = os.path.join(folder, "run.sp")
    found = re.findall(r"^\s*foreach\s+level\s+(.+)$", read_text(path), re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} 'foreach level' lines, expected one")
    try:
        return [float(level) for level in found[0].split()]
    except ValueError as error:
        raise RunError(f"{path}: {error}") from error


# FIGURES OF EVERY CORNER
def sparam_data(spec, names):
    return {name: {mode: Sweep(os.path.join(run_folder(spec, "sparam", name), f"sparam_{mode}.raw"))
                   for mode in MODES}
            for name in names}


def noise_data(spec, names):
    """High-gain noise figure at every frequency of the sweep, with the noiseless source."""
    data = {}
    for name in names:
        folder = run_folder(spec, "noise", name)
        plot = rawfile.last_plot(os.path.join(folder, "noise_hg.raw"), ("frequency", "inoise_spectrum"))
        frequency = np.real(plot["frequency"]).astype(float)
        figure = [noise_figure_db(folder, "noise_hg.raw", SOURCE_OHMS, point, "noiseless") for point in frequency]
        data[name] = (frequency, np.array(figure))
    return data


def p1db_data(spec, names):
    """Steps and input 1 dB point of both modes.

    Every step that the deck runs must have its raw file, so a missing one fails
    instead of thinning a curve.
    """
    data = {}
    for name in names:
        folder = run_folder(spec, "p1db", name)
        levels = deck_levels(folder)
        data[name] = {}
        for mode in MODES:
            steps = []
            for index, level in enumerate(levels):
                path = os.path.join(folder, f"p1db_{mode}_{index}.raw")
                if not os.path.isfile(path):
                    raise RunError(f"no {path}")
                step = measure_step(path, TONE, PERIODS)
                if abs(step.input_dbm - level) > LEVEL_SLACK_DB:
                    raise RunError(f"{path}: {step.input_dbm:.2f} dBm available, the deck asked for {level:g} dBm")
                steps.append(step)
            point, _ = compression(steps)
            data[name][mode] = (steps, point)
    return data


def load(spec, config_path):
    """Corners of the configuration and the sparam, noise and p1db figures of each."""
    corner_list = corners(load_config(config_path))
    names = [corner["name"] for corner in corner_list]
    return corner_list, sparam_data(spec, names), noise_data(spec, names), p1db_data(spec, names)
