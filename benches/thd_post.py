import os
import sys

from gavota.errors import MeasurementError
from gavota.raw import read_raw
from gavota.thd import fundamental_gain, harmonics

FUNDAMENTAL_HZ = 100.0


def main():
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "thd.raw"), ["in", "out"])

    # Last whole period of the run
    start = data["time"][-1] - 1.0001 / FUNDAMENTAL_HZ
    result = harmonics(data["time"], data["out"], FUNDAMENTAL_HZ, start)
    gain = fundamental_gain(data["time"], data["in"], data["out"], FUNDAMENTAL_HZ, start)
    print(f"thd_pct = {result.thd_pct:.6g}")
    print(f"gain = {gain:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        sys.exit(1)
