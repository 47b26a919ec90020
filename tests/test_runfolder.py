import math
import shutil

import numpy as np
import pytest

from conftest import ROOT, cut, run_ngspice
from measure import rawfile
from measure.runfolder import RunError, corners, load, load_config

CONFIG = ROOT / "signoff" / "lna.toml"
EXTRACTED = "* lna_core, extracted by Magic\n"
FILES = {
    "sparam": ("pad_sp.sp", ["sparam_hg.raw", "sparam_lg.raw"]),
    "noise": ("pad_noise.sp", ["noise_hg.raw"]),
    "p1db": ("tanh_p1db_modes.sp", [f"p1db_{mode}_{index}.raw" for mode in ("hg", "lg") for index in range(8)]),
}


def tanh_gain_db(gain, vs, input_dbm):
    """Gain of the case's compressor at one available power, from the fundamental of tanh."""
    drive = math.sqrt(0.4 * 10 ** (input_dbm / 10)) / 2 / vs
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 20 * math.log10(gain * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return {
        "sparam": run_ngspice("pad_sp.sp", tmp_path_factory.mktemp("pad_sp")),
        "noise": run_ngspice("pad_noise.sp", tmp_path_factory.mktemp("pad_noise"), raw="noise_hg.raw"),
        "p1db": run_ngspice("tanh_p1db_modes.sp", tmp_path_factory.mktemp("tanh_modes")),
    }


@pytest.fixture
def spec(cases, tmp_path):
    """A full run's BENCH/CORNER folders at every corner of the configuration, all from the cases."""
    names = [corner["name"] for corner in corners(load_config(CONFIG))]
    for bench, (deck, files) in FILES.items():
        for name in names:
            folder = tmp_path / "spec" / bench / name
            folder.mkdir(parents=True)
            shutil.copy(cases[bench] / deck, folder / "run.sp")
            (folder / "cells.spice").write_text(EXTRACTED)
            for file in files:
                shutil.copy(cases[bench] / file, folder)
    return tmp_path / "spec"


def test_every_corner_is_read(spec):
    corner_list, sparam, noise, p1db = load(spec, CONFIG)
    names = [corner["name"] for corner in corner_list]
    assert names == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert set(sparam) == set(noise) == set(p1db) == set(names)

    for name in names:
        assert sparam[name]["hg"].at(2, 1, 28e9) == pytest.approx(-10.0, abs=0.05)
        assert sparam[name]["lg"].at(2, 1, 28e9) == pytest.approx(-20.0, abs=0.05)

        # The case's source is noisy, so the noiseless reading adds its own kT0 once more: 1 + 10.
        frequency, figure = noise[name]
        assert len(frequency) == 21
        assert min(figure) == pytest.approx(10 * math.log10(11), abs=0.05)
        assert max(figure) == pytest.approx(10 * math.log10(11), abs=0.05)

        for mode, gain, vs, low, high in (("hg", 16, 0.02, -30, -24), ("lg", 4, 0.1, -14, -11)):
            steps, point = p1db[name][mode]
            assert [round(step.input_dbm) for step in steps] == [-40, -30, -24, -20, -17, -14, -11, -9]
            for step in steps:
                assert step.gain_db == pytest.approx(tanh_gain_db(gain, vs, step.input_dbm), abs=0.02)
            assert low < point < high


def test_missing_corner_folder_fails(spec):
    shutil.rmtree(spec / "noise" / "slow_hot")
    with pytest.raises(RunError, match="no folder .*noise/slow_hot"):
        load(spec, CONFIG)


def test_missing_step_fails(spec):
    (spec / "p1db" / "fast_cold" / "p1db_hg_3.raw").unlink()
    with pytest.raises(RunError, match="p1db_hg_3.raw"):
        load(spec, CONFIG)


def test_missing_raw_fails(spec):
    (spec / "sparam" / "tt" / "sparam_lg.raw").unlink()
    with pytest.raises(rawfile.RawError, match="sparam_lg.raw"):
        load(spec, CONFIG)


def test_truncated_raw_fails(spec):
    cut(spec / "noise" / "fast_hot" / "noise_hg.raw")
    with pytest.raises(rawfile.RawError):
        load(spec, CONFIG)


def test_schematic_run_fails(spec):
    (spec / "sparam" / "slow_cold" / "cells.spice").write_text("* lna_core\n")
    with pytest.raises(RunError, match="not the extracted netlist"):
        load(spec, CONFIG)


def test_step_at_another_level_fails(spec):
    deck = spec / "p1db" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("foreach level -40 ", "foreach level -41 "))
    with pytest.raises(RunError, match="deck asked for -41 dBm"):
        load(spec, CONFIG)
