import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .samples import as_samples

HARMONICS = 10
MIN_SAMPLES_PER_TOP_HARMONIC = 10
GRID_MIN = 256
GRID_MAX = 16384


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    periods: int


@dataclass(frozen=True)
class Harmonics:
    f0: float
    window: Window
    phasors: np.ndarray  # harmonic k at index k - 1, amplitude and phase at window start

    @property
    def amplitudes(self):
        return np.abs(self.phasors)

    @property
    def fundamental(self):
        return float(self.amplitudes[0])

    @property
    def thd_pct(self):
        return 100.0 * math.sqrt(float(np.sum(self.amplitudes[1:] ** 2))) / self.fundamental


def whole_periods(t, f0, start):
    """Window of as many whole periods of f0 as fit between start and the last sample."""
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"fundamental frequency must be positive, got {f0}")
    if not math.isfinite(start):
        raise MeasurementError(f"start must be finite, got {start}")
    if start < t[0]:
        raise MeasurementError(f"start {start} s lies before the first sample at {t[0]} s")

    # The small allowance keeps a record of exactly N periods from rounding down to N - 1.
    periods = math.floor((t[-1] - start) * f0 + 1e-6)
    if periods < 1:
        length = max(t[-1] - start, 0.0) * f0
        raise MeasurementError(f"window from {start} s to {t[-1]} s holds {length:.3f} periods "
                               f"of {f0} Hz, at least one whole period is needed")
    return Window(start, start + periods / f0, periods)


def _grid(t, signals, f0, window):
    first = max(np.searchsorted(t, window.start, side="right") - 1, 0)
    last = min(np.searchsorted(t, window.stop, side="left"), len(t) - 1)
    largest_step = float(np.max(np.diff(t[first:last + 1])))
    density = 1.0 / (HARMONICS * f0 * largest_step)
    if density < MIN_SAMPLES_PER_TOP_HARMONIC:
        raise MeasurementError(
            f"only {density:.1f} samples per period of harmonic {HARMONICS} "
            f"(largest step {largest_step:.3g} s), at least {MIN_SAMPLES_PER_TOP_HARMONIC} are needed, "
            f"so the transient step must not exceed "
            f"{1.0 / (HARMONICS * f0 * MIN_SAMPLES_PER_TOP_HARMONIC):.3g} s")

    per_period = math.ceil((last - first) / window.periods)
    per_period = 2 * math.ceil(min(max(per_period, GRID_MIN), GRID_MAX) / 2)
    count = per_period * window.periods
    grid = window.start + np.arange(count) / (per_period * f0)
    return [np.interp(grid, t, y) for y in signals]


def _phasors(uniform, periods):
    spectrum = np.fft.rfft(uniform) * (2.0 / len(uniform))
    bins = periods * np.arange(1, HARMONICS + 1)
    return spectrum[bins]


def _fundamental_check(phasors, uniform):
    if not abs(phasors[0]) > 1e-12 * np.max(np.abs(uniform)):
        raise MeasurementError("signal has no fundamental component")


def harmonics(t, y, f0, start):
    """Phasors of the fundamental and harmonics 2 to 10 of y over whole periods from start."""
    t, (y,) = as_samples(t, [y])
    window = whole_periods(t, f0, start)
    (uniform,) = _grid(t, [y], f0, window)
    phasors = _phasors(uniform, window.periods)
    _fundamental_check(phasors, uniform)
    return Harmonics(f0, window, phasors)


def thd_percent(t, y, f0, start):
    """THD of y in percent, from harmonics 2 to 10 over whole periods from start."""
    return harmonics(t, y, f0, start).thd_pct


def fundamental_gain(t, y_in, y_out, f0, start, phase=False):
    """Gain of the fundamental from y_in to y_out over the same whole periods.

    Returns the magnitude, or with phase=True a pair of the magnitude and the
    phase in degrees (negative when y_out lags).
    """
    t, (y_in, y_out) = as_samples(t, [y_in, y_out])
    window = whole_periods(t, f0, start)
    uniform_in, uniform_out = _grid(t, [y_in, y_out], f0, window)
    phasor_in = _phasors(uniform_in, window.periods)
    phasor_out = _phasors(uniform_out, window.periods)
    _fundamental_check(phasor_in, uniform_in)
    gain = complex(phasor_out[0] / phasor_in[0])
    if phase:
        return abs(gain), math.degrees(np.angle(gain))
    return abs(gain)
