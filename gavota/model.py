import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .thd import harmonics

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/ddpm_mod.sv", "model/gavota_model.sv", "model/gavota_model_tb.sv"]

# Printed by the model_params bench, in this order
LOCUS_POINTS = 21
MIXED = {"quarter": 0.25, "half": 0.5, "three_quarters": 0.75}  # share of the calibration change
LOCI = ("n", "low", *MIXED, "high")
PARAMETERS = (
    "vdd_v",
    "vcmp_operating_mv", "vcmp_weight", "trip_low_mv", "trip_high_mv", "cal_strength_mv",
    "locus_first_mv", "locus_step_mv",
    *(f"locus_{name}_{index:02d}_mv" for name in LOCI for index in range(LOCUS_POINTS)),
    "output_rise_slew_v_per_s", "output_fall_slew_v_per_s",
    "vcmp_rise_slew_v_per_s", "vcmp_fall_slew_v_per_s",
    "output_rise_current_na", "output_rise_load_pf", "output_fall_current_na", "output_fall_load_pf",
    "branch_delay_us", "branch_rise_fall_difference_us", "output_gate_delay_us", "pump_delay_us",
    "cal_time_constant_us", "cal_current_change_na",
)
POSITIVE = ("vdd_v", "locus_step_mv", "output_rise_current_na", "output_fall_current_na", "output_rise_load_pf",
            "output_fall_load_pf", "vcmp_rise_slew_v_per_s", "vcmp_fall_slew_v_per_s",
            "branch_delay_us", "cal_time_constant_us")
PARAMETER_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
SAMPLE_NS = 1000.0
MAX_STEP_NS = 10.0
STEPS_PER_DELAY = 20


class ModelError(Exception):
    pass


def check_parameters(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number ({value!r})")
    negative = [name for name in POSITIVE if not parameters[name] > 0]
    if negative:
        raise ModelError(f"{', '.join(negative)} must be positive")
    return parameters


def parse_parameters(text, source, strict=True):
    """Parameters from lines 'name = number'. Strict text holds nothing else."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = PARAMETER_LINE.fullmatch(line)
        if not match or match.group(1) not in PARAMETERS:
            if strict:
                raise ModelError(f"{source}:{number}: unparsed line {line.strip()[:60]!r}")
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"{source}:{number}: {name} is not a number ({text_value!r})") from None
        if name in parameters:
            raise ModelError(f"{source}:{number}: {name} is given twice")
        parameters[name] = value
    return check_parameters(parameters)


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    return parse_parameters(path.read_text(), path)


def read_bench_log(path):
    """Parameters from a model_params bench log, among the other lines that signoff keeps."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no bench log")
    return parse_parameters(path.read_text(), path, strict=False)


def write_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text("".join(f"{name} = {parameters[name]:.9g}\n" for name in PARAMETERS))


def locus(parameters, name, value):
    """vcmp at which branch n (name "n") or branch p at a calibration share (LOCI) trips for an input."""
    table = [1e-3 * parameters[f"locus_{name}_{index:02d}_mv"] for index in range(LOCUS_POINTS)]
    inputs = 1e-3 * (parameters["locus_first_mv"] + parameters["locus_step_mv"] * np.arange(LOCUS_POINTS))
    return float(np.interp(value, inputs, table))


def time_step_ns(parameters):
    return max(1.0, min(MAX_STEP_NS, 1e3 * parameters["branch_delay_us"] / STEPS_PER_DELAY))


def plusargs(parameters, code, initial_out=None):
    vdd = parameters["vdd_v"]
    values = dict(parameters)
    values["load_pf"] = (parameters["output_rise_load_pf"] + parameters["output_fall_load_pf"]) / 2
    # The gate and pump delays are a few ns and can come out slightly negative, since the
    # gates switch away from vdd/2; the model takes them as zero then
    for name in ("output_gate_delay_us", "pump_delay_us"):
        values[name] = max(0.0, parameters[name])
    values["step_ns"] = time_step_ns(parameters)
    values["initial_duty"] = code / 16
    values["initial_out_v"] = vdd / 2 if initial_out is None else initial_out
    values["initial_vcmp_v"] = locus(parameters, "n", vdd / 2)
    values["locus_points"] = LOCUS_POINTS
    return [f"+{name}={value:.9g}" for name, value in values.items()]


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "gavota_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog did not start: {error}") from None
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:300]}")
    return binary


def run(folder, parameters, amplitude, frequency, code, duration, initial_out=None):
    """Times, inputs and outputs of the model follower driven by a sine about vdd/2.

    The output starts at vdd/2, or at initial_out when given.
    """
    check_parameters(parameters)
    if not 0 <= code <= 15 or code != int(code):
        raise ModelError(f"code must be an integer from 0 to 15, got {code}")
    folder = Path(folder).resolve()
    binary = build(folder)
    record = folder / "model.txt"
    record.unlink(missing_ok=True)
    write_parameters(folder / "parameters.txt", parameters)

    command = ["vvp", "-n", str(binary), *plusargs(parameters, code, initial_out),
               f"+amplitude_v={amplitude:.9g}", f"+frequency_hz={frequency:.9g}", f"+code={int(code)}",
               f"+duration_s={duration:.9g}", f"+sample_ns={SAMPLE_NS:g}", f"+out={record.name}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"vvp did not start: {error}") from None
    (folder / "model.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_record(record, duration)


def read_record(path, duration):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise ModelError(f"{path}: expected rows of time, input and output, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise ModelError(f"{path}: non-finite values or times out of order")
    if data[-1, 0] < duration - 2e-9 * SAMPLE_NS:
        raise ModelError(f"{path}: record ends at {data[-1, 0]} s, not at {duration} s")
    return data[:, 0], data[:, 1], data[:, 2]


def last_period_thd(time, out, frequency):
    # Last whole period of the run, the window of the THD bench
    start = time[-1] - 1.0001 / frequency
    return harmonics(time, out, frequency, start).thd_pct


def model_thd(folder, parameters, amplitude, frequency, code, settle, measured):
    time, _, out = run(folder, parameters, amplitude, frequency, code, settle + measured)
    try:
        return last_period_thd(time, out, frequency)
    except MeasurementError as error:
        raise ModelError(f"THD of the model output: {error}") from None
