import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# HELPERS
def two_pole(frequency, gain, first_pole, second_pole):
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def two_pole_margin(gain, first_pole, second_pole):
    """Unity frequency and phase margin of gain / ((1 + jf/p1)(1 + jf/p2)), solved in f squared."""
    roots = np.roots([1 / (first_pole**2 * second_pole**2),
                      1 / first_pole**2 + 1 / second_pole**2,
                      1 - gain**2])
    unity = np.sqrt(max(roots.real))
    margin = 180 - np.degrees(np.arctan(unity / first_pole) + np.arctan(unity / second_pole))
    return unity, margin


def probe_vectors(forward, loading):
    """Both injection runs of a loop whose driving side has Thevenin gain -forward and
    whose output impedance times the load admittance is loading; its return ratio is
    forward / (1 + loading)."""
    voltage_ratio = forward + loading
    current_ratio = (1 + forward) / loading
    line_v = -1 / (1 + voltage_ratio)
    drive_v = voltage_ratio / (1 + voltage_ratio)
    probe_i = -current_ratio / (1 + current_ratio)
    return drive_v, line_v, probe_i


def write_raw(path, frequency, drive_v, line_v, probe_i):
    names = [("frequency", "frequency"), ("v(drive_v)", "voltage"),
             ("v(line_v)", "voltage"), ("i(probe_i)", "current")]
    lines = ["Title: synthetic loop", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        values = [complex(frequency[point]), drive_v[point], line_v[point], probe_i[point]]
        lines.append(f"{point}\t{values[0].real:.16e},{values[0].imag:.16e}")
        lines += [f"\t{value.real:.16e},{value.imag:.16e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_loop(path, frequency, forward, loading=0.5):
    write_raw(path, frequency, *probe_vectors(forward, loading))


def run_measure(folder):
    result = subprocess.run([sys.executable, "-m", "measure.loop", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


FREQUENCY = np.logspace(3, 11, 401)


# KNOWN LOOPS
def test_behavioural_two_pole_loop_through_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "loop_twopole.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_twopole.sp"], cwd=tmp_path, check=True,
                   capture_output=True, text=True)

    code, figures = run_measure(tmp_path)

    unity, margin = two_pole_margin(500, 100e3, 50e6)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["phase_margin_twopole_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["unity_gain_twopole_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def test_synthetic_loaded_loop(tmp_path):
    forward = two_pole(FREQUENCY, 2600, 1e6, 300e6)
    write_loop(tmp_path / "loop_synthetic.raw", FREQUENCY, forward, loading=0.3)

    code, figures = run_measure(tmp_path)

    unity, margin = two_pole_margin(2600 / 1.3, 1e6, 300e6)
    assert code == 0
    assert figures["phase_margin_synthetic_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["unity_gain_synthetic_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def test_phase_beyond_minus_180_gives_negative_margin():
    gain = two_pole(FREQUENCY, 1e4, 1e5, 3e5) * np.exp(-2j * np.pi * FREQUENCY * 2e-9)
    margin, _ = loop.phase_margin(FREQUENCY, gain)
    assert margin < -10


# WORST LOOP
@pytest.mark.parametrize("second_poles", [(20e6, 2e9), (2e9, 20e6)])
def test_worst_loop_in_both_orders(tmp_path, second_poles):
    expected = {}
    for name, pole in zip(("first", "second"), second_poles):
        write_loop(tmp_path / f"loop_{name}.raw", FREQUENCY, two_pole(FREQUENCY, 1500, 1e5, pole), loading=0.5)
        expected[name] = two_pole_margin(1000, 1e5, pole)[1]

    code, figures = run_measure(tmp_path)

    assert code == 0
    assert abs(expected["first"] - expected["second"]) > 20
    assert figures["phase_margin_deg"] == pytest.approx(min(expected.values()), abs=1.0)
    assert figures["phase_margin_first_deg"] == pytest.approx(expected["first"], abs=1.0)
    assert figures["phase_margin_second_deg"] == pytest.approx(expected["second"], abs=1.0)


# LOOPS THAT MUST FAIL
def test_loop_without_unity_crossing_fails(tmp_path):
    frequency = np.logspace(3, 9, 301)
    write_loop(tmp_path / "loop_high.raw", frequency, two_pole(frequency, 1e6, 1e4, 1e12))

    code, figures = run_measure(tmp_path)

    assert code != 0
    assert "phase_margin_deg" not in figures


def test_loop_below_unity_at_low_frequency_fails(tmp_path):
    write_loop(tmp_path / "loop_weak.raw", FREQUENCY, two_pole(FREQUENCY, 0.5, 1e6, 1e8))
    code, figures = run_measure(tmp_path)
    assert code != 0
    assert not figures


def test_positive_feedback_fails(tmp_path):
    write_loop(tmp_path / "loop_flipped.raw", FREQUENCY, two_pole(FREQUENCY, -1000, 1e5, 1e9))
    code, figures = run_measure(tmp_path)
    assert code != 0
    assert not figures


def test_one_bad_loop_fails_the_set(tmp_path):
    write_loop(tmp_path / "loop_good.raw", FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 1e9))
    write_loop(tmp_path / "loop_weak.raw", FREQUENCY, two_pole(FREQUENCY, 0.5, 1e6, 1e8))
    code, figures = run_measure(tmp_path)
    assert code != 0
    assert "phase_margin_deg" not in figures


# MISSING OR GARBLED INPUT
def test_folder_without_raw_fails(tmp_path):
    code, figures = run_measure(tmp_path)
    assert code != 0
    assert not figures


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "loop_cut.raw"
    write_loop(path, FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 1e9))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    code, figures = run_measure(tmp_path)
    assert code != 0
    assert not figures


def test_raw_without_probe_current_fails(tmp_path):
    path = tmp_path / "loop_partial.raw"
    write_loop(path, FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 1e9))
    path.write_text(path.read_text().replace("i(probe_i)", "i(other)"))
    code, figures = run_measure(tmp_path)
    assert code != 0
    assert not figures


# CUTTING THE LOOPS IN THE EXTRACTED CORE
CORE_PORTS = ["vcc", "vss", "iref1", "iref2"]
CORE_BODY = [
    "X21 line1 pin1 xm1_sense line1 sg13_lv_pmos w=5u l=0.13u",
    "X25 line2 pin2 xm2_sense line2 sg13_lv_pmos w=5u l=0.13u",
    "X52 vcc xm1_gate xm1_arm vcc sg13_lv_pmos w=4u l=0.5u",
    "X48 pin1 vss cap_cmim w=73u l=73u",
    "Xm1_xqr pin1 xm1_base vss vss npn13g2 nx=1",
    "X37 pin1 iref1 vss rppd l=1.69u w=0.5u b=0",
]


def test_cut_core_gives_each_helper_gate_a_net_of_its_own():
    text, ports = loop.cut_core(CORE_PORTS, CORE_BODY)
    lines = text.splitlines()

    assert ports == CORE_PORTS + ["pin1", "gate1", "pin2", "gate2"]
    assert lines[0] == ".subckt lna_core_loop vcc vss iref1 iref2 pin1 gate1 pin2 gate2"
    assert "X21 line1 gate1 xm1_sense line1 sg13_lv_pmos w=5u l=0.13u" in lines
    assert "X25 line2 gate2 xm2_sense line2 sg13_lv_pmos w=5u l=0.13u" in lines
    # the switch, Cp, Qr and Riso keep their nets, and every HBT loses its self-heating
    assert "X52 vcc xm1_gate xm1_arm vcc sg13_lv_pmos w=4u l=0.5u" in lines
    assert "X48 pin1 vss cap_cmim w=73u l=73u" in lines
    assert "Xm1_xqr pin1 xm1_base vss vss npn13g2 nx=1 selft=0" in lines
    assert "X37 pin1 iref1 vss rppd l=1.69u w=0.5u b=0" in lines
    assert lines[-1] == ".ends lna_core_loop"


@pytest.mark.parametrize("body", [
    [line for line in CORE_BODY if not line.startswith("X25")],
    CORE_BODY + ["X99 line1 pin1 other line1 sg13_lv_pmos w=5u l=0.13u"],
])
def test_cut_core_needs_exactly_one_helper_gate_on_each_pin(body):
    with pytest.raises(loop.LoopError):
        loop.cut_core(CORE_PORTS, body)


def test_wrapper_puts_the_cut_core_in_place():
    body = ["xlb rfin in coil l=342p", "xcore vcc vss in iref1 iref2 lna_core"]
    ports = ["vcc", "vss", "in", "iref1", "iref2"]
    lines = loop.wrapper_lines(body, ports, ports + ["pin1", "gate1", "pin2", "gate2"])
    assert lines == ["xlb rfin in coil l=342p", "xcore vcc vss in iref1 iref2 pin1 gate1 pin2 gate2 lna_core_loop"]


def test_wrapper_refuses_a_core_with_other_ports():
    with pytest.raises(loop.LoopError):
        loop.wrapper_lines(["xcore vcc vss lna_core"], ["vcc", "vss", "in"], ["vcc", "vss", "in", "pin1"])


def test_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout
