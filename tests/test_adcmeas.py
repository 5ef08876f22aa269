# ============================================================================
# test_adcmeas.py
# Known answers for the bench measurements
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import adcmeas
import post_loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

PERIOD = 25e-9
FREQUENCY = 18.75e6
AMPLITUDE = 0.472


def sine(time, phase=0.3):
    return AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * time + phase)


def record(delay, count=32):
    edges = 12.5e-9 + PERIOD * (3 + np.arange(count))
    time = np.linspace(0, edges[-1] + 5e-9, 200001)
    codes = adcmeas.ideal_codes(sine(edges + delay), 0.5)
    return time, sine(time), edges, codes


# ----------------------------------------------------------------------------
# Code error
# ----------------------------------------------------------------------------

def test_ideal_codes_ends_and_middle():
    lsb = 1.0 / 256
    codes = adcmeas.ideal_codes(np.array([-0.6, -0.5, -lsb / 2, lsb / 2, 0.5 - lsb / 2, 0.7]), 0.5)
    assert list(codes) == [0, 0, 127, 128, 255, 255]


def test_code_error_finds_delay():
    time, source, edges, codes = record(300e-12)
    largest, delay = adcmeas.code_error(time, source, edges, codes, 0.5)
    assert largest == 0
    assert delay == pytest.approx(300e-12, abs=60e-12)


def test_code_error_counts_one_bad_code():
    time, source, edges, codes = record(0.0)
    peak = np.argmax(np.abs(sine(edges)))
    codes[peak] += -3 if codes[peak] > 128 else 3
    largest, _ = adcmeas.code_error(time, source, edges, codes, 0.5)
    assert largest == 3


def test_inverted_codes_fail():
    time, source, edges, codes = record(0.0)
    largest, _ = adcmeas.code_error(time, source, edges, 255 - codes, 0.5)
    assert largest > 50


def test_one_period_late_fails():
    time, source, edges, codes = record(0.0)
    late = np.concatenate(([codes[0]], codes[:-1]))
    largest, _ = adcmeas.code_error(time, source, edges, late, 0.5)
    assert largest > 20


def test_delay_outside_window_is_not_absorbed():
    time, source, edges, codes = record(3e-9)
    largest, _ = adcmeas.code_error(time, source, edges, codes, 0.5)
    assert largest >= 3


def test_code_error_needs_matching_lengths():
    time, source, edges, codes = record(0.0)
    with pytest.raises(adcmeas.MeasureError):
        adcmeas.code_error(time, source, edges[:-1], codes, 0.5)


def test_read_codes_msb_first():
    time = np.array([0.0, 1.0])
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    bits = [np.array([level, level], dtype=float) for level in pattern]
    assert adcmeas.read_codes(time, bits, np.array([0.5]))[0] == 0b10110010
    assert adcmeas.read_codes(time, bits[::-1], np.array([0.5]))[0] == 0b01001101


def test_read_codes_refuses_mid_level():
    time = np.array([0.0, 1.0])
    bits = [np.array([0.5, 0.5])] + [np.zeros(2)] * 7
    with pytest.raises(adcmeas.MeasureError):
        adcmeas.read_codes(time, bits, np.array([0.5]))


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def two_tones(spur):
    n = np.arange(32)
    return 100 * np.sin(2 * math.pi * 15 * n / 32 + 0.2) + spur * np.sin(2 * math.pi * 3 * n / 32)


def test_sndr_known_spur():
    assert adcmeas.sndr(two_tones(1.0), 15) == pytest.approx(40.0, abs=0.01)
    assert adcmeas.sndr(two_tones(2.0), 15) == pytest.approx(40.0 - 6.02, abs=0.01)


def test_sndr_of_ideal_quantizer_is_near_theory():
    n = np.arange(32)
    codes = adcmeas.ideal_codes(AMPLITUDE * np.sin(2 * math.pi * 15 * n / 32 + 0.3), 0.5)
    assert 44 < adcmeas.sndr(codes, 15) < 56


def test_sndr_refuses_a_bad_bin():
    with pytest.raises(adcmeas.MeasureError):
        adcmeas.sndr(two_tones(1.0), 16)


# ----------------------------------------------------------------------------
# Sampled values
# ----------------------------------------------------------------------------

def test_worst_difference_both_orders():
    reference = np.array([0.10, 0.20, 0.30])
    small = reference + np.array([0.001, -0.002, 0.0])
    large = reference + np.array([0.0, 0.0, -0.007])
    assert adcmeas.worst_difference(reference, [small, large]) == pytest.approx(0.007)
    assert adcmeas.worst_difference(reference, [large, small]) == pytest.approx(0.007)


def test_worst_difference_unequal_records():
    with pytest.raises(adcmeas.MeasureError):
        adcmeas.worst_difference(np.zeros(3), [np.zeros(2)])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(gain, first, second):
    frequency = np.logspace(3, 10, 701)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def test_loop_figures_two_poles():
    frequency, loop = two_pole(1000.0, 1e5, 1e8)
    gain_db, margin, crossing = adcmeas.loop_figures(frequency, loop)
    exact = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e8))
    assert gain_db == pytest.approx(60.0, abs=0.01)
    assert margin == pytest.approx(exact, abs=0.5)
    assert 45 < margin < 55


def test_loop_figures_doubled_gain():
    frequency, loop = two_pole(2000.0, 1e5, 1e8)
    gain_db, margin, _ = adcmeas.loop_figures(frequency, loop)
    assert gain_db == pytest.approx(66.02, abs=0.01)
    assert margin < 45


def test_loop_figures_need_a_crossing():
    frequency, loop = two_pole(1000.0, 1e5, 1e8)
    with pytest.raises(adcmeas.MeasureError):
        adcmeas.loop_figures(frequency[:200], loop[:200])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_crossings_edges():
    time = np.linspace(0, 1, 10001)
    value = np.sin(2 * math.pi * time)
    falls = adcmeas.crossings(time, value, 0.5, -1)
    rises = adcmeas.crossings(time, value, 0.5, +1)
    assert rises[0] == pytest.approx(1 / 12, abs=1e-4)
    assert falls[0] == pytest.approx(5 / 12, abs=1e-4)


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat", "short_row.dat", "missing.dat"])
def test_bad_files_fail(name):
    with pytest.raises(adcmeas.MeasureError):
        adcmeas.read_table(CASES / name, ["time", "clk_src", "srcp"])


def write_code_run(path, delay, invert=False):
    edges_needed = 45
    time = np.linspace(0, edges_needed * PERIOD, 90001)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    falls = PERIOD / 2 + PERIOD * np.arange(edges_needed)
    source = sine(time)
    codes = adcmeas.ideal_codes(sine(falls + delay), 0.5).astype(int)
    if invert:
        codes = 255 - codes
    shown = np.zeros((len(time), 8))
    for index, fall in enumerate(falls[:-5]):
        window = (time >= fall + 4.5 * PERIOD) & (time < fall + 5.5 * PERIOD)
        for bit in range(8):
            shown[window, bit] = (codes[index] >> (7 - bit)) & 1
    columns = [time, clock, 0.6 + source / 2, 0.6 - source / 2, np.ones(len(time))]
    columns += [shown[:, bit] for bit in range(8)]
    header = "time clk_src srcp srcn valid " + " ".join(f"code{bit}" for bit in range(7, -1, -1))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def run_post(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "post_code.py"), str(path)],
                          capture_output=True, text=True)


def test_post_code_ideal_run(tmp_path):
    write_code_run(tmp_path / "code.dat", 200e-12)
    result = run_post(tmp_path / "code.dat")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["max_error_lsb"]) == 0
    assert abs(float(figures["fit_delay_ps"]) - 200) <= 60
    assert float(figures["sndr32_db"]) > 44


def test_post_code_inverted_run(tmp_path):
    write_code_run(tmp_path / "code.dat", 0.0, invert=True)
    result = run_post(tmp_path / "code.dat")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["max_error_lsb"]) > 50


def test_post_code_missing_file(tmp_path):
    result = run_post(tmp_path / "none.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# ----------------------------------------------------------------------------
# Loop-probe files
# ----------------------------------------------------------------------------


def write_loop(path, differential_gain, common_gain):
    frequency, differential = two_pole(differential_gain, 1e5, 1e8)
    _, common = two_pole(common_gain, 1e5, 3e8)
    columns = [frequency, differential.real, differential.imag, common.real, common.imag]
    np.savetxt(path, np.column_stack(columns), header="frequency tdm_re tdm_im tcm_re tcm_im",
               comments="")


def test_post_loop_worst_of_two_both_orders(tmp_path):
    write_loop(tmp_path / "loop_a.dat", 1000.0, 100.0)
    write_loop(tmp_path / "loop_b.dat", 3000.0, 100.0)
    forward = post_loop.figures([tmp_path / "loop_a.dat", tmp_path / "loop_b.dat"])
    backward = post_loop.figures([tmp_path / "loop_b.dat", tmp_path / "loop_a.dat"])
    assert forward == backward
    assert forward["gain_db"] == pytest.approx(60.0, abs=0.01)
    single = post_loop.figures([tmp_path / "loop_b.dat"])
    assert forward["phase_margin_deg"] == pytest.approx(single["phase_margin_deg"])
    assert forward["phase_margin_deg"] < post_loop.figures([tmp_path / "loop_a.dat"])["phase_margin_deg"]


def test_post_loop_common_mode_is_its_own(tmp_path):
    write_loop(tmp_path / "loop.dat", 1000.0, 100.0)
    result = post_loop.figures([tmp_path / "loop.dat"])
    assert result["cm_phase_margin_deg"] > result["phase_margin_deg"] + 10


def test_post_loop_needs_a_file():
    with pytest.raises(adcmeas.MeasureError):
        post_loop.figures([])
    with pytest.raises(adcmeas.MeasureError):
        post_loop.figures([CASES / "garbled.dat"])


# ----------------------------------------------------------------------------
# Loop probe on a known circuit
# ----------------------------------------------------------------------------

def known_loop(frequency, gm):
    s = 2j * math.pi * frequency
    middle = 1 / (s * 100e-15 + 1 / 20e6)
    load = 10e3 + middle
    total = 1 / (1 / 100e3 + s * 1e-12 + 1 / load)
    transfer = middle / load * 0.5
    return gm * total * transfer


def test_probe_on_known_loop(tmp_path):
    deck = tmp_path / "probe_known.sp"
    text = (CASES / "probe_known.sp").read_text()
    deck.write_text(text.replace("../../benches/probe.inc", str(ROOT / "benches" / "probe.inc")))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]

    frequency, differential, common = post_loop.read_loops(tmp_path / "loop_known.dat")
    assert differential == pytest.approx(known_loop(frequency, 10e-3), rel=1e-3)
    assert common == pytest.approx(known_loop(frequency, 2e-3), rel=1e-3)

    result = post_loop.figures([tmp_path / "loop_known.dat"])
    gain_db, margin, _ = adcmeas.loop_figures(frequency, known_loop(frequency, 10e-3))
    assert result["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


# ----------------------------------------------------------------------------
# Start-up measurement on known waveforms
# ----------------------------------------------------------------------------

def run_startup(tmp_path, vcmx, vbn, cm1, cm2, text=None):
    text = text or (CASES / "startup_known.sp").read_text()
    text = text.replace("../../benches/startup_measure.inc", str(ROOT / "benches" / "startup_measure.inc"))
    for name, value in (("T_VCMX", vcmx), ("T_VBN", vbn), ("T_CM1", cm1), ("T_CM2", cm2)):
        text = text.replace(f"'{name}+", f"'{value}+").replace(f" {name} ", f" {value} ")
    deck = tmp_path / "startup_known.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    lines = [line for line in run.stdout.splitlines() if line.startswith("settle_ns")]
    assert len(lines) == 1, run.stdout[-2000:]
    return float(lines[0].split("=")[1])


def test_startup_output_common_mode_last(tmp_path):
    # stage-1 hold ends fall at 24 + 25k ns: the last one before 800 ns is 799 ns
    assert run_startup(tmp_path, "300n", "200n", "800n", "500n") == pytest.approx(799, abs=0.5)


def test_startup_worst_in_both_orders(tmp_path):
    # stage-2 hold ends fall at 12 + 25k ns: 887 ns before 900 ns
    assert run_startup(tmp_path, "300n", "200n", "500n", "900n") == pytest.approx(887, abs=0.5)
    # bias lines are read at the stage-1 hold ends too: 999 ns before 1000 ns
    assert run_startup(tmp_path, "200n", "1000n", "500n", "300n") == pytest.approx(999, abs=0.5)
    assert run_startup(tmp_path, "1000n", "200n", "500n", "300n") == pytest.approx(999, abs=0.5)


def test_startup_ignores_a_kick_between_hold_ends(tmp_path):
    # a 1 ns, 50 mV kick on vcmx at 1480 ns falls between hold ends
    text = (CASES / "startup_known.sp").read_text().replace(
        "'T_VCMX+1n' 0.3 1500n 0.3)", "'T_VCMX+1n' 0.3 1480n 0.3 1480.2n 0.35 1481n 0.35 1481.2n 0.3 1500n 0.3)")
    assert "1480.2n" in text
    assert run_startup(tmp_path, "300n", "200n", "600n", "500n", text) == pytest.approx(599, abs=0.5)


def run_startup_refused(tmp_path, text):
    deck = tmp_path / "startup_known.sp"
    deck.write_text(text.replace("../../benches/startup_measure.inc",
                                 str(ROOT / "benches" / "startup_measure.inc")))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert not any(line.startswith("settle_ns") for line in run.stdout.splitlines())
    return run.stdout


def known(vcmx, vbn, cm1, cm2):
    text = (CASES / "startup_known.sp").read_text()
    for name, value in (("T_VCMX", vcmx), ("T_VBN", vbn), ("T_CM1", cm1), ("T_CM2", cm2)):
        text = text.replace(f"'{name}+", f"'{value}+").replace(f" {name} ", f" {value} ")
    return text


def test_startup_refuses_a_late_step(tmp_path):
    # 1299 ns lies inside the 250 ns that must be quiet before 1474 ns
    output = run_startup_refused(tmp_path, known("300n", "200n", "1300n", "500n"))
    assert "not settled" in output
    # the same step on vbn, and on the stage-2 common mode
    assert "not settled" in run_startup_refused(tmp_path, known("300n", "1300n", "500n", "500n"))
    assert "not settled" in run_startup_refused(tmp_path, known("300n", "200n", "500n", "1300n"))


def test_startup_refuses_a_run_shorter_than_its_readings(tmp_path):
    text = known("300n", "200n", "500n", "500n").replace("tran 1n 1500n", "tran 1n 1000n")
    assert "run ends before" in run_startup_refused(tmp_path, text)

