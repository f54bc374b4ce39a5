from .errors import MeasurementError, RawFileError
from .gain import gain_at_code
from .offset import OffsetResult, offset_and_ripple
from .raw import find_trace, read_raw, scan_plots
from .step import EdgeResult, edge_response, step_figures
from .thd import Harmonics, Window, fundamental_gain, harmonics, thd_percent, whole_periods
from .trim import offset_at_code, offset_before_trim, trim_code, zero_crossing_code

__all__ = [
    "EdgeResult",
    "Harmonics",
    "MeasurementError",
    "OffsetResult",
    "RawFileError",
    "Window",
    "edge_response",
    "find_trace",
    "fundamental_gain",
    "gain_at_code",
    "harmonics",
    "offset_and_ripple",
    "offset_at_code",
    "offset_before_trim",
    "read_raw",
    "scan_plots",
    "step_figures",
    "thd_percent",
    "trim_code",
    "whole_periods",
    "zero_crossing_code",
]
