import math
import os
import subprocess
import sys

import pytest

from conftest import CASES, ENVIRONMENT, ROOT, assert_fails

try:
    import klayout.db as db
except ImportError:
    pytest.fail(f"{sys.executable} has no klayout module: install it (requirements.txt) "
                "or run pytest under $PYTHON_EXE", pytrace=False)

ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# contacted tie at x -1..0, a legal N+ area 4 um away and a narrow Metal1 line
TIE = [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.1, -0.1, 0.1, 1.1)), (CONT, (-0.58, 0.42, -0.42, 0.58))]
BASE = TIE + [(ACTIV, (3, 0, 4, 1)), (METAL1, (0, -60, 0.2, -50))]


def draw(path, shapes, cell="lna_core"):
    layout = db.Layout()
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(path, *options):
    return subprocess.run([sys.executable, "-m", "layout.rules", str(path), *options],
                          cwd=ROOT, capture_output=True, text=True, env=ENVIRONMENT)


def printed(result):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = value.split()[0]
    return values


def measure(tmp_path, shapes, passes):
    result = run_rules(draw(tmp_path / "case.gds", shapes))
    values = printed(result)
    assert values["rules"] == ("PASS" if passes else "FAIL"), result.stdout
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    return values, result.stdout


def lines(layer, width, length, space, run=None, second_width=None):
    """Two vertical lines side by side, the second offset so that they overlap by run."""
    run = length if run is None else run
    second_width = width if second_width is None else second_width
    left = width + space
    return [(layer, (0, 0, width, length)),
            (layer, (left, length - run, left + second_width, 2 * length - run))]


# LU.B
@pytest.mark.parametrize("far, passes", [(15, True), (25, False)])
def test_lu_b_distance(tmp_path, far, passes):
    values, _ = measure(tmp_path, TIE + [(ACTIV, (far - 2, 0, far, 1)), (METAL1, (0, -60, 0.2, -50))],
                        passes)
    assert float(values["lu_b_worst_um"]) == pytest.approx(far, abs=0.01)
    assert int(values["lu_b_violations"]) == (0 if passes else 1)


def test_lu_b_is_euclidean(tmp_path):
    shapes = [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1.1, -1.1, 0.1, 0.1)),
              (CONT, (-0.58, -0.58, -0.42, -0.42)),
              (ACTIV, (8, 11, 9, 12)), (METAL1, (0, -60, 0.2, -50))]
    values, _ = measure(tmp_path, shapes, True)
    assert float(values["lu_b_worst_um"]) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farthest_area(tmp_path, order):
    areas = [(ACTIV, (9, 0, 10, 1)), (ACTIV, (-24, 0, -23, 1))]
    values, _ = measure(tmp_path, BASE + areas[::order], False)
    assert float(values["lu_b_worst_um"]) == pytest.approx(23.0, abs=0.01)
    assert int(values["lu_b_violations"]) == 1


def test_lu_b_layer_derivation(tmp_path):
    ignored = [
        (ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2)),              # in NWell
        (ACTIV, (40, 10, 41, 11)), (PWELL_BLOCK, (39, 9, 42, 12)),      # under PWell:block
        (ACTIV, (40, 20, 41, 21)), (PSD, (39.9, 19.9, 41.1, 21.1)),     # P+
        (ACTIV, (40, 30, 41, 31)), (NSD_BLOCK, (39.9, 29.9, 41.1, 31.1)),
        (ACTIV, (16, 0, 17, 1)), (PSD, (15.9, -0.1, 17.1, 1.1)),        # uncontacted P+
        (ACTIV, (16, 3, 17, 4)), (PSD, (15.9, 2.9, 17.1, 4.1)),        # contacted P+ in NWell
        (CONT, (16.42, 3.42, 16.58, 3.58)), (NWELL, (15.6, 2.6, 17.4, 4.4)),
    ]
    near = [(ACTIV, (13, 0, 15, 1)), (METAL1, (0, -60, 0.2, -50))]
    values, _ = measure(tmp_path, TIE + near + ignored, True)
    assert float(values["lu_b_worst_um"]) == pytest.approx(15.0, abs=0.01)


def test_lu_b_without_tie_fails(tmp_path):
    _, stdout = measure(tmp_path, [(ACTIV, (3, 0, 4, 1)), (METAL1, (0, -60, 0.2, -50))], False)
    assert "no substrate tie" in stdout


@pytest.mark.parametrize("tie_x, passes", [(15, True), (25, False)])
def test_lu_b_on_kit_cells(tmp_path, tie_x, passes):
    """npn13G2 (Nx 1) from the kit's PCells: its collector Activ spans x -0.925..0.925 and
    y 0.98..1.28, so the far corner lies hypot(tie_x + 0.925, 0.28) from a ptap1 at tie_x."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = tmp_path / "kit.gds"
    drawn = subprocess.run([sys.executable, str(CASES / "kit_npn_ptap.py"), str(path), str(tie_x)],
                           capture_output=True, text=True, env=ENVIRONMENT)
    assert drawn.returncode == 0, drawn.stderr
    result = run_rules(path)
    values = printed(result)
    assert values["rules"] == ("PASS" if passes else "FAIL"), result.stdout
    assert float(values["lu_b_worst_um"]) == pytest.approx(math.hypot(tie_x + 0.925, 0.28), abs=0.01)


# WIDE-LINE SPACING
@pytest.mark.parametrize("space, passes", [(0.30, True), (0.20, False)])
def test_metal1(tmp_path, space, passes):
    values, _ = measure(tmp_path, BASE + lines(METAL1, 0.5, 5, space), passes)
    assert float(values["wide_space_metal1_worst_um"]) == pytest.approx(space, abs=0.002)


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    _, stdout = measure(tmp_path, BASE + lines(METAL1, 0.3, 5, 0.2), True)
    assert "wide_space_metal1: no line wider than 0.3 um" in stdout


def test_metal1_notch(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0, 0, 2, 0.5)), (METAL1, (0.7, 0, 0.9, 5))]
    values, _ = measure(tmp_path, BASE + shapes, False)
    assert float(values["wide_space_metal1_worst_um"]) == pytest.approx(0.2, abs=0.002)


@pytest.mark.parametrize("space, run, passes", [(0.30, 5, True), (0.22, 5, False), (0.22, 0.8, True)])
def test_metal3(tmp_path, space, run, passes):
    values, stdout = measure(tmp_path, BASE + lines(METAL3, 0.5, 5, space, run=run), passes)
    if run > 1:
        assert float(values["wide_space_metal3_worst_um"]) == pytest.approx(space, abs=0.002)
    else:
        assert "wide_space_metal3_worst_um" not in values
        assert "wide_space_metal3: no space below 0.48 um" in stdout


@pytest.mark.parametrize("order", [1, -1])
def test_metal2_takes_the_smallest_space(tmp_path, order):
    shapes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.8, 0, 1.0, 5)), (METAL2, (-0.46, 0, -0.26, 5))]
    values, _ = measure(tmp_path, BASE + shapes[::order], True)
    assert float(values["wide_space_metal2_worst_um"]) == pytest.approx(0.26, abs=0.002)


@pytest.mark.parametrize("space, run, passes", [(0.8, 20, True), (0.4, 20, False), (0.4, 8, True)])
def test_metal2_beyond_10_um(tmp_path, space, run, passes):
    values, stdout = measure(tmp_path, BASE + lines(METAL2, 12, 20, space, run=run), passes)
    if space < 0.48:
        assert float(values["wide_space_metal2_worst_um"]) == pytest.approx(space, abs=0.002)
    else:
        assert "wide_space_metal2: no space below 0.48 um" in stdout
    if run > 10:
        assert float(values["wide_space_metal2_10um_worst_um"]) == pytest.approx(space, abs=0.002)
    else:
        assert "wide_space_metal2_10um_worst_um" not in values


@pytest.mark.parametrize("space, run, passes", [(6, 60, True), (3, 60, False), (3, 40, True)])
def test_topmetal2(tmp_path, space, run, passes):
    values, _ = measure(tmp_path, BASE + lines(TOPMETAL2, 6, 60, space, run=run), passes)
    if run > 50:
        assert float(values["wide_space_topmetal2_worst_um"]) == pytest.approx(space, abs=0.002)
    else:
        assert "wide_space_topmetal2_worst_um" not in values


# INPUTS THAT MUST FAIL
def test_missing_gds_fails(tmp_path):
    assert_fails(run_rules(tmp_path / "absent.gds"))


def test_garbled_gds_fails(tmp_path):
    path = draw(tmp_path / "case.gds", BASE)
    path.write_bytes(path.read_bytes()[:40] + b"\x00garbled" * 8)
    assert_fails(run_rules(path))


def test_missing_top_cell_fails(tmp_path):
    assert_fails(run_rules(draw(tmp_path / "case.gds", BASE, cell="other")))


def test_empty_layout_fails(tmp_path):
    _, stdout = measure(tmp_path, [], False)
    assert "no N+ area" in stdout and "no shapes on Metal1" in stdout


def test_layout_without_metal_fails(tmp_path):
    measure(tmp_path, TIE + [(ACTIV, (3, 0, 4, 1))], False)


def test_layout_without_n_plus_fails(tmp_path):
    measure(tmp_path, TIE + lines(METAL1, 0.5, 5, 0.3), False)
