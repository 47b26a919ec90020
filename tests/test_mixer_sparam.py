import math

import pytest

import numpy as np

from conftest import assert_fails, cut, figures, run_measure, run_ngspice
from measure.mixer_sparam import if_bandwidth


def db(value):
    return 20 * math.log10(abs(value))


def series_rl(frequency, inductance=100e-12):
    reactance = 2 * math.pi * frequency * inductance
    return db(1j * reactance / (100 + 1j * reactance))


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_ngspice("mixer_sparam_known.sp", tmp_path_factory.mktemp("mixer_sparam"))


def test_rf_worst_at_the_band_edge(known):
    """The series R-L reflects more with frequency, so the band's worst is at 29.5 GHz, not 35 GHz."""
    values = figures(run_measure("mixer_sparam", known))
    assert values["rf_s11_max_db"] == pytest.approx(series_rl(29.5e9), abs=0.01)
    assert values["rf_s11_max_db"] < series_rl(35e9) - 1


@pytest.mark.parametrize("lop, lon", [("75", "60"), ("60", "75")])
def test_lo_worst_of_both_ports(tmp_path, lop, lon):
    folder = run_ngspice("mixer_sparam_known.sp", tmp_path,
                         replace=[("rlop lop 0 75", f"rlop lop 0 {lop}"), ("rlon lon 0 60", f"rlon lon 0 {lon}")])
    values = figures(run_measure("mixer_sparam", folder))
    assert values["lo_s11_max_db"] == pytest.approx(db(25 / 125), abs=0.01)


def test_lo_band_only(tmp_path):
    """An R-L at lon is worst at 26 GHz inside the LO band, below its 35 GHz value."""
    folder = run_ngspice("mixer_sparam_known.sp", tmp_path,
                         replace=[("rlon lon 0 60", "rlon lon lmid 50\nllon lmid 0 200p"),
                                  ("rlop lop 0 75", "rlop lop 0 50")])
    values = figures(run_measure("mixer_sparam", folder))
    assert values["lo_s11_max_db"] == pytest.approx(series_rl(26e9, 200e-12), abs=0.01)
    assert values["lo_s11_max_db"] < series_rl(35e9, 200e-12) - 1


def test_sweep_short_of_the_band(tmp_path):
    folder = run_ngspice("mixer_sparam_known.sp", tmp_path, replace=[("sp lin 151 20e9 35e9", "sp lin 61 27e9 33e9")])
    assert_fails(run_measure("mixer_sparam", folder))


def test_missing_port(tmp_path):
    folder = run_ngspice("mixer_sparam_known.sp", tmp_path,
                         replace=[("write mixer_sparam.raw S_1_1 S_2_2 S_3_3", "write mixer_sparam.raw S_1_1 S_2_2")])
    assert_fails(run_measure("mixer_sparam", folder))


def test_missing_truncated_and_garbled(known, tmp_path):
    assert_fails(run_measure("mixer_sparam", tmp_path))
    copy = tmp_path / "mixer_sparam.raw"
    blob = (known / "mixer_sparam.raw").read_bytes()
    copy.write_bytes(blob)
    cut(copy)
    assert_fails(run_measure("mixer_sparam", tmp_path))
    copy.write_bytes(blob.replace(b"No. Points:", b"No. Pints:"))
    assert_fails(run_measure("mixer_sparam", tmp_path))


def test_if_bandwidth_of_the_rc(known):
    """100 ohm and 0.3 pF: a pole at 5.31 GHz, 1 dB down at 0.509 of it."""
    values = figures(run_measure("mixer_sparam", known))
    pole = 1 / (2 * math.pi * 100 * 0.3e-12)
    assert values["if_bandwidth_ghz"] == pytest.approx(pole * math.sqrt(10 ** 0.1 - 1) / 1e9, rel=0.01)


@pytest.mark.parametrize("pole", [4e9, 8e9])
def test_if_bandwidth_follows_the_pole(pole):
    frequency = np.linspace(0.1e9, 20e9, 400)
    response = 1 / (1 + 1j * frequency / pole)
    assert if_bandwidth(frequency, response) == pytest.approx(0.5088 * pole, rel=0.01)


def test_if_bandwidth_from_a_peak():
    """A response that rises to a peak is read from the peak, not from its first sample."""
    frequency = np.linspace(0.1e9, 20e9, 400)
    response = np.where(frequency < 2e9, 0.5, 1 / (1 + 1j * frequency / 10e9))
    start = frequency[frequency >= 2e9][0]
    expected = 10e9 * math.sqrt(10 ** 0.1 * (1 + (start / 10e9) ** 2) - 1)
    assert if_bandwidth(frequency, response) == pytest.approx(expected, rel=0.01)
    assert expected > 5.3e9


def test_if_bandwidth_beyond_the_sweep_fails():
    frequency = np.linspace(0.1e9, 2e9, 50)
    with pytest.raises(ValueError):
        if_bandwidth(frequency, 1 / (1 + 1j * frequency / 10e9))


def test_missing_if_response(known, tmp_path):
    (tmp_path / "mixer_sparam.raw").write_bytes((known / "mixer_sparam.raw").read_bytes())
    assert_fails(run_measure("mixer_sparam", tmp_path))
