# Tests of the worst-case picks
import math

import pytest

from measure.errors import MeasurementError
from measure.worst import highest, largest_magnitude, lowest


def test_highest_in_either_order():
    assert highest([1.5, -3.0, 2.5]) == (2, 2.5)
    assert highest([2.5, -3.0, 1.5]) == (0, 2.5)
    assert highest({"n12": -40.0, "n16": -37.5}) == ("n16", -37.5)
    assert highest({"n16": -37.5, "n12": -40.0}) == ("n16", -37.5)


def test_lowest_in_either_order():
    assert lowest([3.1, 2.9]) == (1, 2.9)
    assert lowest([2.9, 3.1]) == (0, 2.9)
    assert lowest({"band0": 2.84, "band1": 3.02}) == ("band0", 2.84)
    assert lowest({"band1": 3.02, "band0": 2.84}) == ("band0", 2.84)


def test_largest_magnitude_keeps_the_sign():
    assert largest_magnitude([0.4, -0.7]) == (1, -0.7)
    assert largest_magnitude([-0.7, 0.4]) == (0, -0.7)
    assert largest_magnitude([-0.4, 0.7]) == (1, 0.7)
    assert largest_magnitude([0.7, -0.4]) == (0, 0.7)


def test_first_of_equal_values():
    assert highest([1.0, 1.0]) == (0, 1.0)
    assert largest_magnitude([-1.0, 1.0]) == (0, -1.0)


def test_nan_and_empty_fail():
    for pick in (highest, lowest, largest_magnitude):
        with pytest.raises(MeasurementError, match="no values"):
            pick([])
        with pytest.raises(MeasurementError, match="not a finite"):
            pick([1.0, math.nan, 2.0])
        with pytest.raises(MeasurementError, match="not a finite"):
            pick({"a": math.inf})
