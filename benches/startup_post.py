import os
import sys

from gavota.errors import MeasurementError
from gavota.raw import read_raw
from gavota.startup import startup_time

FULL_RUN = 5.5e-3  # the deck's run, which only a started buffer ends early


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"), ["vdd", "in", "out", "xdut.xota.vcmp"])
    result = startup_time(data["time"], data["vdd"], data["in"], data["out"], data["xdut.xota.vcmp"], vdd, FULL_RUN)

    if not result.started:
        print(f"startup_post: not started, output {result.error_mv:.3g} mV from the input, "
              f"vcmp at {result.vcmp:.3g} V", file=sys.stderr)
    else:
        print(f"startup_error_mv = {result.error_mv:.6g}")
    print(f"startup_ms = {result.startup_ms:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
