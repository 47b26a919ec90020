import numpy as np
import pytest

from conftest import cut, run_ngspice
from measure import rawfile


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    return run_ngspice("pad_sp.sp", tmp_path_factory.mktemp("raw"))


def test_binary_and_ascii_agree(sweeps):
    binary = rawfile.last_plot(sweeps / "sparam_hg.raw", ["frequency", "s_2_1"])
    ascii = rawfile.last_plot(sweeps / "sparam_hg_ascii.raw", ["frequency", "s_2_1"])
    assert binary["frequency"].size == 691
    assert np.real(binary["frequency"][[0, -1]]) == pytest.approx([1e9, 70e9])
    assert np.allclose(binary["s_2_1"], ascii["s_2_1"], rtol=1e-12, atol=0)
    assert abs(binary["s_2_1"][0]) == pytest.approx(10 ** -0.5, rel=1e-4)


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")


def test_missing_vector(sweeps):
    with pytest.raises(rawfile.RawError):
        rawfile.last_plot(sweeps / "sparam_hg.raw", ["s_3_1"])


@pytest.mark.parametrize("name", ["sparam_hg.raw", "sparam_hg_ascii.raw"])
@pytest.mark.parametrize("fraction", [0, 0.5, 0.999])
def test_truncated_file(sweeps, tmp_path, name, fraction):
    copy = tmp_path / name
    copy.write_bytes((sweeps / name).read_bytes())
    cut(copy, fraction)
    with pytest.raises(rawfile.RawError):
        rawfile.read(copy)


@pytest.mark.parametrize("name", ["sparam_hg.raw", "sparam_hg_ascii.raw"])
def test_file_cut_inside_its_header(sweeps, tmp_path, name):
    blob = (sweeps / name).read_bytes()
    copy = tmp_path / name
    copy.write_bytes(blob[:200])
    assert b"Variables:" in blob[200:]
    with pytest.raises(rawfile.RawError):
        rawfile.read(copy)


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 19", b"No. Varlables: 19"),
    (b"No. Points: 691", b"No. Points: 6x1"),
    (b"\ts_2_1\ts-param\n", b"\ts_2_1 s-param garbage\n\n"),
    (b"Flags: complex\n", b"Flags complex\n"),
])
def test_garbled_header(sweeps, tmp_path, old, new):
    blob = (sweeps / "sparam_hg.raw").read_bytes()
    assert old in blob
    copy = tmp_path / "garbled.raw"
    copy.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(copy)


def test_wrapped_let_vectors(tmp_path):
    path = tmp_path / "wrapped.raw"
    header = ("Title: wrapped\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(supply_v)\tvoltage\n\t2\tv(vce_q1)\tvoltage\nBinary:\n")
    data = np.array([[0.0, 1.8, 0.9], [1e-9, 1.7, 1.1]], dtype="<f8")
    path.write_bytes(header.encode() + data.tobytes())
    plot = rawfile.last_plot(path, ["time", "supply_v"])
    assert list(plot["supply_v"]) == [1.8, 1.7]
    assert plot.names("vce_") == ["vce_q1"]
    assert list(plot["vce_q1"]) == [0.9, 1.1]
