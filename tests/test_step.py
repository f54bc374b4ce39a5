import math

import numpy as np
import pytest

from gavota import MeasurementError
from gavota.step import EdgeResult, edge_response, step_figures

T0 = 32e-6
RISE_AT = 0.6e-3
FALL_AT = 3.2e-3
END = 5.8e-3
LOW = 0.19
SWING = 0.02
TAU = 0.1e-3


def sample_times():
    coarse = np.arange(0.0, END + 1e-12, 1e-6)
    dense = np.concatenate([edge + np.linspace(1e-9, 20e-6, 400) for edge in (RISE_AT, FALL_AT)])
    return np.unique(np.concatenate((coarse, dense)))


def edge_wave(t, edge, swing, overshoot):
    # Linear rise to final plus overshoot within 0.1 ms, then exponential decay of the overshoot
    since = t - edge
    ramp = np.clip(since / 0.1e-3, 0.0, 1.0) * (1.0 + overshoot)
    decay = np.where(since > 0.1e-3, overshoot * (1.0 - np.exp(-(since - 0.1e-3) / TAU)), 0.0)
    return np.where(since > 0.0, swing * (ramp - decay), 0.0)


def output(t, rise_overshoot, fall_overshoot, rise_ripple, fall_ripple):
    y = LOW + edge_wave(t, RISE_AT, SWING, rise_overshoot) + edge_wave(t, FALL_AT, -SWING, fall_overshoot)
    # Ripple of whole T0 periods, held off the peaks so that the overshoot is exact
    ripple = np.select([(t > RISE_AT + 1e-3) & (t < FALL_AT), t > FALL_AT + 1e-3], [rise_ripple, fall_ripple], 0.0)
    return y + ripple * np.sin(2 * math.pi * t / T0)


@pytest.fixture
def time():
    return sample_times()


# KNOWN ANSWER

def test_rising_and_falling_edge(time):
    y = output(time, 0.10, 0.04, 0.3e-3, 0.5e-3)
    rise = edge_response(time, y, RISE_AT, FALL_AT, +1)
    fall = edge_response(time, y, FALL_AT, END, -1)

    assert rise.swing_mv == pytest.approx(20.0, abs=0.02)
    assert fall.swing_mv == pytest.approx(-20.0, abs=0.02)
    assert rise.overshoot_pct == pytest.approx(10.0, abs=0.1)
    assert fall.overshoot_pct == pytest.approx(4.0, abs=0.1)
    assert rise.settle_error_mv == pytest.approx(0.3, abs=0.01)
    assert fall.settle_error_mv == pytest.approx(0.5, abs=0.01)


def test_no_overshoot_reads_zero(time):
    y = output(time, 0.0, 0.0, 0.0, 0.0)
    assert edge_response(time, y, RISE_AT, FALL_AT, +1).overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert edge_response(time, y, FALL_AT, END, -1).overshoot_pct == pytest.approx(0.0, abs=1e-9)


# WORSE EDGE

@pytest.mark.parametrize("rise, fall", [
    (EdgeResult(10.0, 0.3, 20.0), EdgeResult(4.0, 0.5, -20.0)),
    (EdgeResult(4.0, 0.5, 20.0), EdgeResult(10.0, 0.3, -20.0)),
])
def test_figures_take_the_worse_edge(rise, fall):
    figures = step_figures(rise, fall)
    assert figures["overshoot_pct"] == 10.0
    assert figures["settle_error_mv"] == 0.5
    assert figures["overshoot_rise_pct"] == rise.overshoot_pct
    assert figures["overshoot_fall_pct"] == fall.overshoot_pct
    assert figures["settle_error_rise_mv"] == rise.settle_error_mv
    assert figures["settle_error_fall_mv"] == fall.settle_error_mv
    assert figures["step_swing_rise_mv"] == 20.0
    assert figures["step_swing_fall_mv"] == -20.0


@pytest.mark.parametrize("overshoots, ripples, worse", [
    ((0.10, 0.04), (0.3e-3, 0.5e-3), (10.0, 0.5)),
    ((0.04, 0.10), (0.5e-3, 0.3e-3), (10.0, 0.5)),
])
def test_worse_edge_from_waveform(time, overshoots, ripples, worse):
    y = output(time, *overshoots, *ripples)
    figures = step_figures(edge_response(time, y, RISE_AT, FALL_AT, +1),
                           edge_response(time, y, FALL_AT, END, -1))
    assert figures["overshoot_pct"] == pytest.approx(worse[0], abs=0.1)
    assert figures["settle_error_mv"] == pytest.approx(worse[1], abs=0.01)


# REJECTED INPUTS

def test_small_swing_fails(time):
    y = LOW + edge_wave(time, RISE_AT, 0.004, 0.0)
    with pytest.raises(MeasurementError, match="moved 4 mV"):
        edge_response(time, y, RISE_AT, FALL_AT, +1)


def test_swapped_edge_fails(time):
    y = output(time, 0.1, 0.1, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="rising"):
        edge_response(time, y, FALL_AT, END, +1)
    with pytest.raises(MeasurementError, match="falling"):
        edge_response(time, y, RISE_AT, FALL_AT, -1)


@pytest.mark.parametrize("edge, stop", [(0.1e-3, 2.6e-3), (FALL_AT, END + 1e-3), (FALL_AT, FALL_AT + 1e-3)])
def test_window_outside_samples_fails(time, edge, stop):
    y = output(time, 0.1, 0.1, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="does not fit"):
        edge_response(time, y, edge, stop, -1)


def test_garbled_samples_fail(time):
    y = output(time, 0.1, 0.1, 0.0, 0.0)
    y[len(y) // 2] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        edge_response(time, y, RISE_AT, FALL_AT, +1)
    with pytest.raises(MeasurementError, match="samples"):
        edge_response(time, y[:-1], RISE_AT, FALL_AT, +1)
    with pytest.raises(MeasurementError, match="direction"):
        edge_response(time, output(time, 0.1, 0.1, 0.0, 0.0), RISE_AT, FALL_AT, 0)
