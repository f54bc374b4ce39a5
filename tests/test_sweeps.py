import pytest

from gavota.sweeps import SEEDS, main

LIMITS = """\
kind = "models"

[[corner]]
name = "tt_27c_400mv"
process = "tt"
vdd = 0.40
temp = 27

[[corner]]
name = "ss_0c_350mv"
process = "ss"
vdd = 0.35
temp = 0

[[spec]]
name = "offset_code8"
figure = "offset.offset_abs_mv"
max = 10.0

[[spec]]
name = "power"
figure = "offset.ota_power_nw"
max = 30
corners = ["tt_27c_400mv"]

[[spec]]
name = "power_low"
figure = "offset.ota_power_nw"
max = 15
stretch = true
corners = ["tt_27c_400mv"]
"""
CROSSINGS = """\
[[corner]]
name = "sf_27c_400mv"
process = "sf"
vdd = 0.40
temp = 27
"""


def write_seeds(out, corner, offsets):
    for seed, (low, high) in enumerate(offsets, start=1):
        folder = out / corner / "spec" / "trim" / f"{corner}_static_only_1.0_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"offset_low_mv = {low}\noffset_high_mv = {high}\noffset_code8_mv = {(low + high) / 2}\n"
            "drift_low_mv = 0.01\ndrift_high_mv = -0.02\n")


def write_offset(out, name, offset_mv, power_nw):
    folder = out / "spec" / "offset" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        f"offset_mv = {offset_mv}\noffset_abs_mv = {abs(offset_mv)}\nota_power_nw = {power_nw}\n"
        "driver_power_nw = 20\nripple_pp_mv = 0.2\n")


def test_seed_table(tmp_path, capsys):
    offsets = [(12.0, -12.0)] * (SEEDS - 1) + [(30.0, 2.0)]
    write_seeds(tmp_path, "ss_0c_350mv", offsets)
    assert main(["seeds", str(tmp_path), "ss_0c_350mv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["1", "12.000", "-12.000", "0.000", "8.00", "0.010", "-0.020", "yes"]
    assert lines[-2].endswith(" no")
    assert f"{SEEDS - 1} of {SEEDS} seeds inside" in lines[-1]


def test_seed_table_needs_every_seed(tmp_path, capsys):
    write_seeds(tmp_path, "ss_0c_350mv", [(12.0, -12.0)] * (SEEDS - 1))
    assert main(["seeds", str(tmp_path), "ss_0c_350mv"]) == 1
    assert "not 1 to" in capsys.readouterr().err


def test_seed_table_needs_every_figure(tmp_path, capsys):
    write_seeds(tmp_path, "ss_0c_350mv", [(12.0, -12.0)] * SEEDS)
    log = tmp_path / "ss_0c_350mv" / "spec" / "trim" / "ss_0c_350mv_static_only_1.0_sample_7" / "command.log"
    log.write_text("offset_low_mv = 12\n")
    assert main(["seeds", str(tmp_path), "ss_0c_350mv"]) == 1
    assert "no value for offset_high_mv" in capsys.readouterr().err


def test_input_range_verdicts(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    write_offset(tmp_path, "tt_27c_400mv_vin_offset_-0.04", 3.0, 25.0)
    write_offset(tmp_path, "tt_27c_400mv_vin_offset_0.08", -12.0, 40.0)
    write_offset(tmp_path, "ss_0c_350mv_vin_offset_0.04", 2.0, 40.0)
    assert main(["input-range", str(tmp_path), "offset", "--limits", str(limits), "--expect", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("tt_27c_400mv -40 offset ") and lines[0].endswith("| offset_code8 met, power met")
    assert lines[1].startswith("tt_27c_400mv +80 ") and lines[1].endswith("| offset_code8 MISSED, power MISSED")
    assert lines[2].startswith("ss_0c_350mv +40 ") and lines[2].endswith("| offset_code8 met")
    assert lines[3:] == ["# tt_27c_400mv: rows met from -40 to -40 mV (run at -40 +80 mV)",
                         "# ss_0c_350mv: rows met from +40 to +40 mV (run at +40 mV)"]


def test_crossing_without_figures_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    crossings = tmp_path / "crossings.toml"
    crossings.write_text(CROSSINGS)
    write_offset(tmp_path, "sf_27c_400mv", 1.0, 20.0)
    (tmp_path / "spec" / "offset" / "tt_27c_400mv").mkdir()
    arguments = ["benches", str(tmp_path), "offset", "--limits", str(limits), "--config", str(crossings)]
    assert main([*arguments, "--expect", "2"]) == 1
    captured = capsys.readouterr()
    assert "sf_27c_400mv offset offset_mv=1 " in captured.out
    assert captured.out.splitlines()[1].endswith("| offset_code8 met")
    assert "tt_27c_400mv offset no figures" in captured.out
    assert "1 runs gave figures, 2 were expected" in captured.err
