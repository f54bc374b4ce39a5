import math
from pathlib import Path

import numpy as np
import pytest

from gavota.model import (ModelError, PARAMETERS, last_period_thd, parse_parameters, read_bench_log,
                          read_parameters, read_record, run, write_parameters)
from gavota.thd import fundamental_gain

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_params_tt.txt"


@pytest.fixture
def typical():
    return read_parameters(TYPICAL)


# PARAMETER FILES

def test_parameter_file_round_trip(typical, tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, typical)
    assert read_parameters(path) == pytest.approx(typical, rel=1e-8)


def test_missing_entry_fails(tmp_path):
    lines = [line for line in TYPICAL.read_text().splitlines() if not line.startswith("output_fall_current_na")]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="output_fall_current_na"):
        read_parameters(path)


@pytest.mark.parametrize("line", ["branch_delay_us = fast", "branch_delay_us = nan", "branch_delay_us 1.9",
                                  "branch_delay_us = -1.9"])
def test_garbled_entry_fails(line):
    text = "\n".join(entry for entry in TYPICAL.read_text().splitlines() if not entry.startswith("branch_delay_us"))
    with pytest.raises(ModelError):
        parse_parameters(text + "\n" + line + "\n", "garbled")


def test_duplicate_entry_fails():
    text = TYPICAL.read_text()
    with pytest.raises(ModelError, match="twice"):
        parse_parameters(text + "vdd_v = 0.4\n", "duplicate")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "none.txt")


def test_bench_log_skips_other_lines(typical, tmp_path):
    path = tmp_path / "command.log"
    path.write_text("ngspice started\n" + TYPICAL.read_text() + "done\n")
    assert read_bench_log(path) == typical
    with pytest.raises(ModelError):
        read_parameters(path)


def test_record_checks(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("1e-6 0.2 0.2\n2e-6 0.2\n")
    with pytest.raises(ModelError):
        read_record(path, 2e-6)
    path.write_text("1e-6 0.2 0.2\n2e-6 0.2 0.2\n")
    with pytest.raises(ModelError, match="ends"):
        read_record(path, 1e-3)


# KNOWN ANSWERS

def rise_slew(folder, parameters):
    # The output starts 100 mV below the input and rises at the output stage's current
    vdd = parameters["vdd_v"]
    time, _, out = run(folder, parameters, 0.0, 100.0, 8, 0.2e-3, initial_out=vdd / 2 - 0.1)
    low, high = vdd / 2 - 0.08, vdd / 2 - 0.04
    return (high - low) / (np.interp(high, out, time) - np.interp(low, out, time))


def test_output_slew_follows_current(typical, tmp_path):
    full = rise_slew(tmp_path / "full", typical)
    expected = 1e-9 * typical["output_rise_current_na"] / (
        1e-12 * (typical["output_rise_load_pf"] + typical["output_fall_load_pf"]) / 2)
    # The loop parks the output in hold part of the time, so the slew is somewhat lower
    assert 0.6 * expected < full <= 1.01 * expected

    halved = dict(typical, output_rise_current_na=typical["output_rise_current_na"] / 2)
    assert rise_slew(tmp_path / "halved", halved) == pytest.approx(full / 2, rel=0.1)


def test_small_signal_follower(typical, tmp_path):
    # One period of 20 mV at 100 Hz after 1 ms
    time, vin, out = run(tmp_path, typical, 0.02, 100.0, 8, 11e-3)
    start = time[-1] - 1.0001 / 100.0
    assert 0.9 < fundamental_gain(time, vin, out, 100.0, start) < 1.1
    thd = last_period_thd(time, out, 100.0)
    assert math.isfinite(thd) and 0 < thd < 2.0


def test_bad_code_fails(typical, tmp_path):
    with pytest.raises(ModelError):
        run(tmp_path, typical, 0.01, 1000.0, 16, 1e-3)


def test_parameter_list_is_complete(typical):
    assert set(typical) == set(PARAMETERS)
