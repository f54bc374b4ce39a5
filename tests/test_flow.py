from pathlib import Path

import pytest

from gavota.errors import MeasurementError
from gavota.flow import figures, format_figures, power, route_violations, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ROUTER VIOLATIONS

def test_clean_route_counts_zero():
    assert route_violations(case("route_0.log"), "") == 0


def test_router_count_agrees_with_report():
    assert route_violations(case("route_8.log"), case("route_drc_8.rpt")) == 8


def test_router_count_against_empty_report_fails():
    with pytest.raises(MeasurementError, match="lists 0"):
        route_violations(case("route_8.log"), "")


def test_report_entries_against_clean_log_fail():
    with pytest.raises(MeasurementError, match="counts 0"):
        route_violations(case("route_0.log"), case("route_drc_8.rpt"))


def test_log_without_count_fails():
    text = "\n".join(line for line in case("route_0.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(MeasurementError, match="Number of violations"):
        route_violations(text, "")


# SLACK

def test_known_slack():
    report = case("slack_slow.rpt")
    assert worst_slack(report, "max") == pytest.approx(1598.2755, abs=1e-4)
    assert worst_slack(report, "min") == pytest.approx(0.3739, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    report = case("slack_negative.rpt")
    assert worst_slack(report, "max") == pytest.approx(-0.0947, abs=1e-4)
    assert worst_slack(report, "min") == pytest.approx(-0.0213, abs=1e-4)


def test_missing_hold_line_fails():
    text = "\n".join(line for line in case("slack_slow.rpt").splitlines() if "worst slack min" not in line)
    assert worst_slack(text, "max") == pytest.approx(1598.2755, abs=1e-4)
    with pytest.raises(MeasurementError, match="worst slack min"):
        worst_slack(text, "min")


@pytest.mark.parametrize("value", ["INF", "-inf", "nan", "1.2.3"])
def test_unreadable_slack_fails(value):
    with pytest.raises(MeasurementError):
        worst_slack(f"worst slack max {value}\nworst slack min 0.1\n", "max")


def test_check_setup_warning_fails():
    text = "Warning: There is 1 unconstrained endpoint.\n" + case("slack_slow.rpt")
    with pytest.raises(MeasurementError, match="warnings"):
        worst_slack(text, "max")


# POWER

def test_known_power():
    total, leakage = power(case("power.rpt"))
    assert total == pytest.approx(3.111348e-07, rel=1e-6)
    assert leakage == pytest.approx(6.678783e-09, rel=1e-6)


def test_unannotated_pins_fail():
    text = case("power.rpt").replace("unannotated     0", "unannotated     5")
    with pytest.raises(MeasurementError, match="5 pins"):
        power(text)


def test_missing_total_fails():
    text = "\n".join(line for line in case("power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(MeasurementError, match="Total"):
        power(text)


# WHOLE RUN

def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing report"):
        figures(tmp_path)


def test_figures_of_a_run(tmp_path):
    stage = Path("ihp-sg13g2") / "ddpm_mod" / "base"
    (tmp_path / "logs" / stage).mkdir(parents=True)
    (tmp_path / "logs" / stage / "5_2_route.log").write_text(case("route_0.log"))
    (tmp_path / "reports" / stage).mkdir(parents=True)
    (tmp_path / "reports" / stage / "5_route_drc.rpt").write_text("")
    (tmp_path / "sta").mkdir()
    (tmp_path / "sta" / "slow.rpt").write_text(case("slack_slow.rpt"))
    (tmp_path / "sta" / "fast.rpt").write_text(case("slack_negative.rpt"))
    (tmp_path / "sta" / "power.rpt").write_text(case("power.rpt"))

    lines = format_figures(figures(tmp_path)).splitlines()
    assert lines == [
        "route_violations = 0",
        "setup_slack_slow_ns = 1598.2755",
        "hold_slack_slow_ns = 0.3739",
        "setup_slack_fast_ns = -0.0947",
        "hold_slack_fast_ns = -0.0213",
        "modulator_power_nw = 311.1348",
        "modulator_leakage_nw = 6.6788",
    ]

    (tmp_path / "sta" / "power.rpt").unlink()
    with pytest.raises(MeasurementError, match="power.rpt"):
        figures(tmp_path)
