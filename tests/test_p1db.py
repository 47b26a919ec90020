import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, cut, run_measure, run_ngspice

LOW = {"vs": 0.1, "gain": 4, "top_dbm": -8, "offset": 1.0}
HIGH = {"vs": 0.02, "gain": 16, "top_dbm": -22, "offset": 1.2}


def tanh_one_db_drive():
    """Input amplitude over vs at which the fundamental of tanh falls 1 dB below the linear gain."""
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def drop_db(drive):
        return 20 * math.log10(2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive)

    low, high = 0.01, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if drop_db(middle) > -1 else (low, middle)
    return (low + high) / 2


def one_db_dbm(mode):
    # The EMF sees 50 ohm into 50 ohm, so the compressor's input is half of it.
    emf = 2 * tanh_one_db_drive() * mode["vs"]
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def vce_peak(mode):
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (mode["top_dbm"] / 10))
    return mode["offset"] + mode["gain"] * mode["vs"] / 2 * math.tanh(emf / 2 / mode["vs"])


def read(result):
    assert result.returncode == 0, result.stderr
    values, comments = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            comments.append(line)
        else:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, comments


def test_tanh_compressor(p1db_sweeps):
    assert len(list(p1db_sweeps.glob("p1db_lg_*.raw"))) == 20
    assert len(list(p1db_sweeps.glob("p1db_hg_*.raw"))) == 21
    values, comments = read(run_measure("p1db", p1db_sweeps))
    assert one_db_dbm(LOW) == pytest.approx(-12.94, abs=0.05)
    assert values["lg_ip1db_dbm"] == pytest.approx(one_db_dbm(LOW), abs=0.2)
    assert values["hg_ip1db_dbm"] == pytest.approx(one_db_dbm(HIGH), abs=0.2)
    assert values["lg_gain_db"] == pytest.approx(20 * math.log10(LOW["gain"] / 2), abs=0.02)
    assert values["hg_gain_db"] == pytest.approx(20 * math.log10(HIGH["gain"] / 2), abs=0.02)
    assert values["lg_vce_max_v"] == pytest.approx(vce_peak(LOW), abs=1e-3)
    assert values["hg_vce_max_v"] == pytest.approx(vce_peak(HIGH), abs=1e-3)
    assert values["vce_max_v"] == pytest.approx(max(vce_peak(LOW), vce_peak(HIGH)), abs=1e-3)
    assert comments == ["# vce_max at q5 in p1db_hg_20.raw"]


def test_vce_up_to_the_one_db_point(p1db_sweeps):
    """Only the steps up to the first one past the 1 dB point count, so the peak is lower."""
    values, _ = read(run_measure("p1db", p1db_sweeps, "--vce-span", "p1db"))
    first_past = {"top_dbm": math.ceil(one_db_dbm(HIGH))}
    assert values["hg_vce_max_v"] == pytest.approx(vce_peak({**HIGH, **first_past}), abs=1e-3)
    assert values["hg_vce_max_v"] < vce_peak(HIGH) - 0.01


def test_never_compresses(tmp_path):
    folder = run_ngspice("tanh_p1db.sp", tmp_path, replace=[("set lgvs = 0.1", "set lgvs = 10")])
    result = run_measure("p1db", folder)
    assert_fails(result)
    assert "never falls 1 dB" in result.stderr


def test_empty_and_truncated_sets(p1db_sweeps, tmp_path):
    for path in p1db_sweeps.glob("p1db_lg_*.raw"):
        shutil.copy(path, tmp_path)
    assert_fails(run_measure("p1db", tmp_path))
    for path in p1db_sweeps.glob("p1db_hg_*.raw"):
        shutil.copy(path, tmp_path)
    assert read(run_measure("p1db", tmp_path))[0]["hg_ip1db_dbm"] < -20
    cut(tmp_path / "p1db_hg_3.raw")
    assert_fails(run_measure("p1db", tmp_path))
