import pytest

from conftest import assert_fails, cut, figures, run_measure, run_ngspice

CASE = "mixer_ideal.sp"
WINDOWS = ["--window", 1e-9, 3e-9, "--off", 3e-9, "--standby-window", 4e-9, 6e-9]
LEAKAGE = ["--leakage-only", "--window", 1e-9, 3e-9]
PARAMS = ".param gain1=3 gain2=0 gain3=-3 lo_if=-10 lo_rf=-70 tone=6.3246m"
PEAKS = ".param qa_peak=1.3 qb_peak=1.4 ma_peak=-1.0 mb_peak=0.9"
WRITE = ("write mixer.raw v(rfemf) v(rf) v(lop_emf) v(lon_emf) v(ifp) v(ifn) supply_v supply_i iref_i headroom_iref3 "
         "vce_qa vce_qb vmos_ma_gs vmos_mb_ds")


def comments(result):
    return [line for line in result.stdout.splitlines() if line.startswith("#")]


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_ngspice(CASE, tmp_path_factory.mktemp("mixer"))


def test_ideal_mixer(ideal):
    result = run_measure("mixer", ideal, *WINDOWS)
    values = figures(result)
    assert values["gain_2ghz_db"] == pytest.approx(3.0, abs=0.02)
    assert values["gain_3p5ghz_db"] == pytest.approx(0.0, abs=0.02)
    assert values["gain_5ghz_db"] == pytest.approx(-3.0, abs=0.02)
    assert values["lo_if_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert values["lo_rf_dbm"] == pytest.approx(-70.0, abs=0.02)
    assert values["power_mw"] == pytest.approx(1.8 * (10 + 0.5), abs=0.01)
    assert values["pin_headroom_v"] == pytest.approx(0.9, abs=1e-3)
    assert values["standby_current_ma"] == pytest.approx(0.12, abs=1e-3)
    assert values["vce_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert values["standby_vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert values["standby_mos_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert comments(result) == ["# vce_max_v at qa", "# mos_max_v at ma_gs",
                                "# standby_vce_max_v at qb", "# standby_mos_max_v at mb_ds",
                                "# tone -40.00 dBm available per source", "# LO -6.00 dBm available per source"]


def test_each_if_from_its_own_tone(tmp_path):
    """Gains and LO levels in the other order: the LO stronger at rf than in the IF load."""
    run = run_ngspice(CASE, tmp_path, replace=[(PARAMS, ".param gain1=-4 gain2=1 gain3=5 lo_if=-75 lo_rf=-20 tone=6.3246m")])
    values = figures(run_measure("mixer", run, *WINDOWS))
    assert values["gain_2ghz_db"] == pytest.approx(-4.0, abs=0.02)
    assert values["gain_3p5ghz_db"] == pytest.approx(1.0, abs=0.02)
    assert values["gain_5ghz_db"] == pytest.approx(5.0, abs=0.02)
    assert values["lo_if_dbm"] == pytest.approx(-75.0, abs=0.02)
    assert values["lo_rf_dbm"] == pytest.approx(-20.0, abs=0.02)


def test_worst_in_the_other_order(tmp_path):
    """qb and mb now peak highest before the reference goes off, qa and ma after it."""
    run = run_ngspice(CASE, tmp_path, replace=[(PEAKS, ".param qa_peak=1.05 qb_peak=0.95 ma_peak=-0.6 mb_peak=0.4")])
    result = run_measure("mixer", run, *WINDOWS)
    values = figures(result)
    assert values["vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert values["standby_vce_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert values["standby_mos_max_v"] == pytest.approx(0.5, abs=1e-3)
    assert comments(result)[:4] == ["# vce_max_v at qb", "# mos_max_v at mb_ds",
                                    "# standby_vce_max_v at qa", "# standby_mos_max_v at ma_gs"]


def test_leakage_only(ideal):
    result = run_measure("mixer", ideal, *LEAKAGE)
    assert figures(result) == {"lo_rf_dbm": pytest.approx(-70.0, abs=0.02)}


@pytest.mark.parametrize("replace", [
    ("vtone2 tone1 tone2 dc 0 sin(0 {tone} 28e9)", "vtone2 tone1 tone2 dc 0"),
    ("let supply_i = -i(vsupply)", "let supply_i = i(vsupply)"),
    ("iref3 0 ref_src pwl(0 0 0.2n 0.5m 3n 0.5m 3.01n 0)", "iref3 0 ref_src pwl(0 0 0.2n 0.5m)"),
    ("iref3 0 ref_src pwl(0 0 0.2n 0.5m 3n 0.5m 3.01n 0)", "iref3 ref_src 0 pwl(0 0 0.2n 0.5m 3n 0.5m 3.01n 0)"),
    ("vsupply supply 0 pwl(0 0 0.2n 1.8)", "vsupply supply 0 pwl(0 0 0.2n 1.8 3.5n 1.8 5n 0.9)"),
])
def test_broken_run(tmp_path, replace):
    """A missing tone, a supply current of the wrong sign, a reference that stays on or flows out
    of the pin, and a supply that sags in standby."""
    run = run_ngspice(CASE, tmp_path, replace=[replace])
    assert_fails(run_measure("mixer", run, *WINDOWS))


@pytest.mark.parametrize("replace", [
    ("vlop lop_emf 0 dc 0 sin(0 0.31698 24.5e9)", "vlop lop_emf 0 dc 0"),
    ("vlon lon_emf 0 dc 0 sin(0 -0.31698 24.5e9)", "vlon lon_emf 0 dc 0 sin(0 0.31698 24.5e9)"),
    ("vlon lon_emf 0 dc 0 sin(0 -0.31698 24.5e9)", "vlon lon_emf 0 dc 0 sin(0 -0.3 24.5e9)"),
])
@pytest.mark.parametrize("arguments", [WINDOWS, LEAKAGE])
def test_lo_missing_or_unbalanced(tmp_path, replace, arguments):
    """An LO source off, both sides in phase, or one side 5 % short."""
    run = run_ngspice(CASE, tmp_path, replace=[replace])
    assert_fails(run_measure("mixer", run, *arguments))


def test_leakage_below_the_noise_of_the_solver(tmp_path):
    """No LO at rf at all is a figure, far below any limit, and not an error."""
    run = run_ngspice(CASE, tmp_path, replace=[("10^({lo_rf}/10))*sin", "0*10^({lo_rf}/10))*sin")])
    assert figures(run_measure("mixer", run, *LEAKAGE))["lo_rf_dbm"] < -150


@pytest.mark.parametrize("dropped", ["headroom_iref3", "v(ifn)", "iref_i", "v(lon_emf)", "vce_qa vce_qb", "vmos_ma_gs vmos_mb_ds"])
def test_missing_vector(tmp_path, dropped):
    run = run_ngspice(CASE, tmp_path, replace=[(WRITE, WRITE.replace(f" {dropped}", ""))])
    assert_fails(run_measure("mixer", run, *WINDOWS))


@pytest.mark.parametrize("arguments", [
    ["--window", 1.5e-9, 3e-9, "--off", 3e-9, "--standby-window", 4e-9, 6e-9],     # under one 2 ns period
    ["--window", 2e-9, 4e-9, "--off", 3e-9, "--standby-window", 4e-9, 6e-9],       # window past the step
    ["--window", 1e-9, 3e-9, "--off", 3e-9, "--standby-window", 2.5e-9, 4.5e-9],   # standby before the step
    ["--window", 1e-9, 3e-9, "--off", 3e-9, "--standby-window", 4e-9, 7e-9],       # past the run
    ["--window", 1e-9, 3e-9, "--off", 1e-9, "--standby-window", 4e-9, 6e-9],       # step before the window
    ["--window", 1e-9, 3e-9, "--standby-window", 4e-9, 6e-9],                      # no step
    ["--leakage-only", "--window", 1e-9, 3e-9, "--off", 3e-9],
    ["--leakage-only", "--window", 1.5e-9, 3e-9],
])
def test_bad_arguments(ideal, arguments):
    assert_fails(run_measure("mixer", ideal, *arguments))


@pytest.mark.parametrize("name, arguments", [("mixer.raw", WINDOWS), ("mixer_leak.raw", LEAKAGE)])
def test_missing_truncated_and_garbled(ideal, tmp_path, name, arguments):
    assert_fails(run_measure("mixer", tmp_path, *arguments))
    blob = (ideal / name).read_bytes()
    copy = tmp_path / name
    copy.write_bytes(blob)
    cut(copy, 0.9)
    assert_fails(run_measure("mixer", tmp_path, *arguments))
    for old, new in [(b"No. Points:", b"No. Pointz:"), (b"No. Variables:", b"No. Variables: x")]:
        assert old in blob
        copy.write_bytes(blob.replace(old, new, 1))
        assert_fails(run_measure("mixer", tmp_path, *arguments))
