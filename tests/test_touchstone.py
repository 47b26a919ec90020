import re
import shutil

import numpy as np
import pytest
import skrf

from conftest import assert_fails, cut, run_measure, run_ngspice
from measure import rawfile

ORDER = ((0, 0), (1, 0), (0, 1), (1, 1))     # Touchstone 1.0 two-port order: S11 S21 S12 S22
UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
CONFIG = """kit = "nokit"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = {temp}
"""


def make_run(folder, netlist="* lna_core, extracted by Magic\n"):
    """Give a case folder the deck and netlist names of a signoff run folder."""
    shutil.copy(folder / "amp_sp.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(netlist)
    return folder


def config(tmp_path, temp=27):
    path = tmp_path / "corners.toml"
    path.write_text(CONFIG.format(temp=temp))
    return path


def convert(folder, tmp_path, temp=27):
    out = tmp_path / "touchstone"
    return run_measure("touchstone", folder, "--corner", "tt", "--config", config(tmp_path, temp),
                       "--out", out), out


def read_touchstone(path):
    """Comments, frequency and S-matrix of a 2-port file, read by the format's own rules."""
    comments, rows, option = [], [], None
    for line in path.read_text().splitlines():
        if line.startswith("!"):
            comments.append(line[1:].strip())
            continue
        line = line.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option = line[1:].upper().split()
            continue
        rows.append([float(field) for field in line.split()])
    assert option is not None and len(option) == 5, option
    unit, parameter, form, keyword, impedance = option
    assert (parameter, keyword, float(impedance)) == ("S", "R", 50.0)

    table = np.array(rows)
    assert table.shape[1] == 9, table.shape
    s = np.empty((len(table), 2, 2), dtype=complex)
    for index, (row, column) in enumerate(ORDER):
        first, second = table[:, 1 + 2 * index], table[:, 2 + 2 * index]
        if form == "RI":
            value = first + 1j * second
        elif form == "MA":
            value = first * np.exp(1j * np.radians(second))
        elif form == "DB":
            value = 10 ** (first / 20) * np.exp(1j * np.radians(second))
        else:
            raise AssertionError(f"format {form}")
        s[:, row, column] = value
    return comments, table[:, 0] * UNITS[unit], s


def raw_sweep(path):
    plot = rawfile.last_plot(path, ("frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"))
    s = np.empty((len(plot["frequency"]), 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    return np.real(plot["frequency"]), s


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    return make_run(run_ngspice("amp_sp.sp", tmp_path_factory.mktemp("amp_sp")))


@pytest.fixture(scope="module")
def written(amplifier, tmp_path_factory):
    result, out = convert(amplifier, tmp_path_factory.mktemp("amp_touchstone"))
    assert result.returncode == 0, result.stderr
    return out


def test_case_tells_the_ports_apart(amplifier):
    """Without this the comparison below could not see a swap."""
    for mode in ("hg", "lg"):
        _, s = raw_sweep(amplifier / f"sparam_{mode}.raw")
        assert np.min(np.abs(s[:, 1, 0]) / np.abs(s[:, 0, 1])) > 3
        assert np.max(np.abs(np.abs(s[:, 0, 0]) - np.abs(s[:, 1, 1]))) > 0.1


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_file_holds_the_raw_data(amplifier, written, mode):
    frequency, s = raw_sweep(amplifier / f"sparam_{mode}.raw")
    _, file_frequency, file_s = read_touchstone(written / f"lna_tt_{mode}.s2p")
    assert file_frequency == pytest.approx(frequency, abs=1e3)
    assert np.max(np.abs(file_s - s) / np.abs(s)) < 1e-5

    network = skrf.Network(str(written / f"lna_tt_{mode}.s2p"))
    assert network.f == pytest.approx(frequency, abs=1e3)
    assert np.max(np.abs(network.s - s) / np.abs(s)) < 1e-5
    assert np.all(network.z0 == 50)


def test_modes_differ_by_the_gain_step(amplifier, written):
    _, _, high = read_touchstone(written / "lna_tt_hg.s2p")
    _, _, low = read_touchstone(written / "lna_tt_lg.s2p")
    # gm is 40 mS at mode 0 and 10 mS at mode 1.2, and the 4 fF feedback is negligible at 1 GHz
    step = 20 * np.log10(np.abs(high[:, 1, 0]) / np.abs(low[:, 1, 0]))
    assert step[0] == pytest.approx(20 * np.log10(4), abs=0.05)


@pytest.mark.parametrize("mode, level, label", [("hg", "0", "high gain"), ("lg", "1.2", "low gain")])
def test_header_names_the_run(written, mode, level, label):
    comments, _, _ = read_touchstone(written / f"lna_tt_{mode}.s2p")
    text = "\n".join(comments)
    assert "lna: two-range 28 GHz LNA, kit nokit, S-parameters of the extracted core" in text
    assert "corner tt: process tt, vdd 1.8 V, 27 C" in text
    assert f"mode {label}: low_gain pin at {level} V" in text
    assert "70 points from 1 to 70 GHz, ports 50 ohm" in text
    assert re.search(rf"simulated .+ 20\d\d, from .*sparam_{mode}\.raw", text), text
    assert re.search(r"written \d{4}-\d\d-\d\d \d\d:\d\d UTC, commit [0-9a-f]{40}", text), text


def test_schematic_netlist_fails(tmp_path):
    folder = make_run(run_ngspice("amp_sp.sp", tmp_path / "run"), netlist="* lna_core\n")
    result, out = convert(folder, tmp_path)
    assert_fails(result)
    assert "not the extracted netlist" in result.stderr
    assert not list(out.glob("*.s2p"))


def test_corner_other_than_the_run_fails(amplifier, tmp_path):
    result, out = convert(amplifier, tmp_path, temp=85)
    assert_fails(result)
    assert "corner tt is 85 C" in result.stderr
    assert not list(out.glob("*.s2p"))


def test_unknown_corner_fails(amplifier, tmp_path):
    result = run_measure("touchstone", amplifier, "--corner", "nocorner", "--config", config(tmp_path),
                         "--out", tmp_path / "touchstone")
    assert_fails(result)
    assert "no corner nocorner" in result.stderr


def test_missing_and_truncated_raw_fail(amplifier, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(amplifier, folder)
    (folder / "sparam_lg.raw").unlink()
    result, _ = convert(folder, tmp_path)
    assert_fails(result)
    assert "sparam_lg.raw" in result.stderr

    shutil.copy(amplifier / "sparam_lg.raw", folder)
    cut(folder / "sparam_hg.raw")
    result, _ = convert(folder, tmp_path)
    assert_fails(result)
    assert "truncated" in result.stderr
