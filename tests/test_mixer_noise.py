import math
import subprocess
import sys

import pytest

from conftest import ENVIRONMENT, ROOT, assert_fails, cut, figures, run_measure, run_ngspice
from measure.mixer_noise import switching

BOLTZMANN = 1.380649e-23
HOT = [(".temp 16.85", ".temp 85")]
FILES = ("mixer_noise_gm.raw", "mixer_noise_rf.raw", "mixer_noise_port.raw", "mixer_noise_if.raw")


def expected_db(celsius, b1, weight, signal_hz=28e9, image_hz=21e9):
    """The case deck's noise figure from its own elements."""
    kelvin = celsius + 273.15
    source = 4 * BOLTZMANN * 290 * 50

    def gain(frequency):
        shunt = 1 / (1 / 50 + 2j * math.pi * frequency * 100e-15)
        return abs(0.09 * shunt / (50 + shunt))

    own = 4 * BOLTZMANN * kelvin * 50
    transconductor = (b1 / 2) ** 2 * sum(gain(f) ** 2 * (own + source) for f in (signal_hz, image_hz))
    load = 4 * BOLTZMANN * kelvin / 200
    pair = 10e-3 ** 2 * 4 * BOLTZMANN * kelvin * 1e3
    total = transconductor + 4 * (load + weight * pair)
    return 10 * math.log10(total / ((b1 / 2) ** 2 * gain(signal_hz) ** 2 * source))


def run(folder, *arguments):
    return run_measure("mixer_noise", folder, *arguments)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_ngspice("mixer_noise_known.sp", tmp_path_factory.mktemp("mixer_noise"))


def test_switching_limits():
    """A weak LO passes tanh's slope, b1 = u0 and sech^2 = 1; a strong one is a square wave."""
    coefficient, average = switching(0.01)
    assert coefficient == pytest.approx(0.01, rel=1e-4)
    assert average == pytest.approx(1.0, abs=1e-4)
    coefficient, average = switching(500.0)
    assert coefficient == pytest.approx(4 / math.pi, rel=1e-3)
    assert average == pytest.approx(2 / (math.pi * 500), rel=0.02)


def test_ideal_switch(known):
    """At +40 dBm per side the pair is a square wave, so (2/pi) and no pair noise."""
    values = figures(run(known, "--temperature", "16.85", "--lo-dbm", "40"))
    assert values["nf_ssb_db"] == pytest.approx(expected_db(16.85, 4 / math.pi, 0.0), abs=0.02)
    assert values["gm_signal_ms"] == pytest.approx(90 * abs(1 / (1 + (1 + 2j * math.pi * 28e9 * 100e-15 * 50))), rel=0.005)


def test_lo_at_minus_6_dbm(known):
    kelvin = 290.0
    u0 = 2 * math.sqrt(2 * 50 * 10 ** (-6 / 10) * 1e-3) / (2 * BOLTZMANN * kelvin / 1.602176634e-19)
    b1, weight = switching(u0)
    assert 0.05 < weight < 0.2
    values = figures(run(known, "--temperature", "16.85"))
    assert values["nf_ssb_db"] == pytest.approx(expected_db(16.85, b1, weight), abs=0.02)
    assert values["pair_share"] > 0.1


def test_image_and_signal_not_swapped(known):
    """With the LO at 31.5 GHz the signal is 35 GHz and the image 28 GHz, where the gain is higher."""
    values = figures(run(known, "--temperature", "16.85", "--lo-dbm", "40", "--lo", "31.5e9"))
    assert values["nf_ssb_db"] == pytest.approx(expected_db(16.85, 4 / math.pi, 0.0, 35e9, 28e9), abs=0.02)


def test_hot_circuit(tmp_path):
    """Thermal noise follows the circuit's temperature, the source's stays at 290 K."""
    folder = run_ngspice("mixer_noise_known.sp", tmp_path, replace=HOT)
    values = figures(run(folder, "--temperature", "85", "--lo-dbm", "40"))
    assert values["nf_ssb_db"] == pytest.approx(expected_db(85, 4 / math.pi, 0.0), abs=0.02)


def test_temperature_from_the_environment(known):
    environment = {**ENVIRONMENT, "SIGNOFF_TEMP": "16.85"}
    result = subprocess.run([sys.executable, "-m", "measure.mixer_noise", str(known), "--lo-dbm", "40"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert figures(result)["nf_ssb_db"] == pytest.approx(expected_db(16.85, 4 / math.pi, 0.0), abs=0.02)
    without = {name: value for name, value in ENVIRONMENT.items() if name != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, "-m", "measure.mixer_noise", str(known)],
                            cwd=ROOT, capture_output=True, text=True, env=without)
    assert_fails(result)


def test_wrong_if_load_fails(known, tmp_path):
    """A bench load of 50 ohm leaves the port a negative conductance. Without the pair's
    noise, taking the bench's 100 ohm as part of the port asks for more thermal noise than there is."""
    assert_fails(run(known, "--temperature", "16.85", "--if-ohms", "50"))
    folder = run_ngspice("mixer_noise_known.sp", tmp_path, replace=[("gpair ifn ifp x 0 10m", "gpair ifn ifp x 0 0")])
    assert figures(run(folder, "--temperature", "16.85"))["pair_share"] == pytest.approx(0, abs=1e-3)
    assert_fails(run(folder, "--temperature", "16.85", "--if-ohms", "1e9"))


def test_if_outside_sweep(known):
    assert_fails(run(known, "--temperature", "16.85", "--if-freq", "6e9"))


@pytest.mark.parametrize("name", FILES)
def test_missing_and_truncated(known, tmp_path, name):
    for other in FILES:
        if other != name:
            (tmp_path / other).write_bytes((known / other).read_bytes())
    assert_fails(run(tmp_path, "--temperature", "16.85"))
    copy = tmp_path / name
    copy.write_bytes((known / name).read_bytes())
    assert figures(run(tmp_path, "--temperature", "16.85"))["nf_ssb_db"] > 0
    cut(copy)
    assert_fails(run(tmp_path, "--temperature", "16.85"))
