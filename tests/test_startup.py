import numpy as np
import pytest

from gavota import MeasurementError
from gavota.startup import startup_time

VDD = 0.4
RAMP = 100e-6
FULL_RUN = 5.5e-3
TAU = 0.2e-3


def waves(end=FULL_RUN, settle_tau=TAU, out_final=0.2, vcmp=0.16):
    t = np.arange(0.0, end + 1e-12, 1e-6)
    supply = VDD * np.clip(t / RAMP, 0.0, 1.0)
    v_in = np.full_like(t, VDD / 2)
    v_out = out_final * (1.0 - np.exp(-t / settle_tau))
    v_cmp = np.full_like(t, vcmp)
    return t, supply, v_in, v_out, v_cmp


# KNOWN ANSWER

def test_exponential_start():
    t, supply, v_in, v_out, v_cmp = waves()
    result = startup_time(t, supply, v_in, v_out, v_cmp, VDD, FULL_RUN)

    # within 2 mV of 0.2 V once exp(-t/tau) < 0.01, supply at 90 % from 90 us
    expected_ms = 1e3 * (TAU * np.log(100.0) - 0.9 * RAMP)
    assert result.started
    assert result.startup_ms == pytest.approx(expected_ms, abs=2e-3)
    assert result.error_mv == pytest.approx(0.0, abs=0.01)


def test_slower_start_reads_longer():
    fast = startup_time(*waves(settle_tau=TAU), VDD, FULL_RUN)
    slow = startup_time(*waves(settle_tau=2 * TAU), VDD, FULL_RUN)
    assert slow.startup_ms == pytest.approx(2 * fast.startup_ms + 0.09, abs=5e-3)


def test_started_run_may_end_early():
    result = startup_time(*waves(end=2e-3), VDD, FULL_RUN)
    # the final value still lies 30 uV short of 0.2 V at 2 ms, which moves the answer by 3 us
    assert result.started
    assert result.startup_ms == pytest.approx(1e3 * (TAU * np.log(100.0) - 0.9 * RAMP), abs=5e-3)


# NOT STARTED

def test_output_away_from_input_counts_the_whole_run():
    result = startup_time(*waves(out_final=0.18), VDD, FULL_RUN)
    assert not result.started
    assert result.startup_ms == pytest.approx(1e3 * (FULL_RUN - 0.9 * RAMP), abs=2e-3)


@pytest.mark.parametrize("vcmp", [0.01, VDD - 0.01])
def test_vcmp_on_a_rail_counts_the_whole_run(vcmp):
    result = startup_time(*waves(vcmp=vcmp), VDD, FULL_RUN)
    assert not result.started
    assert result.startup_ms > 5.0


def test_early_end_without_start_fails():
    with pytest.raises(MeasurementError, match="without a start"):
        startup_time(*waves(end=2e-3, out_final=0.0), VDD, FULL_RUN)


# BAD INPUT

def test_supply_that_never_ramps_fails():
    t, supply, v_in, v_out, v_cmp = waves()
    with pytest.raises(MeasurementError, match="90 %"):
        startup_time(t, 0.5 * supply, v_in, v_out, v_cmp, VDD, FULL_RUN)


def test_truncated_trace_fails():
    t, supply, v_in, v_out, v_cmp = waves()
    with pytest.raises(MeasurementError):
        startup_time(t, supply, v_in, v_out[:-5], v_cmp, VDD, FULL_RUN)
