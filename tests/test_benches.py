# ============================================================================
# test_benches.py
# Known answers for the in-deck bench measurements
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import adcmeas

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_case(tmp_path, name, values):
    text = (CASES / name).read_text()
    text = text.replace("../../benches/", str(ROOT / "benches") + "/")
    for key, value in values.items():
        text = text.replace(key, value)
    deck = tmp_path / name
    deck.write_text(text)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)


def figure(run, name):
    lines = [line for line in run.stdout.splitlines() if line.split("=")[0].strip() == name]
    assert len(lines) == 1, run.stdout[-2000:]
    return float(lines[0].split("=")[1])


# ----------------------------------------------------------------------------
# Mean power
# ----------------------------------------------------------------------------

def test_power_known_loads(tmp_path):
    run = run_case(tmp_path, "power_known.sp", {"POWER_FROM": "200n", "POWER_TO": "400n"})
    assert run.returncode == 0, run.stdout[-2000:]
    assert figure(run, "power_mw") == pytest.approx(1.2 + 1.2 + 0.085 - 0.07 + 0.004, abs=1e-3)


def test_power_window_is_used(tmp_path):
    # vddd is idle before 300 ns
    run = run_case(tmp_path, "power_known.sp", {"POWER_FROM": "100n", "POWER_TO": "300n"})
    assert run.returncode == 0, run.stdout[-2000:]
    assert figure(run, "power_mw") == pytest.approx(1.2 + 0.085 - 0.07 + 0.004, abs=1e-3)


def test_power_window_outside_the_run_fails(tmp_path):
    run = run_case(tmp_path, "power_known.sp", {"POWER_FROM": "600n", "POWER_TO": "700n"})
    assert run.returncode != 0
    assert "power: the record ends after the run" in run.stdout
    assert "power_mw" not in run.stdout


def test_power_swapped_window_fails(tmp_path):
    run = run_case(tmp_path, "power_known.sp", {"POWER_FROM": "400n", "POWER_TO": "200n"})
    assert run.returncode != 0
    assert "power: the record starts after it ends" in run.stdout


def test_power_missing_supply_fails(tmp_path):
    run = run_case(tmp_path, "power_known.sp", {"POWER_FROM": "200n", "POWER_TO": "400n", "vvcm ": "vcmsrc "})
    assert run.returncode != 0
    assert "power_mw" not in run.stdout


# ----------------------------------------------------------------------------
# Residue error and hold step
# ----------------------------------------------------------------------------

def settle(tmp_path, fly, final, drift="0.003", settled_at="190n"):
    return run_case(tmp_path, "settle_known.sp",
                    {"FLY": fly, "FINAL": final, "DRIFT": drift, "HOLD_SETTLED": settled_at})


def test_settle_error_and_fly_away_step(tmp_path):
    run = settle(tmp_path, "-0.6", "0.44")
    assert run.returncode == 0, run.stdout[-2000:]
    assert figure(run, "error_mv") == pytest.approx(3.0, abs=0.01)
    assert figure(run, "hold_step_v") == pytest.approx(1.04, abs=1e-3)


def test_settle_step_from_shorted_outputs(tmp_path):
    run = settle(tmp_path, "0", "-0.44", drift="-0.0015")
    assert run.returncode == 0, run.stdout[-2000:]
    assert figure(run, "error_mv") == pytest.approx(1.5, abs=0.01)
    assert figure(run, "hold_step_v") == pytest.approx(0.44, abs=1e-3)


def test_settle_step_worst_in_both_orders(tmp_path):
    above = settle(tmp_path, "1.0", "0.44")
    below = settle(tmp_path, "-0.2", "0.44")
    assert figure(above, "hold_step_v") == pytest.approx(0.56, abs=1e-3)
    assert figure(below, "hold_step_v") == pytest.approx(0.64, abs=1e-3)


def test_settle_read_after_the_run_fails(tmp_path):
    run = settle(tmp_path, "0", "0.44", settled_at="300n")
    assert run.returncode != 0
    assert "settle: the settled residue cannot be read" in run.stdout
    assert "error_mv" not in run.stdout


# ----------------------------------------------------------------------------
# Settled-state check
# ----------------------------------------------------------------------------

def settled(tmp_path, drift1, drift2, count="2"):
    return run_case(tmp_path, "settled_known.sp", {"DRIFT1": drift1, "DRIFT2": drift2, "COUNT": count})


def test_settled_passes_and_names_the_worst(tmp_path):
    run = settled(tmp_path, "0.5m", "1.0m")
    assert run.returncode == 0, run.stdout[-2000:]
    assert "settled: largest move 0.8 mV (settle2)" in run.stdout
    assert "figure = 1" in run.stdout


def test_settled_worst_in_both_orders(tmp_path):
    run = settled(tmp_path, "1.0m", "0.5m")
    assert run.returncode == 0, run.stdout[-2000:]
    assert "settled: largest move 0.8 mV (settle1)" in run.stdout


def test_settled_drift_fails_either_sign(tmp_path):
    for drift in ("1.5m", "-1.5m"):
        run = settled(tmp_path, "0.2m", drift)
        assert run.returncode != 0
        assert "not settled: settle2 moved 1.2 mV" in run.stdout
        assert "figure = 1" not in run.stdout


def test_settled_missing_waveform_fails(tmp_path):
    run = settled(tmp_path, "0.2m", "0.2m", count="3")
    assert run.returncode != 0
    assert "not settled: settle3 cannot be read" in run.stdout
    assert "figure = 1" not in run.stdout


# ----------------------------------------------------------------------------
# Record start of the code run and common-mode error of the loop runs
# ----------------------------------------------------------------------------

PERIOD = 25e-9


def sine(time):
    return 0.472 * np.sin(2 * math.pi * 18.75e6 * time + 0.3)


def write_counted_run(path, counted_from, garbage_until):
    """Ideal codes, garbage for samples before garbage_until, counted column from counted_from."""
    edges_needed = 48
    time = np.linspace(0, edges_needed * PERIOD, 96001)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    falls = PERIOD / 2 + PERIOD * np.arange(edges_needed)
    codes = adcmeas.ideal_codes(sine(falls), 0.5).astype(int)
    codes[falls < garbage_until] = 0
    shown = np.zeros((len(time), 8))
    for index, fall in enumerate(falls[:-5]):
        window = (time >= fall + 4.5 * PERIOD) & (time < fall + 5.5 * PERIOD)
        for bit in range(8):
            shown[window, bit] = (codes[index] >> (7 - bit)) & 1
    source = sine(time)
    columns = [time, clock, 0.6 + source / 2, 0.6 - source / 2, np.ones(len(time))]
    columns += [shown[:, bit] for bit in range(8)]
    columns.append((time >= counted_from).astype(float))
    header = "time clk_src srcp srcn valid " + " ".join(f"code{bit}" for bit in range(7, -1, -1)) + " counted"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def post(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, arguments)],
                          capture_output=True, text=True)


def test_code_record_starts_where_counted(tmp_path):
    # garbage codes up to 220 ns; the record starts at the 237.5 ns edge
    write_counted_run(tmp_path / "code.dat", 230e-9, 220e-9)
    run = post("post_code.py", tmp_path / "code.dat")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["max_error_lsb"]) == 0


def test_code_record_counted_early_sees_garbage(tmp_path):
    write_counted_run(tmp_path / "code.dat", 100e-9, 220e-9)
    run = post("post_code.py", tmp_path / "code.dat")
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["max_error_lsb"]) > 50


def test_code_never_counted_fails(tmp_path):
    write_counted_run(tmp_path / "code.dat", 2e-6, 0)
    run = post("post_code.py", tmp_path / "code.dat")
    assert run.returncode != 0
    assert "no clock edge inside the counted time" in run.stdout + run.stderr


def loop_file(path):
    frequency = np.logspace(3, 10, 141)
    loop = 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 4e8))
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag, loop.real, loop.imag]),
               header="frequency tdm_re tdm_im tcm_re tcm_im", comments="")


def test_common_error_largest_either_sign(tmp_path):
    loop_file(tmp_path / "loop1.dat")
    for lines in ("stage1 0.2252\nstage1 -2.6095\n", "stage1 -2.6095\nstage1 0.2252\n"):
        (tmp_path / "common.dat").write_text(lines)
        run = post("post_loop.py", tmp_path / "loop1.dat", "--common", tmp_path / "common.dat")
        assert run.returncode == 0, run.stderr
        assert "cm_error_mv = 2.61" in run.stdout


def test_common_error_garbled_fails(tmp_path):
    loop_file(tmp_path / "loop1.dat")
    for lines in ("stage1 abc\n", "stage1\n", "stage1 -1e+33\n", ""):
        (tmp_path / "common.dat").write_text(lines)
        run = post("post_loop.py", tmp_path / "loop1.dat", "--common", tmp_path / "common.dat")
        assert run.returncode != 0
        assert "cm_error_mv" not in run.stdout


def test_common_error_missing_file_fails(tmp_path):
    loop_file(tmp_path / "loop1.dat")
    run = post("post_loop.py", tmp_path / "loop1.dat", "--common", tmp_path / "none.dat")
    assert run.returncode != 0
    assert "cannot read" in run.stdout + run.stderr
