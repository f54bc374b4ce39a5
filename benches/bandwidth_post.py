import math
import os
import sys

from gavota.errors import MeasurementError
from gavota.raw import read_raw
from gavota.thd import fundamental_gain

# TONES OF benches/bandwidth.sp
FAST_SETTLE_S = 0.6e-3
SLOW_SETTLE_S = 5e-3
SLOW_VDD = 0.375
TONES = [(1e3, 2), (2e3, 2), (4e3, 2), (8e3, 2)]  # frequency in Hz, periods
MEASURED_PERIODS = 1
CORNER_GAIN = 0.707


def tone_windows(settle):
    windows = []
    start = settle
    for frequency, periods in TONES:
        stop = start + periods / frequency
        windows.append((frequency, stop - MEASURED_PERIODS / frequency, stop))
        start = stop
    return windows, start


def gain_in_window(t, v_in, v_out, frequency, start, stop):
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"no data for the {frequency:g} Hz tone from {start:.6g} s to {stop:.6g} s "
                               f"(run holds {t[0]:.6g} s to {t[-1]:.6g} s)")

    # Cut the record at the first sample after the tone, so that the window holds its last periods only
    first = max(int(t.searchsorted(start, side="right")) - 1, 0)
    last = min(int(t.searchsorted(stop, side="left")), len(t) - 1)
    section = slice(first, last + 1)
    return fundamental_gain(t[section], v_in[section], v_out[section], frequency, start)


def crossing(gains):
    frequencies = [frequency for frequency, _ in TONES]
    if gains[0] < CORNER_GAIN:
        estimate = frequencies[0] * gains[0] / math.sqrt(1 - gains[0] ** 2)
        print(f"bandwidth: the {frequencies[0]:g} Hz tone is already below {CORNER_GAIN}, "
              f"first-order estimate from its gain", file=sys.stderr)
        return estimate
    for index in range(1, len(gains)):
        if gains[index] < CORNER_GAIN:
            low, high = gains[index - 1], gains[index]
            fraction = (low - CORNER_GAIN) / (low - high)
            log_low, log_high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(log_low + fraction * (log_high - log_low))
    print(f"bandwidth: every tone is above {CORNER_GAIN}, the bandwidth is at least {frequencies[-1]:g} Hz", file=sys.stderr)
    return frequencies[-1]


def main():
    # A corner that sets the deck's settle parameter passes it here as well
    vdd = float(os.environ["SIGNOFF_VDD"])
    given = os.environ.get("SIGNOFF_SETTLE")
    settle = float(given) if given else SLOW_SETTLE_S if vdd < SLOW_VDD else FAST_SETTLE_S
    data = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "bandwidth.raw"), ["in", "out"])

    # A record that runs on past the last tone means that the deck settled for longer than assumed here
    windows, end = tone_windows(settle)
    if data["time"][-1] > end * (1 + 1e-9):
        raise MeasurementError(f"run ends at {data['time'][-1]:.6g} s, the tones end at {end:.6g} s")

    gains = [gain_in_window(data["time"], data["in"], data["out"], frequency, start, stop)
             for frequency, start, stop in windows]
    bandwidth = crossing(gains)

    for (frequency, _), gain in zip(TONES, gains):
        print(f"gain_{frequency / 1e3:g}k = {gain:.6g}")
    print(f"bw_hz = {bandwidth:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"bandwidth_post: {error}", file=sys.stderr)
        sys.exit(1)
