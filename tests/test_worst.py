# ----------------------------------------------------------------------------
# tests/test_worst.py  worst-case pick in both orders
# ----------------------------------------------------------------------------

import math

import pytest

from swadec.worst import pick_worst


@pytest.mark.parametrize("values, index", [([3.0, 7.5, 5.0], 1), ([5.0, 7.5, 3.0], 1),
                                           ([7.5, 3.0], 0), ([3.0, 7.5], 1)])
def test_largest_is_worst(values, index):
    assert pick_worst(values, "max") == (index, 7.5)


@pytest.mark.parametrize("values, index", [([3.0, 7.5, 5.0], 0), ([5.0, 7.5, 3.0], 2),
                                           ([-2.0, 4.0], 0), ([4.0, -2.0], 1)])
def test_smallest_is_worst(values, index):
    assert pick_worst(values, "min")[0] == index


@pytest.mark.parametrize("bad", [[], [1.0, math.nan], [None, 2.0]])
def test_missing_values_fail(bad):
    with pytest.raises(ValueError):
        pick_worst(bad, "max")


def test_unknown_sense_fails():
    with pytest.raises(ValueError):
        pick_worst([1.0], "worst")
