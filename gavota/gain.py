import math
import re

from .errors import MeasurementError
from .trim import CODE_STEPS

STEP = 0.04  # input difference of the two static points, vdd/2 - 20 mV to vdd/2 + 20 mV

VALUE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def gain_at_code(low_minus, low_plus, high_minus, high_plus, code, step=STEP):
    """Slope of the output at DDPM code n, each output interpolated between cal_g low and high.

    low_minus and low_plus are the outputs with cal_g low (code 0) at the input
    minus and plus half a step, high_minus and high_plus those with cal_g high
    (code 16). The result is the difference of the two interpolated outputs over step.
    """
    values = (low_minus, low_plus, high_minus, high_plus)
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"static outputs must be finite, got {values}")
    if not (math.isfinite(step) and step > 0):
        raise MeasurementError(f"input step must be positive, got {step}")
    if not 0 <= code <= CODE_STEPS:
        raise MeasurementError(f"code must lie in 0 to {CODE_STEPS}, got {code}")

    share = code / CODE_STEPS
    minus = low_minus + (high_minus - low_minus) * share
    plus = low_plus + (high_plus - low_plus) * share
    return (plus - minus) / step


def parse_values(text, names):
    """Values of the lines 'name = number' in text, for exactly the names given."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, number = match.groups()
        if name in values:
            raise MeasurementError(f"{name} is given twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise MeasurementError(f"{name} is not a number ({number!r})") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} is {number}")

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return values
