import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ENVIRONMENT, ROOT, assert_fails, run_ngspice
from measure import fit, rawfile
from measure.model import tone
from measure.zero import find_zero

INDUCTANCE = 140e-12
COUPLING = 0.36
BRIDGE = 50e-15
LOSS = 2 * math.pi * 28e9 * INDUCTANCE / 12
LOSSLESS_ZERO_HZ = math.sqrt(COUPLING / (INDUCTANCE * BRIDGE * (1 - COUPLING ** 2))) / (2 * math.pi)
RETURN = (4.9, 14e-12, 4e-12)


# TANH STAGE

@pytest.fixture(scope="module")
def tanh_runs(tmp_path_factory):
    folders = {}
    for name, imax in (("given", "8m"), ("double", "16m")):
        folders[name] = run_ngspice("tanh_stage.sp", tmp_path_factory.mktemp(f"tanh_{name}"),
                                    replace=[("imax=8m", f"imax={imax}")])
    return folders


def stage_points(folder):
    drives, currents = [], []
    for index in range(5):
        drive, output = tone(str(folder / f"tanh_stage_{index}.raw"), "v(drive)", "v(out)")
        drives.append(drive)
        currents.append(output / 50)
    return drives, currents


@pytest.mark.parametrize("name, imax", [("given", 8e-3), ("double", 16e-3)])
def test_tanh_fit_finds_gm_and_limit(tanh_runs, name, imax):
    gm, limit, rms_db = fit.fit_tanh(*stage_points(tanh_runs[name]))
    assert gm == pytest.approx(0.2, rel=0.01)
    assert limit == pytest.approx(imax, rel=0.02)
    assert rms_db < 0.05


def test_tanh_fit_of_synthetic_points():
    drives = np.array([1e-3, 10e-3, 30e-3, 50e-3])
    gm, limit, _ = fit.fit_tanh(drives, fit.tanh_fundamental(drives, 0.05, 1e-3))
    assert gm == pytest.approx(0.05, rel=1e-4)
    assert limit == pytest.approx(1e-3, rel=1e-4)


def test_tanh_fit_refuses_a_linear_stage():
    drives = np.array([1e-3, 10e-3, 30e-3])
    with pytest.raises(ValueError, match="compression"):
        fit.fit_tanh(drives, 0.1 * drives)


def test_describing_function_limits():
    assert fit.describing([1e-6])[0] == pytest.approx(1.0, rel=1e-6)
    # a hard limiter's fundamental is 4/pi of its level
    assert fit.describing([1e4])[0] * 1e4 == pytest.approx(4 / math.pi, rel=1e-3)


# COUPLED PAIR

def test_lossless_pair_zero():
    found = fit.pair_zero(INDUCTANCE, COUPLING * INDUCTANCE, 0, 0, 0, 1.0, BRIDGE)
    assert found == pytest.approx(LOSSLESS_ZERO_HZ, rel=1e-3)


def test_opposite_coupling_has_no_zero():
    assert fit.pair_zero(INDUCTANCE, -COUPLING * INDUCTANCE, 0, 0, 0, 1.0, BRIDGE) is None


def lossy_dip(common_resistance):
    """Frequency and |Y21| of the pair's lowest point from 30 to 50 GHz."""
    frequency = np.linspace(30e9, 50e9, 2001)
    common = fit.common_return(frequency, common_resistance, 0, 1.0)
    magnitude = np.abs(fit.pair_y21(frequency, INDUCTANCE, COUPLING * INDUCTANCE, LOSS, common, BRIDGE))
    return frequency[np.argmin(magnitude)], magnitude.min()


def test_common_return_deepens_the_lossy_zero():
    # The coils' loss leaves a shallow dip in Y21; the computed common return cancels it.
    best = 2 * COUPLING * LOSS / (1 - COUPLING) ** 2
    _, shallow = lossy_dip(0)
    frequency, deep = lossy_dip(best)
    assert 20 * math.log10(shallow / deep) > 20
    assert frequency == pytest.approx(LOSSLESS_ZERO_HZ, rel=0.03)
    assert fit.pair_zero(INDUCTANCE, COUPLING * INDUCTANCE, LOSS, best, 0, 1.0, BRIDGE) == pytest.approx(
        frequency, rel=1e-3)


@pytest.fixture(scope="module")
def pair_with_return(tmp_path_factory):
    resistance, inductance, capacitance = RETURN
    return run_ngspice("coupled_lossy_sp.sp", tmp_path_factory.mktemp("pair_return"), replace=[
        ("vreturn ret 0 0", f"rreturn ret x {resistance}\nlreturn x y {inductance}\ncreturn y 0 {capacitance}")])


def test_pair_equations_match_the_circuit(pair_with_return):
    plot = rawfile.last_plot(pair_with_return / "sparam_hg.raw", ["frequency", "y_2_1"])
    frequency = np.real(plot["frequency"])
    common = fit.common_return(frequency, *RETURN)
    model = fit.pair_y21(frequency, INDUCTANCE, COUPLING * INDUCTANCE, LOSS, common, BRIDGE)
    assert np.max(np.abs(model - plot["y_2_1"]) / np.abs(plot["y_2_1"]).max()) < 1e-3
    circuit_zero = find_zero(frequency, plot["y_2_1"], 20e9, 60e9)
    assert circuit_zero is not None
    assert fit.pair_zero(INDUCTANCE, COUPLING * INDUCTANCE, LOSS, *RETURN, BRIDGE) == pytest.approx(
        circuit_zero, rel=0.005)


# FITS OF LINEAR BLOCKS

def test_series_fit():
    frequency = np.linspace(20e9, 36e9, 33)
    impedance = 37 + 2j * np.pi * frequency * 0.33e-9 + 1 / (2j * np.pi * frequency * 110e-15)
    assert fit.series_rlc(frequency, impedance, 24e9, 32e9) == pytest.approx((37, 0.33e-9, 110e-15), rel=1e-6)


def test_series_fit_refuses_a_shunt_capacitor():
    frequency = np.linspace(20e9, 36e9, 33)
    with pytest.raises(ValueError):
        fit.series_rlc(frequency, 1 / (2j * np.pi * frequency * 100e-15) * 0 + 10 + 5j, 24e9, 32e9)


def test_admittance_of_a_series_resistor():
    # a 25 ohm series resistor between two 50 ohm ports
    s = np.array([[[0.2, 0.8], [0.8, 0.2]]], dtype=complex)
    y = fit.y_from_s(s)[0]
    assert y == pytest.approx(np.array([[0.04, -0.04], [-0.04, 0.04]]))


# FAILURES

def run_model(tmp_path, netlist, osdi):
    environment = {**ENVIRONMENT, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "model_header.spice"),
                   "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, "-m", "measure.model", "--osdi", str(osdi)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_failed_simulation_fails_the_bench(tmp_path):
    result = run_model(tmp_path, CASES / "model_core_unknown_devices.spice", CASES / "model_header.spice")
    assert_fails(result)
    assert "passives.sp" in result.stderr


def test_missing_model_fails_the_bench(tmp_path):
    result = run_model(tmp_path, CASES / "model_core_unknown_devices.spice", tmp_path / "nothing.osdi")
    assert_fails(result)
    assert "make model" in result.stderr


def test_bench_needs_signoff(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in ENVIRONMENT.items() if not key.startswith("SIGNOFF_")})
    assert_fails(result)
