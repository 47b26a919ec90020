import numpy as np
import pytest

from measure.rawfile import Plot
from measure.stress import MOS_PREFIX, VCE_PREFIX, largest

TIME = np.array([0.0, 1.0, 2.0, 3.0])


def plot(vectors):
    data = {"time": TIME, **{name: np.array(values, dtype=float) for name, values in vectors.items()}}
    return Plot("Transient Analysis", "real", list(data), data)


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_largest_vce_in_both_orders(order):
    traces = {"q1": [0.2, 1.1, 0.9, 0.3], "q2": [1.4, 0.1, -1.9, 0.2]}
    vectors = {f"v({VCE_PREFIX}{name})": traces[name] for name in order}
    assert largest(plot(vectors), VCE_PREFIX) == (1.4, "q2")


def test_vce_from_a_start_time():
    vectors = {"vce_q1": [0.2, 1.1, 0.9, 0.3], "vce_q2": [1.4, 0.1, -1.9, 0.2]}
    assert largest(plot(vectors), VCE_PREFIX, start=1.0) == (1.1, "q1")


@pytest.mark.parametrize("order", [("mh_gd", "mc_ds"), ("mc_ds", "mh_gd")])
def test_mos_pairs_count_in_either_polarity(order):
    traces = {"mh_gd": [0.3, -1.35, 0.2, 0.1], "mc_ds": [0.5, 1.2, 1.0, 0.4]}
    vectors = {f"{MOS_PREFIX}{name}": traces[name] for name in order}
    assert largest(plot(vectors), MOS_PREFIX) == (1.35, "mh_gd")


def test_no_vectors_fails():
    with pytest.raises(ValueError, match="no vmos_"):
        largest(plot({"vce_q1": [0.1, 0.2, 0.3, 0.4]}), MOS_PREFIX)


def test_start_after_the_run_fails():
    with pytest.raises(ValueError):
        largest(plot({"vce_q1": [0.1, 0.2, 0.3, 0.4]}), VCE_PREFIX, start=5.0)


def test_non_finite_fails():
    with pytest.raises(ValueError):
        largest(plot({"vce_q1": [0.1, np.nan, 0.3, 0.4]}), VCE_PREFIX)


@pytest.mark.parametrize("start, stop, expected", [(None, 1.0, (1.4, "q2")), (1.0, 2.0, (1.1, "q1")), (2.0, None, (0.9, "q1"))])
def test_vce_between_start_and_stop(start, stop, expected):
    vectors = {"vce_q1": [0.2, 1.1, 0.9, 0.3], "vce_q2": [1.4, 0.1, -1.9, 0.2]}
    assert largest(plot(vectors), VCE_PREFIX, start=start, stop=stop) == expected


def test_empty_span_fails():
    with pytest.raises(ValueError, match="no time point"):
        largest(plot({"vce_q1": [0.1, 0.2, 0.3, 0.4]}), VCE_PREFIX, start=2.5, stop=2.6)
