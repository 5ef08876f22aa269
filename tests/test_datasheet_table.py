# ============================================================================
# test_datasheet_table.py
# Characteristics table against known values
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

import datasheet_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet_table.py"


def entries(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    block = []
    for line in lines[start + 1:]:
        if line.startswith("   * -"):
            break
        block.append(line.strip()[1:].strip())
    return block


def build(without=()):
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    values = {key: value for key, value in values.items() if key[0] not in without}
    rows = datasheet_table.read_rows(CASES / "datasheet_config.toml")
    rows += datasheet_table.goal_rows(CASES / "datasheet_config.toml", values)
    return datasheet_table.table(rows, values, "a known run")


LOOP_GAIN = "loop gain (zero, +0.45 V and full-scale (+-0.5 V) residues, the worst)"


def test_corners_go_to_their_columns():
    row = entries(build(), LOOP_GAIN)
    assert row == ["at least 50", "60.50", "63.25", "50.10", "50.60", "", "", "dB", "extracted stage 1"]


def test_slow_hot_goes_to_its_column():
    assert entries(build(), "loop gain, slow-hot (zero, +0.45 V and full-scale (+-0.5 V) residues, the worst)")[1:6] == ["", "", "", "", "51.30"]


def test_row_of_another_bench_keeps_its_wording():
    assert entries(build(), "residue offset")[0] == "at most 7.8"


def test_recorded_row_without_bound():
    row = entries(build(), "aperture delay")
    assert row == ["recorded", "39.60", "20.70", "", "-17.60", "", "", "ps", "extracted stage 1"]


def test_recorded_row_missing_from_the_run():
    row = entries(build(without=("aperture",)), "aperture delay")
    assert row[:2] == ["recorded", "not measured"]


def test_mismatch_range_whatever_the_order():
    assert entries(build(), "residue offset")[6] == "0.9 to 6.2"


def test_goal_is_the_difference():
    row = entries(build(), "model against transistors, 32-sample SNDR difference at tt (goal)")
    assert row[0] == "at most 3"
    assert row[1] == "1.3"


def test_unmeasured_row_is_said():
    assert entries(build(), "model SNDR")[1] == "not measured"


def test_run_is_named():
    assert "a known run" in build().splitlines()[0]


@pytest.mark.parametrize("values", ["datasheet_garbled.csv", "empty.dat", "no_such_file.csv"])
def test_bad_values_fail(values, tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--config", str(CASES / "datasheet_config.toml"),
                          "--values", str(CASES / values), "--run", "x", str(tmp_path / "out.rst")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr
    assert not (tmp_path / "out.rst").exists()
