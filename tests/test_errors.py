import itertools

import numpy as np
import pytest

from sigil_watch import MeasurementError, PolarityError
from sigil_watch.errors import check_rising, input_errors, worst
from sigil_watch.law import Law

LAW = Law(a=0.0285, b=280.0, c=0.0123)
STEPS = np.array([-20.0, -15.0, -10.0, -5.0, 0.0, 5.0])


@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.5, -1.5, 1.0], -1.5),
        ([1.2, -0.7], 1.2),
        ([-0.3, 0.9, -2.0, 1.99], -2.0),
        ([-1.0, 1.0, 0.2], 1.0),
    ],
)
def test_worst_ignores_order(values, expected):
    for order in itertools.permutations(values):
        assert worst(order) == expected


def test_worst_refuses_empty_or_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, np.nan])


def test_input_errors_return_the_applied_offsets():
    offsets = np.array([0.0, 0.3, -1.1, 0.8, 0.0, -0.2])
    readings = LAW.volts(STEPS + offsets)
    errors = input_errors(STEPS, readings, LAW)
    np.testing.assert_allclose(errors, offsets, atol=1e-8)
    assert worst(errors) == pytest.approx(-1.1, abs=1e-8)
    assert worst(errors[::-1]) == worst(errors)


def test_rising_readings_give_the_smallest_step():
    readings = LAW.volts(STEPS)
    smallest = check_rising(STEPS, readings)
    assert smallest == pytest.approx(np.min(np.diff(readings)), rel=1e-12)
    assert smallest == pytest.approx(readings[1] - readings[0], rel=1e-12)
    order = [3, 0, 5, 1, 4, 2]
    assert check_rising(STEPS[order], readings[order]) == smallest


def test_swapped_polarity_is_caught():
    readings = LAW.volts(STEPS)
    swapped = 2 * LAW.c - readings
    with pytest.raises(PolarityError, match="swapped"):
        check_rising(STEPS, swapped)


def test_one_falling_step_is_caught():
    readings = LAW.volts(STEPS)
    readings[3] = readings[2] - 1e-4
    with pytest.raises(PolarityError, match="-10 to -5 dBm"):
        check_rising(STEPS, readings)
