import sys
from pathlib import Path

from benches.model_params import (BenchError, block_parameters, environment, positive, print_values,
                                  run_ngspice, shared_source)
from gavota.errors import MeasurementError
from gavota.model import ModelError, model_thd
from gavota.raw import read_raw
from gavota.thd import harmonics

AMPLITUDE = 0.04
FREQUENCY = 100.0
CODE = 8
MEASURED = 10e-3

# The follower of the THD bench, rebuilt on the corner's header and netlist. Its elements,
# parameters and .tran line must read as in benches/thd.sp with the includes expanded in
# place. Another element order or a literal stop time and step cap change the rounding, the
# follower's limit cycle then takes another path within 50 us, and its one-period THD at
# tt_27c_400mv came out anywhere from 0.53 % to 0.66 %.
TRANSISTOR_DECK = """\
gavota model: transistor follower at %(amplitude).6g V peak and %(frequency).6g Hz, code %(code)d

.include %(header)s
.include %(netlist)s
%(sources)s
.param amp=%(amplitude).6g code=%(code)d settle={vdd < 0.375 ? 5m : 0.6m}
.param maxstep={vdd > 0.425 ? 10n : 50n}

* MODULATOR
vclk clk 0 pulse(0 {vddh} 1u 10n 10n 990n 2u)
vrst rst_n 0 pwl(0 0 3u 0 3.01u {vddh})
vcode3 code3 0 {vddh*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vddh*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vddh*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vddh*(code-2*floor(code/2))}
xmod clk rst_n code3 code2 code1 code0 stream ddpm_cosim vddh={vddh}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* INPUT
vsig sig 0 sin({vdd/2} {amp} %(frequency).6g 0)
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
%(load)s
.tran 1u {settle+10m} 0 {maxstep}
.control
save v(in) v(out)
run
write transistor.raw
.endc
.end
"""
SOURCES = ["spice/gavota_ota.sp", "spice/gavota.sp", "spice/ddpm_cosim.sp"]


def settle_time(vdd):
    return 5e-3 if vdd < 0.375 else 0.6e-3


def write_transistor_deck(run_dir):
    deck = TRANSISTOR_DECK % {
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "sources": "\n".join(shared_source(path) for path in SOURCES),
        "load": shared_source("benches/load.inc"),
        "amplitude": AMPLITUDE,
        "frequency": FREQUENCY,
        "code": CODE,
    }
    path = Path(run_dir) / "transistor.sp"
    path.write_text(deck)
    return path


def last_period_thd(time, out):
    # Last whole period, as the THD bench takes it
    start = time[-1] - 1.0001 / FREQUENCY
    return harmonics(time, out, FREQUENCY, start).thd_pct


def transistor_thd(run_dir):
    deck = write_transistor_deck(run_dir)
    run_ngspice(run_dir, deck, "transistor")
    data = read_raw(Path(run_dir) / "transistor.raw", ["in", "out"])
    return last_period_thd(data["time"], data["out"])


def main():
    vdd = positive("SIGNOFF_VDD")
    run_dir = Path(environment("SIGNOFF_DIR"))

    parameters = block_parameters(run_dir)
    model = model_thd(run_dir / "model", parameters, AMPLITUDE, FREQUENCY, CODE,
                      settle_time(vdd), MEASURED)
    transistor = transistor_thd(run_dir)

    print_values(parameters)
    print(f"model_thd_pct = {model:.6g}")
    print(f"transistor_thd_pct = {transistor:.6g}")
    print(f"thd_error_pp = {abs(model - transistor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
