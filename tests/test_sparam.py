import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, cut, figures, run_measure, run_ngspice


def coupled_s21(frequency, k, inductance=140e-12, bridge=50e-15, tank=200e-15, shunt=295.56, z0=50.0):
    omega = 2 * np.pi * frequency
    self_admittance = 1j * omega * (tank + bridge) + 1 / shunt + 1 / (1j * omega * inductance * (1 - k * k))
    mutual = -1j * omega * bridge - k / (1j * omega * inductance * (1 - k * k))
    y11, y21 = self_admittance * z0, mutual * z0
    return -2 * y21 / ((1 + y11) ** 2 - y21 ** 2)


def db(value):
    return 20 * math.log10(abs(value))


def test_pads(pad_sweeps):
    values = figures(run_measure("sparam", pad_sweeps))
    assert values["hg_s21_min_db"] == pytest.approx(-10.0, abs=0.05)
    assert values["hg_s21_28_db"] == pytest.approx(-10.0, abs=0.05)
    assert values["lg_s21_28_db"] == pytest.approx(-20.0, abs=0.05)
    assert values["gain_step_db"] == pytest.approx(10.0, abs=0.05)
    assert values["hg_rejection_db"] == pytest.approx(0.0, abs=0.01)
    assert values["hg_rejection_band_db"] == pytest.approx(0.0, abs=0.01)
    assert values["hg_k_min"] == pytest.approx(5.05, abs=0.01)
    assert values["lg_k_min"] == pytest.approx(50.005, abs=0.05)
    assert values["hg_delta_max"] == pytest.approx(0.1, abs=0.005)
    assert values["lg_delta_max"] == pytest.approx(0.01, abs=0.0005)
    assert values["hg_s11_max_db"] < -60
    assert values["lg_s11_max_db"] < -60
    assert values["hg_notch_found"] == 0
    assert values["hg_notch_ghz"] == 0


def test_coupled_coils(coupled_sweeps):
    """S21 of the coupled coils against the closed form, with the zero near 38.7 GHz."""
    values = figures(run_measure("sparam", coupled_sweeps["positive"]))
    k, inductance, bridge = 0.36, 140e-12, 50e-15
    zero_ghz = math.sqrt(k / (inductance * bridge * (1 - k * k))) / (2 * math.pi) / 1e9
    assert values["hg_notch_found"] == 1
    assert values["hg_notch_ghz"] == pytest.approx(zero_ghz, rel=0.01)

    s21_28 = db(coupled_s21(28e9, k))
    band = np.linspace(26.5e9, 29.5e9, 301)
    assert values["hg_s21_28_db"] == pytest.approx(s21_28, abs=0.05)
    assert values["hg_rejection_db"] == pytest.approx(s21_28 - db(coupled_s21(39e9, k)), abs=0.1)
    assert values["hg_rejection_db"] > 20

    # The zero lies inside 37 to 40 GHz, so the band's worst is at one of its edges.
    reject_band = np.linspace(37e9, 40e9, 3001)
    band_rejection = s21_28 - max(db(s) for s in coupled_s21(reject_band, k))
    assert values["hg_rejection_band_db"] == pytest.approx(band_rejection, abs=0.1)
    assert values["hg_rejection_band_db"] < values["hg_rejection_db"] - 10
    assert values["hg_s21_min_db"] == pytest.approx(min(db(s) for s in coupled_s21(band, k)), abs=0.05)
    assert values["gain_step_db"] == pytest.approx(s21_28 + 20, abs=0.05)
    assert values["hg_k_min"] >= 1 - 1e-6
    assert values["hg_delta_max"] < 1


def test_no_notch_with_opposite_coupling(coupled_sweeps):
    """No zero prints 0 GHz, which fails a window row, and says so."""
    result = run_measure("sparam", coupled_sweeps["negative"])
    values = figures(result)
    assert values["hg_notch_found"] == 0
    assert values["hg_notch_ghz"] == 0
    assert "# no transmission zero" in result.stdout
    assert values["hg_rejection_band_db"] == pytest.approx(
        values["hg_s21_28_db"] - max(db(s) for s in coupled_s21(np.linspace(37e9, 40e9, 3001), -0.36)), abs=0.1)


def test_short_sweep_fails(tmp_path):
    folder = run_ngspice("pad_sp.sp", tmp_path, replace=[("sp lin 691 1e9 70e9", "sp lin 491 1e9 50e9")])
    assert_fails(run_measure("sparam", folder))


def test_missing_and_truncated(pad_sweeps, tmp_path):
    assert_fails(run_measure("sparam", tmp_path))
    shutil.copy(pad_sweeps / "sparam_hg.raw", tmp_path)
    assert_fails(run_measure("sparam", tmp_path))
    shutil.copy(pad_sweeps / "sparam_lg.raw", tmp_path)
    assert figures(run_measure("sparam", tmp_path))["gain_step_db"] == pytest.approx(10.0, abs=0.05)
    cut(tmp_path / "sparam_lg.raw")
    assert_fails(run_measure("sparam", tmp_path))
