import os
import subprocess
import sys

from gavota.errors import MeasurementError
from gavota.plot import plot_waveforms
from gavota.raw import read_raw

RUN = "build/signoff/gavota.sim.thd/spec/thd/tt_27c_400mv/thd.raw"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/sim"
    os.makedirs(folder, exist_ok=True)

    # The THD bench at typical is the follower run
    subprocess.run(["signoff", "sim", "signoff/gavota.toml", "thd", "--corner", "tt_27c_400mv"], check=True)

    data = read_raw(RUN, ["in", "out"])
    target = os.path.join(folder, "follower_tt.png")
    plot_waveforms({"time": data["time"], "v(in)": data["in"], "v(out)": data["out"]}, target,
                   title="gavota follower, tt_27c_400mv, 40 mV at 100 Hz, code 8 (core extracted)")
    print(f"follower: wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"follower: {error}", file=sys.stderr)
        sys.exit(1)
