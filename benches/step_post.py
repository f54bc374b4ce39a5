import os
import sys

import numpy as np

from gavota.errors import MeasurementError
from gavota.offset import time_mean
from gavota.raw import read_raw

T0 = 32e-6
OBSERVE = 3e-3  # observe parameter of step.sp
SETTLE_FROM = 2e-3


def main():
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "step.raw"), ["in", "out"])
    time, out = data["time"], data["out"]
    end = time[-1]
    step_at = end - OBSERVE

    initial = time_mean(time, out, step_at - 8 * T0, step_at)
    final = time_mean(time, out, end - 16 * T0, end)
    swing = final - initial
    if abs(swing) < 5e-3:
        raise MeasurementError(f"the output moved {1e3 * swing:.3g} mV for a 20 mV step")

    after = out[time > step_at]
    overshoot = max(0.0, (np.max(after) - final) / swing) if swing > 0 else max(0.0, (final - np.min(after)) / -swing)
    late = np.abs(out[time >= step_at + SETTLE_FROM] - final)

    print(f"overshoot_pct = {100 * overshoot:.6g}")
    print(f"settle_error_mv = {1e3 * np.max(late):.6g}")
    print(f"step_swing_mv = {1e3 * swing:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        sys.exit(1)
