import pytest

from gavota.sweeps import SEEDS, main

LAST = "Not a sign-off. Schematic of gavota_core, cal_filter, sum_network, dm_chain, cm_extractor and 2 more; runs in x/spec"


def write_seeds(out, corner, offsets):
    for seed, (low, high) in enumerate(offsets, start=1):
        folder = out / corner / "spec" / "trim" / f"{corner}_static_only_1.0_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"offset_low_mv = {low}\noffset_high_mv = {high}\noffset_code8_mv = {(low + high) / 2}\n"
            "drift_low_mv = 0.01\ndrift_high_mv = -0.02\n")


def write_offset(folder, corner, vin_offset, offset_mv, power_nw):
    label = f"{corner} vin_offset={vin_offset}"
    power = "met" if power_nw <= 30 else "missed"
    path = folder / f"{corner}_vin_offset_{vin_offset}.out"
    path.write_text("\n".join([
        f"offset {label}: offset_mv={offset_mv}, offset_abs_mv={abs(offset_mv)}, ripple_pp_mv=0.10907, "
        f"ota_power_nw={power_nw}, driver_power_nw=25.96, offset_stopped_mv=22.872",
        f"row offset_code8, met on the schematic: {abs(offset_mv)} mV (at most 10) at {label}",
        f"row power, {power} on the schematic: {power_nw} nW (at most 30) at {label}",
        f"row power_low, missed on the schematic: {power_nw} nW (at most 15) at {label}",
        LAST, ""]))
    return str(path)


# SEED SPANS

def test_seed_table(tmp_path, capsys):
    write_seeds(tmp_path, "ss_0c_350mv", [(12.0, -12.0)] * (SEEDS - 1) + [(30.0, 2.0)])
    assert main(["seeds", str(tmp_path), "ss_0c_350mv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["1", "12.000", "-12.000", "0.000", "8.00", "0.010", "-0.020", "yes"]
    assert lines[-2].endswith(" no")
    assert f"{SEEDS - 1} of {SEEDS} seeds inside" in lines[-1]


def test_seed_table_needs_every_seed(tmp_path, capsys):
    write_seeds(tmp_path, "ss_0c_350mv", [(12.0, -12.0)] * (SEEDS - 1))
    assert main(["seeds", str(tmp_path), "ss_0c_350mv"]) == 1
    assert "not 1 to" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("offset_low_mv = 12\n", "no value for offset_high_mv"),
    ("offset_low_mv = 12\noffset_low_mv = 11\n", "offset_low_mv is given twice"),
])
def test_seed_table_needs_one_value_of_each_figure(tmp_path, capsys, text, message):
    write_seeds(tmp_path, "ss_0c_350mv", [(12.0, -12.0)] * SEEDS)
    log = tmp_path / "ss_0c_350mv" / "spec" / "trim" / "ss_0c_350mv_static_only_1.0_sample_7" / "command.log"
    log.write_text(text)
    assert main(["seeds", str(tmp_path), "ss_0c_350mv"]) == 1
    assert message in capsys.readouterr().err


# CROSSINGS

def test_crossing_verdicts_as_printed(tmp_path, capsys):
    step = tmp_path / "step.out"
    step.write_text("\n".join([
        "step ss_0c_450mv: overshoot_pct=59.19, settle_error_mv=0.02963, overshoot_rise_pct=59.19",
        "row step_overshoot, missed on the schematic: 59.19 % (at most 20) at ss_0c_450mv",
        "row step_settle, met on the schematic: 0.02963 mV (at most 2) at ss_0c_450mv",
        LAST]))
    gain = tmp_path / "gain.out"
    gain.write_text("gain ss_0c_450mv: gain_code0=1.053, gain_code8=1.006, gain_code15=0.9656, "
                    f"offset_low_mv=12.12, offset_high_mv=-16.57\n{LAST}\n")
    assert main(["benches", str(gain), str(step), "--expect", "2"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "ss_0c_450mv gain gain_code0=1.053 gain_code8=1.006 gain_code15=0.9656 offset_low_mv=12.12 "
        "offset_high_mv=-16.57 | no row",
        "ss_0c_450mv step overshoot_pct=59.19 settle_error_mv=0.02963 "
        "| step_overshoot missed on the schematic, step_settle met on the schematic"]


# INPUT RANGE

@pytest.mark.parametrize("order", [1, -1])
def test_input_range(tmp_path, capsys, order):
    runs = [write_offset(tmp_path, "tt_27c_400mv", -0.04, -1.569, 28.64),
            write_offset(tmp_path, "tt_27c_400mv", 0.01, -2.6, 28.61),
            write_offset(tmp_path, "tt_27c_400mv", 0.04, -3.609, 38.37)]
    assert main(["input-range", *runs[::order], "--rows", "offset_code8", "power", "--expect", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("tt_27c_400mv -40 offset offset_mv=-1.569 offset_abs_mv=1.569 ota_power_nw=28.64 "
                        "driver_power_nw=25.96 ripple_pp_mv=0.1091 | offset_code8 met on the schematic, "
                        "power met on the schematic, power_low missed on the schematic")
    assert lines[1].startswith("tt_27c_400mv +10 offset ")
    assert lines[2].startswith("tt_27c_400mv +40 offset ") and "power missed" in lines[2]
    assert lines[3:] == ["# tt_27c_400mv: rows met from -40 to +10 mV (run at -40 +10 +40 mV)"]


def test_input_range_run_without_figures(tmp_path, capsys):
    label = "tt_27c_400mv vin_offset=-0.08"
    fault = "ngspice: timestep too small; see build/sweeps/input_range/x/spec/offset/x/run.log"
    void = tmp_path / "void.out"
    void.write_text("\n".join([f"offset {label}: {fault}"] + [
        f"row {row}, not measured: 1 of 1 runs gave no value: at {label}, {fault}"
        for row in ("offset_code8", "power", "power_low")] + [LAST]))
    run = write_offset(tmp_path, "tt_27c_400mv", 0.0, -2.421, 28.61)
    assert main(["input-range", str(void), run, "--rows", "offset_code8", "power", "--expect", "2"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[0].startswith("tt_27c_400mv -80 offset no figures: no value for offset_mv")
    assert captured.out.splitlines()[-1] == "# tt_27c_400mv: rows met from +0 to +0 mV (run at -80 +0 mV)"
    assert "1 runs gave figures, 2 were expected" in captured.err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("mV (at most 10) at tt_27c_400mv", "mV (at most 10) at ss_0c_350mv"),
     "row offset_code8 for another run"),
    (lambda text: text.replace("vin_offset=0.04\nrow power,", "vin_offset=0.04; 2 values from 0.6 to 3.6\nrow power,"),
     "row offset_code8 for another run or for several"),
    (lambda text: text.split("\n", 1)[1], "has 0 lines of figures"),
    (lambda text: text.replace(LAST, ""), "signoff sim stopped early"),
    (lambda text: text.replace(LAST, "note: a line of another kind\n" + LAST), "neither a run's figures nor a row"),
])
def test_input_range_line_not_placed(tmp_path, capsys, change, message):
    run = write_offset(tmp_path, "tt_27c_400mv", 0.04, -3.609, 38.37)
    with open(run) as stream:
        text = stream.read()
    with open(run, "w") as stream:
        stream.write(change(text))
    assert main(["input-range", run, "--rows", "offset_code8", "power", "--expect", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_input_range_missing_run(tmp_path, capsys):
    assert main(["input-range", str(tmp_path / "absent.out"), "--rows", "power", "--expect", "1"]) == 1
    assert "absent.out is missing" in capsys.readouterr().err
