import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
LINE = re.compile(r"^(\w+) = (\S+)$")


def run_ngspice(deck, workdir, raw):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the command-line tests cannot run"
    result = subprocess.run([ngspice, "-b", "-r", str(raw), str(deck)], cwd=workdir,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return raw


def gavota(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "gavota", *map(str, arguments)], cwd=REPO,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    matches = [LINE.match(line) for line in lines]
    assert all(matches), lines
    return [(match.group(1), match.group(2)) for match in matches]


def assert_failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.fixture(scope="module")
def sine_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sine")
    return run_ngspice(CASES / "sine.cir", folder, folder / "sine.raw")


@pytest.fixture(scope="module")
def ripple_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ripple")
    return run_ngspice(CASES / "ripple.cir", folder, folder / "ripple.raw")


# THD

@pytest.mark.parametrize("names", [("v(in)", "v(out)"), ("IN", "out")])
def test_thd_prints_thd_and_gain(sine_raw, names):
    result = gavota("thd", sine_raw, "--f0", 100, "--start", 0.02, "--in", names[0], "--out", names[1])
    lines = figures(result)
    assert [name for name, _ in lines] == ["thd_pct", "gain"]
    values = dict(lines)
    assert float(values["thd_pct"]) == pytest.approx(2.0, abs=0.05)
    assert float(values["gain"]) == pytest.approx(0.97, abs=1e-3)


def test_thd_writes_chart(sine_raw, tmp_path):
    chart = tmp_path / "harmonics.png"
    result = gavota("thd", sine_raw, "--f0", 100, "--start", 0.02, "--plot", chart)
    assert [name for name, _ in figures(result)] == ["thd_pct", "gain"]
    assert chart.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_thd_short_window_fails(sine_raw):
    result = gavota("thd", sine_raw, "--f0", 100, "--start", 0.055)
    assert_failed(result, "whole period")


# OFFSET

def test_offset_prints_offset_and_ripple(ripple_raw, tmp_path):
    chart = tmp_path / "waveforms.png"
    result = gavota("offset", ripple_raw, "--start", 0.002, "--in", "v(in)", "--out", "v(out)",
                    "--plot", chart)
    lines = figures(result)
    assert [name for name, _ in lines] == ["offset_mv", "offset_abs_mv", "ripple_pp_mv"]
    values = {name: float(value) for name, value in lines}
    assert values["offset_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["offset_abs_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["ripple_pp_mv"] == pytest.approx(2.0, abs=0.01)
    assert chart.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_offset_of_swapped_traces_is_negative(ripple_raw):
    result = gavota("offset", ripple_raw, "--start", 0.0025, "--period", 0.001, "--in", "out", "--out", "in")
    values = {name: float(value) for name, value in figures(result)}
    assert values["offset_mv"] == pytest.approx(-6.0, abs=0.01)
    assert values["offset_abs_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["ripple_pp_mv"] == pytest.approx(0.0, abs=1e-6)


# TRIM CODE

@pytest.mark.parametrize("low, high, code, before", [
    ("12", "-29", "5", -8.5),
    ("-29", "12", "11", -8.5),
    ("30", "2", "15", 16.0),
])
def test_code_prints_code_and_offset_before(low, high, code, before):
    lines = figures(gavota("code", f"--low={low}", f"--high={high}"))
    assert [name for name, _ in lines] == ["code", "offset_before_mv"]
    assert lines[0][1] == code
    assert float(lines[1][1]) == pytest.approx(before)


def test_code_with_equal_offsets_fails():
    assert_failed(gavota("code", "--low", 3, "--high", 3), "no trim strength")


# FAILURES

@pytest.mark.parametrize("command", [["thd", "--f0", 100, "--start", 0.02], ["offset", "--start", 0.002]])
def test_missing_file_fails(command, tmp_path):
    absent = tmp_path / "absent.raw"
    result = gavota(command[0], absent, *command[1:])
    assert_failed(result, "no such file")


def test_truncated_file_fails(ripple_raw, tmp_path):
    content = ripple_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:len(content) * 2 // 3])
    assert_failed(gavota("offset", cut, "--start", 0.002), "truncated")


def test_missing_trace_fails(ripple_raw):
    assert_failed(gavota("offset", ripple_raw, "--start", 0.002, "--out", "v(nothing)"), "no trace")


def test_missing_option_fails(ripple_raw):
    result = gavota("offset", ripple_raw)
    assert result.returncode != 0
    assert result.stdout == ""
