import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ENVIRONMENT, ROOT, assert_fails
from measure import oppoint

FMIN = 1.35
RN = 12.0
YOPT = complex(0.009, -0.011)


def synthetic(admittances, f_min=FMIN, rn=RN, y_opt=YOPT):
    admittances = np.asarray(admittances)
    return f_min + rn / admittances.real * np.abs(admittances - y_opt) ** 2


def run_oppoint(directory, netlist, header, path=None):
    environment = {**ENVIRONMENT, "SIGNOFF_DIR": str(directory), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_HEADER": str(header)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "measure.oppoint"], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


# NOISE-PARAMETER FIT
@pytest.mark.parametrize("y_opt", [YOPT, YOPT.conjugate(), complex(0.03, 0.004)])
def test_fit_recovers_known_parameters(y_opt):
    admittances = oppoint.SOURCE_ADMITTANCES
    f_min, rn, fitted = oppoint.fit_noise_parameters(admittances, synthetic(admittances, y_opt=y_opt))
    assert f_min == pytest.approx(FMIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert fitted.real == pytest.approx(y_opt.real, rel=1e-9)
    assert fitted.imag == pytest.approx(y_opt.imag, rel=1e-9)


def test_fit_on_other_admittances():
    admittances = [complex(g, b) for g in (0.005, 0.013, 0.05) for b in (-0.03, 0.01)]
    f_min, rn, fitted = oppoint.fit_noise_parameters(admittances, synthetic(admittances))
    assert (f_min, rn) == pytest.approx((FMIN, RN), rel=1e-9)
    assert abs(fitted - YOPT) < 1e-9 * abs(YOPT)


def test_fit_refuses_factors_off_the_form():
    admittances = oppoint.SOURCE_ADMITTANCES
    factors = synthetic(admittances)
    factors[4] += 0.01
    with pytest.raises(ValueError, match="depart"):
        oppoint.fit_noise_parameters(admittances, factors)


def test_fit_refuses_too_few_or_bad_points():
    admittances = oppoint.SOURCE_ADMITTANCES[:4]
    with pytest.raises(ValueError):
        oppoint.fit_noise_parameters(admittances, synthetic(admittances))
    one_conductance = [complex(0.02, b) for b in (-0.02, -0.01, 0.0, 0.01, 0.02)]
    with pytest.raises(ValueError):
        oppoint.fit_noise_parameters(one_conductance, synthetic(one_conductance))
    admittances = oppoint.SOURCE_ADMITTANCES
    factors = synthetic(admittances)
    factors[0] = math.nan
    with pytest.raises(ValueError):
        oppoint.fit_noise_parameters(admittances, factors)


def test_pad_behind_inductor(tmp_path):
    """A matched 10 dB pad at 290 K has Fmin = 10 dB at 50 ohm, and the inductor moves Zopt to 50 - j50."""
    block = (CASES / "pad_twoport.sp").read_text()
    f_min, rn, y_opt, _ = oppoint.noise_parameters(tmp_path, "Pad noise parameters", block)
    z_opt = 1 / y_opt
    assert 10 * math.log10(f_min) == pytest.approx(10.0, abs=0.01)
    assert z_opt.real == pytest.approx(50.0, abs=0.1)
    assert z_opt.imag == pytest.approx(-50.0, abs=0.1)
    assert rn > 0


# ROLES
def test_roles_of_case_netlist():
    roles = oppoint.assign_roles(oppoint.read_hbts(CASES / "roles_cells.spice"))
    counts = {role: len(units) for role, units in roles.items()}
    assert set(counts) == set(oppoint.ROLES)
    assert counts["q1"] == 2
    assert counts["q3"] == 3
    assert sum(counts.values()) == 18
    assert [device.name for device in roles["m1_ref"]] == ["xm1_xqr"]
    assert [device.name for device in roles["m2_sense"]] == ["xm2_xqs"]
    assert roles["q1"][1].line("out", "in", "0", "0") == "X11 out in 0 0 npn13g2 nx=6"


def test_core_nodes():
    ports, _ = oppoint.subcircuit(CASES / "roles_cells.spice", "lna_core")
    node, prefix, _ = oppoint.core_nodes(ports)
    assert prefix == "xdut.xcore."
    assert node("c1") == "xdut.xcore.c1"
    assert node("e1") == "xdut.e1"
    assert node("out") == "rfout"
    assert node("vcc") == "vcc"
    assert node("vss") == "vss"
    assert node("0") is None


def test_stray_hbt_fails(tmp_path):
    result = run_oppoint(tmp_path, CASES / "roles_stray.spice", tmp_path / "header.spice")
    assert_fails(result)
    assert "X16" in result.stderr


def test_role_without_device(tmp_path):
    text = (CASES / "roles_cells.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace("Xq4 c4 b4 e4 vss npn13g2 nx=10\n", ""))
    result = run_oppoint(tmp_path, netlist, tmp_path / "header.spice")
    assert_fails(result)
    assert "roles with no device: q4" in result.stderr


def test_ngspice_failure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib nokit/models.lib hbt_typ\n.temp 27\n.param vdd=1.8\n")
    result = run_oppoint(tmp_path, CASES / "roles_cells.spice", header)
    assert_fails(result)
    assert "ngspice failed on oppoint.sp" in result.stderr


def test_ngspice_missing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_oppoint(tmp_path, CASES / "roles_cells.spice", header, path=str(empty))
    assert_fails(result)
    assert "ngspice did not start" in result.stderr


def test_environment_missing(tmp_path):
    result = run_oppoint(tmp_path, CASES / "roles_cells.spice", "")
    assert_fails(result)
    assert "SIGNOFF_HEADER" in result.stderr
