import argparse
import glob
import os
import re
import sys

import numpy as np
from matplotlib.figure import Figure

from .errors import MeasurementError
from .gain import parse_values
from .run_folder import read_text

CODES = 16
TRIM_CORNER = "tt_27c_400mv"
SEED_FOLDER = re.compile(r".*_sample_(\d+)$")


# RUN FOLDER READERS

def trim_curve(run):
    """Offset in mV at each code, from the trimsweep bench's post.log of a signoff run."""
    path = os.path.join(run, "spec", "trimsweep", TRIM_CORNER, "post.log")
    names = [f"offset_code_{code}_mv" for code in range(CODES)]
    values = parse_values(read_text(path), names)
    return np.array([values[name] for name in names])


def seed_offsets(run):
    """Offsets before and after trim in mV of every seed of the trim bench, by seed."""
    folders = glob.glob(os.path.join(run, "spec", "trim", f"{TRIM_CORNER}_sample_*"))
    if not folders:
        raise MeasurementError(f"no trim seeds under {run}")
    seeds = {}
    for folder in folders:
        match = SEED_FOLDER.fullmatch(folder)
        if not match:
            raise MeasurementError(f"unexpected trim folder {folder}")
        values = parse_values(read_text(os.path.join(folder, "command.log")),
                              ["offset_before_mv", "offset_after_mv", "code"])
        seeds[int(match.group(1))] = values
    return dict(sorted(seeds.items()))


def model_seed_offsets(path):
    """Columns offset_before_mv and offset_after_mv of the model's seed table."""
    try:
        table = np.genfromtxt(path, delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    for column in ("offset_before_mv", "offset_after_mv"):
        if table.dtype.names is None or column not in table.dtype.names:
            raise MeasurementError(f"{path} has no column {column}")
        if not np.all(np.isfinite(table[column])):
            raise MeasurementError(f"{path} has a missing {column}")
    return table["offset_before_mv"], table["offset_after_mv"]


# PLOTS

def plot_trim(offsets, path, title):
    figure = Figure(figsize=(5.5, 3.5), layout="constrained")
    axes = figure.add_subplot()
    codes = np.arange(len(offsets))
    axes.plot(codes, offsets, marker="o", markersize=3)
    axes.axhline(0.0, color="tab:gray", linewidth=0.8)
    axes.set_xticks(codes)
    axes.set_xlabel("code")
    axes.set_ylabel("offset (mV)")
    axes.grid(alpha=0.4)
    axes.set_title(title, fontsize="medium")
    figure.savefig(path, dpi=90)


def plot_seeds(transistor, path, title, model=None, window_mv=6.0):
    before = np.array([seed["offset_before_mv"] for seed in transistor.values()])
    after = np.array([seed["offset_after_mv"] for seed in transistor.values()])
    panels = 1 if model is None else 2
    figure = Figure(figsize=(5.5 * panels, 3.5), layout="constrained")
    sets = [("transistors, %d seeds" % len(before), before, after)]
    if model is not None:
        sets.append(("model, %d seeds" % len(model[0]), model[0], model[1]))

    for index, (label, untrimmed, trimmed) in enumerate(sets):
        axes = figure.add_subplot(1, panels, index + 1)
        edges = np.arange(-20.0, 20.5, 1.0)
        axes.hist(np.clip(untrimmed, -19.99, 19.99), bins=edges, alpha=0.6, label="code 8, before trim")
        axes.hist(np.clip(trimmed, -19.99, 19.99), bins=edges, alpha=0.6, label="after trim")
        for limit in (-window_mv, window_mv):
            axes.axvline(limit, color="tab:red", linewidth=0.8)
        axes.set_xlabel("offset (mV)")
        axes.set_ylabel("seeds")
        axes.set_title(label, fontsize="medium")
        axes.legend(fontsize="small")
    figure.suptitle(title, fontsize="medium")
    figure.savefig(path, dpi=90)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavota.records",
                                     description="Datasheet plots from the folder of a signoff run.")
    parser.add_argument("plot", choices=["trim", "seeds"])
    parser.add_argument("run", help="folder of a signoff run, e.g. build/signoff/gavota")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", required=True, help="the run, for the title")
    parser.add_argument("--model", help="CSV of the model's seeds, for a second panel")
    args = parser.parse_args(argv)

    try:
        if args.plot == "trim":
            offsets = trim_curve(args.run)
            plot_trim(offsets, args.output, f"offset against code, {TRIM_CORNER}, {args.label}")
        else:
            model = model_seed_offsets(args.model) if args.model else None
            plot_seeds(seed_offsets(args.run), args.output,
                       f"offset before and after trim, {TRIM_CORNER}, {args.label}", model)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: wrote {args.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
