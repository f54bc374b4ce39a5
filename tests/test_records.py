import numpy as np
import pytest

from gavota.errors import MeasurementError
from gavota.records import main, model_seed_offsets, seed_offsets, trim_curve


def _trimsweep(run, lines):
    folder = run / "spec" / "trimsweep" / "tt_27c_400mv"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def _seed(run, seed, before, after, code):
    folder = run / "spec" / "trim" / f"tt_27c_400mv_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"ngspice done\noffset_before_mv = {before}\noffset_after_mv = {after}\ncode = {code}\n")


def test_trim_curve_in_code_order(tmp_path):
    lines = [f"offset_code_{code}_mv = {20 - 2.5 * code}" for code in reversed(range(16))]
    _trimsweep(tmp_path, lines + ["span_low_mv = 20"])
    offsets = trim_curve(tmp_path)
    assert offsets[0] == 20.0
    assert offsets[15] == pytest.approx(-17.5)
    assert np.all(np.diff(offsets) < 0)


def test_trim_curve_missing_code_fails(tmp_path):
    _trimsweep(tmp_path, [f"offset_code_{code}_mv = 1" for code in range(15)])
    with pytest.raises(MeasurementError):
        trim_curve(tmp_path)


def test_seeds_by_number(tmp_path):
    _seed(tmp_path, 10, -4.0, 1.5, 6)
    _seed(tmp_path, 2, 3.0, -0.5, 9)
    seeds = seed_offsets(tmp_path)
    assert list(seeds) == [2, 10]
    assert seeds[10]["offset_before_mv"] == -4.0
    assert seeds[2]["offset_after_mv"] == -0.5


def test_garbled_seed_fails(tmp_path):
    _seed(tmp_path, 1, "nan", 1.0, 8)
    with pytest.raises(MeasurementError):
        seed_offsets(tmp_path)


def test_no_run_fails(tmp_path):
    assert main(["seeds", str(tmp_path), str(tmp_path / "out.png"), "--label", "none"]) == 1
    assert not (tmp_path / "out.png").exists()


def test_model_table_needs_both_columns(tmp_path):
    table = tmp_path / "seeds.csv"
    table.write_text("seed,offset_before_mv,offset_after_mv\n1,-2.0,0.5\n2,3.0,-1.0\n")
    before, after = model_seed_offsets(table)
    assert list(before) == [-2.0, 3.0] and list(after) == [0.5, -1.0]
    table.write_text("seed,offset_before_mv\n1,-2.0\n")
    with pytest.raises(MeasurementError):
        model_seed_offsets(table)
