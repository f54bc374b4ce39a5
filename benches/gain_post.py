import os
import sys
from pathlib import Path

from gavota.errors import MeasurementError
from gavota.gain import STEP, gain_at_code, parse_values

STATES = ("low", "high")
POINTS = ("minus", "mid", "plus")
INPUT_TOLERANCE = 50e-6
STREAM_MARGIN = 0.1  # of vddh
CODES = (0, 8, 15)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddh = float(os.environ["SIGNOFF_VDDH"])
    names = [f"{quantity}_{state}_{point}" for quantity in ("in", "out", "stream")
             for state in STATES for point in POINTS]
    text = (Path(os.environ["SIGNOFF_DIR"]) / "gain_points.txt").read_text()
    values = parse_values(text, names)

    # Each point must have taken its own input and stream level, as alterparam fails quietly
    inputs = {"minus": vdd / 2 - STEP / 2, "mid": vdd / 2, "plus": vdd / 2 + STEP / 2}
    levels = {"low": 0.0, "high": vddh}
    for state in STATES:
        for point in POINTS:
            given = values[f"in_{state}_{point}"]
            if abs(given - inputs[point]) > INPUT_TOLERANCE:
                raise MeasurementError(f"v(in) is {given:.6g} V at cal_g {state}, {point}, "
                                       f"and should be {inputs[point]:.6g} V")
            stream = values[f"stream_{state}_{point}"]
            if abs(stream - levels[state]) > STREAM_MARGIN * vddh:
                raise MeasurementError(f"v(stream) is {stream:.6g} V at cal_g {state}, {point}")

    outputs = [values[f"out_{state}_{point}"] for state in STATES for point in ("minus", "plus")]
    for code in CODES:
        print(f"gain_code{code} = {gain_at_code(*outputs, code):.6g}")
    for state in STATES:
        offset = values[f"out_{state}_mid"] - values[f"in_{state}_mid"]
        print(f"offset_{state}_mv = {1e3 * offset:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"gain_post: {error}", file=sys.stderr)
        sys.exit(1)
