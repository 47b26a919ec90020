import math

import pytest

from measure.pick import worst, worst_item


@pytest.mark.parametrize("values", [[3.0, -1.5, 7.25], [7.25, -1.5, 3.0]])
def test_worst_in_both_orders(values):
    assert worst(values, "min") == -1.5
    assert worst(values, "max") == 7.25


def test_worst_item_labels():
    assert worst_item([1.2, 0.4, 0.9], "min", ["q1", "q2", "q3"]) == (0.4, "q2")
    assert worst_item([0.9, 0.4, 1.2], "max", ["q1", "q2", "q3"]) == (1.2, "q3")
    assert worst_item([0.9, 0.4, 1.2], "max") == (1.2, 2)


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, math.nan], "max"), ([1.0], "worst")])
def test_worst_refuses(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
