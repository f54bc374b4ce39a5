import glob
import os
import subprocess
import sys
import time

from gavota.errors import MeasurementError
from gavota.gain import parse_values
from gavota.plot import plot_waveforms
from gavota.raw import read_raw
from gavota.run_folder import netlist_sources, ngspice_stage, read_values, spec_limits

CONFIG = "signoff/gavota.toml"
BENCH = "thd"
CORNER = "tt_27c_400mv"
AMPLITUDE = 0.04  # the 40 mV of the thd rows; without it signoff also runs the 60 mV row
WHERE = f"{CORNER} amp={AMPLITUDE:g}"
ROWS = ["follow_typical", "thd_typical"]  # the rows that this one run measures in full
PROGRESS_SECONDS = 60


def say(text):
    print(f"follower: {text}", flush=True)


def only(pattern):
    paths = glob.glob(pattern)
    if len(paths) != 1:
        raise MeasurementError(f"expected one {pattern}, found {len(paths)}")
    return paths[0]


# PROGRESS

def progress(runs, started):
    minutes = (time.monotonic() - started) / 60.0
    folders = glob.glob(os.path.join(runs, "spec", BENCH, "*"))
    if not folders:
        return f"{minutes:.0f} min, netlists and extraction"
    if os.path.exists(os.path.join(folders[0], "post.log")):
        return f"{minutes:.0f} min, post script done"
    log = os.path.join(folders[0], "run.log")
    if not os.path.exists(log):
        return f"{minutes:.0f} min, deck written"
    with open(log) as file:
        return f"{minutes:.0f} min, ngspice {ngspice_stage(file.read())}"


def run_signoff(runs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"amp={AMPLITUDE}",
               "--out", runs]
    say(f"running {' '.join(command)}")
    say(f"ngspice logs to {os.path.join(runs, 'spec', BENCH, '*', 'run.log')}, which holds no "
        f"simulated time because signoff sets norefvalue, so its stage is given each minute")
    started = time.monotonic()
    process = subprocess.Popen(command)
    while True:
        try:
            return process.wait(timeout=PROGRESS_SECONDS)
        except subprocess.TimeoutExpired:
            pass
        # A log that cannot be read costs one line, never the run
        try:
            say(progress(runs, started))
        except (MeasurementError, OSError) as error:
            say(f"no progress read: {error}")


# SUMMARY

def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def summarize(runs):
    values_path = os.path.join(runs, "spec", "values.csv")
    values = read_values(values_path)
    limits = spec_limits(CONFIG)
    cells = only(os.path.join(runs, "spec", BENCH, "*", "cells.spice"))
    with open(cells) as file:
        sources = netlist_sources(file.read())

    print(flush=True)
    say(f"rows run, from {values_path}")
    missed = []
    for name in ROWS:
        if name not in values:
            raise MeasurementError(f"{values_path} has no row {name}")
        row = values[name]
        if row["where"] != WHERE:
            raise MeasurementError(f"{name} was run at {row['where']}, not {WHERE}")
        if name not in limits:
            raise MeasurementError(f"{CONFIG} has no row {name}")
        low, high = limits[name]
        met = (low is None or row["value"] >= low) and (high is None or row["value"] <= high)
        if not met:
            missed.append(name)
        value = f"{row['value']:.4g} {row['unit']}".strip()
        print(f"  {name:16} {value:10} limit {limit_text(low, high):14} "
              f"{'met' if met else 'MISSED'} at {row['where']}", flush=True)

    extracted = [f"{cell} ({source})" for cell, source in sources.items() if source != "schematic"]
    schematics = [cell for cell, source in sources.items() if source == "schematic"]
    say(f"netlists as run, from {cells}:")
    print(f"  layout: {', '.join(extracted) or 'none'}", flush=True)
    print(f"  schematic: {', '.join(schematics) or 'none'}", flush=True)

    others = [name for name in values if name not in ROWS]
    if others:
        say(f"signoff's printout above also lists {', '.join(others)}, which this run does not "
            f"cover. It ran {WHERE} alone, and those lines repeat its figures.")
    if extracted and schematics:
        say("signoff calls the rows met on the schematic because some leaves are schematics. "
            "The netlists that ran are those listed above.")
    return missed


def figures(runs):
    post_log = only(os.path.join(runs, "spec", BENCH, "*", "post.log"))
    with open(post_log) as file:
        return parse_values(file.read(), ["thd_pct", "gain"])


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/sim"
    os.makedirs(folder, exist_ok=True)
    runs = os.path.join(folder, "signoff")
    say(f"run folder {os.path.abspath(folder)}")

    # The THD bench at typical is the follower run
    code = run_signoff(runs)
    if code != 0:
        say(f"signoff sim exited with {code}")

    missed = summarize(runs)
    measured = figures(runs)
    raw = only(os.path.join(runs, "spec", BENCH, "*", "thd.raw"))
    data = read_raw(raw, ["in", "out"])
    target = os.path.join(folder, "follower_tt.png")
    plot_waveforms({"time": data["time"], "v(in)": data["in"], "v(out)": data["out"]}, target,
                   title=f"gavota follower, {CORNER}, 40 mV at 100 Hz, code 8 (core extracted)",
                   note=f"last period: THD {measured['thd_pct']:.3g} %, gain {measured['gain']:.4g}")
    say(f"wrote {target}")
    return 1 if code != 0 or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError) as error:
        print(f"follower: {error}", file=sys.stderr)
        sys.exit(1)
