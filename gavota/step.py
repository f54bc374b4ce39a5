from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .offset import time_mean
from .samples import as_samples

T0 = 32e-6  # DDPM frame
BEFORE = 8 * T0
FINAL = 16 * T0
SETTLE_FROM = 2e-3
MIN_SWING = 5e-3


@dataclass(frozen=True)
class EdgeResult:
    overshoot_pct: float
    settle_error_mv: float
    swing_mv: float


def edge_response(t, y, edge, stop, direction):
    """Overshoot, settling error and swing of y for an input edge at edge, observed until stop.

    direction is +1 for a rising and -1 for a falling input edge. The level before
    the edge is the time mean over BEFORE, the final value the time mean over the
    last FINAL before stop, and the settling error the largest |y - final| from
    SETTLE_FROM after the edge until stop.
    """
    t, (y,) = as_samples(t, [y])
    if direction not in (1, -1):
        raise MeasurementError(f"direction must be +1 or -1, got {direction}")
    if not (t[0] <= edge - BEFORE and edge + max(SETTLE_FROM, FINAL) < stop <= t[-1]):
        raise MeasurementError(f"edge at {edge} s observed until {stop} s does not fit the samples "
                               f"({t[0]} s to {t[-1]} s) with {BEFORE} s before and {SETTLE_FROM} s after")

    initial = time_mean(t, y, edge - BEFORE, edge)
    final = time_mean(t, y, stop - FINAL, stop)
    swing = final - initial
    if direction * swing < MIN_SWING:
        kind = "rising" if direction > 0 else "falling"
        raise MeasurementError(f"the output moved {1e3 * swing:.3g} mV after the {kind} edge")

    after = y[(t > edge) & (t <= stop)]
    peak = direction * np.max(direction * after)
    overshoot = max(0.0, direction * (peak - final)) / abs(swing)
    late = y[(t >= edge + SETTLE_FROM) & (t <= stop)]
    if late.size == 0:
        raise MeasurementError(f"no samples from {edge + SETTLE_FROM} s to {stop} s")
    settle_error = float(np.max(np.abs(late - final)))
    return EdgeResult(100.0 * float(overshoot), 1e3 * settle_error, 1e3 * float(swing))


def step_figures(rise, fall):
    """Figures of both edges, with overshoot and settling error of the worse edge."""
    return {
        "overshoot_pct": max(rise.overshoot_pct, fall.overshoot_pct),
        "settle_error_mv": max(rise.settle_error_mv, fall.settle_error_mv),
        "overshoot_rise_pct": rise.overshoot_pct,
        "overshoot_fall_pct": fall.overshoot_pct,
        "settle_error_rise_mv": rise.settle_error_mv,
        "settle_error_fall_mv": fall.settle_error_mv,
        "step_swing_rise_mv": rise.swing_mv,
        "step_swing_fall_mv": fall.swing_mv,
    }
