import math

import pytest

from gavota import MeasurementError
from gavota.gain import gain_at_code, parse_values

# Gain 1.2 and offset 10 mV with cal_g low, gain 0.8 and offset -6 mV with cal_g high, input at 0.2 V +- 20 mV
OUTPUTS = (0.186, 0.234, 0.178, 0.210)


@pytest.mark.parametrize("code, gain", [(0, 1.2), (8, 1.0), (15, 1.2 - 0.4 * 15 / 16), (16, 0.8)])
def test_gain_interpolated_at_code(code, gain):
    assert gain_at_code(*OUTPUTS, code) == pytest.approx(gain)


def test_states_in_both_orders():
    swapped = (OUTPUTS[2], OUTPUTS[3], OUTPUTS[0], OUTPUTS[1])
    assert gain_at_code(*swapped, 0) == pytest.approx(0.8)
    assert gain_at_code(*swapped, 15) == pytest.approx(0.8 + 0.4 * 15 / 16)
    assert gain_at_code(*OUTPUTS, 0) == pytest.approx(1.2)


def test_falling_output_gives_negative_gain():
    assert gain_at_code(0.25, 0.21, 0.24, 0.20, 8) == pytest.approx(-1.0)


def test_step_scales_the_gain():
    assert gain_at_code(*OUTPUTS, 8, step=0.08) == pytest.approx(0.5)


@pytest.mark.parametrize("outputs, code, step, match", [
    ((math.nan, 0.2, 0.2, 0.2), 8, 0.04, "finite"),
    ((0.2, 0.2, math.inf, 0.2), 8, 0.04, "finite"),
    (OUTPUTS, 17, 0.04, "code"),
    (OUTPUTS, -1, 0.04, "code"),
    (OUTPUTS, 8, 0.0, "step"),
])
def test_bad_inputs_raise(outputs, code, step, match):
    with pytest.raises(MeasurementError, match=match):
        gain_at_code(*outputs, code, step=step)


# PRINTED VALUES

def test_values_read_from_print_lines():
    text = "out_low_minus = 1.6600000000e-01\nnoise\nout_high_minus = -1.78e-01\nother = 3\n"
    values = parse_values(text, ["out_low_minus", "out_high_minus"])
    assert values == {"out_low_minus": pytest.approx(0.166), "out_high_minus": pytest.approx(-0.178)}


@pytest.mark.parametrize("text, match", [
    ("out_low_minus = 0.1\n", "no value for out_high_minus"),
    ("out_low_minus = 0.1\nout_high_minus = 1.2.3\n", "not a number"),
    ("out_low_minus = 0.1\nout_high_minus = nan\n", "nan"),
    ("out_low_minus = 0.1\nout_low_minus = 0.2\nout_high_minus = 0.1\n", "twice"),
    ("", "no value"),
])
def test_bad_print_lines_raise(text, match):
    with pytest.raises(MeasurementError, match=match):
        parse_values(text, ["out_low_minus", "out_high_minus"])
