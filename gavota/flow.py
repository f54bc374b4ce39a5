import math
import re
import sys
from pathlib import Path

from .errors import MeasurementError

STAGE = Path("ihp-sg13g2") / "ddpm_mod" / "base"  # platform, design and variant folders of the flow

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTER_ENTRY = re.compile(r"^\s*violation type:", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", re.M)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)
VCD_ANNOTATED = re.compile(r"^vcd\s+(\d+)\s*$", re.M)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {text!r}")
    return value


def route_violations(route_log, drc_report):
    """Violations left by the detailed router.

    The last count in the router's log must agree with the entries of its
    DRC report, which is empty when the count is zero.
    """
    counts = ROUTER_COUNT.findall(route_log)
    if not counts:
        raise MeasurementError("router log has no 'Number of violations' line")
    count = int(counts[-1])
    listed = len(ROUTER_ENTRY.findall(drc_report))
    if listed != count:
        raise MeasurementError(f"router log counts {count} violations, its DRC report lists {listed}")
    return count


def worst_slack(report, side):
    """Worst slack in ns, side "max" for setup and "min" for hold."""
    if side not in ("max", "min"):
        raise ValueError(f"side must be max or min, got {side!r}")

    # Any warning of check_setup means an endpoint that the slack does not cover
    warnings = [line for line in report.splitlines() if line.startswith(("Warning", "Error"))]
    if warnings:
        raise MeasurementError(f"timing report has warnings: {warnings[0]}")

    found = [value for found_side, value in WORST_SLACK.findall(report) if found_side == side]
    if len(found) != 1:
        raise MeasurementError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return _number(found[0], f"worst slack {side}")


def power(report):
    """Total and leakage power in W from report_power, with every pin annotated from the VCD."""
    annotated = VCD_ANNOTATED.findall(report)
    missing = UNANNOTATED.findall(report)
    if len(annotated) != 1 or len(missing) != 1:
        raise MeasurementError("power report has no activity annotation summary")
    if int(annotated[0]) == 0:
        raise MeasurementError("no pin activity came from the VCD")
    if int(missing[0]) != 0:
        raise MeasurementError(f"{missing[0]} pins have no activity from the VCD")

    totals = POWER_TOTAL.findall(report)
    if len(totals) != 1:
        raise MeasurementError(f"expected one 'Total' line in the power report, found {len(totals)}")
    internal, switching, leakage, total = (_number(value, "power") for value in totals[0])
    if total <= 0 or leakage < 0:
        raise MeasurementError(f"power total {total} W and leakage {leakage} W are not physical")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise MeasurementError("power columns do not add up to the total")
    return total, leakage


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Every figure of a finished flow run in folder work, in printing order."""
    work = Path(work)
    violations = route_violations(_read(work / "logs" / STAGE / "5_2_route.log"),
                                  _read(work / "reports" / STAGE / "5_route_drc.rpt"))
    result = {"route_violations": violations}

    for corner in ("slow", "fast"):
        report = _read(work / "sta" / f"{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = worst_slack(report, "max")
        result[f"hold_slack_{corner}_ns"] = worst_slack(report, "min")

    total, leakage = power(_read(work / "sta" / "power.rpt"))
    result["modulator_power_nw"] = total * 1e9
    result["modulator_leakage_nw"] = leakage * 1e9
    return result


def format_figures(values):
    lines = []
    for name, value in values.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m gavota.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
