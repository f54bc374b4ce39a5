import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gavota import RawFileError, read_raw, scan_plots

CASES = Path(__file__).parent / "cases"
TAU = 1e-3
STEP_AT_TAU = 1.0 - math.exp(-1.0)


def run_ngspice(deck, workdir, raw=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the raw file tests cannot run"
    command = [ngspice, "-b"] + (["-r", str(raw)] if raw else []) + [str(deck)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture
def rc_raw(tmp_path):
    run_ngspice(CASES / "rc.cir", tmp_path)
    binary = tmp_path / "rc_binary.raw"
    ascii_ = tmp_path / "rc_ascii.raw"
    assert binary.is_file() and ascii_.is_file()
    return {"binary": binary, "ascii": ascii_}


def data_start(content):
    for marker in (b"Binary:\n", b"Values:\n"):
        index = content.find(marker)
        if index >= 0:
            return index + len(marker)
    raise AssertionError("no data section")


def announced_points(content):
    return int(re.search(rb"No\. Points: *(\d+)", content).group(1))


def write_copy(path, content, name):
    copy = path.parent / name
    copy.write_bytes(content)
    return copy


def check_step(data):
    assert np.interp(TAU, data["time"], data["v(out)"]) == pytest.approx(STEP_AT_TAU, abs=1e-3)
    assert np.interp(5 * TAU, data["time"], data["v(out)"]) == pytest.approx(1 - math.exp(-5), abs=1e-3)
    assert data["v(in)"][-1] == pytest.approx(1.0)


# READING NGSPICE OUTPUT

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_rc_step_at_one_time_constant(rc_raw, form):
    data = read_raw(rc_raw[form], ["v(in)", "v(out)"])
    assert set(data) == {"time", "v(in)", "v(out)"}
    assert len(data["time"]) == announced_points(rc_raw[form].read_bytes())
    check_step(data)


def test_binary_and_ascii_agree(rc_raw):
    binary = read_raw(rc_raw["binary"])
    ascii_ = read_raw(rc_raw["ascii"])
    assert set(binary) == set(ascii_) == {"time", "v(in)", "v(out)"}
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-13, atol=1e-18)


@pytest.mark.parametrize("name", ["v(out)", "out", "V(OUT)", "OUT"])
def test_trace_name_forms(rc_raw, name):
    data = read_raw(rc_raw["binary"], [name])
    assert np.interp(TAU, data["time"], data[name]) == pytest.approx(STEP_AT_TAU, abs=1e-3)


def test_missing_trace_raises(rc_raw):
    with pytest.raises(RawFileError, match=r"no trace 'v\(nothing\)'.*v\(out\)"):
        read_raw(rc_raw["binary"], ["v(nothing)"])


def test_operating_point_and_transient_plots(tmp_path):
    raw = tmp_path / "sine.raw"
    run_ngspice(CASES / "sine.cir", tmp_path, raw)
    headers = scan_plots(raw)
    assert [header.name for header in headers] == ["Operating Point", "Transient Analysis"]

    data = read_raw(raw, ["in", "i(b1)"])
    assert data["time"][-1] == pytest.approx(0.06)
    assert np.max(data["in"]) == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(RawFileError, match="not a transient plot"):
        read_raw(raw, ["in"], plot=0)


# TRUNCATED FILES

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_half_data_raises(rc_raw, form):
    content = rc_raw[form].read_bytes()
    start = data_start(content)
    cut = write_copy(rc_raw[form], content[:start + (len(content) - start) // 2], "cut.raw")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut, ["v(out)"])


def test_binary_cut_inside_a_record_raises(rc_raw):
    content = rc_raw["binary"].read_bytes()
    cut = write_copy(rc_raw["binary"], content[:-13], "cut.raw")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut, ["v(out)"])


def test_ascii_cut_inside_last_value_raises(rc_raw):
    content = rc_raw["ascii"].read_bytes().rstrip()
    cut = write_copy(rc_raw["ascii"], content[:-4], "cut.raw")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut, ["v(out)"])


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_header_announcing_more_points_raises(rc_raw, form):
    content = rc_raw[form].read_bytes()
    points = announced_points(content)
    changed = content.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + 40), 1)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(write_copy(rc_raw[form], changed, "more.raw"), ["v(out)"])


# GARBLED FILES

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_header_announcing_fewer_points_raises(rc_raw, form):
    content = rc_raw[form].read_bytes()
    points = announced_points(content)
    changed = content.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points // 2), 1)
    with pytest.raises(RawFileError, match="runs past"):
        read_raw(write_copy(rc_raw[form], changed, "fewer.raw"), ["v(out)"])


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_garbled_point_count_raises(rc_raw, form):
    content = rc_raw[form].read_bytes()
    changed = re.sub(rb"No\. Points: *\d+", b"No. Points: 1x8", content, count=1)
    with pytest.raises(RawFileError, match="not a count"):
        read_raw(write_copy(rc_raw[form], changed, "count.raw"), ["v(out)"])


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_garbled_variables_line_raises(rc_raw, form):
    content = rc_raw[form].read_bytes()
    changed = content.replace(b"Variables:\n", b"Varia#bles\n", 1)
    with pytest.raises(RawFileError):
        read_raw(write_copy(rc_raw[form], changed, "header.raw"), ["v(out)"])


def test_text_over_binary_data_raises(rc_raw):
    content = bytearray(rc_raw["binary"].read_bytes())
    middle = data_start(content) + (len(content) - data_start(content)) // 2
    text = b"GARBLED DATA GARBLED DATA GARBLED DATA GARBLED DATA GARBLED DATA"
    content[middle:middle + len(text)] = text
    with pytest.raises(RawFileError):
        read_raw(write_copy(rc_raw["binary"], bytes(content), "text.raw"), ["v(out)"])


@pytest.mark.parametrize("replacement", [b"\t1.2.3e-0x\n", b"\tGARBLED\n", b"\tnan\n", b"\tinf\n"])
def test_bad_ascii_value_raises(rc_raw, replacement):
    content = rc_raw["ascii"].read_bytes()
    lines = content.split(b"\n")
    middle = len(lines) // 2
    while not lines[middle].startswith(b"\t"):
        middle += 1
    lines[middle] = replacement.strip(b"\n")
    with pytest.raises(RawFileError):
        read_raw(write_copy(rc_raw["ascii"], b"\n".join(lines), "value.raw"), ["v(in)", "v(out)"])


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "absent.raw", ["v(out)"])
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty, ["v(out)"])
