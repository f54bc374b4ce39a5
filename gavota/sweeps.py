import argparse
import re
import sys
from pathlib import Path

from .errors import MeasurementError
from .gain import parse_values
from .trim import MAX_CODE, within_span, zero_crossing_code

SEEDS = 20
SAMPLE = re.compile(r"_sample_(\d+)$")
SEED_FIGURES = ("offset_low_mv", "offset_high_mv", "offset_code8_mv", "drift_low_mv", "drift_high_mv")
BENCH_FIGURES = {
    "gain": ("gain_code0", "gain_code8", "gain_code15", "offset_low_mv", "offset_high_mv"),
    "offset": ("offset_mv", "offset_abs_mv", "ota_power_nw", "driver_power_nw", "ripple_pp_mv"),
    "step": ("overshoot_pct", "settle_error_mv"),
    "bandwidth": ("bw_hz",),
    "startup": ("startup_ms",),
    "thd": ("thd_pct", "gain"),
}

# SIGNOFF SIM LINES
FIGURE_LINE = re.compile(r"(\w+) (\S+(?: \S+=\S+)*): (.*)")
ROW_LINE = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)")
LAST_LINE = "Not a sign-off. "


def run_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing, so signoff ran no {bench} bench there")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def read_run(path):
    """Bench, label, figure text and row verdicts that one signoff sim call printed for its single run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so that signoff sim call printed nothing")
    lines = path.read_text().splitlines()
    if not lines or not lines[-1].startswith(LAST_LINE):
        raise MeasurementError(f"{path} does not end with the line '{LAST_LINE.strip()}', so signoff sim stopped early")

    runs, rows = [], []
    for line in lines[:-1]:
        row = ROW_LINE.fullmatch(line)
        run = None if line.startswith("row ") else FIGURE_LINE.fullmatch(line)
        if row:
            rows.append(row.groups())
        elif run:
            runs.append(run.groups())
        else:
            raise MeasurementError(f"{path} has a line that is neither a run's figures nor a row: {line!r}")
    if len(runs) != 1:
        raise MeasurementError(f"{path} has {len(runs)} lines of figures, and its row verdicts need exactly one run")
    bench, label, summary = runs[0]

    # signoff sim prints each row once over all its runs and names only the worst one,
    # so a verdict is this run's only where the row names this run and no other value
    here = re.escape(label)
    verdicts = []
    for name, word, view, text in rows:
        if not re.fullmatch(rf".* at {here}|1 of 1 runs gave no value: at {here}, .*", text):
            raise MeasurementError(f"{path} has row {name} for another run or for several: {text!r}")
        verdicts.append((name, word, f"{word}{view or ''}"))
    return bench, label, summary, verdicts


def bench_figures(bench, summary):
    """The bench's table figures from signoff's 'name=value, ...' text, or None with the reason."""
    if bench not in BENCH_FIGURES:
        raise MeasurementError(f"bench {bench} has no table here, only {', '.join(BENCH_FIGURES)}")
    names = BENCH_FIGURES[bench]
    try:
        values = parse_values(summary.replace(", ", "\n"), names)
    except MeasurementError as error:
        return None, f"{error}, signoff printed {summary!r}"
    return {name: values[name] for name in names}, ""


def describe(bench, summary, verdicts):
    """Why a run gave no figures ("" if it did) and its table text: figures, then verdicts."""
    figures, reason = bench_figures(bench, summary)
    if figures is None:
        return reason, f"{bench} no figures: {reason}"
    words = " ".join(f"{name}={value:.4g}" for name, value in figures.items())
    judged = ", ".join(f"{name} {status}" for name, _, status in verdicts) or "no row"
    return "", f"{bench} {words} | {judged}"


# SEED SPANS

def seed_table(out, corner):
    folders = [path for path in run_folders(Path(out) / corner, "trim") if path.name.startswith(corner + "_")]
    seeds = {}
    for path in folders:
        match = SAMPLE.search(path.name)
        if match:
            seeds[int(match.group(1))] = path
    if sorted(seeds) != list(range(1, SEEDS + 1)):
        raise MeasurementError(f"{out} holds seeds {sorted(seeds)} at {corner}, not 1 to {SEEDS}")

    lines = [f"# {corner}, static offsets of seeds 1 to {SEEDS} (trim bench, SIGNOFF_STATIC_ONLY=1)",
             "seed offset_low_mv offset_high_mv offset_code8_mv crossing_code drift_low_mv drift_high_mv inside_span"]
    inside_count = 0
    for seed, path in sorted(seeds.items()):
        log = path / "command.log"
        if not log.is_file():
            raise MeasurementError(f"{log} is missing, so seed {seed} gave no figures")
        try:
            values = parse_values(log.read_text(), SEED_FIGURES)
        except MeasurementError as error:
            raise MeasurementError(f"{log}: {error}") from None
        low, high = values["offset_low_mv"], values["offset_high_mv"]
        inside = within_span(low, high)
        inside_count += inside
        lines.append(f"{seed} {low:.3f} {high:.3f} {values['offset_code8_mv']:.3f} "
                     f"{zero_crossing_code(low, high):.2f} {values['drift_low_mv']:.3f} "
                     f"{values['drift_high_mv']:.3f} {'yes' if inside else 'no'}")
    lines.append(f"# {corner}: {inside_count} of {SEEDS} seeds inside the span of codes 0 to {MAX_CODE}")
    return lines


# CROSSINGS

def crossing_table(paths):
    lines, failures = [], []
    for path in paths:
        bench, label, summary, verdicts = read_run(path)
        reason, text = describe(bench, summary, verdicts)
        if reason:
            failures.append(f"{path}: {reason}")
        lines.append(f"{label} {text}")
    return lines, failures


# INPUT RANGE

def range_table(paths, bounding):
    runs, failures = [], []
    for path in paths:
        bench, label, summary, verdicts = read_run(path)
        corner, *conditions = label.split(" ")
        match = re.fullmatch(r"vin_offset=(-?\d+(?:\.\d*)?(?:e-?\d+)?)", " ".join(conditions))
        if bench != "offset" or not match:
            raise MeasurementError(f"{path} is a run of {bench} at {label}, not of offset at one vin_offset")
        offset = round(1e3 * float(match.group(1)))

        words = {name: word for name, word, _ in verdicts}
        absent = [name for name in bounding if name not in words]
        if absent:
            raise MeasurementError(f"{path} has no verdict for {', '.join(absent)}")
        reason, text = describe(bench, summary, verdicts)
        if reason:
            failures.append(f"{path}: {reason}")
        met = not reason and all(words[name] == "met" for name in bounding)
        runs.append((corner, offset, met, text))

    corners = list(dict.fromkeys(corner for corner, *_ in runs))
    runs.sort(key=lambda run: (corners.index(run[0]), run[1]))
    lines = [f"{corner} {offset:+d} {text}" for corner, offset, _, text in runs]
    return lines + range_met(runs, corners), failures


def range_met(runs, corners):
    """Per corner, the run inputs around vdd/2 between which every bounding row was met."""
    summary = []
    for corner in corners:
        points = [(offset, met) for place, offset, met, _ in runs if place == corner]
        centre = min(range(len(points)), key=lambda index: abs(points[index][0]))
        if not points[centre][1]:
            summary.append(f"# {corner}: rows missed or no figures at {points[centre][0]:+d} mV")
            continue
        low = high = centre
        while low > 0 and points[low - 1][1]:
            low -= 1
        while high < len(points) - 1 and points[high + 1][1]:
            high += 1
        summary.append(f"# {corner}: rows met from {points[low][0]:+d} to {points[high][0]:+d} mV "
                       f"(run at {' '.join(f'{offset:+d}' for offset, _ in points)} mV)")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavota.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    seeds = commands.add_parser("seeds", help="static offsets of the fixed seeds against the trim span")
    seeds.add_argument("out", help="folder with one signoff --out folder of trim runs for each corner")
    seeds.add_argument("corners", nargs="+")
    for name in ("benches", "input-range"):
        command = commands.add_parser(name, help="figures and row verdicts that signoff sim printed")
        command.add_argument("runs", nargs="+", help="stdout of signoff sim, one file for each run")
        command.add_argument("--expect", type=int, required=True, help="number of runs that must give figures")
        if name == "input-range":
            command.add_argument("--rows", nargs="+", required=True, help="rows that bound the input range")
    args = parser.parse_args(argv)

    try:
        if args.command == "seeds":
            lines = [line for corner in args.corners for line in seed_table(args.out, corner)]
            failures = []
        else:
            if args.command == "input-range":
                lines, failures = range_table(args.runs, args.rows)
            else:
                lines, failures = crossing_table(args.runs)
            given = len(args.runs) - len(failures)
            if given != args.expect:
                failures.append(f"{given} runs gave figures, {args.expect} were expected")
    except (MeasurementError, OSError) as error:
        print(f"gavota.sweeps: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for failure in failures:
        print(f"gavota.sweeps: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
