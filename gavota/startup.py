from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .offset import time_mean
from .samples import as_samples

T0 = 32e-6
SETTLED_MV = 2.0
STARTED_MV = 10.0
RAIL_MARGIN = 0.02


@dataclass(frozen=True)
class StartupResult:
    started: bool
    startup_ms: float
    error_mv: float
    vcmp: float


def startup_time(t, v_supply, v_in, v_out, v_cmp, vdd, full_run):
    """Time from the supply reaching 90 % until the output stays within 2 mV of its final value.

    The final value is the output's mean over the last 8 T0. A buffer whose final output lies
    more than 10 mV from its input, or whose vcmp ends within 20 mV of a rail, has not started,
    and its start-up time is the whole run after the ramp. Only a started buffer may end its
    run before full_run.
    """
    t, (v_supply, v_in, v_out, v_cmp) = as_samples(t, [v_supply, v_in, v_out, v_cmp])
    if v_supply[-1] < 0.9 * vdd:
        raise MeasurementError("vdd never reached 90 %")
    ramp_done = t[np.argmax(v_supply >= 0.9 * vdd)]

    end = t[-1]
    tail = end - 8 * T0
    final = time_mean(t, v_out, tail, end)
    error_mv = 1e3 * abs(final - time_mean(t, v_in, tail, end))
    vcmp = time_mean(t, v_cmp, tail, end)

    if error_mv > STARTED_MV or not RAIL_MARGIN < vcmp < vdd - RAIL_MARGIN:
        if end < 0.999 * full_run:
            raise MeasurementError(f"the run ended at {1e3 * end:.3g} ms, before {1e3 * full_run:.3g} ms, "
                                   "without a start")
        return StartupResult(False, 1e3 * (end - ramp_done), error_mv, vcmp)

    outside = np.nonzero(np.abs(v_out - final) > SETTLED_MV * 1e-3)[0]
    last = t[outside[-1]] if outside.size else ramp_done
    return StartupResult(True, 1e3 * max(0.0, last - ramp_done), error_mv, vcmp)
