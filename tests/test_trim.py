import math

import numpy as np
import pytest

from gavota import MeasurementError, offset_at_code, offset_before_trim, trim_code, zero_crossing_code
from gavota.trim import within_span


@pytest.mark.parametrize("low, high, crossing, code, before", [
    (12.0, -29.0, 16 * 12 / 41, 5, -8.5),
    (-29.0, 12.0, 16 * 29 / 41, 11, -8.5),
    (-12.0, 29.0, 16 * 12 / 41, 5, 8.5),
    (29.0, -12.0, 16 * 29 / 41, 11, 8.5),
    (30.0, 2.0, 16 * 30 / 28, 15, 16.0),
    (-29.0, 0.5, 16 * 29 / 29.5, 15, -14.25),
    (3.0, 40.0, -16 * 3 / 37, 0, 21.5),
    (-40.0, -3.0, 16 * 40 / 37, 15, -21.5),
])
def test_code_and_offset_before_trim(low, high, crossing, code, before):
    assert zero_crossing_code(low, high) == pytest.approx(crossing)
    assert trim_code(low, high) == code
    assert offset_before_trim(low, high) == pytest.approx(before)


def test_interpolation_end_points():
    assert offset_at_code(12.0, -29.0, 0) == pytest.approx(12.0)
    assert offset_at_code(12.0, -29.0, 16) == pytest.approx(-29.0)
    assert offset_at_code(12.0, -29.0, 5) == pytest.approx(12.0 - 41.0 * 5 / 16)


def test_code_minimises_interpolated_offset():
    rng = np.random.default_rng(7)
    for low, high in rng.uniform(-50.0, 50.0, size=(500, 2)):
        residuals = [abs(offset_at_code(low, high, n)) for n in range(16)]
        assert trim_code(low, high) == int(np.argmin(residuals))


@pytest.mark.parametrize("function", [trim_code, offset_before_trim, zero_crossing_code])
def test_equal_offsets_raise(function):
    with pytest.raises(MeasurementError, match="no trim strength"):
        function(4.0, 4.0)


@pytest.mark.parametrize("low, high", [(math.nan, 3.0), (3.0, math.inf)])
def test_non_finite_offsets_raise(low, high):
    with pytest.raises(MeasurementError, match="finite"):
        trim_code(low, high)


@pytest.mark.parametrize("low, high, inside", [
    (12.0, -29.0, True),
    (-29.0, 12.0, True),
    (30.0, 2.0, False),
    (3.0, 40.0, False),
    (-40.0, -3.0, False),
    (15.0, -1.0, True),
    (0.0, 10.0, True),
])
def test_within_span(low, high, inside):
    assert within_span(low, high) is inside
