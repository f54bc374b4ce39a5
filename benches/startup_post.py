import os
import sys

import numpy as np

from gavota.errors import MeasurementError
from gavota.offset import time_mean
from gavota.raw import read_raw

T0 = 32e-6
SETTLED_MV = 2.0
STARTED_MV = 10.0
RAIL_MARGIN = 0.02


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"), ["vdd", "in", "out", "xdut.xota.vcmp"])
    time, out = data["time"], data["out"]
    end = time[-1]

    ramp_done = time[np.argmax(data["vdd"] >= 0.9 * vdd)]
    if data["vdd"][-1] < 0.9 * vdd:
        raise MeasurementError("vdd never reached 90 %")

    tail = end - 8 * T0
    final = time_mean(time, out, tail, end)
    error_mv = 1e3 * abs(final - time_mean(time, data["in"], tail, end))
    vcmp = time_mean(time, data["xdut.xota.vcmp"], tail, end)

    # A buffer that ends away from its input, or with vcmp on a rail, has not started at all
    if error_mv > STARTED_MV or not RAIL_MARGIN < vcmp < vdd - RAIL_MARGIN:
        print(f"startup_post: not started, output {error_mv:.3g} mV from the input, vcmp at {vcmp:.3g} V", file=sys.stderr)
        print(f"startup_ms = {1e3 * (end - ramp_done):.6g}")
        return

    outside = np.nonzero(np.abs(out - final) > SETTLED_MV * 1e-3)[0]
    last = time[outside[-1]] if outside.size else ramp_done
    print(f"startup_error_mv = {error_mv:.6g}")
    print(f"startup_ms = {1e3 * max(0.0, last - ramp_done):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
