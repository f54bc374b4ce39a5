from pathlib import Path

import pytest

from gavota.errors import MeasurementError
from gavota.run_folder import netlist_sources, ngspice_stage, read_values, spec_limits

CASES = Path(__file__).resolve().parent / "cases" / "run_folder"
LEAVES = ["cal_filter", "sum_network", "dm_chain", "cm_extractor", "output_stage", "cal_driver"]


# NGSPICE LOG

@pytest.mark.parametrize("name, stage", [
    ("ngspice_running.log", "transient"),
    ("ngspice_done.log", "transient done"),
])
def test_stage_of_a_thd_run(name, stage):
    assert ngspice_stage((CASES / name).read_text()) == stage


def test_stage_before_the_deck_is_read():
    assert ngspice_stage("") == "loading the deck"
    assert ngspice_stage("\nCircuit: * run at tt, 0.4 v, 27 c\n") == "operating point"


def test_truncated_log_fails():
    with pytest.raises(MeasurementError, match="without the markers"):
        ngspice_stage((CASES / "ngspice_truncated.log").read_text())


# SPEC TABLE

def test_values_of_the_tt_run():
    rows = read_values(CASES / "values.csv")
    assert list(rows) == ["follow_typical", "follow_corners", "thd_typical", "thd_corners", "thd_60mv"]
    assert rows["thd_typical"] == {"where": "tt_27c_400mv amp=0.04", "value": 0.533919, "unit": "%",
                                   "netlist": "schematic"}
    assert rows["follow_typical"]["value"] == pytest.approx(0.974224)
    assert rows["thd_60mv"]["where"] == "tt_27c_400mv amp=0.04"


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="thd_typical has no number"):
        read_values(CASES / "values_garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "values.csv")
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit\nthd_typical,tt_27c_400mv,0.5,%\n")
    with pytest.raises(MeasurementError, match="lacks the columns"):
        read_values(short)


def test_limits_through_the_include():
    limits = spec_limits("limits.toml", root=CASES)
    assert limits == {"thd_typical": (None, 3.0), "follow_typical": (0.95, 1.05)}


def test_missing_include_fails():
    with pytest.raises(MeasurementError, match="limits_gone.toml"):
        spec_limits("limits_missing_include.toml", root=CASES)


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]]\nname = \"thd_typical\nmax = 3.0\n")
    with pytest.raises(MeasurementError, match="cannot parse"):
        spec_limits("bad.toml", root=tmp_path)


# NETLISTS AS RUN

def test_core_extracted_and_leaves_from_schematics():
    sources = netlist_sources((CASES / "cells.spice").read_text())
    assert sources == {"gavota_core": "extracted by Magic", **{leaf: "schematic" for leaf in LEAVES}}


@pytest.mark.parametrize("text", [
    (CASES / "cells_unheaded.spice").read_text(),
    "* The cells of bench thd\n",
])
def test_unheaded_or_empty_netlist_fails(text):
    with pytest.raises(MeasurementError):
        netlist_sources(text)
