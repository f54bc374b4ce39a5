import math
import os
import sys

from gavota.errors import MeasurementError
from gavota.offset import offset_and_ripple
from gavota.raw import read_raw

# SWEEP OF benches/trimsweep.sp
SETTLE_S = 2e-3
HOLD_S = 0.5e-3
CODES = [8, 9, 10, 11, 12, 13, 14, 15, 7, 6, 5, 4, 3, 2, 1, 0]
T0_S = 32e-6
WINDOW_S = 8 * T0_S


def segment_ends():
    return {code: SETTLE_S + index * HOLD_S for index, code in enumerate(CODES)}


def main():
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "trimsweep.raw"), ["in", "out"])
    t = data["time"]
    end = max(segment_ends().values())
    if t[-1] > end * (1 + 1e-9):
        raise MeasurementError(f"run ends at {t[-1]:.6g} s, the last code ends at {end:.6g} s")

    # OFFSET PER CODE
    offsets = {}
    for code, stop in sorted(segment_ends().items()):
        start = stop - WINDOW_S
        if t[0] > start or t[-1] < stop * (1 - 1e-9):
            raise MeasurementError(f"no data for code {code} from {start:.6g} s to {stop:.6g} s "
                                   f"(run holds {t[0]:.6g} s to {t[-1]:.6g} s)")
        stop = min(stop, float(t[-1]))
        offsets[code] = offset_and_ripple(t, data["in"], data["out"], start, stop).offset_mv

    # SPANS AND STEPS
    if offsets[15] == offsets[0]:
        raise MeasurementError("codes 0 and 15 give the same offset, the trim direction is undefined")
    sign = math.copysign(1.0, offsets[15] - offsets[0])
    span_low = sign * (offsets[8] - offsets[0])
    span_high = sign * (offsets[15] - offsets[8])
    step_max = max(abs(offsets[code + 1] - offsets[code]) for code in range(15))

    for code in range(16):
        print(f"offset_code_{code}_mv = {offsets[code]:.6g}")
    print(f"span_low_mv = {span_low:.6g}")
    print(f"span_high_mv = {span_high:.6g}")
    print(f"step_max_mv = {step_max:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"trimsweep_post: {error}", file=sys.stderr)
        sys.exit(1)
