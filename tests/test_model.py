import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ENVIRONMENT, ROOT, assert_fails, cut, run_ngspice
from measure import fit, model, network, rawfile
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


@pytest.mark.parametrize("capacitance", [4.04e-12, 8.08e-12])
def test_series_rc_of_the_tie(capacitance):
    frequency = np.linspace(20e9, 36e9, 33)
    impedance = 0.055 + 1 / (2j * np.pi * frequency * capacitance)
    assert fit.series_rc(frequency, impedance, 28e9) == pytest.approx((0.055, capacitance), rel=1e-3)


def test_series_rc_refuses_an_inductive_branch():
    frequency = np.linspace(20e9, 36e9, 33)
    with pytest.raises(ValueError, match="capacitive"):
        fit.series_rc(frequency, 0.1 + 2j * np.pi * frequency * 20e-12, 28e9)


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


# NETWORK

def test_network_reduces_a_divider():
    net = network.Network([1e9], ["a", "m"])
    net.impedance("a", "m", 30.0 + 0j)
    net.impedance("m", "0", 20.0 + 0j)
    assert net.ports(["a"])[0, 0, 0] == pytest.approx(1 / 50)


def test_network_grounds_named_nodes():
    net = network.Network([1e9], ["a"], grounded=("b",))
    net.impedance("a", "b", 10.0 + 0j)
    net.impedance("a", "0", 40.0 + 0j)
    assert net.ports(["a"])[0, 0, 0] == pytest.approx(0.125)


def test_network_source_pulls_current_out_of_its_node():
    # as I(out, vss) <+ g V(in) in Verilog-A: the port at out must feed the source
    net = network.Network([1e9], ["in", "out"])
    net.source("out", "0", "in", 0.1 + 0j)
    y = net.ports(["in", "out"])[0]
    assert y[1, 0] == pytest.approx(0.1)
    assert y[0, 1] == 0 and y[0, 0] == 0


def test_coupled_branches_follow_the_pair_equations():
    frequency = np.linspace(20e9, 50e9, 31)
    net = network.Network(frequency, ["n1", "n2", "ret"])
    common = fit.common_return(frequency, *RETURN)
    net.coupled(("n1", "ret"), ("n2", "ret"), LOSS + net.s * INDUCTANCE, net.s * COUPLING * INDUCTANCE)
    net.impedance("ret", "0", common)
    net.admittance("n1", "n2", net.s * BRIDGE)
    expected = fit.pair_y21(frequency, INDUCTANCE, COUPLING * INDUCTANCE, LOSS, common, BRIDGE)
    assert net.ports(["n1", "n2"])[:, 1, 0] == pytest.approx(expected, rel=1e-9)


def test_pair_frame_joins_the_far_ends():
    y = np.zeros((1, 8, 8), dtype=complex)
    y[0, 2, 2] = 2      # n1
    y[0, 5, 5] = 1      # p1
    y[0, 6, 3] = 4      # into p2 from n2
    y[0, 7, 5] = 8      # into vss2 from p1
    joined = network.pair_frame_ports(y)[0]
    assert joined[2, 2] == 3
    assert joined[3, 3] == 4
    assert joined[5, 2] == 8
    assert np.count_nonzero(joined) == 3


def quiet_interstage(shunt, strap):
    """Model parameters with only the lossless pair, Cc, equal shunts to the core's vss and its strap."""
    parameters = json.loads((CASES / "model_parameters.json").read_text())
    parameters.update({name: 0.0 for name in parameters if name.endswith(("_g", "_c", "_s2"))})
    parameters.update(rcoil=0.0, lcoil=INDUCTANCE, mcoil=COUPLING * INDUCTANCE, cc=BRIDGE, g1=0.0, g2=0.0,
                      cn1=shunt, cn2=shunt, cp1=0.0, cp2=0.0, lg_dg1=0.0, lg_dc1=0.0, ct=0.0, cs5=0.0,
                      rm=1e-9, lroute=0.0, ccoil=1.0, rtap=1e12, rstrap=1e-9, lstrap=strap, cgg=1e-30, cbias=1e-30)
    return parameters


def shared_strap_zero(shunt, strap):
    # Even mode L(1+k) with C plus 2 Ls of strap, odd mode L(1-k) with C + 2 Cc: Z21 = 0 where
    # both mode impedances agree, a quadratic in w^2.
    even, odd, bridged = INDUCTANCE * (1 + COUPLING), INDUCTANCE * (1 - COUPLING), shunt + 2 * BRIDGE
    a, b = even + 2 * strap, 2 * strap * even * shunt
    roots = np.roots([b * odd * bridged, -(a * odd * bridged + b - odd * even * shunt), a - odd])
    omega = np.sqrt(roots[np.isreal(roots) & (roots.real > 0)].real)
    return omega / (2 * np.pi)


def test_interstage_zero_of_the_lossless_pair():
    found = fit.interstage_zero(quiet_interstage(150e-15, 0.0))
    assert found == pytest.approx(LOSSLESS_ZERO_HZ, rel=1e-3)


def test_shared_strap_moves_the_interstage_zero():
    # Near 20 pH the two roots meet and the zero is gone, so a small strap is used.
    strap = 5e-12
    expected = shared_strap_zero(150e-15, strap)
    expected = expected[np.argmin(abs(expected - LOSSLESS_ZERO_HZ))]
    assert expected / LOSSLESS_ZERO_HZ - 1 > 0.01
    assert fit.interstage_zero(quiet_interstage(150e-15, strap)) == pytest.approx(expected, rel=1e-3)


def test_tie_puts_both_straps_in_parallel():
    # With a large Cgg the core's vss reaches the plane through both straps, as one of half the inductance
    strap = 5e-12
    parameters = quiet_interstage(150e-15, strap)
    parameters.update(rgg=0.0, cgg=1e-6, rstrap2=1e-9, lstrap2=strap, csupply=1e-30, cvout=1e-30, cn5=0.0)
    expected = shared_strap_zero(150e-15, strap / 2)
    expected = expected[np.argmin(abs(expected - LOSSLESS_ZERO_HZ))]
    alone = shared_strap_zero(150e-15, strap)
    assert abs(expected / alone[np.argmin(abs(alone - LOSSLESS_ZERO_HZ))] - 1) > 0.005
    assert fit.interstage_zero(parameters) == pytest.approx(expected, rel=1e-3)


def bounce_only():
    """Model parameters whose only coupling is the bounce, with the core's vss held to vss2 by a large Cgg."""
    parameters = json.loads((CASES / "model_parameters.json").read_text())
    parameters.update({name: 0.0 for name in parameters if name.endswith(("_g", "_c", "_s2"))})
    parameters.update(rgg=0.0, cgg=1e-6, bounce_g=0.15, bounce_c=-1e-14, bounce_s2=1.4e-23)
    return parameters


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_bounce_reaches_n1_through_a_copy_of_the_input_loop(mode):
    frequency = np.linspace(20e9, 50e9, 31)
    s = 2j * np.pi * frequency
    parameters = bounce_only()
    quiet = {**parameters, "bounce_g": 0.0, "bounce_c": 0.0, "bounce_s2": 0.0}
    change = (network.lna(parameters, frequency, mode, "blocks") - network.lna(quiet, frequency, mode, "blocks"))
    prefix, share = ("lg_", parameters["lg_share"]) if mode == "lg" else ("", 1.0)
    r, l, c = (parameters[prefix + name] for name in ("r1", "l1", "c1"))
    emf = (0.15 - 1e-14 * s + 1.4e-23 * s * s) / (1 + s * parameters["tau_coupling"])
    expected = share * parameters["gm1"] / (1 + s * parameters[prefix + "tau1"]) * emf / (1 + s * r * c + s * s * l * c)
    assert change[:, model.N1, model.CUT_VSS2] == pytest.approx(expected, rel=1e-4)
    assert change[:, model.RFIN, model.CUT_VSS2] == pytest.approx(0 * s, abs=1e-12)


def test_set_coupling_holds_the_value_at_28_ghz():
    parameters = {"tau_coupling": model.TAU_COUPLING, "bounce_s2": 0.0}
    centre, above = 2j * np.pi * 28e9, 2j * np.pi * 40e9
    model.set_coupling(parameters, "bounce", 0.03 + 0.04j)
    flat = network.coupling(parameters, "bounce", above)
    parameters["bounce_s2"] = 2e-23
    model.set_coupling(parameters, "bounce", 0.03 + 0.04j)
    assert network.coupling(parameters, "bounce", centre) == pytest.approx(0.03 + 0.04j, rel=1e-9)
    bent = network.coupling(parameters, "bounce", above)
    expected = 2e-23 * (above ** 2 - centre ** 2) / (1 + above * model.TAU_COUPLING)
    assert bent - flat == pytest.approx(expected, rel=1e-6)


def test_model_network_matches_the_compiled_model(tmp_path):
    osdi = ROOT / "build" / "model" / "lna.osdi"
    assert osdi.is_file(), "build/model/lna.osdi is missing; make model compiles it"
    parameters = json.loads((CASES / "model_parameters.json").read_text())
    for name, _, mode in model.MODES:
        card = model.model_card(name, {"mode": mode, **parameters})
        deck = model.write_deck(tmp_path, f"model_{name}.sp", "Model S-parameters", [
            f".include {CASES / 'model_header.spice'}", card, f"nlna rfin rfout 0 {name}",
            "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50"],
            [f"pre_osdi {osdi}", f"sp {model.SWEEP}", f"write model_{name}.raw {model.s_vectors(2)}"])
        result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, env=ENVIRONMENT)
        assert result.returncode == 0, result.stdout[-2000:]
        frequency, s = model.s_matrix(str(tmp_path / f"model_{name}.raw"), 2)
        expected = network.s_from_y(network.lna(parameters, frequency, name, "lna"))
        assert np.max(np.abs(s - expected)) < 1e-6


# FITS OF THE BLOCKS

def test_levenberg_finds_a_series_rc():
    s = 2j * np.pi * np.linspace(20e9, 40e9, 21)
    data = 12 + 1 / (s * 80e-15)
    values, rms = fit.levenberg(lambda x: (x[0] + 1 / (s * x[1]) - data) / abs(data).max(),
                                [30.0, 200e-15], [1e-3, 1e-18], [1e3, 1e-9])
    assert values == pytest.approx([12, 80e-15], rel=1e-6)
    assert rms < 1e-9


def test_levenberg_leaves_an_idle_element_at_its_bound():
    s = 2j * np.pi * np.linspace(20e9, 40e9, 21)
    data = 1 / (s * 80e-15)
    values, _ = fit.levenberg(lambda x: (x[0] + 1 / (s * x[1]) - data) / abs(data).max(),
                              [30.0, 200e-15], [1e-3, 1e-18], [1e3, 1e-9])
    assert values[0] == pytest.approx(1e-3, rel=1e-6)
    assert values[1] == pytest.approx(80e-15, rel=1e-4)


def test_complex_newton_solves_and_gives_up():
    def residual(x):
        return np.array([x[0] ** 2 - (1 + 2j), x[0] * x[1] + 0.5j])

    x = fit.complex_newton(residual, [1 + 1j, 0.1], scale=1.0)
    assert x[0] ** 2 == pytest.approx(1 + 2j, rel=1e-8)
    assert x[0] * x[1] == pytest.approx(-0.5j, rel=1e-8)
    with pytest.raises(ValueError, match="settle"):
        fit.complex_newton(residual, [1 + 1j, 0.1], scale=1.0, iterations=2)


def test_series_fit_bounds_a_negative_inductance():
    frequency = np.linspace(20e9, 36e9, 33)
    s = 2j * np.pi * frequency
    impedance = 30 - s * 5e-12 + 1 / (s * 100e-15)
    with pytest.raises(ValueError):
        fit.series_rlc(frequency, impedance, 24e9, 32e9)
    resistance, inductance, capacitance = fit.series_rlc(frequency, impedance, 24e9, 32e9,
                                                         allow_zero_inductance=True)
    assert (resistance, inductance) == (pytest.approx(30), 0.0)
    # the least-squares capacitance with L = 0 lies a few per cent under the true one
    assert 0.9 < capacitance / 100e-15 < 1.0


def test_relative_error_takes_the_worst_sample():
    data = np.array([1.0, 2.0, 4.0])
    assert fit.relative_error(data + [0.0, 0.4, 0.0], data) == pytest.approx(0.1)
    assert fit.relative_error(data + [0.0, 0.0, 0.4], data) == pytest.approx(0.1)
    assert fit.relative_error(data + [0.8, 0.0, 0.0], data) == pytest.approx(0.2)


def test_lag_and_gain_of_a_lagging_stage():
    value = 0.1 / (1 + 2j * np.pi * 28e9 * 2.5e-12)
    assert model.lag_and_gain(value, "stage") == pytest.approx((2.5e-12, 0.1))
    # a lead is held at no lag and its whole size kept as gain
    assert model.lag_and_gain(np.conj(value), "stage") == pytest.approx((0.0, abs(value)))
    with pytest.raises(model.ModelError, match="phase"):
        model.lag_and_gain(-value, "stage")


def test_blocking_capacitor_is_taken_out():
    # 5.7 mohm of the 1 uF in series with 100 ohm, so only a tight tolerance tells
    s = 2j * np.pi * 28e9
    y = np.array([[[1 / (100 + 1 / (s * model.BLOCKING))]]])
    assert model.without_blocking([28e9], y, [0])[0, 0, 0] == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("name, value, passes", [
    ("interstage_fit_error", 0.04, True), ("interstage_fit_error", 0.06, False),
    ("input_fit_error", 0.09, True), ("input_fit_error", 0.11, False),
    ("output_fit_error", 0.11, False), ("stage1_tanh_rms_db", 0.9, True), ("stage1_tanh_rms_db", 1.1, False)])
def test_fit_limits(name, value, passes):
    errors = {"input_fit_error": 0.01, name: value, "stage2_tanh_rms_db": 0.1}
    if passes:
        model.check_fits(errors)
    else:
        with pytest.raises(model.ModelError, match=name):
            model.check_fits(errors)


@pytest.mark.parametrize("mode, stage", [("hg", "stage 1"), ("lg", "stage 1 in low gain")])
def test_stage_phases_name_the_stage_that_leads(mode, stage):
    known = json.loads((CASES / "model_fitted.json").read_text())
    frequency = np.linspace(1e9, 70e9, 139)
    blocks = {name: network.lna(known, frequency, name, "blocks") for name, _, _ in model.MODES}
    # n1 and the pair's far end p1 together make n1's current with the pair joined
    blocks[mode][:, [model.N1, 5], model.RFIN] *= np.exp(1j * np.radians(3.0))
    phases = model.stage_phases(known, frequency, blocks)
    assert phases[stage] == pytest.approx(3.0, abs=1e-3)
    assert sum(abs(phase) for name, phase in phases.items() if name != stage) < 1e-3
    with pytest.raises(model.ModelError, match=stage):
        model.check_lags(known, frequency, blocks)


def test_impulse_response_must_die_away(tmp_path):
    folder = run_ngspice("pulse_response.sp", tmp_path / "decays")
    assert model.settles(str(folder / "model_hg_step.raw"))
    folder = run_ngspice("pulse_response.sp", tmp_path / "grows", replace=[("20n 1n)", "20n 10m)")])
    assert not model.settles(str(folder / "model_hg_step.raw"))


def test_truncated_impulse_response_fails(tmp_path):
    folder = run_ngspice("pulse_response.sp", tmp_path)
    cut(folder / "model_hg_step.raw")
    with pytest.raises(rawfile.RawError):
        model.settles(str(folder / "model_hg_step.raw"))


def test_block_fits_recover_a_known_model():
    # blocks made by the model's own equations from a fit at tt, so every fit has an exact answer
    known = json.loads((CASES / "model_fitted.json").read_text())
    frequency = np.linspace(1e9, 70e9, 139)
    blocks = {name: network.lna(known, frequency, name, "blocks") for name, _, _ in model.MODES}
    fitted = {name: known[name] for name in ("rcoil", "lcoil", "mcoil", "rout", "lout", "ct", "cout", "rgg", "cgg",
                                              "rfeed", "lfeed", "rstrap", "lstrap", "rstrap2", "lstrap2")}
    errors = {}
    model.fit_rounds(fitted, frequency, blocks, errors)
    model.check_fits(errors)
    assert errors["interstage_fit_error"] < 1e-3
    for name in ("r1", "lg_c1", "gm1", "tau1", "lg_share", "lg_tau1", "cc", "rm", "rbias", "bounce_s2", "c4", "gm2",
                 "tau2", "lg_dg1"):
        assert fitted[name] == pytest.approx(known[name], rel=1e-3), name
    s = 2j * np.pi * 28e9
    for name, *_ in model.COUPLINGS:
        assert network.coupling(fitted, name, s) == pytest.approx(network.coupling(known, name, s), rel=1e-3), name
    for name, _, _ in model.MODES:
        expected = network.s_from_y(network.lna(known, frequency, name, "lna"))[:, 1, 0]
        found = network.s_from_y(network.lna(fitted, frequency, name, "lna"))[:, 1, 0]
        assert fit.at(frequency, found, 28e9) == pytest.approx(fit.at(frequency, expected, 28e9), rel=1e-3)
    assert fit.interstage_zero(fitted) == pytest.approx(fit.interstage_zero(known), rel=1e-3)
