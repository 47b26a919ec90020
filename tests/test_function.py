import math

import pytest

from conftest import assert_fails, cut, run_measure, run_ngspice

WINDOWS = ["--hg-window", 2.6e-9, 3.5e-9, "--lg-window", 1.6e-9, 2.5e-9]


def read(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    return {name: float(value) for name, value in values.items()}, [line for line in lines if line.startswith("#")]


def test_linear_amplifier(function_run):
    values, comments = read(run_measure("function", function_run, *WINDOWS))
    assert values["hg_gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert values["lg_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert values["power_mw"] == pytest.approx(1.8 * (10 + 0.25), abs=0.01)
    assert values["vce_max_v"] == pytest.approx(1.8 + 2 * 6.3e-3, abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(0.55 * 1.8, abs=1e-3)
    assert values["pin_headroom_v"] == pytest.approx(1.8 - 0.3, abs=1e-3)
    assert comments == ["# vce_max at qa", "# mos_max at mb_gd", "# pin_headroom at iref2"]


def test_worst_pin_and_pair_in_the_other_order(tmp_path):
    """The larger reference on the first pin and the larger pair on the first device."""
    folder = run_ngspice("linear_function.sp", tmp_path, replace=[
        ("iref1 0 ref1a dc 100u", "iref1 0 ref1a dc 150u"),
        ("iref2 0 ref2a dc 150u", "iref2 0 ref2a dc 100u"),
        ("let vmos_ma_gs = 0.4 * v(vcc)", "let vmos_ma_gs = -0.6 * v(vcc)"),
    ])
    values, comments = read(run_measure("function", folder, *WINDOWS))
    assert values["mos_max_v"] == pytest.approx(0.6 * 1.8, abs=1e-3)
    assert values["pin_headroom_v"] == pytest.approx(1.8 - 0.3, abs=1e-3)
    assert values["power_mw"] == pytest.approx(1.8 * (10 + 0.25), abs=0.01)
    assert comments[1:] == ["# mos_max at ma_gs", "# pin_headroom at iref1"]


@pytest.mark.parametrize("dropped", [" headroom_iref2 vmos", " vmos_ma_gs vmos_mb_gd\n"])
def test_missing_vectors(tmp_path, dropped):
    kept = " vmos" if dropped.endswith("vmos") else "\n"
    folder = run_ngspice("linear_function.sp", tmp_path, replace=[(dropped, kept)])
    assert_fails(run_measure("function", folder, *WINDOWS))


def test_windows_swapped(function_run):
    """Power follows the high-gain window: 5 mA of load in the low-gain one."""
    swapped = WINDOWS[:1] + WINDOWS[4:] + WINDOWS[3:4] + WINDOWS[1:3]
    values, _ = read(run_measure("function", function_run, *swapped))
    assert values["hg_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert values["power_mw"] == pytest.approx(1.8 * (5 + 0.25), abs=0.01)


@pytest.mark.parametrize("window", [(3.0e-9, 3.6e-9), (-1e-9, 0.5e-9), (3.0e-9, 2.9e-9), (3.0e-9, 3.01e-9)])
def test_window_outside_run(function_run, window):
    assert_fails(run_measure("function", function_run, "--hg-window", *window, *WINDOWS[3:]))


def test_missing_and_truncated(function_run, tmp_path):
    assert_fails(run_measure("function", tmp_path, *WINDOWS))
    copy = tmp_path / "function.raw"
    copy.write_bytes((function_run / "function.raw").read_bytes())
    cut(copy, 0.9)
    assert_fails(run_measure("function", tmp_path, *WINDOWS))
