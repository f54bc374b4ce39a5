import os
import sys

import numpy as np

from gavota.errors import MeasurementError
from gavota.offset import offset_and_ripple, time_mean
from gavota.raw import read_raw

T0 = 32e-6
WINDOW = 16 * T0
STOPPED_WINDOW = 8 * T0
HOLD = 1.2e-3  # hold parameter of offset.sp
# Instance of each leaf on vdd in gavota_ota, whose metered copy (mk/metered.mk) feeds it
# through the zero-volt source vm_<instance>
LEAF_METERS = {"core": "gavota_core", "filter": "cal_filter", "sum": "sum_network",
               "chain": "dm_chain", "cm": "cm_extractor", "out": "output_stage"}
# The leaves must add up to the vdd source within this share, or a leaf is not metered
LEAF_SUM_TOLERANCE = 0.01


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddh = float(os.environ["SIGNOFF_VDDH"])
    meters = {cell: f"i(v.xdut.xota.vm_{leaf})" for leaf, cell in LEAF_METERS.items()}
    names = ["in", "out", "xdut.xota.vcmp", "xdut.xota.cal_g", "i(vvdd)", "i(vvddh)", *meters.values()]
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "offset.raw"), names)
    time = data["time"]

    # Stream running, the window just before reset
    end = time[-1]
    running_stop = end - HOLD
    running = offset_and_ripple(time, data["in"], data["out"], running_stop - WINDOW, running_stop)
    keep = (time >= running_stop - WINDOW) & (time <= running_stop)
    vcmp = data["xdut.xota.vcmp"][keep]
    v_in = data["in"][keep]
    ota_power = -vdd * time_mean(time, data["i(vvdd)"], running_stop - WINDOW, running_stop)
    driver_power = -vddh * time_mean(time, data["i(vvddh)"], running_stop - WINDOW, running_stop)
    # The meters run from vdd into each leaf, so a leaf that draws current reads positive
    leaf_power = {cell: vdd * time_mean(time, data[name], running_stop - WINDOW, running_stop)
                  for cell, name in meters.items()}
    if abs(sum(leaf_power.values()) - ota_power) > LEAF_SUM_TOLERANCE * abs(ota_power):
        raise MeasurementError(f"the leaves draw {1e9 * sum(leaf_power.values()):.4g} nW and the vdd source "
                               f"gives {1e9 * ota_power:.4g} nW")

    # Clock stopped under reset: cal_g must sit low before the offset counts
    stopped_start = end - STOPPED_WINDOW
    cal_g = data["xdut.xota.cal_g"][(time >= running_stop + 20e-9) & (time <= end)]
    if cal_g.size == 0 or np.max(cal_g) > 0.1 * vddh:
        raise MeasurementError("cal_g is not low after reset with the clock stopped")
    stopped = offset_and_ripple(time, data["in"], data["out"], stopped_start, end)

    print(f"offset_mv = {running.offset_mv:.6g}")
    print(f"offset_abs_mv = {abs(running.offset_mv):.6g}")
    print(f"ripple_pp_mv = {running.ripple_pp_mv:.6g}")
    print(f"in_ripple_pp_mv = {1e3 * (np.max(v_in) - np.min(v_in)):.6g}")
    print(f"vcmp_ripple_pp_mv = {1e3 * (np.max(vcmp) - np.min(vcmp)):.6g}")
    print(f"ota_power_nw = {1e9 * ota_power:.6g}")
    print(f"driver_power_nw = {1e9 * driver_power:.6g}")
    for cell, power in leaf_power.items():
        print(f"power_{cell}_nw = {1e9 * power:.6g}")
    print(f"offset_stopped_mv = {stopped.offset_mv:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        sys.exit(1)
