import math
import shutil

import pytest

from conftest import assert_fails, cut, figures, run_measure, run_ngspice
from test_p1db import tanh_one_db_drive

VS = 0.1
GAIN = 4


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


@pytest.fixture(scope="module")
def tanh_mixer(tmp_path_factory):
    return run_ngspice("mixer_tanh.sp", tmp_path_factory.mktemp("mixer_tanh"))


def test_tanh_mixer(tanh_mixer):
    values = figures(run_measure("mixer_p1db", tanh_mixer))
    # rf sits at half the EMF, so the 1 dB point is that of the tanh at twice its drive
    assert values["ip1db_dbm"] == pytest.approx(10 * math.log10((2 * tanh_one_db_drive() * VS) ** 2 / 0.4), abs=0.1)
    assert values["ip1db_dbm"] == pytest.approx(-12.94, abs=0.1)
    assert values["gain_db"] == pytest.approx(10 * math.log10(GAIN ** 2 / 8), abs=0.02)
    assert values["strong_input_dbm"] == pytest.approx(-6, abs=0.03)
    assert values["vce_max_v"] == pytest.approx(1 + emf(-6), abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(0.5 + emf(-6) / 2, abs=1e-3)


def test_worst_device_in_the_other_order(tmp_path):
    folder = run_ngspice("mixer_tanh.sp", tmp_path, replace=[("vce_qb = 0.8", "vce_qb = 1.2"),
                                                            ("vmos_m1_ds = -0.4", "vmos_m1_ds = -0.7")])
    result = run_measure("mixer_p1db", folder)
    values = figures(result)
    assert values["vce_max_v"] == pytest.approx(1.2 + emf(-6), abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(0.7 + emf(-6) / 2, abs=1e-3)
    assert "vce_max at qb, mos_max at m1_ds" in result.stdout


def test_levels_are_checked(tanh_mixer, tmp_path):
    assert_fails(run_measure("mixer_p1db", tanh_mixer, "--lo-dbm", "-9"))
    assert_fails(run_measure("mixer_p1db", tanh_mixer, "--strong-lo-dbm", "-6"))
    weaker = run_ngspice("mixer_tanh.sp", tmp_path / "weaker",
                         replace=[("alterparam lo_dbm = -3", "alterparam lo_dbm = -3\nalterparam amp = 0.1")])
    result = run_measure("mixer_p1db", weaker)
    assert_fails(result)
    assert "the tone" in result.stderr


def test_image_must_be_off(tmp_path):
    folder = run_ngspice("mixer_tanh.sp", tmp_path, replace=[("vin rfemf 0 sin(0 {amp} 28e9)",
                                                             "vin rfemf image sin(0 {amp} 28e9)\n"
                                                             "vimage image 0 sin(0 1m 21e9)")])
    result = run_measure("mixer_p1db", folder)
    assert_fails(result)
    assert "tone at 2.1e+10 Hz is on" in result.stderr


def test_never_compresses(tmp_path):
    folder = run_ngspice("mixer_tanh.sp", tmp_path, replace=[(".param amp=0.01 vs=0.1", ".param amp=0.01 vs=10")])
    result = run_measure("mixer_p1db", folder)
    assert_fails(result)
    assert "never falls 1 dB" in result.stderr


def test_missing_truncated_and_garbled(tanh_mixer, tmp_path):
    def copy(name):
        folder = tmp_path / name
        shutil.copytree(tanh_mixer, folder)
        return folder

    folder = copy("strong_missing")
    (folder / "mixer_p1db_strong.raw").unlink()
    assert_fails(run_measure("mixer_p1db", folder))

    folder = copy("step_missing")
    (folder / "mixer_p1db_4.raw").unlink()
    result = run_measure("mixer_p1db", folder)
    assert_fails(result)
    assert "[4]" in result.stderr

    folder = copy("truncated")
    cut(folder / "mixer_p1db_6.raw")
    assert_fails(run_measure("mixer_p1db", folder))

    folder = copy("garbled")
    blob = bytearray((folder / "mixer_p1db_strong.raw").read_bytes())
    blob[:40] = b"Title: \x00\x01garbled\nNo. Variables: x\n\x02\x03"
    (folder / "mixer_p1db_strong.raw").write_bytes(bytes(blob))
    assert_fails(run_measure("mixer_p1db", folder))

    folder = copy("no_stress")
    shutil.copy(folder / "mixer_p1db_12.raw", folder / "mixer_p1db_strong.raw")
    result = run_measure("mixer_p1db", folder, "--strong-lo-dbm", "-6")
    assert_fails(result)
    assert "no vce_* vectors" in result.stderr

    assert_fails(run_measure("mixer_p1db", tmp_path / "nowhere"))
