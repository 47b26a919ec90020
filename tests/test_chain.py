import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, figures, run_measure, run_ngspice
from measure import chain, rawfile
from measure.mixer_noise import lo_drive, switching
from measure.noise import noise_figure_db
from test_mixer_noise import expected_db as mixer_expected_db
from test_p1db import tanh_one_db_drive

HIGH_GAIN, LOW_GAIN = 40, 8
LOW_VS = 0.05
PAD = {"r1": 150.48, "r2": 37.35, "r4": 30.0}


def high_pass(freq):
    ratio = freq / 25e9
    return ratio / math.sqrt(1 + ratio ** 2)


def low_pass(freq):
    return 1 / math.sqrt(1 + (freq / 5e9) ** 2)


def expected_db(gain, rf, intermediate):
    return 10 * math.log10((gain * high_pass(rf) * low_pass(intermediate)) ** 2 / 8)


def pad_available_gain():
    """Available gain of the pad from 50 ohm, from its ABCD matrix."""
    def series(r):
        return np.array([[1, r], [0, 1]], dtype=complex)

    def shunt(r):
        return np.array([[1, 0], [1 / r, 1]], dtype=complex)

    (a, b), (c, d) = shunt(PAD["r1"]) @ series(PAD["r2"]) @ shunt(PAD["r1"]) @ series(PAD["r4"])
    source = 50.0
    output = (d * source + b) / (c * source + a)
    return source / (output.real * abs(a + c * source) ** 2)


@pytest.fixture(scope="module")
def chain_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    run_ngspice("chain_tones.sp", folder)
    run_ngspice("chain_pad.sp", folder)
    run_ngspice("mixer_noise_known.sp", folder)
    return folder


def test_three_tones(chain_run):
    high = chain.three_tones(chain_run / "chain_hg.raw", 1, -6)
    low = chain.three_tones(chain_run / "chain_lg.raw", 1, -6)
    for rf, intermediate in chain.TONES.items():
        assert high[rf] == pytest.approx(expected_db(HIGH_GAIN, rf, intermediate), abs=0.02)
        assert low[rf] == pytest.approx(expected_db(LOW_GAIN, rf, intermediate), abs=0.02)
    # the low-pass costs 3 dB at 5 GHz and 0.65 dB at 2 GHz, the high-pass 0.41 dB more at 26.5 GHz
    assert high[26.5e9] - high[29.5e9] == pytest.approx(1.95, abs=0.03)
    assert high[28e9] - low[28e9] == pytest.approx(20 * math.log10(HIGH_GAIN / LOW_GAIN), abs=0.02)


def test_image(chain_run):
    image = chain.image_gain(chain_run / "chain_image.raw", 1, -6)
    assert image == pytest.approx(expected_db(HIGH_GAIN, 21e9, 3.5e9), abs=0.02)
    high = chain.three_tones(chain_run / "chain_hg.raw", 1, -6)
    assert high[28e9] - image == pytest.approx(20 * math.log10(high_pass(28e9) / high_pass(21e9)), abs=0.02)


def test_low_gain_sweep(chain_run):
    point, gain = chain.sweep(chain_run, 1, -6)
    emf = 2 * tanh_one_db_drive() * LOW_VS / high_pass(28e9)
    assert point == pytest.approx(10 * math.log10(emf ** 2 / (8 * 50) / 1e-3), abs=0.1)
    assert gain == pytest.approx(expected_db(LOW_GAIN, 28e9, 3.5e9), abs=0.03)


def test_pad_noise_and_available_gain(chain_run):
    gain = chain.available_gain(chain_run / "chain_lna_forward.raw", chain_run / "chain_lna_reverse.raw")
    assert 10 * math.log10(gain) == pytest.approx(10 * math.log10(pad_available_gain()), abs=1e-3)
    # the mismatch costs 0.3 dB more than the matched pad's 6 dB
    assert 10 * math.log10(gain) == pytest.approx(-8.04, abs=0.01)
    noise = noise_figure_db(chain_run, "chain_lna_noise.raw", 50, 28e9, "noiseless")
    assert noise == pytest.approx(-10 * math.log10(gain), abs=1e-3)


def test_friis():
    assert chain.friis_db(3.0, 100.0, 10.0) == pytest.approx(10 * math.log10(10 ** 0.3 + 9 / 100), abs=1e-9)
    # a pad ahead of a stage multiplies its factor
    assert chain.friis_db(6.0, 10 ** -0.6, 10.0) == pytest.approx(16.0, abs=1e-9)
    with pytest.raises(ValueError):
        chain.friis_db(3.0, 0.0, 10.0)


def test_tones_must_be_set(tmp_path):
    folder = run_ngspice("chain_tones.sp", tmp_path / "image_left_on",
                         replace=[("alterparam amp_image=0\n", "")])
    with pytest.raises(ValueError, match="tone at 2.1e\\+10 Hz is on"):
        chain.sweep(folder, 1, -6)
    with pytest.raises(ValueError, match="tone at 2.8e\\+10 Hz is on"):
        folder = run_ngspice("chain_tones.sp", tmp_path / "centre_left_on",
                             replace=[("alterparam amp_mid=0\n", "")])
        chain.image_gain(folder / "chain_image.raw", 1, -6)
    folder = run_ngspice("chain_tones.sp", tmp_path / "weak", replace=[("-40/10", "-43/10")])
    with pytest.raises(ValueError, match="not -40 dBm"):
        chain.three_tones(folder / "chain_hg.raw", 1, -6)
    with pytest.raises(ValueError, match="the LO"):
        chain.three_tones(folder / "chain_hg.raw", 1, -9)


def test_missing_truncated_and_garbled(chain_run, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(chain_run, folder)
    (folder / "chain_lg_3.raw").unlink()
    with pytest.raises(ValueError, match="\\[3\\]"):
        chain.sweep(folder, 1, -6)

    blob = (chain_run / "chain_hg.raw").read_bytes()
    (folder / "chain_hg.raw").write_bytes(blob[:len(blob) // 2])
    with pytest.raises(rawfile.RawError):
        chain.three_tones(folder / "chain_hg.raw", 1, -6)

    (folder / "chain_lna_reverse.raw").write_bytes(b"Title: garbled\nNo. Variables: two\n")
    with pytest.raises(rawfile.RawError):
        chain.available_gain(folder / "chain_lna_forward.raw", folder / "chain_lna_reverse.raw")

    (folder / "chain_lna_forward.raw").unlink()
    with pytest.raises(rawfile.RawError):
        chain.available_gain(folder / "chain_lna_forward.raw", chain_run / "chain_lna_reverse.raw")

    # the forward run in place of the reverse one has no load EMF
    with pytest.raises(ValueError, match="load EMF is zero"):
        chain.available_gain(chain_run / "chain_lna_forward.raw", chain_run / "chain_lna_forward.raw")


def test_figures(chain_run):
    values = figures(run_measure("chain", chain_run, "--temperature", "16.85"))
    for rf, intermediate in chain.TONES.items():
        name = f"hg_gain_{intermediate / 1e9:g}ghz_db".replace(".", "p")
        assert values[name] == pytest.approx(expected_db(HIGH_GAIN, rf, intermediate), abs=0.02)
    assert values["step_db"] == pytest.approx(20 * math.log10(HIGH_GAIN / LOW_GAIN), abs=0.02)
    assert values["image_rejection_db"] == pytest.approx(20 * math.log10(high_pass(28e9) / high_pass(21e9)), abs=0.02)
    assert values["lg_ip1db_dbm"] < -16

    # Behind the pad, whose F is its loss L, Friis gives L + (F2 - 1) L, so the dB add.
    mixer = mixer_expected_db(16.85, *switching(lo_drive(-6, 50, 290.0)))
    assert values["mixer_nf_db"] == pytest.approx(mixer, abs=0.02)
    assert values["hg_nf_db"] == pytest.approx(-10 * math.log10(pad_available_gain()) + mixer, abs=0.02)


def test_figures_need_every_run(chain_run, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(chain_run, folder)
    result = run_measure("chain", folder)
    assert_fails(result)
    assert "SIGNOFF_TEMP" in result.stderr
    (folder / "mixer_noise_if.raw").unlink()
    assert_fails(run_measure("chain", folder, "--temperature", "16.85"))
