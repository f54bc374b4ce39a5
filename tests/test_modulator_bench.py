import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gavota import MeasurementError
from gavota.ddpm import stream_text
from benches.modulator import compare_frames, count_unknowns, read_record

ROOT = Path(__file__).resolve().parent.parent


def frame_record(failures=0, flip=None, frames=2, drop_slot=None):
    lines = []
    for code in range(16):
        for index in range(frames):
            text = stream_text(code)
            if flip == (code, index):
                slot = 5
                text = text[:slot] + ("1" if text[slot] == "0" else "0") + text[slot + 1:]
            lines.append(f"FRAME code={code} frame={index} stream={text}")
    slots = [slot for slot in range(16) if slot != drop_slot]
    for slot in slots:
        lines.append(f"RESET code=15 slot={slot} before={0 if slot == 0 else 1} after=0 held=0")
    lines.append(f"DONE frames={16 * frames} resets={len(slots)} failures={failures}")
    return lines


def reset_record(unknown=0):
    return ["EVENT n=1 time_ns=6333.333 k=x kind=low_phase",
            "EVENT n=2 time_ns=17416.666 k=6 kind=high_phase",
            f"DONE events=2 samples=400 unknown={unknown} held_checks=80 held_failures=0"]


# FRAME RECORD
def test_clean_record():
    assert compare_frames(frame_record()) == (0, 16)


def test_flipped_slot_is_counted():
    assert compare_frames(frame_record(failures=1, flip=(3, 1))) == (1, 16)


def test_x_in_stream_is_a_mismatch():
    lines = frame_record(failures=1)
    lines[0] = "FRAME code=0 frame=0 stream=x000000000000000"
    assert compare_frames(lines) == (1, 16)


def test_stuck_reset_is_counted():
    lines = frame_record(failures=1)
    lines[32 + 8] = "RESET code=15 slot=8 before=1 after=1 held=1"
    assert compare_frames(lines) == (1, 16)


def test_missing_reset_slot_is_counted():
    assert compare_frames(frame_record(failures=1, drop_slot=12)) == (1, 16)


def test_single_frame_code_is_not_checked():
    lines = [line for line in frame_record() if not line.startswith("FRAME code=7 frame=1 ")]
    lines[-1] = "DONE frames=31 resets=16 failures=0"
    assert compare_frames(lines) == (0, 15)


def test_disagreeing_count_raises():
    with pytest.raises(MeasurementError, match="counted 0 failures"):
        compare_frames(frame_record(failures=0, flip=(3, 1)))


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],
    lambda lines: lines[:10] + lines[-1:],
    lambda lines: lines[:4] + ["FRAME code=2 frame=0 stream=01"] + lines[5:],
    lambda lines: lines[:4] + ["code 2 looks fine"] + lines[5:],
    lambda lines: lines[:-1] + ["DONE frames=32 resets=16"],
])
def test_garbled_frame_record_raises(damage):
    with pytest.raises(MeasurementError):
        compare_frames(damage(frame_record()))


# RESET RECORD
def test_unknown_outputs():
    assert count_unknowns(reset_record()) == (0, 0)
    assert count_unknowns(reset_record(unknown=27)) == (27, 0)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: ["EVENT n=1 soon"] + lines[1:],
    lambda lines: lines[:-1] + ["DONE events=2 samples=0 unknown=0 held_checks=80 held_failures=0"],
])
def test_garbled_reset_record_raises(damage):
    with pytest.raises(MeasurementError):
        count_unknowns(damage(reset_record()))


# FILES
def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(MeasurementError, match="no record"):
        read_record(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_record(tmp_path / "empty.txt")
    (tmp_path / "error.txt").write_text("ERROR expected frame of code 3 unreadable in x.txt\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_record(tmp_path / "error.txt")


# ICARUS
def run_bench(root, workdir):
    return subprocess.run([sys.executable, "-m", "benches.modulator", str(workdir)],
                          cwd=root, capture_output=True, text=True)


def test_bench_on_the_rtl(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "codes_checked = 16", "unknown_outputs = 0"]


def test_reversed_bits_give_failures(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb", "benches", "gavota", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/ddpm_bits.patch"], cwd=copy, check=True)
    result = run_bench(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["failures"]) > 0
    assert figures["codes_checked"] == "16"


def test_broken_rtl_fails_the_run(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb", "benches", "gavota"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    rtl = copy / "rtl" / "ddpm_mod.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
