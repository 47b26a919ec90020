import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
sys.path.insert(0, str(ROOT))


def run_ngspice(case, directory, replace=(), raw=None):
    """Run a deck from tests/cases in directory, after the text replacements given."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / case).read_text()
    for old, new in replace:
        assert old in text, f"{old!r} not in {case}"
        text = text.replace(old, new)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / case).write_text(text)
    command = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [case]
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True, env=ENVIRONMENT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stderr.lower(), result.stderr[-2000:]
    return directory


def run_measure(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=ENVIRONMENT)


def figures(result):
    """The name = number lines of a measurement that must have passed."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert " = " not in result.stdout


def cut(path, fraction=0.5):
    blob = Path(path).read_bytes()
    Path(path).write_bytes(blob[:int(len(blob) * fraction)])


@pytest.fixture(scope="session")
def pad_sweeps(tmp_path_factory):
    return run_ngspice("pad_sp.sp", tmp_path_factory.mktemp("pad_sp"))


@pytest.fixture(scope="session")
def coupled_sweeps(tmp_path_factory):
    """The coupled coils as high gain and the 20 dB pad as low gain, for k of +0.36 and -0.36."""
    folders = {}
    pad = run_ngspice("pad_sp.sp", tmp_path_factory.mktemp("pad_for_coupled"))
    for sign, value in (("positive", "0.36"), ("negative", "-0.36")):
        folder = run_ngspice("coupled_sp.sp", tmp_path_factory.mktemp(f"coupled_{sign}"),
                             replace=[(".param kc=0.36", f".param kc={value}")])
        shutil.copy(pad / "sparam_lg.raw", folder / "sparam_lg.raw")
        folders[sign] = folder
    return folders


@pytest.fixture(scope="session")
def p1db_sweeps(tmp_path_factory):
    return run_ngspice("tanh_p1db.sp", tmp_path_factory.mktemp("p1db"))


@pytest.fixture(scope="session")
def function_run(tmp_path_factory):
    return run_ngspice("linear_function.sp", tmp_path_factory.mktemp("function"))
