import os
import sys

from gavota.errors import MeasurementError
from gavota.raw import read_raw
from gavota.step import edge_response, step_figures

OBSERVE = 2.6e-3  # observe parameter of step.sp


def main():
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "step.raw"), ["in", "out"])
    time, out = data["time"], data["out"]

    # Edges counted back from the end, because settle depends on the corner
    end = float(time[-1])
    fall_at = end - OBSERVE
    rise_at = fall_at - OBSERVE
    rise = edge_response(time, out, rise_at, fall_at, +1)
    fall = edge_response(time, out, fall_at, end, -1)

    for name, value in step_figures(rise, fall).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        sys.exit(1)
