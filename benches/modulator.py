import os
import re
import subprocess
import sys
from pathlib import Path

from gavota.ddpm import SLOTS, stream_text, write_expected
from gavota.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ddpm_mod.sv"
FRAME_BENCH = ROOT / "tb" / "ddpm_mod_tb.sv"
RESET_BENCH = ROOT / "tb" / "ddpm_mod_reset_tb.sv"
MIN_FRAMES = 2  # whole frames a code needs to count as checked

FRAME = re.compile(r"FRAME code=(\d+) frame=(\d+) stream=([01xz]{16})")
RESET = re.compile(r"RESET code=(\d+) slot=(\d+) before=([01xz]) after=([01xz]) held=([01xz])")
FRAME_DONE = re.compile(r"DONE frames=(\d+) resets=(\d+) failures=(\d+)")
EVENT = re.compile(r"EVENT n=(\d+) time_ns=\d+\.\d+ k=(\d+|x) kind=\w+")
RESET_DONE = re.compile(r"DONE events=(\d+) samples=(\d+) unknown=(\d+) held_checks=(\d+) held_failures=(\d+)")


class BenchError(RuntimeError):
    """Icarus did not compile or run a testbench."""


def read_record(path):
    """Lines of a testbench record, which must exist and end in its DONE line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no record {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"record {path} is empty")
    errors = [line for line in lines if line.startswith("ERROR")]
    if errors:
        raise MeasurementError(f"{path}: {errors[0]}")
    return lines


def _done(lines, pattern, name):
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise MeasurementError(f"{name} record does not end in its DONE line: {lines[-1]!r}")
    return [int(value) for value in match.groups()]


def compare_frames(lines):
    """Failures and codes checked from the record of the frame testbench."""
    frames_done, resets_done, bench_failures = _done(lines, FRAME_DONE, "frame")

    frames = {}
    resets = {}
    for line in lines[:-1]:
        if match := FRAME.fullmatch(line):
            code, index, text = int(match[1]), int(match[2]), match[3]
            if code >= SLOTS:
                raise MeasurementError(f"code {code} out of range: {line!r}")
            frames.setdefault(code, []).append((index, text))
        elif match := RESET.fullmatch(line):
            code, slot = int(match[1]), int(match[2])
            if code >= SLOTS or slot >= SLOTS or slot in resets:
                raise MeasurementError(f"reset record out of range or repeated: {line!r}")
            resets[slot] = (code, match[3], match[4], match[5])
        else:
            raise MeasurementError(f"unparsed line in frame record: {line!r}")

    if sum(len(rows) for rows in frames.values()) != frames_done or len(resets) != resets_done:
        raise MeasurementError(f"record holds {sum(len(rows) for rows in frames.values())} frames and "
                               f"{len(resets)} resets, its DONE line says {frames_done} and {resets_done}")

    # WHOLE FRAMES
    failures = 0
    codes_checked = 0
    for code, rows in frames.items():
        if [index for index, _ in rows] != list(range(len(rows))):
            raise MeasurementError(f"frames of code {code} are not numbered 0 upwards")
        expected = stream_text(code)
        failures += sum(text != expected for _, text in rows)
        if len(rows) >= MIN_FRAMES:
            codes_checked += 1

    # RESET FROM EVERY SLOT
    # A slot left out counts as a failed check
    for slot in range(SLOTS):
        if slot not in resets:
            failures += 1
            continue
        code, before, after, held = resets[slot]
        if before != stream_text(code)[slot] or after != "0" or held != "0":
            failures += 1

    if failures != bench_failures:
        raise MeasurementError(f"the testbench counted {bench_failures} failures and the reference {failures}")
    return failures, codes_checked


def count_unknowns(lines):
    """Unknown output samples and failed held-low checks from the record of the reset testbench."""
    events, samples, unknown, held_checks, held_failures = _done(lines, RESET_DONE, "reset")
    listed = 0
    for line in lines[:-1]:
        if not EVENT.fullmatch(line):
            raise MeasurementError(f"unparsed line in reset record: {line!r}")
        listed += 1
    if listed != events or events == 0 or samples == 0 or held_checks == 0:
        raise MeasurementError(f"reset record lists {listed} events, says {events}, "
                               f"with {samples} samples and {held_checks} held checks")
    return unknown, held_failures


def simulate(workdir, name, bench, plusargs):
    """Compile RTL and testbench with Icarus and run it; logs go into workdir."""
    image = workdir / f"{name}.vvp"
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image), str(RTL), str(bench)],
                                  stdout=handle, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on {bench.name} ({compiled.returncode}), see {log}")
        handle.flush()
        ran = subprocess.run(["vvp", "-n", str(image)] + plusargs, stdout=handle, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {name} ({ran.returncode}), see {log}")


def main(argv):
    if len(argv) > 1:
        workdir = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("give a folder, or run from signoff with SIGNOFF_DIR set")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    expected = workdir / "ddpm_expected.txt"
    frame_record = workdir / "ddpm_frames.txt"
    reset_record = workdir / "ddpm_reset.txt"
    for path in (frame_record, reset_record):
        path.unlink(missing_ok=True)
    write_expected(expected)

    simulate(workdir, "ddpm_mod_tb", FRAME_BENCH, [f"+expected={expected}", f"+record={frame_record}"])
    simulate(workdir, "ddpm_mod_reset_tb", RESET_BENCH, [f"+record={reset_record}"])

    failures, codes_checked = compare_frames(read_record(frame_record))
    unknown, held_failures = count_unknowns(read_record(reset_record))

    print(f"failures = {failures + held_failures}")
    print(f"codes_checked = {codes_checked}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
