import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .errors import MeasurementError
from .trim import MAX_CODE, within_span, zero_crossing_code

SEEDS = 20
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")
VIN_OFFSET = re.compile(r"_vin_offset_(-?[0-9.e+-]+)$")
SEED_FIGURES = ("offset_low_mv", "offset_high_mv", "offset_code8_mv", "drift_low_mv", "drift_high_mv")
BENCH_FIGURES = {
    "gain": ("gain_code0", "gain_code8", "gain_code15", "offset_low_mv", "offset_high_mv"),
    "offset": ("offset_mv", "offset_abs_mv", "ota_power_nw", "driver_power_nw", "ripple_pp_mv"),
    "step": ("overshoot_pct", "settle_error_mv"),
}


def read_figures(path, names):
    """Last value of each 'name = number' line in a log, all of names required."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the run gave no figures")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{path} has no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing, so signoff ran no {bench} bench there")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def limits_by_figure(limits_path, config_paths):
    """Rows by figure, each with the (process, vdd, temp) of its corners, or None where it holds at every corner."""
    corners = {}
    for path in (limits_path, *config_paths):
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            corners[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"])
    rows = {}
    for row in tomllib.loads(Path(limits_path).read_text()).get("spec", []):
        if row.get("stretch") or "at" in row or "samples" in row:
            continue
        where = None if "corners" not in row else {corners[name] for name in row["corners"]}
        rows.setdefault(row["figure"], []).append((row, where))
    return rows, corners


def verdicts(rows, bench, figures, condition):
    """Met or missed for each row that reads these figures and is specified at this condition."""
    words = []
    for name, value in figures.items():
        for row, where in rows.get(f"{bench}.{name}", []):
            if where is not None and condition not in where:
                continue
            inside = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
            words.append(f"{row['name']} {'met' if inside else 'MISSED'}")
    return words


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
        values = read_figures(path / "command.log", SEED_FIGURES)
        low, high = values["offset_low_mv"], values["offset_high_mv"]
        inside = within_span(low, high)
        inside_count += inside
        lines.append(f"{seed} {low:.3f} {high:.3f} {values['offset_code8_mv']:.3f} "
                     f"{zero_crossing_code(low, high):.2f} {values['drift_low_mv']:.3f} "
                     f"{values['drift_high_mv']:.3f} {'yes' if inside else 'no'}")
    lines.append(f"# {corner}: {inside_count} of {SEEDS} seeds inside the span of codes 0 to {MAX_CODE}")
    return lines


# CROSSINGS AND INPUT RANGE

def bench_table(out, benches, limits, configs, label_of):
    rows, corners = limits_by_figure(limits, configs)
    entries, failures = [], []
    for bench in benches:
        for path in run_folders(out, bench):
            corner, label, key = label_of(path.name, corners)
            try:
                figures = read_figures(path / "post.log", BENCH_FIGURES[bench])
            except MeasurementError as error:
                failures.append(str(error))
                entries.append((key, bench, f"{label} {bench} no figures: {error}"))
                continue
            words = " ".join(f"{name}={value:.4g}" for name, value in figures.items())
            judged = verdicts(rows, bench, figures, corners[corner])
            entries.append((key, bench, f"{label} {bench} {words} | {', '.join(judged) or 'no row'}"))
    return [line for _, _, line in sorted(entries)], failures


def range_met(lines):
    """Per corner, the run inputs around vdd/2 between which every judged row was met."""
    points = {}
    for line in lines:
        corner, offset, rest = line.split(" ", 2)
        points.setdefault(corner, []).append((int(offset), " no figures: " not in rest and "MISSED" not in rest))
    summary = []
    for corner, runs in points.items():
        runs.sort()
        centre = min(range(len(runs)), key=lambda index: abs(runs[index][0]))
        if not runs[centre][1]:
            summary.append(f"# {corner}: rows missed or no figures at {runs[centre][0]:+d} mV")
            continue
        low = high = centre
        while low > 0 and runs[low - 1][1]:
            low -= 1
        while high < len(runs) - 1 and runs[high + 1][1]:
            high += 1
        summary.append(f"# {corner}: rows met from {runs[low][0]:+d} to {runs[high][0]:+d} mV "
                       f"(run at {' '.join(f'{offset:+d}' for offset, _ in runs)} mV)")
    return summary


def corner_label(name, corners):
    # A run with --at conditions has them after the corner in its folder name
    known = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not known:
        raise MeasurementError(f"run folder {name} names no known corner")
    corner = max(known, key=len)
    return corner, name, list(corners).index(corner)


def vin_label(name, corners):
    match = VIN_OFFSET.search(name)
    corner = name[:match.start()] if match else name
    if corner not in corners:
        raise MeasurementError(f"run folder {name} names no known corner")
    offset = round(1e3 * float(match.group(1))) if match else 0
    return corner, f"{corner} {offset:+d}", (list(corners).index(corner), offset)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavota.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    seeds = commands.add_parser("seeds", help="static offsets of the fixed seeds against the trim span")
    seeds.add_argument("out", help="folder with one signoff --out folder of trim runs for each corner")
    seeds.add_argument("corners", nargs="+")
    for name in ("benches", "input-range"):
        command = commands.add_parser(name, help="figures and row verdicts of deck benches")
        command.add_argument("out", help="signoff --out folder")
        command.add_argument("benches", nargs="+")
        command.add_argument("--limits", default="signoff/gavota.limits.toml")
        command.add_argument("--config", action="append", default=[])
        command.add_argument("--expect", type=int, required=True, help="number of runs that must give figures")
    args = parser.parse_args(argv)

    try:
        if args.command == "seeds":
            lines = [line for corner in args.corners for line in seed_table(args.out, corner)]
            failures = []
        else:
            label = vin_label if args.command == "input-range" else corner_label
            lines, failures = bench_table(args.out, args.benches, args.limits, args.config, label)
            given = sum(1 for line in lines if " no figures: " not in line)
            if given != args.expect:
                failures.append(f"{given} runs gave figures, {args.expect} were expected")
            if args.command == "input-range":
                lines += range_met(lines)
    except (MeasurementError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"gavota.sweeps: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for failure in failures:
        print(f"gavota.sweeps: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
