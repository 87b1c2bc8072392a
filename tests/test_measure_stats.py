"""Corner statistics tests"""

import math

import pytest

from glowmeasure import MeasureError, sigma, worst


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_by_magnitude_keeps_sign(values):
    assert worst(values) == -3.0


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_by_signed_key(values):
    assert worst(values, key=lambda value: value) == 2.0
    assert worst(values, key=lambda value: -value) == -3.0


def test_worst_empty():
    with pytest.raises(MeasureError, match="no values"):
        worst([])


def test_worst_nan():
    with pytest.raises(MeasureError, match="value 1 is not finite"):
        worst([1.0, math.nan, 2.0])


def test_sigma():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)
    assert sigma((10.0, 14.0)) == pytest.approx(math.sqrt(8.0), rel=1e-12)


def test_sigma_too_few():
    with pytest.raises(MeasureError, match="at least two values, got 1"):
        sigma([1.0])
    with pytest.raises(MeasureError, match="at least two values, got 0"):
        sigma([])


def test_sigma_non_finite():
    with pytest.raises(MeasureError, match="not finite"):
        sigma([1.0, math.inf, 2.0])
