import math

import pytest

from conftest import assert_fails, cut, figures, run_measure, run_ngspice

CASE = "standby_amplifier.sp"
CONTROL = "vctl ctl 0 pwl(0 0.01 3n 0.01 4n 2 6n 2 6.01n 1.5 8n 1.5 8.01n 2)"
PEAKS = ".param qa_peak=1.3 qb_peak=1.1 ma_peak=-1.0 mb_peak=0.9"
STOP = "tran 1p 13n 0 1p"
WINDOWS = ["--standby-window", 1e-9, 2e-9, "--step", 3e-9, "--final-window", 10e-9, 13e-9]


def control(points):
    return "vctl ctl 0 pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def undecided(result, reason):
    """The turn-on figure is left out with its reason, and the stress figures still stand."""
    values = figures(result)
    assert "turn_on_ns" not in values and "final_gain_db" not in values
    assert values["vce_max_v"] > 0 and values["standby_ma"] > 0
    assert "turn_on_ns not measured" in result.stderr and reason in result.stderr


def comments(result):
    return [line for line in result.stdout.splitlines() if line.startswith("#")]


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    return run_ngspice(CASE, tmp_path_factory.mktemp("standby"))


def test_standby_amplifier(settled):
    """The gain is inside the band from 4 ns, dips 2.5 dB from 6 to 8 ns and stays from 8 ns."""
    result = run_measure("standby", settled, *WINDOWS)
    values = figures(result)
    assert values["standby_ma"] == pytest.approx(0.15, abs=1e-3)
    assert values["turn_on_ns"] == pytest.approx(5.0, abs=0.25)
    assert values["final_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert values["vce_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert comments(result) == [
        "# vce_max_v at qa, 2.00 ns (standby), largest over the whole run",
        "# mos_max_v at ma_gs, 2.50 ns (standby), largest over the whole run",
    ]


def test_worst_in_the_other_order(tmp_path):
    """qb and mb_ds now peak highest, mb_ds at a positive 1 V against ma_gs at a negative 0.9 V."""
    run = run_ngspice(CASE, tmp_path, replace=[(PEAKS, ".param qa_peak=1.1 qb_peak=1.4 ma_peak=-0.9 mb_peak=1.0")])
    result = run_measure("standby", run, *WINDOWS)
    values = figures(result)
    assert values["vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert values["mos_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert comments(result) == [
        "# vce_max_v at qb, 5.00 ns (after the step), largest over the whole run",
        "# mos_max_v at mb_ds, 6.00 ns (after the step), largest over the whole run",
    ]


def test_no_mos_device(tmp_path):
    run = run_ngspice(CASE, tmp_path, replace=[("set mos_vectors = ( vmos_ma_gs vmos_mb_ds )", "set mos_vectors = ( )")])
    result = run_measure("standby", run, *WINDOWS)
    values = figures(result)
    assert "mos_max_v" not in values
    assert values["vce_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert "mos_max_v not measured" in result.stderr
    assert "# mos_max_v not measured" in result.stdout


def test_late_settling(tmp_path):
    late = control([(0, 0.01), (3, 0.01), (4, 2), (6, 2), (6.01, 1.5), (58, 1.5), (58.01, 2)])
    run = run_ngspice(CASE, tmp_path, replace=[(CONTROL, late), (STOP, "tran 1p 66n 0 1p")])
    values = figures(run_measure("standby", run, *WINDOWS[:5], "--final-window", 60e-9, 64e-9))
    assert values["turn_on_ns"] == pytest.approx(55.0, abs=0.25)


def test_final_window_across_the_last_change(tmp_path):
    late = control([(0, 0.01), (3, 0.01), (4, 2), (6, 2), (6.01, 1.5), (58, 1.5), (58.01, 2)])
    run = run_ngspice(CASE, tmp_path, replace=[(CONTROL, late), (STOP, "tran 1p 66n 0 1p")])
    undecided(run_measure("standby", run, *WINDOWS[:5], "--final-window", 55e-9, 61e-9), "does not show it settled")


def test_gain_still_rising(tmp_path):
    rising = control([(0, 0.01), (3, 0.01), (4, 2), (13, 2.6)])
    run = run_ngspice(CASE, tmp_path, replace=[(CONTROL, rising)])
    undecided(run_measure("standby", run, *WINDOWS), "does not show it settled")


def test_gain_never_in_band(tmp_path):
    """The gain toggles between 1 and 3 every 0.5 ns, so both halves of the final window agree."""
    points = [(0, 0.01), (3, 0.01)]
    for index in range(20):
        level = 1 if index % 2 == 0 else 3
        points += [(3 + 0.5 * index + 0.001, level), (3 + 0.5 * (index + 1), level)]
    run = run_ngspice(CASE, tmp_path, replace=[(CONTROL, control(points))])
    undecided(run_measure("standby", run, *WINDOWS[:5], "--final-window", 11e-9, 13e-9), "after the final window starts")


def test_no_turn_on(tmp_path):
    run = run_ngspice(CASE, tmp_path, replace=[(CONTROL, control([(0, 2), (13, 2)]))])
    undecided(run_measure("standby", run, *WINDOWS), "shows no turn-on")


@pytest.mark.parametrize("arguments", [
    ["--standby-window", 1e-9, 2e-9, "--step", 3.5e-9],         # references already on before the step
    ["--standby-window", 0.55e-9, 0.6e-9, "--step", 0.6e-9],    # references still off 2 ns after the step
    ["--standby-window", 0.1e-9, 0.4e-9, "--step", 3e-9],       # supply still ramping
    ["--standby-window", 2.5e-9, 3.5e-9, "--step", 3e-9],       # standby window past the step
    ["--standby-window", -1e-9, 0.5e-9, "--step", 3e-9],        # standby window before the run
])
def test_bad_standby_window_or_step(settled, arguments):
    assert_fails(run_measure("standby", settled, *arguments, *WINDOWS[5:]))


@pytest.mark.parametrize("window", [(12e-9, 14e-9), (10e-9, 10.04e-9), (2e-9, 2.9e-9), (11e-9, 10e-9)])
def test_bad_final_window(settled, window):
    assert_fails(run_measure("standby", settled, *WINDOWS[:5], "--final-window", *window))


@pytest.mark.parametrize("arguments", [["--step", "3n"], ["--final-window", 10e-9], ["--slice", 1e-12]])
def test_bad_arguments(settled, arguments):
    assert_fails(run_measure("standby", settled, *WINDOWS, *arguments))


@pytest.mark.parametrize("vector", ["supply_i", "iref2_i", "vce_qa vce_qb"])
def test_missing_vector(tmp_path, vector):
    write = "write standby.raw v(rfemf) v(rfout) supply_v supply_i iref1_i iref2_i vce_qa vce_qb $mos_vectors"
    run = run_ngspice(CASE, tmp_path, replace=[(write, write.replace(f" {vector} ", " "))])
    assert_fails(run_measure("standby", run, *WINDOWS))


def test_missing_truncated_and_garbled(settled, tmp_path):
    assert_fails(run_measure("standby", tmp_path, *WINDOWS))
    blob = (settled / "standby.raw").read_bytes()
    copy = tmp_path / "standby.raw"
    copy.write_bytes(blob)
    cut(copy, 0.9)
    assert_fails(run_measure("standby", tmp_path, *WINDOWS))
    for old, new in [(b"No. Points:", b"No. Pointz:"), (b"No. Variables: 11", b"No. Variables: 1l")]:
        assert old in blob
        copy.write_bytes(blob.replace(old, new, 1))
        assert_fails(run_measure("standby", tmp_path, *WINDOWS))
