import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .samples import as_samples


@dataclass(frozen=True)
class OffsetResult:
    offset_mv: float
    ripple_pp_mv: float
    start: float
    stop: float

    @property
    def offset_abs_mv(self):
        return abs(self.offset_mv)


def _window_times(t, start, stop):
    """Sample times strictly inside [start, stop], with both ends added."""
    inside = (t > start) & (t < stop)
    if np.count_nonzero((t >= start) & (t <= stop)) < 2:
        raise MeasurementError(f"window {start} s to {stop} s holds fewer than two samples")
    return np.concatenate(([start], t[inside], [stop]))


def time_mean(t, y, start, stop):
    """Mean of y over [start, stop], weighted by time."""
    t, (y,) = as_samples(t, [y])
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start} s to {stop} s lies outside the samples "
                               f"({t[0]} s to {t[-1]} s) or is empty")
    times = _window_times(t, start, stop)
    return float(np.trapezoid(np.interp(times, t, y), times) / (stop - start))


def offset_and_ripple(t, v_in, v_out, start, stop=None, period=None):
    """Mean of v_out - v_in and peak-to-peak ripple of v_out in mV over [start, stop].

    stop defaults to the last sample. With period given, the window is cut
    to the largest whole number of periods from start.
    """
    t, (v_in, v_out) = as_samples(t, [v_in, v_out])
    if stop is None:
        stop = float(t[-1])
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError("window limits must be finite")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start} s to {stop} s lies outside the samples "
                               f"({t[0]} s to {t[-1]} s)")
    if stop <= start:
        raise MeasurementError(f"window stop {stop} s is not after its start {start} s")

    if period is not None:
        if not (math.isfinite(period) and period > 0):
            raise MeasurementError(f"period must be positive, got {period}")
        periods = math.floor((stop - start) / period + 1e-6)
        if periods < 1:
            raise MeasurementError(f"window of {stop - start} s is shorter than one period of {period} s")
        stop = min(start + periods * period, float(t[-1]))

    times = _window_times(t, start, stop)
    difference = np.interp(times, t, v_out - v_in)
    output = np.interp(times, t, v_out)

    # Transient steps crowd around edges, so the mean is weighted by time, not by sample.
    mean = np.trapezoid(difference, times) / (stop - start)
    ripple = float(np.max(output) - np.min(output))
    return OffsetResult(1e3 * float(mean), 1e3 * ripple, float(start), float(stop))
