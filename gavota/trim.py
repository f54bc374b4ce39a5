import math

from .errors import MeasurementError

CODE_STEPS = 16  # DDPM slots per frame, code 16 equals cal_g held high
MAX_CODE = 15
MID_CODE = 8


def _check(off_low, off_high):
    if not (math.isfinite(off_low) and math.isfinite(off_high)):
        raise MeasurementError(f"static offsets must be finite, got {off_low} and {off_high}")
    if off_low == off_high:
        raise MeasurementError(f"static offsets are equal ({off_low}), "
                               "the calibration inverter has no trim strength")


def offset_at_code(off_low, off_high, code):
    """Offset at DDPM code n, interpolated between cal_g low (code 0) and cal_g high (code 16)."""
    return off_low + (off_high - off_low) * code / CODE_STEPS


def zero_crossing_code(off_low, off_high):
    """Real-valued code at which the interpolated offset crosses zero."""
    _check(off_low, off_high)
    return CODE_STEPS * off_low / (off_low - off_high)


def trim_code(off_low, off_high):
    """Code in 0 to 15 with the smallest interpolated offset."""
    crossing = zero_crossing_code(off_low, off_high)
    return math.floor(min(max(crossing, 0.0), MAX_CODE) + 0.5)


def offset_before_trim(off_low, off_high):
    """Offset at the mid code 8, taken as the untrimmed offset."""
    _check(off_low, off_high)
    return offset_at_code(off_low, off_high, MID_CODE)


def within_span(off_low, off_high):
    """Whether some code in 0 to 15 brings the interpolated offset to zero or across it."""
    return 0 <= zero_crossing_code(off_low, off_high) <= MAX_CODE
