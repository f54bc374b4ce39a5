import glob
import os
import subprocess
import sys

from gavota.errors import MeasurementError
from gavota.plot import plot_waveforms
from gavota.raw import read_raw

CONFIG = "signoff/gavota.toml"
CORNER = "tt_27c_400mv"
AMPLITUDE = 0.04  # the 40 mV of the thd rows; without it signoff also runs the 60 mV row


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/sim"
    os.makedirs(folder, exist_ok=True)
    runs = os.path.join(folder, "signoff")

    # The THD bench at typical is the follower run
    subprocess.run(["signoff", "sim", CONFIG, "thd", "--corner", CORNER, "--at", f"amp={AMPLITUDE}",
                    "--out", runs], check=True)

    raws = glob.glob(os.path.join(runs, "spec", "thd", "*", "thd.raw"))
    if len(raws) != 1:
        raise MeasurementError(f"expected one thd.raw under {runs}, found {len(raws)}")
    data = read_raw(raws[0], ["in", "out"])
    target = os.path.join(folder, "follower_tt.png")
    plot_waveforms({"time": data["time"], "v(in)": data["in"], "v(out)": data["out"]}, target,
                   title=f"gavota follower, {CORNER}, 40 mV at 100 Hz, code 8 (core extracted)")
    print(f"follower: wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"follower: {error}", file=sys.stderr)
        sys.exit(1)
