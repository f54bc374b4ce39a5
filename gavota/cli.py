import argparse
import sys

from .errors import MeasurementError
from .offset import offset_and_ripple
from .raw import read_raw
from .thd import fundamental_gain, harmonics
from .trim import offset_before_trim, trim_code


def _format(value):
    return f"{value:.6g}"


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m gavota",
                                     description="Measurements on ngspice raw files of the gavota buffer.")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of the output and fundamental gain from input to output")
    thd.add_argument("raw", help="ngspice raw file, binary or ascii")
    thd.add_argument("--f0", type=float, required=True, help="fundamental frequency in Hz")
    thd.add_argument("--start", type=float, required=True, help="window start in s, after settling")
    thd.add_argument("--in", dest="input", default="v(in)", help="input trace (default v(in))")
    thd.add_argument("--out", dest="output", default="v(out)", help="output trace (default v(out))")
    thd.add_argument("--plot", help="write a harmonic chart to this PNG file")

    offset = commands.add_parser("offset", help="mean offset of output against input and output ripple")
    offset.add_argument("raw", help="ngspice raw file, binary or ascii")
    offset.add_argument("--start", type=float, required=True, help="window start in s, after settling")
    offset.add_argument("--stop", type=float, help="window stop in s (default last sample)")
    offset.add_argument("--period", type=float, help="cut the window to whole periods of this length in s")
    offset.add_argument("--in", dest="input", default="v(in)", help="input trace (default v(in))")
    offset.add_argument("--out", dest="output", default="v(out)", help="output trace (default v(out))")
    offset.add_argument("--plot", help="write the waveforms to this PNG file")

    code = commands.add_parser("code", help="trim code from the two static calibration offsets")
    code.add_argument("--low", type=float, required=True, help="offset in mV with cal_g held low")
    code.add_argument("--high", type=float, required=True, help="offset in mV with cal_g held high")
    return parser


def _thd(args):
    data = read_raw(args.raw, [args.input, args.output])
    result = harmonics(data["time"], data[args.output], args.f0, args.start)
    gain = fundamental_gain(data["time"], data[args.input], data[args.output], args.f0, args.start)
    if args.plot:
        from .plot import plot_harmonics
        plot_harmonics(result, args.plot)
    return [("thd_pct", _format(result.thd_pct)), ("gain", _format(gain))]


def _offset(args):
    data = read_raw(args.raw, [args.input, args.output])
    result = offset_and_ripple(data["time"], data[args.input], data[args.output],
                               args.start, args.stop, args.period)
    if args.plot:
        from .plot import plot_waveforms
        plot_waveforms(data, args.plot, result.start, result.stop)
    return [("offset_mv", _format(result.offset_mv)),
            ("offset_abs_mv", _format(result.offset_abs_mv)),
            ("ripple_pp_mv", _format(result.ripple_pp_mv))]


def _code(args):
    code = trim_code(args.low, args.high)
    before = offset_before_trim(args.low, args.high)
    return [("code", str(code)), ("offset_before_mv", _format(before))]


COMMANDS = {"thd": _thd, "offset": _offset, "code": _code}


def main(argv=None):
    args = _parser().parse_args(argv)

    # Every figure is computed before the first is printed, so a failure prints none.
    try:
        lines = COMMANDS[args.command](args)
    except (MeasurementError, OSError) as error:
        print(f"gavota {args.command}: error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}")
    return 0
