import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import RawFileError

# Values past this are taken as corrupt data. Nothing in a transient raw file
# of these benches (volts, amps, seconds) comes near it.
MAX_ABS_VALUE = 1e9

DATA_MARKERS = ("Binary:", "Values:")
REQUIRED_FIELDS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points", "Variables")
WHITESPACE = b" \t\r\n"


@dataclass
class PlotHeader:
    number: int
    name: str
    variables: list[str]
    points: int
    binary: bool
    complex: bool


def _error(path, message):
    return RawFileError(f"{path}: {message}")


def _count(path, number, fields, key):
    text = fields[key]
    if not re.fullmatch(r"\d+", text):
        raise _error(path, f"plot {number}: '{key}' is not a count ({text!r})")
    value = int(text)
    if value < 1:
        raise _error(path, f"plot {number}: '{key}' is {value}, the plot holds no data")
    return value


def _parse_header(path, data, pos, number):
    fields = {}
    variable_lines = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise _error(path, f"plot {number}: header ends before its data section")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith(DATA_MARKERS):
            binary = line.startswith("Binary:")
            break
        if "Variables" in fields and line[:1] in (" ", "\t"):
            variable_lines.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon or not key or key[0].isspace():
            raise _error(path, f"plot {number}: unparsed header line {line[:60]!r}")
        fields[key.strip()] = value.strip()

    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise _error(path, f"plot {number}: header lacks {', '.join(missing)}")
    variable_count = _count(path, number, fields, "No. Variables")
    points = _count(path, number, fields, "No. Points")

    if len(variable_lines) != variable_count:
        raise _error(path, f"plot {number}: header announces {variable_count} variables "
                           f"and lists {len(variable_lines)}")
    names = []
    for index, words in enumerate(variable_lines):
        if len(words) < 3 or words[0] != str(index):
            raise _error(path, f"plot {number}: bad variable line {' '.join(words)!r}")
        names.append(words[1])

    flags = fields["Flags"].lower().split()
    if "real" not in flags and "complex" not in flags:
        raise _error(path, f"plot {number}: flags {fields['Flags']!r} are neither real nor complex")

    header = PlotHeader(number, fields["Plotname"], names, points, binary, "complex" in flags)
    return header, pos


def _skip_binary(path, data, pos, header):
    width = 16 if header.complex else 8
    size = header.points * len(header.variables) * width
    available = len(data) - pos
    if available < size:
        held = available / (len(header.variables) * width)
        raise _error(path, f"plot {header.number}: truncated, header announces "
                           f"{header.points} points and the data holds {held:g}")
    return pos + size


def _skip_ascii(path, data, pos, header):
    point = 0
    column = 0
    while point < header.points:
        end = data.find(b"\n", pos)
        if end < 0:
            if data[pos:].strip(WHITESPACE):
                raise _error(path, f"plot {header.number}: truncated in the middle of point {point}")
            raise _error(path, f"plot {header.number}: truncated, header announces "
                               f"{header.points} points and the data holds {point}")
        words = data[pos:end].split()
        pos = end + 1
        if not words:
            continue

        expected = 2 if column == 0 else 1
        if len(words) != expected or (column == 0 and words[0] != str(point).encode()):
            raise _error(path, f"plot {header.number}: unparsed data line at point {point}")
        column += 1
        if column == len(header.variables):
            column = 0
            point += 1
    return pos


def scan_plots(path):
    """Check the structure of every plot in a raw file and return their headers."""
    path = Path(path)
    if not path.is_file():
        raise _error(path, "no such file")
    data = path.read_bytes()

    plots = []
    pos = 0
    while True:
        while pos < len(data) and data[pos] in WHITESPACE:
            pos += 1
        if pos == len(data):
            break
        if not data.startswith(b"Title:", pos):
            if plots:
                last = plots[-1]
                raise _error(path, f"plot {last.number}: data runs past the "
                                   f"{last.points} points its header announces")
            raise _error(path, "does not begin with a 'Title:' line")

        header, pos = _parse_header(path, data, pos, len(plots) + 1)
        if header.binary:
            pos = _skip_binary(path, data, pos, header)
        else:
            pos = _skip_ascii(path, data, pos, header)
        plots.append(header)

    if not plots:
        raise _error(path, "empty file")
    return plots


def _key(name):
    return name.strip().lower()


def _aliases(name):
    key = _key(name)
    names = {key}
    match = re.fullmatch(r"([vi])\((.+)\)", key)
    if match and match.group(1) == "v":
        names.add(match.group(2))
    elif match:
        names.add(match.group(2) + "#branch")
    elif key.endswith("#branch"):
        names.add(f"i({key[:-7]})")
    else:
        names.add(f"v({key})")
    return names


def find_trace(requested, available):
    """Return the trace name in available that matches requested.

    Matching ignores case, and v(out) and out name the same node, as do
    i(vdd) and vdd#branch. An exact match wins over an alias.
    """
    exact = [name for name in available if _key(name) == _key(requested)]
    if exact:
        return exact[0]
    aliases = _aliases(requested)
    matches = [name for name in available if _key(name) in aliases]
    if len(matches) != 1:
        return None
    return matches[0]


def read_raw(path, names=None, plot=None):
    """Read a transient plot of an ngspice raw file (binary or ascii).

    Returns a dict of float64 arrays holding 'time' and one entry per name
    in names, keyed as requested, or every trace when names is None. The
    plot is chosen by its index in the file, or by default the only plot
    with a time axis. Raises RawFileError for a missing, truncated or
    garbled file and for a trace that the plot does not hold.
    """
    path = Path(path)
    headers = scan_plots(path)

    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        plots = raw.plots
    except Exception as error:
        raise _error(path, f"unreadable ({error})") from error
    if len(plots) != len(headers):
        raise _error(path, f"spicelib found {len(plots)} plots, the headers announce {len(headers)}")

    transient = [index for index, header in enumerate(headers)
                 if header.variables and _key(header.variables[0]) == "time"]
    if plot is None:
        if len(transient) != 1:
            raise _error(path, f"{len(transient)} plots have a time axis, pick one by index")
        plot = transient[0]
    elif plot not in transient:
        raise _error(path, f"plot index {plot} is not a transient plot")
    header = headers[plot]
    data = plots[plot]

    if names is None:
        wanted = {name: name for name in header.variables[1:]}
    else:
        wanted = {}
        for name in names:
            found = find_trace(name, header.variables)
            if found is None:
                raise _error(path, f"no trace {name!r} in plot {header.number} "
                                   f"(traces: {', '.join(header.variables)})")
            wanted[name] = found

    result = {}
    columns = {"time": header.variables[0], **wanted}
    for key, name in columns.items():
        try:
            wave = np.asarray(data.get_wave(name))
        except Exception as error:
            raise _error(path, f"trace {name!r} unreadable ({error})") from error
        if np.iscomplexobj(wave):
            raise _error(path, f"trace {name!r} is complex, not a transient trace")
        wave = wave.astype(np.float64, copy=True)
        if len(wave) != header.points:
            raise _error(path, f"trace {name!r} holds {len(wave)} points, "
                               f"the header announces {header.points}")
        if not np.all(np.isfinite(wave)):
            raise _error(path, f"trace {name!r} holds non-finite values")
        if np.max(np.abs(wave)) > MAX_ABS_VALUE:
            raise _error(path, f"trace {name!r} holds values beyond {MAX_ABS_VALUE:g}")
        result[key] = wave

    time = result["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise _error(path, "time axis is not increasing")
    return result
