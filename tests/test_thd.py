import math

import numpy as np
import pytest

from gavota import MeasurementError, fundamental_gain, harmonics, thd_percent, whole_periods

F0 = 100.0
PERIOD = 1.0 / F0
START = 0.02


def jittered_time(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.2, 1.8, size=int(2 * stop / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def tone(t, components, level=0.0, delay=0.0):
    """Level plus harmonics given as {order: (amplitude, phase in rad)}."""
    y = np.full_like(t, level)
    for order, (amplitude, phase) in components.items():
        y += amplitude * np.sin(2 * math.pi * order * F0 * (t - delay) + phase)
    return y


def with_settling(t, y):
    # Large disturbance before START that must stay out of the window
    return y + np.where(t < START, 0.05 * np.sign(np.sin(2 * math.pi * 7 * F0 * t)), 0.0)


# THD AND HARMONICS

def test_third_harmonic_of_two_percent():
    t = jittered_time(0.0537, PERIOD / 400)
    y = with_settling(t, tone(t, {1: (0.1, 0.3), 3: (0.002, 1.1)}, level=0.2))

    result = harmonics(t, y, F0, START)
    assert result.window.periods == 3
    assert result.window.stop == pytest.approx(0.05)
    assert result.thd_pct == pytest.approx(2.0, abs=0.05)
    assert result.fundamental == pytest.approx(0.1, rel=1e-3)
    assert result.amplitudes[2] == pytest.approx(0.002, rel=1e-2)
    assert thd_percent(t, y, F0, START) == pytest.approx(result.thd_pct)


def test_second_and_fifth_harmonic_add_in_quadrature():
    t = jittered_time(0.0712, PERIOD / 500, seed=2)
    y = tone(t, {1: (0.08, -0.7), 2: (0.0008, 0.4), 5: (0.0008, 2.0)}, level=0.2)
    assert thd_percent(t, y, F0, START) == pytest.approx(math.sqrt(2.0), abs=0.01)


def test_tenth_harmonic_counts_and_eleventh_does_not():
    t = jittered_time(0.05, PERIOD / 600, seed=5)
    y = tone(t, {1: (0.1, 0.0), 10: (0.001, 0.8), 11: (0.003, -0.4)})
    assert thd_percent(t, y, F0, START) == pytest.approx(1.0, abs=0.05)


def test_pure_sine_has_no_distortion():
    t = jittered_time(0.05, PERIOD / 400, seed=3)
    assert thd_percent(t, tone(t, {1: (0.1, 0.0)}), F0, START) < 0.01


def test_exact_record_length_keeps_last_period():
    t = np.linspace(0.0, 0.06, 6001)
    window = whole_periods(t, F0, START)
    assert window.periods == 4
    assert window.stop == pytest.approx(0.06)


# FUNDAMENTAL GAIN

def test_gain_of_scaled_and_delayed_copy():
    t = jittered_time(0.06, PERIOD / 400, seed=4)
    components = {1: (0.1, 0.2), 3: (0.003, 0.5)}
    delay = 0.3e-3
    y_in = tone(t, components, level=0.2)
    y_out = 0.97 * tone(t, components, delay=delay) + 0.21

    gain, phase = fundamental_gain(t, y_in, y_out, F0, START, phase=True)
    assert gain == pytest.approx(0.97, abs=1e-3)
    assert phase == pytest.approx(-360.0 * F0 * delay, abs=0.1)
    assert fundamental_gain(t, y_in, y_out, F0, START) == pytest.approx(gain)


# REJECTED INPUTS

def test_window_shorter_than_one_period_raises():
    t = jittered_time(0.028, PERIOD / 400)
    with pytest.raises(MeasurementError, match="whole period"):
        thd_percent(t, tone(t, {1: (0.1, 0.0)}), F0, START)


def test_start_before_first_sample_raises():
    t = jittered_time(0.05, PERIOD / 400) + 0.001
    with pytest.raises(MeasurementError, match="before the first sample"):
        thd_percent(t, tone(t, {1: (0.1, 0.0)}), F0, 0.0)


def test_coarse_sampling_raises():
    t = np.linspace(0.0, 0.06, 301)
    with pytest.raises(MeasurementError, match="samples per period of harmonic 10"):
        thd_percent(t, tone(t, {1: (0.1, 0.0)}), F0, START)


@pytest.mark.parametrize("f0", [0.0, -100.0, math.nan])
def test_bad_frequency_raises(f0):
    t = jittered_time(0.05, PERIOD / 400)
    with pytest.raises(MeasurementError, match="frequency"):
        thd_percent(t, tone(t, {1: (0.1, 0.0)}), f0, START)


def test_constant_signal_raises():
    t = jittered_time(0.05, PERIOD / 400)
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_percent(t, np.full_like(t, 0.2), F0, START)


def test_non_finite_sample_raises():
    t = jittered_time(0.05, PERIOD / 400)
    y = tone(t, {1: (0.1, 0.0)})
    y[len(y) // 2] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        thd_percent(t, y, F0, START)


def test_mismatched_lengths_raise():
    t = jittered_time(0.05, PERIOD / 400)
    y = tone(t, {1: (0.1, 0.0)})
    with pytest.raises(MeasurementError, match="samples"):
        fundamental_gain(t, y, y[:-1], F0, START)
