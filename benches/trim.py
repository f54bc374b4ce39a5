import math
import os
import re
import subprocess
import sys
from pathlib import Path

from gavota.errors import MeasurementError
from gavota.gain import STEP, gain_at_code, parse_values
from gavota.trim import CODE_STEPS, MAX_CODE, offset_before_trim, trim_code

ROOT = Path(__file__).resolve().parent.parent
SHARED_SOURCES = ["spice/gavota_ota.sp", "spice/gavota.sp", "spice/ddpm_cosim.sp", "benches/load.inc"]

SLOT = 2e-6  # modulator clock period
PERIOD = CODE_STEPS * SLOT
MEASURED_PERIODS = 8
SHARE_TOLERANCE = 0.01  # of one period, against code/16
GAIN_AIM = 0.03  # the 20 % margin inside the 0.95 to 1.05 of the follower rows
INPUT_TOLERANCE = 50e-6

STATIC_DECK = """\
gavota trim: offsets and gain points at cal_g low and high, then the stream at the interpolated code

.include %(header)s
.include %(netlist)s
%(sources)s
.param code=8 static_stream=1 stream_level=0 delta=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* INPUT
vsig sig 0 {vdd/2+delta}
rsrc sig in 10k
csrc in 0 1p

* STREAM
* Icarus sees no negedge when rst_n starts low, so rst_n starts high and falls at 0.1 us
vclk clk 0 pulse(0 {vddh} 1u 10n 10n 990n 2u)
vrst rst_n 0 pwl(0 {vddh} 0.1u {vddh} 0.11u 0 0.5u 0 0.51u {vddh})
vcode3 code3 0 {vddh*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vddh*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vddh*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vddh*(code-2*floor(code/2))}

* The modulator is left out of the static runs. Every analysis starts the d_cosim
* instance again, and a vvp that has run once cannot be reused in the same ngspice process.
.if (static_stream == 1)
vstream stream 0 {stream_level*vddh}
.else
xmod clk rst_n code3 code2 code1 code0 stream ddpm_cosim vddh={vddh}
.endif

* BUFFER
xdut in out stream vdd vddh 0 gavota

.control
save v(in) v(out) v(stream) v(vddh)

* Each static state is a short transient from the operating point, averaged over its
* last 40 us. A few seeds' operating points latch with the output near 0.1 V, and the
* loop leaves that state within 20 us.

* CAL_G LOW, CODE 0
tran 1u %(static).6g 0 %(time_step)s
set low_plot = $curplot
let offset = v(out) - v(in)
meas tran offset_low avg offset from=%(static_from).6g to=%(static).6g
print offset_low

* CAL_G HIGH, AS CODE 16 WOULD GIVE
alterparam stream_level = 1
reset
tran 1u %(static).6g 0 %(time_step)s
set high_plot = $curplot
let offset = v(out) - v(in)
meas tran offset_high avg offset from=%(static_from).6g to=%(static).6g
print offset_high

"""
TRIM_DECK = """\
%(gain_points)s* TRIM CODE
let offset_low = {$low_plot}.offset_low
let offset_high = {$high_plot}.offset_high
let crossing = %(steps)d * offset_low / (offset_low - offset_high)
let clamped = crossing
if clamped < 0
  let clamped = 0
end
if clamped > %(max_code)d
  let clamped = %(max_code)d
end
let code = floor(clamped + 0.5)
print code

* STREAM AT THE CODE
alterparam static_stream = 0
alterparam delta = 0
alterparam code = $&code
reset
tran 1u %(stop).6g 0 %(time_step)s
set tran_plot = $curplot
let offset = v(out) - v(in)
let share = v(stream) / v(vddh)
meas tran offset_after avg offset from=%(settle).6g to=%(stop).6g
meas tran stream_share avg share from=%(settle).6g to=%(stop).6g
print offset_after
print stream_share
write trim.raw v(in) v(out)
echo "plots = $low_plot $high_plot $high_minus_plot $high_plus_plot $low_plus_plot $low_minus_plot $tran_plot"
.endc
.end
"""
DECK = STATIC_DECK + TRIM_DECK

# Static-only runs stop after the two states. Each offset is also averaged over the
# window that ends halfway through its run, and the difference shows how far it settled.
SETTLE_DECK = """\
* SETTLING
setplot $low_plot
meas tran offset_low_early avg offset from=%(early_from).6g to=%(early_to).6g
print offset_low_early
setplot $high_plot
meas tran offset_high_early avg offset from=%(early_from).6g to=%(early_to).6g
print offset_high_early
echo "plots = $low_plot $high_plot"
.endc
.end
"""

PLOTS_LINE = re.compile(r"plots = (\S+(?: \S+)*)")
GAIN_POINTS = [f"{quantity}_{state}_{point}" for quantity in ("in", "out")
               for state in ("low", "high") for point in ("minus", "plus")]
VALUES = ("offset_low", "offset_high", "code", "offset_after", "stream_share", *GAIN_POINTS)
STATIC_PLOTS = 6
SETTLE_VALUES = ("offset_low", "offset_high", "offset_low_early", "offset_high_early")
GAIN_BLOCK = """\
alterparam delta = %(delta).6g
reset
tran 1u %(static).6g 0 %(time_step)s
set %(state)s_%(point)s_plot = $curplot
meas tran in_%(state)s_%(point)s avg v(in) from=%(static_from).6g to=%(static).6g
meas tran out_%(state)s_%(point)s avg v(out) from=%(static_from).6g to=%(static).6g
print in_%(state)s_%(point)s out_%(state)s_%(point)s

"""
STATIC_RUN = 100e-6  # each static state, from its operating point
STATIC_AVERAGE = 40e-6
# Static-only runs below 0.375 V last 1 ms, because at ss some seeds still sit at the
# latched operating point (output near 0.1 V) after 100 us
SLOW_STATIC_RUN = 1e-3
SLOW_STATIC_AVERAGE = 0.4e-3
# ngspice ends a transient that stops with timestep too small without an error line
ABORTS = ("simulation(s) aborted", "Timestep too small")
# d_cosim only warns when the vvp does not start, and the stream then stays low
COSIM_FAILURES = ("can not be reused", "mismatched XSPICE/co-simulator")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def positive(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number ({text!r})") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{name} must be positive, got {text}")
    return value


def static_only():
    text = os.environ.get("SIGNOFF_STATIC_ONLY", "0")
    if text not in ("0", "1", "0.0", "1.0"):
        raise BenchError(f"SIGNOFF_STATIC_ONLY must be 0 or 1, got {text!r}")
    return float(text) == 1


def shared_source(relative):
    # ddpm_cosim.sp reaches the d_cosim card through $ROOT, which ngspice does not expand
    text = (ROOT / relative).read_text().replace("$ROOT", str(ROOT))
    return f"* {relative}\n{text.rstrip()}\n"


def gain_points(static, static_from, step):
    # Four static runs at vdd/2 -+ STEP/2, high state first, because the offsets leave
    # stream_level at 1
    blocks = []
    for state, points in (("high", ("minus", "plus")), ("low", ("plus", "minus"))):
        blocks.append(f"* GAIN POINTS, CAL_G {state.upper()}\n")
        if state == "low":
            blocks.append("alterparam stream_level = 0\n")
        for point in points:
            delta = -STEP / 2 if point == "minus" else STEP / 2
            blocks.append(GAIN_BLOCK % {"delta": delta, "static": static, "static_from": static_from,
                                        "time_step": step, "state": state, "point": point})
    return "".join(blocks)


def time_step(vdd):
    """Time step cap of every transient: a corner's maxstep, else the decks' rule on vdd."""
    given = os.environ.get("SIGNOFF_MAXSTEP")
    if given:
        return given
    return "10n" if vdd > 0.425 else "50n"


def write_deck(run_dir, settle, step, static=STATIC_RUN, average=STATIC_AVERAGE, states_only=False):
    template = STATIC_DECK + SETTLE_DECK if states_only else DECK
    deck = template % {
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "sources": "\n".join(shared_source(path) for path in SHARED_SOURCES),
        "steps": CODE_STEPS,
        "max_code": MAX_CODE,
        "settle": settle,
        "stop": settle + MEASURED_PERIODS * PERIOD,
        "static": static,
        "time_step": step,
        "early_from": static / 2 - average,
        "early_to": static / 2,
        "static_from": static - average,
        "gain_points": gain_points(static, static - average, step),
    }
    path = run_dir / "trim.sp"
    path.write_text(deck)
    return path


def run_ngspice(run_dir, deck):
    log = run_dir / "trim.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log.write_text(result.stdout + "\n* STDERR\n" + result.stderr)

    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in result.stderr.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if any(abort in line for abort in ABORTS):
            raise BenchError(f"a transient stopped early ({line.strip()!r}), see {log}")
        if any(failure in line for failure in COSIM_FAILURES):
            raise BenchError(f"the modulator did not run ({line.strip()!r}), see {log}")
    return result.stdout, log


def parse(output, log, names=VALUES, plot_count=STATIC_PLOTS + 1):
    try:
        values = parse_values(output, names)
    except MeasurementError as error:
        raise BenchError(f"{error} (failed analysis or measure), see {log}") from None
    plots = None
    for line in output.splitlines():
        match = PLOTS_LINE.fullmatch(line.strip())
        if match:
            plots = match.group(1).split()

    # A failed analysis leaves the previous plot current, so its vectors would be read again
    if plots is None or len(plots) != plot_count or len(set(plots)) != len(plots) or not (
            all(plot.startswith("tran") for plot in plots)):
        raise BenchError(f"the analyses did not give {plot_count} distinct tran plots ({plots}), see {log}")
    return values


def static_offsets(run_dir, vdd):
    static, average = (SLOW_STATIC_RUN, SLOW_STATIC_AVERAGE) if vdd < 0.375 else (STATIC_RUN, STATIC_AVERAGE)
    deck = write_deck(run_dir, 0, time_step(vdd), static, average, states_only=True)
    output, log = run_ngspice(run_dir, deck)
    values = parse(output, log, SETTLE_VALUES, 2)

    offset_low = 1e3 * values["offset_low"]
    offset_high = 1e3 * values["offset_high"]
    print(f"offset_low_mv = {offset_low:.6g}")
    print(f"offset_high_mv = {offset_high:.6g}")
    print(f"offset_code8_mv = {offset_before_trim(offset_low, offset_high):.6g}")
    print(f"drift_low_mv = {offset_low - 1e3 * values['offset_low_early']:.6g}")
    print(f"drift_high_mv = {offset_high - 1e3 * values['offset_high_early']:.6g}")


def main():
    window_mv = positive("SIGNOFF_TRIM_WINDOW_MV")
    vdd = positive("SIGNOFF_VDD")
    run_dir = Path(environment("SIGNOFF_DIR"))
    if static_only():
        static_offsets(run_dir, vdd)
        return

    # The transient starts from the static operating point, and the trim settled within 0.15 ms at tt
    settle = 5e-3 if vdd < 0.375 else 0.4e-3

    deck = write_deck(run_dir, settle, time_step(vdd))
    output, log = run_ngspice(run_dir, deck)
    values = parse(output, log)

    offset_low = 1e3 * values["offset_low"]
    offset_high = 1e3 * values["offset_high"]
    code = trim_code(offset_low, offset_high)
    if values["code"] != code:
        raise BenchError(f"ngspice chose code {values['code']:g} and trim_code chose {code} "
                         f"from {offset_low:.4f} mV and {offset_high:.4f} mV")
    share = code / CODE_STEPS
    if abs(values["stream_share"] - share) > SHARE_TOLERANCE:
        raise BenchError(f"the stream was high for {values['stream_share']:.4f} of the time, "
                         f"code {code} should give {share:.4f}")
    offset_after = 1e3 * values["offset_after"]

    # Gain at the code, from the outputs at vdd/2 +- 20 mV in both static states
    for state in ("low", "high"):
        span = values[f"in_{state}_plus"] - values[f"in_{state}_minus"]
        if abs(span - STEP) > INPUT_TOLERANCE:
            raise BenchError(f"v(in) moved {1e3 * span:.4f} mV between the gain points at cal_g {state}, "
                             f"not {1e3 * STEP:g} mV, see {log}")
    gain = gain_at_code(values["out_low_minus"], values["out_low_plus"],
                        values["out_high_minus"], values["out_high_plus"], code)

    print(f"offset_before_mv = {offset_before_trim(offset_low, offset_high):.6g}")
    print(f"offset_after_mv = {offset_after:.6g}")
    print(f"code = {code}")
    print(f"trimmed_ok = {int(abs(offset_after) <= window_mv)}")
    print(f"gain_at_code = {gain:.6g}")
    print(f"gain_near_one = {int(abs(gain - 1) <= GAIN_AIM)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
