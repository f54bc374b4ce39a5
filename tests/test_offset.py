import numpy as np
import pytest

from gavota import MeasurementError, offset_and_ripple
from gavota.offset import time_mean

PERIOD = 1e-3
START = 2e-3


def crowded_time(stop):
    # Dense steps after every rising edge only, as a sample mean would then read high
    base = np.arange(0.0, stop + 1e-12, 10e-6)
    rising = np.arange(0.0, stop, PERIOD)
    crowd = (rising[:, None] + np.linspace(0.02e-6, 2e-6, 100)[None, :]).ravel()
    return np.unique(np.concatenate((base, crowd[crowd < stop])))


def buffer_model(t, offset=5e-3, ripple=2e-3):
    v_in = np.full_like(t, 0.2)
    high = np.mod(t, PERIOD) < PERIOD / 2
    v_out = v_in + offset + np.where(high, ripple, 0.0)
    v_out = v_out + np.where(t < START, 0.1, 0.0)
    return v_in, v_out


def test_time_weighted_offset_and_ripple():
    t = crowded_time(10e-3)
    v_in, v_out = buffer_model(t)
    result = offset_and_ripple(t, v_in, v_out, START)

    assert result.offset_mv == pytest.approx(6.0, abs=0.01)
    assert result.offset_abs_mv == pytest.approx(6.0, abs=0.01)
    assert result.ripple_pp_mv == pytest.approx(2.0, abs=1e-9)
    window = (t >= START)
    assert np.mean(v_out[window] - v_in[window]) * 1e3 > 6.5


def test_negative_offset_keeps_its_sign():
    t = crowded_time(10e-3)
    v_in, v_out = buffer_model(t, offset=-7e-3)
    result = offset_and_ripple(t, v_in, v_out, START)
    assert result.offset_mv == pytest.approx(-6.0, abs=0.01)
    assert result.offset_abs_mv == pytest.approx(6.0, abs=0.01)


def test_period_cuts_window_to_whole_periods():
    t = crowded_time(10e-3)
    v_in, v_out = buffer_model(t)
    result = offset_and_ripple(t, v_in, v_out, 2.5e-3, period=PERIOD)
    assert result.stop == pytest.approx(9.5e-3)
    assert result.offset_mv == pytest.approx(6.0, abs=0.01)

    uncut = offset_and_ripple(t, v_in, v_out, 2.5e-3)
    assert abs(uncut.offset_mv - 6.0) > 0.05


def test_stop_limits_window():
    t = crowded_time(10e-3)
    v_in, v_out = buffer_model(t)
    result = offset_and_ripple(t, v_in, v_out, START, stop=2.4e-3)
    assert result.offset_mv == pytest.approx(7.0, abs=0.01)
    assert result.ripple_pp_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("start, stop, period, match", [
    (5e-3, 4e-3, None, "not after"),
    (-1e-3, None, None, "outside"),
    (START, 11e-3, None, "outside"),
    (9.5e-3, None, PERIOD, "shorter than one period"),
    (START, None, 0.0, "period must be positive"),
])
def test_bad_window_raises(start, stop, period, match):
    t = crowded_time(10e-3)
    v_in, v_out = buffer_model(t)
    with pytest.raises(MeasurementError, match=match):
        offset_and_ripple(t, v_in, v_out, start, stop, period)


def test_time_mean_weights_by_time():
    # Dense steps on the low level must not pull the mean down
    t = np.concatenate((np.linspace(0.0, 1e-3, 1001), [2e-3, 3e-3, 4e-3]))
    y = np.where(t <= 1e-3, 0.0, 1.0)
    assert time_mean(t, y, 2e-3, 4e-3) == pytest.approx(1.0)
    assert time_mean(t, y, 0.0, 4e-3) == pytest.approx(2.5 / 4.0)


def test_time_mean_refuses_a_window_outside_the_samples():
    t = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasurementError):
        time_mean(t, np.ones_like(t), 0.5e-3, 2e-3)
