# ============================================================================
# test_replica.py
# Opened replica loops and gain margin
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import adcmeas
import replica_loops

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "replica_loops.py"


# ----------------------------------------------------------------------------
# Opened netlist
# ----------------------------------------------------------------------------

def test_feedback_gates_move_to_their_own_ports():
    opened = replica_loops.opened_bias((CASES / "replica_bias.spice").read_text())
    lines = opened.splitlines()
    assert lines[0].split()[-2:] == ["vbref1_gate", "vbref2_gate"]
    assert lines[0].split()[1] == "bias_opened"
    assert "XMAC vcmc1 vbref1_gate vss vss" in opened
    assert "XMBC vcmc2 vbref2_gate vss vss sg13_lv_nmos w=1u" in opened
    # the drains that drive the references stay on them
    assert "XMAOC vbref1 vbncas" in opened
    assert "XMBOC vbref2 vbncas" in opened
    assert "R1" not in opened


def test_missing_bias_fails():
    with pytest.raises(adcmeas.MeasureError):
        replica_loops.opened_bias(".subckt other a b\n.ends\n")


def test_feedback_device_on_another_gate_fails():
    text = (CASES / "replica_bias.spice").read_text().replace("XMAC vcmc1 vbref1", "XMAC vcmc1 vbref2")
    with pytest.raises(adcmeas.MeasureError):
        replica_loops.opened_bias(text)


# ----------------------------------------------------------------------------
# Gain margin
# ----------------------------------------------------------------------------

def three_pole(gain, pole):
    frequency = np.logspace(3, 10, 1401)
    s = 1j * frequency
    return frequency, gain / (1 + s / pole)**3


def test_gain_margin_three_equal_poles():
    # phase reaches -180 degrees at sqrt(3) times the pole, where |T| = gain/8
    frequency, loop = three_pole(4.0, 1e6)
    assert adcmeas.gain_margin(frequency, loop) == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_margin_halves_with_doubled_gain():
    frequency, loop = three_pole(2.0, 1e6)
    assert adcmeas.gain_margin(frequency, loop) == pytest.approx(20 * math.log10(4), abs=0.05)


def test_gain_margin_without_crossing_is_the_last_point():
    frequency = np.logspace(3, 10, 701)
    loop = 1000 / (1 + 1j * frequency / 1e5)
    assert adcmeas.gain_margin(frequency, loop) == pytest.approx(-20 * math.log10(abs(loop[-1])))


# ----------------------------------------------------------------------------
# Figures from loop files
# ----------------------------------------------------------------------------

def write_loop(path, gain, pole):
    frequency, loop = three_pole(gain, pole)
    with open(path, "w") as handle:
        handle.write("frequency t_re t_im\n")
        for f, t in zip(frequency, loop):
            handle.write(f"{f:.6e} {t.real:.9e} {t.imag:.9e}\n")


def test_worst_of_two_loops_in_both_orders(tmp_path):
    good = tmp_path / "good.dat"
    poor = tmp_path / "poor.dat"
    write_loop(good, 2.0, 1e6)
    write_loop(poor, 4.0, 1e6)
    for paths in ([good, poor], [poor, good]):
        result = replica_loops.figures([str(path) for path in paths])
        assert result["gain_margin_db"] == pytest.approx(6.02, abs=0.05)
        assert result["gain_db"] == pytest.approx(6.02, abs=0.01)


def test_script_fails_on_garbled_file():
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "garbled.dat")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr


def test_script_fails_without_signoff_folder():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
