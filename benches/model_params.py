import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.trim import COSIM_FAILURES, BenchError, environment, positive, shared_source
from gavota.errors import MeasurementError
from gavota.model import LOCI, LOCUS_POINTS, MIXED, ModelError, check_parameters

ROOT = Path(__file__).resolve().parent.parent

# ngspice ends a transient that stops with timestep too small without an error line
ABORTS = ("simulation(s) aborted", "Timestep too small", "doAnalyses: TRAN:  Timestep too small")

MEASURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)")


def run_ngspice(run_dir, deck, name):
    log = Path(run_dir) / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run_dir,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log.write_text(result.stdout + "\n* STDERR\n" + result.stderr)

    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        text = line.strip()
        if text.lower().startswith("error") or any(abort in text for abort in ABORTS):
            raise BenchError(f"ngspice reported {text!r}, see {log}")
        if any(failure in text for failure in COSIM_FAILURES):
            raise BenchError(f"the modulator did not run ({text!r}), see {log}")
    return result.stdout


def print_values(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def load_copy(node):
    """The 40 pF hold capacitor of the benches, on its own node."""
    lines = []
    for line in (ROOT / "benches/load.inc").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) < 4 or words[1] != "out":
            raise BenchError(f"unexpected line in benches/load.inc: {line!r}")
        lines.append(" ".join([f"{words[0]}_{node}", node, *words[2:]]))
    return "\n".join(lines)


def deck_head(title):
    return (f"gavota model_params: {title}\n\n"
            f".include {environment('SIGNOFF_HEADER')}\n"
            f".include {environment('SIGNOFF_NETLIST')}\n\n"
            "* SUPPLIES\nvvdd vdd 0 {vdd}\nvvddh vddh 0 {vddh}\n")


def values_of(output, names, log_name):
    """Values that the measures printed, each exactly once."""
    values = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number ({text!r}), see {log_name}.log") from None
        if name in values or not math.isfinite(value):
            raise BenchError(f"{name} is given twice or is {text}, see {log_name}.log")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} (failed analysis or measure), see {log_name}.log")
    return values


# TRIP LOCI
# The first stage of both branches with dm_chain as its load. vcmp sweeps across the supply
# with the input held at each of LOCUS_POINTS about vdd/2, and each branch trips where its x
# crosses vdd/2. The loci are tabulated, since at ff_70c_450mv they bend too far for a
# polynomial. A branch that does not trip within the sweep gets the rail it stays beyond.
# Between cal_g low and high the averager delivers a fraction of the change in calibration
# current. Two more copies of the core and cal_filter, with cal_g low and high and a_p held at
# vdd/2, give that change at each input and vcmp, and a share of it is injected into a_p of
# the swept branch, which stays at cal_g low.
LOCUS_STEP = 0.01
LOCUS_SPAN = (LOCUS_POINTS - 1) / 2 * LOCUS_STEP
STATES = ("low", *MIXED, "high")
SWEEP_STEP = 0.25e-3

TRIP_DECK = """\
* CONTROLS
vin in 0 %(mid).6g
vcm vcmp 0 %(mid).6g
vg cal_g 0 0
vgb cal_gb 0 %(vddh).6g

* FIRST STAGE AND CHAIN
xcore in in a_p a_n cal_up cal_dn cal_upn cal_dnp cal_g cal_gb vdd 0 gavota_core
xfilter cal_up cal_dn cal_upn cal_dnp a_p a_n vdd 0 cal_filter
xsum vcmp a_p a_n vdd 0 sum_network
xchain a_p a_n x_p x_n x_pb x_nb vdd 0 dm_chain

* CALIBRATION CURRENT AT CAL_G LOW AND HIGH
xcore_l in in a_pl a_nl cal_upl cal_dnl cal_upn_l cal_dnp_l 0 vddh_l vdd 0 gavota_core
xfilter_l cal_upl cal_dnl cal_upn_l cal_dnp_l a_pl a_nl vdd 0 cal_filter
vap_l a_pl 0 %(mid).6g
van_l a_nl 0 %(mid).6g
vgb_l vddh_l 0 %(vddh).6g
xcore_h in in a_ph a_nh cal_uph cal_dnh cal_upn_h cal_dnp_h vddh_h 0 vdd 0 gavota_core
xfilter_h cal_uph cal_dnh cal_upn_h cal_dnp_h a_ph a_nh vdd 0 cal_filter
vap_h a_ph 0 %(mid).6g
van_h a_nh 0 %(mid).6g
vg_h vddh_h 0 %(vddh).6g
vshare share 0 0
bmix 0 a_p i = v(share) * (i(vap_h) - i(vap_l))

.control
set wr_singlescale
%(sweeps)s
.endc
.end
"""
SWEEP = """\
alter vin dc = %(input).6g
dc vcm 0 %(vdd).6g %(step).6g
wrdata sweep_%(state)s_%(index)02d.txt v(x_p) v(x_n)
"""


def locus_inputs(vdd):
    return [vdd / 2 - LOCUS_SPAN + index * LOCUS_STEP for index in range(LOCUS_POINTS)]


def crossing(vcmp, x, level, vdd):
    """vcmp at which x first crosses level, or the rail that the locus lies beyond."""
    above = x > level
    if above.all():
        return 0.0
    if not above.any():
        return vdd
    if above[0]:
        raise BenchError("x falls as vcmp rises, the branch is inverted")
    index = int(np.argmax(above))
    fraction = (level - x[index - 1]) / (x[index] - x[index - 1])
    return float(vcmp[index - 1] + fraction * (vcmp[index] - vcmp[index - 1]))


def read_sweep(path, vdd):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    points = round(vdd / SWEEP_STEP) + 1
    if data.shape != (points, 3) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {points} rows of vcmp, x_p and x_n, got shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]


def inverse(table, inputs, vcmp):
    """Input at which a falling vcmp locus passes vcmp."""
    table = np.asarray(table)
    if not (np.all(np.diff(table) <= 0) and table[-1] <= vcmp <= table[0]):
        raise BenchError(f"a locus does not pass vcmp = {vcmp:.4f} V monotonically within the table")
    return float(np.interp(vcmp, table[::-1], np.asarray(inputs)[::-1]))


def trip_loci(run_dir, vdd, vddh):
    mid = vdd / 2
    inputs = locus_inputs(vdd)
    sweeps = []
    for state in STATES:
        sweeps.append(f"* CAL_G {state.upper()}")
        if state in MIXED:
            sweeps.append(f"alter vshare dc = {MIXED[state]:.6g}")
        if state == "high":
            sweeps.append(f"alter vshare dc = 0\nalter vg dc = {vddh:.6g}\nalter vgb dc = 0")
        for index, value in enumerate(inputs):
            sweeps.append(SWEEP % {"input": value, "vdd": vdd, "step": SWEEP_STEP, "state": state, "index": index})
    deck = deck_head("trip loci of the first stage") + TRIP_DECK % {
        "mid": mid, "vddh": vddh, "sweeps": "\n".join(sweeps)}
    path = Path(run_dir) / "trip.sp"
    path.write_text(deck)
    run_ngspice(run_dir, path, "trip")

    tables = {name: [] for name in LOCI}
    for state in STATES:
        for index in range(LOCUS_POINTS):
            vcmp, x_p, x_n = read_sweep(Path(run_dir) / f"sweep_{state}_{index:02d}.txt", vdd)
            tables[state].append(crossing(vcmp, x_p, mid, vdd))
            trip_n = crossing(vcmp, x_n, mid, vdd)
            # Branch n carries no calibration, so its two sweeps must agree
            if state == "low":
                tables["n"].append(trip_n)
            elif abs(trip_n - tables["n"][index]) > 1e-3:
                raise BenchError(f"branch n moved {1e3 * (trip_n - tables['n'][index]):.3f} mV with cal_g")

    # Operating point with the output at vdd/2, and the input trips of branch p there
    operating = float(np.interp(mid, inputs, tables["n"]))
    trip_low = inverse(tables["low"], inputs, operating)
    trip_high = inverse(tables["high"], inputs, operating)
    step = LOCUS_STEP
    weight = -2 * step / (np.interp(mid + step, inputs, tables["n"]) - np.interp(mid - step, inputs, tables["n"]))

    parameters = {
        "vcmp_operating_mv": 1e3 * operating,
        "vcmp_weight": float(weight),
        "trip_low_mv": 1e3 * (trip_low - mid),
        "trip_high_mv": 1e3 * (trip_high - mid),
        "cal_strength_mv": 1e3 * (trip_high - trip_low),
        "locus_first_mv": 1e3 * inputs[0],
        "locus_step_mv": 1e3 * step,
    }
    for name in LOCI:
        for index, value in enumerate(tables[name]):
            parameters[f"locus_{name}_{index:02d}_mv"] = 1e3 * value
    return parameters


# SLEWS
# output_stage into the 40 pF load and cm_extractor with its C_CMP, each state driven by
# sources with 0.2 us edges from the hold state. The slew is taken over a fixed window
# of WINDOW either side of vdd/2, and the current is the mean through the ammeter there.
WINDOW = 0.02
START_AWAY = 0.04
EDGE = 0.2e-6
SWITCH = 5e-6
SLEW_STOP = 4e-3

SLEW_DECK = """\
* GATE DRIVES
* Rise: (x_p, x_n) = (1, 0). Fall: (0, 1). Pumps: (0, 0) raises vcmp, (1, 1) lowers it.
vxp_r xp_r 0 pwl(0 0 %(switch).6g 0 %(switch_end).6g %(vdd).6g)
vxnb_r xnb_r 0 %(vdd).6g
vxp_f xp_f 0 0
vxnb_f xnb_f 0 pwl(0 %(vdd).6g %(switch).6g %(vdd).6g %(switch_end).6g 0)
vxp_u xp_u 0 0
vxn_u xn_u 0 0
vxp_d xp_d 0 %(vdd).6g
vxn_d xn_d 0 %(vdd).6g

* OUTPUT STAGES AND LOADS
xout_r xp_r xnb_r drive_r vdd 0 output_stage
vmeter_r drive_r load_r 0
%(load_r)s
xout_f xp_f xnb_f drive_f vdd 0 output_stage
vmeter_f drive_f load_f 0
%(load_f)s

* PUMPS
xcm_u xp_u xn_u vcmp_u vdd 0 cm_extractor
xcm_d xp_d xn_d vcmp_d vdd 0 cm_extractor

.ic v(load_r)=%(low_start).6g v(drive_r)=%(low_start).6g v(load_f)=%(high_start).6g v(drive_f)=%(high_start).6g
.ic v(vcmp_u)=%(low_start).6g v(vcmp_d)=%(high_start).6g

.control
tran 0.1u %(stop).6g 0 %(max_step).6g
meas tran out_rise_from when v(load_r)=%(low).6g rise=1
meas tran out_rise_to when v(load_r)=%(high).6g rise=1
meas tran out_fall_from when v(load_f)=%(high).6g fall=1
meas tran out_fall_to when v(load_f)=%(low).6g fall=1
meas tran vcmp_rise_from when v(vcmp_u)=%(low).6g rise=1
meas tran vcmp_rise_to when v(vcmp_u)=%(high).6g rise=1
meas tran vcmp_fall_from when v(vcmp_d)=%(high).6g fall=1
meas tran vcmp_fall_to when v(vcmp_d)=%(low).6g fall=1
meas tran out_rise_current avg i(vmeter_r) from=out_rise_from to=out_rise_to
meas tran out_fall_current avg i(vmeter_f) from=out_fall_from to=out_fall_to
.endc
.end
"""
SLEW_VALUES = ("out_rise_from", "out_rise_to", "out_fall_from", "out_fall_to", "vcmp_rise_from",
               "vcmp_rise_to", "vcmp_fall_from", "vcmp_fall_to", "out_rise_current", "out_fall_current")


def slews(run_dir, vdd):
    mid = vdd / 2
    deck = deck_head("output and vcmp slews") + SLEW_DECK % {
        "vdd": vdd, "switch": SWITCH, "switch_end": SWITCH + EDGE,
        "load_r": load_copy("load_r"), "load_f": load_copy("load_f"),
        "low_start": mid - START_AWAY, "high_start": mid + START_AWAY,
        "low": mid - WINDOW, "high": mid + WINDOW, "stop": SLEW_STOP, "max_step": 1e-6}
    path = Path(run_dir) / "slew.sp"
    path.write_text(deck)
    values = values_of(run_ngspice(run_dir, path, "slew"), SLEW_VALUES, "slew")

    span = 2 * WINDOW
    result = {}
    for quantity in ("out", "vcmp"):
        for edge in ("rise", "fall"):
            time = values[f"{quantity}_{edge}_to"] - values[f"{quantity}_{edge}_from"]
            if not time > 0:
                raise BenchError(f"{quantity} crossed the {edge} window in {time} s, see slew.log")
            name = "output" if quantity == "out" else "vcmp"
            result[f"{name}_{edge}_slew_v_per_s"] = span / time
    for edge in ("rise", "fall"):
        # The ammeter reads the current from the stage into the load
        current = abs(values[f"out_{edge}_current"])
        result[f"output_{edge}_current_na"] = 1e9 * current
        result[f"output_{edge}_load_pf"] = 1e12 * current / result[f"output_{edge}_slew_v_per_s"]
    return result


# LOOP DELAYS
# Two copies of the first stage, chain, pump logic and output stage. In copy a the input
# of branch p ramps across its trip point with x_n held low, in copy b that of branch n
# with x_p held high. The ramp runs at the output slew, as the output moves in the loop.
# vcmp is held at its operating point, and each delay is taken from the input crossing
# its static trip point there.
DELAY_DECK = """\
* CONTROLS
vcm vcmp 0 %(operating).6g
vg cal_g 0 0
vgb cal_gb 0 %(vddh).6g
vin_a in_a 0 pwl(0 %(p_low).6g %(t1).6g %(p_low).6g %(t2).6g %(p_high).6g %(t3).6g %(p_high).6g %(t4).6g %(p_low).6g)
vin_b in_b 0 pwl(0 %(n_low).6g %(t1).6g %(n_low).6g %(t2).6g %(n_high).6g %(t3).6g %(n_high).6g %(t4).6g %(n_low).6g)

* COPY A, BRANCH P
xcore_a in_a 0 a_pa a_na cal_upa cal_dna cal_upn_a cal_dnp_a cal_g cal_gb vdd 0 gavota_core
xfilter_a cal_upa cal_dna cal_upn_a cal_dnp_a a_pa a_na vdd 0 cal_filter
xsum_a vcmp a_pa a_na vdd 0 sum_network
xchain_a a_pa a_na x_pa x_na x_pba x_nba vdd 0 dm_chain
xcm_a x_pa x_na vcmp_a vdd 0 cm_extractor
xout_a x_pa x_nba out_a vdd 0 output_stage
%(load_a)s

* COPY B, BRANCH N
xcore_b vdd in_b a_pb a_nb cal_upb cal_dnb cal_upn_b cal_dnp_b cal_g cal_gb vdd 0 gavota_core
xfilter_b cal_upb cal_dnb cal_upn_b cal_dnp_b a_pb a_nb vdd 0 cal_filter
xsum_b vcmp a_pb a_nb vdd 0 sum_network
xchain_b a_pb a_nb x_pb x_nb x_pbb x_nbb vdd 0 dm_chain
xcm_b x_pb x_nb vcmp_b vdd 0 cm_extractor
xout_b x_pb x_nbb out_b vdd 0 output_stage
%(load_b)s

.ic v(out_a)=%(mid).6g v(out_b)=%(mid).6g v(vcmp_a)=%(mid).6g v(vcmp_b)=%(mid).6g

.control
tran 0.01u %(stop).6g 0 %(max_step).6g
meas tran in_p_rise when v(in_a)=%(trip_p).6g rise=1
meas tran in_p_fall when v(in_a)=%(trip_p).6g fall=1
meas tran x_p_rise when v(x_pa)=%(mid).6g rise=1
meas tran x_p_fall when v(x_pa)=%(mid).6g fall=1
meas tran pg_p_fall when v(xout_a.pg)=%(mid).6g fall=1
meas tran pg_p_rise when v(xout_a.pg)=%(mid).6g rise=1
meas tran gup_p_rise when v(xcm_a.gup)=%(mid).6g rise=1
meas tran gup_p_fall when v(xcm_a.gup)=%(mid).6g fall=1
meas tran in_n_rise when v(in_b)=%(trip_n).6g rise=1
meas tran in_n_fall when v(in_b)=%(trip_n).6g fall=1
meas tran x_n_rise when v(x_nb)=%(mid).6g rise=1
meas tran x_n_fall when v(x_nb)=%(mid).6g fall=1
meas tran pg_n_rise when v(xout_b.pg)=%(mid).6g rise=1
meas tran pg_n_fall when v(xout_b.pg)=%(mid).6g fall=1
meas tran gdn_n_rise when v(xcm_b.gdn)=%(mid).6g rise=1
meas tran gdn_n_fall when v(xcm_b.gdn)=%(mid).6g fall=1
.endc
.end
"""
RAMP_SPAN = 0.02
DELAY_VALUES = tuple(f"{node}_{branch}_{edge}" for node, branch in (
    ("in", "p"), ("x", "p"), ("pg", "p"), ("gup", "p"), ("in", "n"), ("x", "n"), ("pg", "n"), ("gdn", "n"))
    for edge in ("rise", "fall"))


def delays(run_dir, vdd, vddh, trips, slew):
    mid = vdd / 2
    operating = 1e-3 * trips["vcmp_operating_mv"]
    trip_n = mid
    trip_p = mid + 1e-3 * trips["trip_low_mv"]
    ramp = 2 * RAMP_SPAN / slew
    t1 = 1e-6
    deck = deck_head("loop delays") + DELAY_DECK % {
        "mid": mid, "operating": operating, "vddh": vddh, "trip_p": trip_p, "trip_n": trip_n,
        "p_low": trip_p - RAMP_SPAN, "p_high": trip_p + RAMP_SPAN,
        "n_low": trip_n - RAMP_SPAN, "n_high": trip_n + RAMP_SPAN,
        "t1": t1, "t2": t1 + ramp, "t3": t1 + 2 * ramp, "t4": t1 + 3 * ramp, "stop": t1 + 4 * ramp,
        "max_step": ramp / 200, "load_a": load_copy("out_a"), "load_b": load_copy("out_b")}
    path = Path(run_dir) / "delay.sp"
    path.write_text(deck)
    v = values_of(run_ngspice(run_dir, path, "delay"), DELAY_VALUES, "delay")

    # The branch delay is taken on branch n alone. On branch p the calibration half sees the
    # ramp too, and its averager lags by tens of us, which moves the trip point during the ramp.
    # A static trip point that is off by e moves the rising and falling delays by +e/slew and
    # -e/slew, so only their mean is taken.
    branch = [v["x_n_rise"] - v["in_n_rise"], v["x_n_fall"] - v["in_n_fall"]]
    if not sum(branch) > 0:
        raise BenchError(f"the branch delays have no positive mean ({branch}), see delay.log")

    # pg falls when x_p rises (MPout on) and rises when x_n rises; gup rises when x_p leaves
    # (0, 0) and gdn when x_n reaches (1, 1). These gates switch within nanoseconds and
    # their thresholds differ from vdd/2, so a delay can come out slightly negative.
    gate = [v["pg_p_fall"] - v["x_p_rise"], v["pg_p_rise"] - v["x_p_fall"],
            v["pg_n_rise"] - v["x_n_rise"], v["pg_n_fall"] - v["x_n_fall"]]
    pump = [v["gup_p_rise"] - v["x_p_rise"], v["gup_p_fall"] - v["x_p_fall"],
            v["gdn_n_rise"] - v["x_n_rise"], v["gdn_n_fall"] - v["x_n_fall"]]
    return {
        "branch_delay_us": 1e6 * sum(branch) / 2,
        "branch_rise_fall_difference_us": 1e6 * (branch[0] - branch[1]),
        "output_gate_delay_us": 1e6 * sum(gate) / 4,
        "pump_delay_us": 1e6 * sum(pump) / 4,
    }


# CALIBRATION AVERAGING
# The core and cal_filter with a_p held at vdd/2, the input on the trip point of branch p
# and vcmp at its operating point. cal_driver switches cal_g from low to high at SWITCH, and the time
# constant is the time the current into a_p takes to cover 63 % of its change.
AVERAGE_DECK = """\
* CONTROLS
vin in 0 %(trip_p).6g
vcm vcmp 0 %(operating).6g
vstream stream 0 pwl(0 0 %(switch).6g 0 %(switch_end).6g %(vddh).6g)
vap a_p 0 %(mid).6g
van a_n 0 %(mid).6g

* CORE, AVERAGER AND DRIVER
xcore in in a_p a_n cal_up cal_dn cal_upn cal_dnp cal_g cal_gb vdd 0 gavota_core
xfilter cal_up cal_dn cal_upn cal_dnp a_p a_n vdd 0 cal_filter
xdriver stream cal_g cal_gb vddh 0 cal_driver

.control
tran 0.1u %(stop).6g 0 %(max_step).6g
meas tran current_low avg i(vap) from=%(before).6g to=%(switch).6g
meas tran current_high avg i(vap) from=%(last_from).6g to=%(stop).6g
meas tran current_early avg i(vap) from=%(early_from).6g to=%(early_to).6g
let target = current_low + 0.632 * (current_high - current_low)
meas tran crossing when i(vap)=target cross=1
.endc
.end
"""
AVERAGE_VALUES = ("current_low", "current_high", "current_early", "crossing")
SETTLED = 0.02  # of the change, between the last two tenths of the run


def averaging(run_dir, vdd, vddh, trips, stop):
    mid = vdd / 2
    operating = 1e-3 * trips["vcmp_operating_mv"]
    trip_p = mid + 1e-3 * trips["trip_low_mv"]
    switch = 10e-6
    deck = deck_head("calibration averaging") + AVERAGE_DECK % {
        "mid": mid, "operating": operating, "vddh": vddh, "trip_p": trip_p, "switch": switch, "switch_end": switch + 15e-9,
        "before": switch / 2, "stop": stop, "last_from": 0.9 * stop, "early_from": 0.8 * stop,
        "early_to": 0.9 * stop, "max_step": stop / 2000}
    path = Path(run_dir) / "average.sp"
    path.write_text(deck)
    v = values_of(run_ngspice(run_dir, path, "average"), AVERAGE_VALUES, "average")

    change = v["current_high"] - v["current_low"]
    if abs(v["current_high"] - v["current_early"]) > SETTLED * abs(change):
        raise BenchError(f"the averager had not settled within {stop} s, see average.log")
    return {"cal_time_constant_us": 1e6 * (v["crossing"] - switch),
            "cal_current_change_na": 1e9 * change}
def average_stop(vdd):
    # The slow corner's averager charges from about 0.2 nA
    return 20e-3 if vdd < 0.375 else 2e-3


def block_parameters(run_dir):
    """Every model parameter at the corner that signoff gives, from the block runs."""
    vdd = positive("SIGNOFF_VDD")
    vddh = positive("SIGNOFF_VDDH")
    run_dir = Path(run_dir)

    parameters = {"vdd_v": vdd}
    parameters.update(trip_loci(run_dir, vdd, vddh))
    parameters.update(slews(run_dir, vdd))
    output_slew = (parameters["output_rise_slew_v_per_s"] + parameters["output_fall_slew_v_per_s"]) / 2
    parameters.update(delays(run_dir, vdd, vddh, parameters, output_slew))
    parameters.update(averaging(run_dir, vdd, vddh, parameters, average_stop(vdd)))
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise BenchError(str(error)) from None


def main():
    print_values(block_parameters(environment("SIGNOFF_DIR")))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
