import math

import pytest

from conftest import assert_fails, cut, figures, run_measure, run_ngspice

HOT = [(".param dt=0", ".param dt=-68.15"), (".temp 16.85", ".temp 85")]


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    return run_ngspice("pad_noise.sp", tmp_path_factory.mktemp("noise"), raw="noise_hg.raw")


def test_pad_reads_its_loss(pad):
    assert figures(run_measure("noise", pad))["hg_nf_db"] == pytest.approx(10.0, abs=0.05)
    between = figures(run_measure("noise", pad, "--freq", 27.55e9))
    assert between["hg_nf_db"] == pytest.approx(10.0, abs=0.05)


def test_source_resistance_scales(pad):
    """The same noise voltage over a 100 ohm source's own is 3 dB less."""
    values = figures(run_measure("noise", pad, "--rs", 100))
    assert values["hg_nf_db"] == pytest.approx(10.0 - 10 * math.log10(2), abs=0.05)


def test_pad_at_hot_circuit_temperature(tmp_path):
    folder = run_ngspice("pad_noise.sp", tmp_path, replace=HOT, raw="noise_hg.raw")
    assert figures(run_measure("noise", folder))["hg_nf_db"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("temperature", ["16.85", "85"])
def test_pad_with_noiseless_source(tmp_path, temperature):
    """The pad's own noise at 290 K, over the source's, is F - 1 = 9."""
    replace = [("rs src rfin 50 dtemp={dt}", "rs src rfin 50 noisy=0"), (".temp 16.85", ".temp " + temperature)]
    if temperature != "16.85":
        replace.append((".param dt=0", ".param dt=-68.15"))
    folder = run_ngspice("pad_noise.sp", tmp_path, replace=replace, raw="noise_hg.raw")
    noiseless = figures(run_measure("noise", folder, "--source", "noiseless"))["hg_nf_db"]
    assert noiseless == pytest.approx(10.0, abs=0.05)
    assert figures(run_measure("noise", folder))["hg_nf_db"] == pytest.approx(10 * math.log10(9), abs=0.05)


def test_frequency_outside_sweep(pad):
    assert_fails(run_measure("noise", pad, "--freq", 30e9))
    assert_fails(run_measure("noise", pad, "--freq", 26.9e9))


def test_missing_and_truncated(pad, tmp_path):
    assert_fails(run_measure("noise", tmp_path))
    assert_fails(run_measure("noise", pad, "--file", "noise_lg.raw"))
    copy = tmp_path / "noise_hg.raw"
    copy.write_bytes((pad / "noise_hg.raw").read_bytes())
    cut(copy)
    assert_fails(run_measure("noise", tmp_path))
