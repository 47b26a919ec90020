import math

import numpy as np
import pytest

from conftest import figures, run_measure, run_ngspice
from measure import rawfile
from measure.zero import find_zero

ZERO_HZ = math.sqrt(0.36 / (140e-12 * 50e-15 * (1 - 0.36 ** 2))) / (2 * math.pi)
SERIES_LOSS = 2 * math.pi * 28e9 * 140e-12 / 12
COMMON_RETURN = 2 * 0.36 * SERIES_LOSS / (1 - 0.36) ** 2


@pytest.fixture(scope="module")
def lossy_sweeps(tmp_path_factory):
    """The pair with Q = 12 coils, returned straight to ground or through a common resistance."""
    folders = {}
    for name, scale in (("direct", None), ("half", 0.5), ("computed", 1.0), ("double", 2.0)):
        replace = [] if scale is None else [("vreturn ret 0 0", f"rreturn ret 0 {scale * COMMON_RETURN}")]
        folders[name] = run_ngspice("coupled_lossy_sp.sp", tmp_path_factory.mktemp(f"lossy_{name}"), replace=replace)
    return folders


def lossy_zero(folder, vector="s_2_1"):
    plot = rawfile.last_plot(folder / "sparam_hg.raw", ["frequency", vector])
    return find_zero(plot["frequency"], plot[vector], 20e9, 60e9)


@pytest.mark.parametrize("vector", ["y_2_1", "s_2_1"])
def test_zero_of_coupled_coils(coupled_sweeps, vector):
    plot = rawfile.last_plot(coupled_sweeps["positive"] / "sparam_hg.raw", ["frequency", vector])
    found = find_zero(plot["frequency"], plot[vector], 20e9, 60e9)
    assert found == pytest.approx(ZERO_HZ, rel=0.01)


@pytest.mark.parametrize("vector", ["y_2_1", "s_2_1"])
def test_no_zero_with_opposite_coupling(coupled_sweeps, vector):
    plot = rawfile.last_plot(coupled_sweeps["negative"] / "sparam_hg.raw", ["frequency", vector])
    assert find_zero(plot["frequency"], plot[vector], 1e9, 70e9) is None


def test_zero_outside_range(coupled_sweeps):
    plot = rawfile.last_plot(coupled_sweeps["positive"] / "sparam_hg.raw", ["frequency", "y_2_1"])
    assert find_zero(plot["frequency"], plot["y_2_1"], 20e9, 35e9) is None
    with pytest.raises(ValueError):
        find_zero(plot["frequency"], plot["y_2_1"], 20e9, 80e9)


def test_lossless_zero_between_samples():
    """Y21 of the coils alone on a coarse grid, the zero between two samples."""
    frequency = np.arange(30e9, 50e9, 0.7e9)
    omega = 2 * np.pi * frequency
    y21 = -1j * omega * 50e-15 + 1j * 0.36 / (omega * 140e-12 * (1 - 0.36 ** 2))
    assert not np.any(np.isclose(frequency, ZERO_HZ, rtol=1e-3))
    assert find_zero(frequency, y21, 30e9, 49e9) == pytest.approx(ZERO_HZ, rel=0.01)
    assert find_zero(frequency, -y21, 30e9, 49e9) == pytest.approx(ZERO_HZ, rel=0.01)


def test_command_line(coupled_sweeps):
    raw = coupled_sweeps["positive"] / "sparam_hg.raw"
    values = figures(run_measure("zero", raw, "y_2_1", 20e9, 60e9))
    assert values["zero_found"] == 1
    assert values["zero_ghz"] == pytest.approx(ZERO_HZ / 1e9, rel=0.01)
    values = figures(run_measure("zero", coupled_sweeps["negative"] / "sparam_hg.raw", "y_2_1", 20e9, 60e9))
    assert values == {"zero_found": 0}
    assert run_measure("zero", raw, "y_3_1", 20e9, 60e9).returncode != 0


def test_series_loss_hides_the_zero(lossy_sweeps):
    assert COMMON_RETURN == pytest.approx(3.608, abs=0.001)
    assert lossy_zero(lossy_sweeps["direct"]) is None


@pytest.mark.parametrize("vector", ["y_2_1", "s_2_1"])
def test_common_return_restores_the_zero(lossy_sweeps, vector):
    assert lossy_zero(lossy_sweeps["computed"], vector) == pytest.approx(ZERO_HZ, rel=0.01)


@pytest.mark.parametrize("name", ["half", "double"])
def test_common_return_off_by_two_leaves_no_zero(lossy_sweeps, name):
    assert lossy_zero(lossy_sweeps[name]) is None
