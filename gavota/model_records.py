import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from .errors import MeasurementError
from .model import LOCI, LOCUS_POINTS, MIXED, ModelError, locus, model_thd, read_bench_log, run
from .trim import MID_CODE, offset_before_trim, trim_code

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27c_400mv", "ss_0c_350mv", "ff_70c_450mv")
AMPLITUDES_MV = range(10, 81, 10)
FREQUENCY = 100.0
MEASURED = 10e-3
SEED = 20240  # random generator of the mismatch draws
SEED_COUNT = 200
CONFIRM = 0.4e-3  # model transient after settling, averaged for the offset after trim

# MISMATCH
# Pelgrom coefficients of the kit (sg13g2_moslv_mismatch.lib): threshold sigma is the
# coefficient over sqrt(W L), and the current factor sigma (factuo) likewise.
PELGROM_VT_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}
PELGROM_BETA_UM = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}

# Subthreshold slopes n U_T of the unit devices near their trip point, from the first circuit.
# The offset of a branch weights each device's threshold shift by its current over its slope.
SLOPES_MV = {"tt_27c_400mv": (45.0, 31.0), "ss_0c_350mv": (29.0, 28.5), "ff_70c_450mv": (82.0, 44.0)}

# Devices that set the offset, by cell. Each inverter holds two fingers of each type.
BRANCH_P = {"gavota_core": ("MP1PA", "MP1PB", "MN1PA", "MN1PB"), "sum_network": ("MPSPA", "MPSPB", "MNSPA", "MNSPB")}
BRANCH_N = {"gavota_core": ("MP1NA", "MP1NB", "MN1NA", "MN1NB"), "sum_network": ("MPSNA", "MPSNB", "MNSNA", "MNSNB")}
# cal_g low: the pull-up half, whose pMOS (with the nMOS pair through the small pMOS mirror)
# feeds the nMOS diode, mirrored onto a_p. cal_g high: the pull-down half, whose nMOS pair (with
# the pMOS through the small nMOS mirror) feeds the pMOS diode, mirrored onto a_p. The record
# draws the direct device of each half and leaves the small mirrors out.
CAL_LOW = {"half": ("gavota_core", ("MCPU",)), "diode": ("cal_filter", ("MDN1", "MDN2")),
           "mirror": ("cal_filter", ("MN1", "MN2", "MN3", "MN4", "MN5"))}
CAL_HIGH = {"half": ("gavota_core", ("MCND1", "MCND2")), "diode": ("cal_filter", ("MDP1", "MDP2")),
            "mirror": ("cal_filter", ("MP1", "MP2"))}
DEVICE = re.compile(r"\{name=(\w+) ([^}]*)\}")
LENGTH = re.compile(r"^(\d+(?:\.\d+)?)u$")


class RecordError(Exception):
    pass


# PARAMETERS FROM A SIGNOFF RUN

def corner_parameters(runs, corner):
    """Parameters that model_params printed at a corner, from exactly one of the run folders."""
    logs = [Path(run) / "spec" / "model_params" / corner / "command.log" for run in runs]
    found = [log for log in logs if log.is_file()]
    if len(found) != 1:
        raise RecordError(f"{len(found)} model_params logs at {corner} among {', '.join(map(str, runs))}, "
                          "exactly one is needed")
    return read_bench_log(found[0])


def settle_time(parameters):
    return 5e-3 if parameters["vdd_v"] < 0.375 else 0.6e-3


# STATIC STATES

def static_out(parameters, duty):
    """Output at which branch n trips against branch p at the duty, with the input at vdd/2."""
    vdd = parameters["vdd_v"]
    target = (1 - duty) * locus(parameters, "low", vdd / 2) + duty * locus(parameters, "high", vdd / 2)
    low, high = 0.0, vdd
    # locus n falls with the output
    if not locus(parameters, "n", low) >= target >= locus(parameters, "n", high):
        raise RecordError(f"branch n does not reach vcmp = {target:.4f} V within the supply")
    for _ in range(60):
        middle = (low + high) / 2
        if locus(parameters, "n", middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def static_offsets_mv(parameters):
    vdd = parameters["vdd_v"]
    return tuple(1e3 * (static_out(parameters, duty) - vdd / 2) for duty in (0.0, 1.0))


def trimmed_code(parameters):
    return trim_code(*static_offsets_mv(parameters))


def shifted(parameters, shifts):
    """Parameters with each locus moved along the input by shifts[name] volts."""
    moved = dict(parameters)
    inputs = 1e-3 * (parameters["locus_first_mv"] + parameters["locus_step_mv"] * np.arange(LOCUS_POINTS))
    for name in LOCI:
        table = [parameters[f"locus_{name}_{index:02d}_mv"] for index in range(LOCUS_POINTS)]
        for index, value in enumerate(np.interp(inputs - shifts[name], inputs, table)):
            moved[f"locus_{name}_{index:02d}_mv"] = float(value)
    return moved


# THD AGAINST AMPLITUDE

def thd_records(runs, out_dir, corners=CORNERS):
    rows = []
    for corner in corners:
        parameters = corner_parameters(runs, corner)
        code = trimmed_code(parameters)
        for amplitude in AMPLITUDES_MV:
            folder = out_dir / "runs" / f"thd_{corner}_{amplitude}mv"
            thd = model_thd(folder, parameters, 1e-3 * amplitude, FREQUENCY, code,
                            settle_time(parameters), MEASURED)
            rows.append({"corner": corner, "code": code, "amplitude_mv": amplitude, "thd_pct": thd})
            print(f"{corner} code {code} {amplitude} mV: THD {thd:.4g} %", flush=True)

    write_csv(out_dir / "model_thd.csv", rows)
    figure = Figure(figsize=(6.0, 3.8), layout="constrained")
    axes = figure.add_subplot()
    for corner in corners:
        points = [row for row in rows if row["corner"] == corner]
        axes.plot([row["amplitude_mv"] for row in points], [row["thd_pct"] for row in points], "o-",
                  label=f"{corner}, code {points[0]['code']}")
    axes.set_xlabel("input amplitude (mV peak, 100 Hz)")
    axes.set_ylabel("THD (%)")
    axes.set_title("model follower, trimmed code")
    axes.grid(alpha=0.4)
    axes.legend()
    figure.savefig(out_dir / "model_thd.png")
    return rows


# MISMATCH SEEDS

def schematic_devices(cell):
    """Width, length and model of every MOS instance of an xschem schematic, in um."""
    path = ROOT / "xschem" / f"{cell}.sch"
    devices = {}
    for name, text in DEVICE.findall(path.read_text()):
        fields = dict(item.split("=", 1) for item in text.split() if "=" in item)
        if fields.get("model") not in PELGROM_VT_MV_UM:
            continue
        try:
            width, length = (float(LENGTH.match(fields[key]).group(1)) for key in ("w", "l"))
        except (KeyError, AttributeError):
            raise RecordError(f"{path}: {name} has no plain w and l in um ({text})") from None
        devices[name] = (width, length, fields["model"])
    return devices


def device_table():
    cells = {cell: schematic_devices(cell) for cell in ("gavota_core", "sum_network", "cal_filter")}
    groups = [*BRANCH_P.items(), *BRANCH_N.items(), *(value for value in CAL_LOW.values()),
              *(value for value in CAL_HIGH.values())]
    for cell, names in groups:
        missing = [name for name in names if name not in cells[cell]]
        if missing:
            raise RecordError(f"xschem/{cell}.sch has no {', '.join(missing)}")
    return cells


def draw(cells, generator, cell, name, slopes):
    """Strength loss of one device as an equivalent threshold shift in volts (weaker is positive)."""
    width, length, model = cells[cell][name]
    area = width * length
    threshold = generator.normal(0.0, 1e-3 * PELGROM_VT_MV_UM[model] / math.sqrt(area))
    beta = generator.normal(0.0, PELGROM_BETA_UM[model] / math.sqrt(area))
    slope = 1e-3 * (slopes[0] if model == "sg13_lv_nmos" else slopes[1])
    return threshold - slope * beta, model


def branch_shift(cells, generator, groups, slopes):
    """Input trip shift of one branch: nMOS that is weaker raises it, pMOS lowers it."""
    slope_n, slope_p = 1e-3 * slopes[0], 1e-3 * slopes[1]
    total = 0.0
    for cell, names in groups.items():
        for name in names:
            shift, model = draw(cells, generator, cell, name, slopes)
            # Each finger carries half of its inverter's current
            total += shift / (2 * slope_n) if model == "sg13_lv_nmos" else -shift / (2 * slope_p)
    return total / (1 / slope_n + 1 / slope_p)


def cal_error(cells, generator, path, slopes):
    """Relative error of the calibration current through one half and its mirror."""
    def mean_shift(key):
        cell, names = path[key]
        shifts = [draw(cells, generator, cell, name, slopes) for name in names]
        return sum(shift for shift, _ in shifts) / len(shifts), shifts[0][1]

    half, half_model = mean_shift("half")
    diode, mirror_model = mean_shift("diode")
    mirror, _ = mean_shift("mirror")
    slope_half = 1e-3 * (slopes[0] if half_model == "sg13_lv_nmos" else slopes[1])
    slope_mirror = 1e-3 * (slopes[0] if mirror_model == "sg13_lv_nmos" else slopes[1])
    return -half / slope_half + (diode - mirror) / slope_mirror


def seed_records(runs, out_dir, corner, count=SEED_COUNT):
    parameters = corner_parameters(runs, corner)
    cells = device_table()
    slopes = SLOPES_MV[corner]
    generator = np.random.default_rng(SEED)
    vdd = parameters["vdd_v"]
    settle = settle_time(parameters)

    rows = []
    for seed in range(count):
        shift_p = branch_shift(cells, generator, BRANCH_P, slopes)
        shift_n = branch_shift(cells, generator, BRANCH_N, slopes)
        error_low = cal_error(cells, generator, CAL_LOW, slopes)
        error_high = cal_error(cells, generator, CAL_HIGH, slopes)
        # The calibration moves branch p by trip_low_mv or trip_high_mv, scaled by its current
        shifts = {"n": shift_n,
                  "low": shift_p + 1e-3 * parameters["trip_low_mv"] * error_low,
                  "high": shift_p + 1e-3 * parameters["trip_high_mv"] * error_high}
        for name, share in MIXED.items():
            shifts[name] = (1 - share) * shifts["low"] + share * shifts["high"]
        seeded = shifted(parameters, shifts)
        offset_low, offset_high = static_offsets_mv(seeded)
        code = trim_code(offset_low, offset_high)

        time, vin, out = run(out_dir / "runs" / f"seed_{corner}", seeded, 0.0, FREQUENCY, code, settle + CONFIRM)
        window = time >= settle
        if not window.any():
            raise RecordError(f"seed {seed}: no samples after {settle} s")
        after = 1e3 * float(np.mean(out[window] - vin[window]))
        rows.append({"seed": seed, "offset_low_mv": offset_low, "offset_high_mv": offset_high,
                     "offset_before_mv": offset_before_trim(offset_low, offset_high),
                     "code": code, "offset_after_mv": after})

    write_csv(out_dir / f"model_seeds_{corner}.csv", rows)
    before = np.array([row["offset_before_mv"] for row in rows])
    after = np.array([row["offset_after_mv"] for row in rows])
    figure = Figure(figsize=(6.0, 3.8), layout="constrained")
    axes = figure.add_subplot()
    bins = np.linspace(min(before.min(), after.min()), max(before.max(), after.max()), 41)
    axes.hist(before, bins=bins, alpha=0.6, label=f"before trim, code {MID_CODE} (sigma {before.std():.2f} mV)")
    axes.hist(after, bins=bins, alpha=0.6, label=f"after trim (sigma {after.std():.2f} mV)")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("seeds")
    axes.set_title(f"model, {count} mismatch seeds, {corner}")
    axes.legend()
    figure.savefig(out_dir / f"model_seeds_{corner}.png")
    print(f"{corner}: offset before trim mean {before.mean():.3f} mV sigma {before.std():.3f} mV, "
          f"after trim mean {after.mean():.3f} mV sigma {after.std():.3f} mV, "
          f"largest |after| {np.abs(after).max():.3f} mV")
    return rows


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavota.model_records",
                                     description="Records of the real-number model outside CI.")
    parser.add_argument("record", choices=("thd", "seeds"))
    parser.add_argument("runs", nargs="+", help="signoff output folders holding spec/model_params/CORNER/")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--count", type=int, default=SEED_COUNT)
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.record == "thd":
        thd_records(arguments.runs, arguments.out, arguments.corners)
    else:
        for corner in arguments.corners:
            seed_records(arguments.runs, arguments.out, corner, arguments.count)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ModelError, MeasurementError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
