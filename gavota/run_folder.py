import csv
import io
import math
import os
import re
import tomllib

from .errors import MeasurementError

# Markers of an ngspice batch run, in the order they reach the log
STAGES = [("Circuit:", "operating point"),
          ("Initial Transient Solution", "transient"),
          ("No. of Data Rows", "transient done")]
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SUBCIRCUIT = re.compile(r"\.subckt\s+(\S+)", re.IGNORECASE)


def read_text(path):
    """Text of one file of a run folder; a missing or unreadable file fails."""
    try:
        with open(path, newline="") as file:
            return file.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


# NGSPICE LOG

def ngspice_stage(text):
    """Stage that an ngspice run has reached, from its log so far.

    signoff's .spiceinit sets norefvalue, which no later line can clear in ngspice, so the log
    holds no simulated time, only these stages.
    """
    stage = "loading the deck"
    seen = True
    for marker, name in STAGES:
        if marker in text:
            if not seen:
                raise MeasurementError(f"the log has {marker!r} without the markers before it")
            stage = name
        else:
            seen = False
    return stage


# SPEC TABLE

def read_values(path):
    """Rows of the spec/values.csv that signoff sim leaves, by row name."""
    text = read_text(path)
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in VALUE_COLUMNS):
        raise MeasurementError(f"{path} lacks the columns {', '.join(VALUE_COLUMNS)}")

    rows = {}
    for line in reader:
        if any(line[column] is None for column in VALUE_COLUMNS):
            raise MeasurementError(f"{path}: short line {reader.line_num}")
        name = line["row"]
        try:
            value = float(line["value"])
        except ValueError:
            raise MeasurementError(f"{path}: {name} has no number ({line['value']!r})") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is {line['value']}")
        if name in rows:
            raise MeasurementError(f"{path}: {name} is given twice")
        rows[name] = {"where": line["where"], "value": value, "unit": line["unit"],
                      "netlist": line["netlist"]}
    if not rows:
        raise MeasurementError(f"{path} has no rows")
    return rows


def spec_limits(config, root="."):
    """min and max of each [[spec]] row in a signoff configuration and the files it includes."""
    limits = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(read_text(os.path.join(root, path)))
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"cannot parse {path}: {error}") from None
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise MeasurementError(f"{path} has a [[spec]] without a name")
            limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


# NETLISTS AS RUN

def netlist_sources(text):
    """Source of each subcircuit of a run's cells.spice, from the comment that heads it.

    signoff heads an extracted cell with '* NAME, extracted by Magic' and a schematic with
    '* NAME' alone.
    """
    sources = {}
    previous = ""
    for line in text.splitlines():
        line = line.strip()
        match = SUBCIRCUIT.match(line)
        if match:
            cell = match.group(1)
            head = previous.lstrip("*").strip()
            if head == cell:
                sources[cell] = "schematic"
            elif head.startswith(f"{cell}, "):
                sources[cell] = head[len(cell) + 2:]
            else:
                raise MeasurementError(f"subcircuit {cell} is not headed by its name ({previous!r})")
        if line:
            previous = line
    if not sources:
        raise MeasurementError("no subcircuit in the netlist")
    return sources
