# ============================================================================
# test_logic.py
# Digit streams and the adc_correct testbench
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import correction
from tb import run_logic, streams

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VREF = 0.5
LSB = 2 * VREF / 256


# ----------------------------------------------------------------------------
# Ideal pipeline against hand-worked inputs
# ----------------------------------------------------------------------------

def stage_values(stage_digits):
    return list(stage_digits.sum(axis=-1)[0])


def test_positive_input_by_hand():
    # 0.3 V: residues 0.1, 0.2, -0.1, -0.2, 0.1, 0.2 V, flash above -0.25 V and 0
    stage_digits, flash_digits = streams.pipeline([0.3])
    assert stage_values(stage_digits) == [2, 1, 2, 1, 0, 1]
    assert list(flash_digits[0]) == [1, 1, 0]
    word = correction.pack(stage_digits, flash_digits)[0]
    assert word == 0b011_01_00_01_11_01_11
    assert correction.correct([word])[0] == 204


def test_negative_input_by_hand():
    # -0.3 V: residues -0.1, -0.2, 0.1, 0.2, -0.1, -0.2 V, flash above -0.25 V only
    stage_digits, flash_digits = streams.pipeline([-0.3])
    assert stage_values(stage_digits) == [0, 1, 0, 1, 2, 1]
    assert list(flash_digits[0]) == [1, 0, 0]
    assert correction.correct(correction.pack(stage_digits, flash_digits))[0] == 51


def test_raised_thresholds_by_hand():
    # thresholds at 0 and 0.25 V: 0.2 V stays in the middle band, residue 0.4 V
    offsets = np.full((6, 2), VREF / 4)
    stage_digits, flash_digits = streams.pipeline([0.2], offsets)
    assert [list(pair) for pair in stage_digits[0]] == [[1, 0], [1, 1], [1, 1], [1, 0], [1, 0], [1, 1]]
    assert list(flash_digits[0]) == [1, 1, 1]
    assert correction.correct(correction.pack(stage_digits, flash_digits))[0] == 179


def test_mid_scale_word():
    assert streams.MID == 0b011_01_01_01_01_01_01
    assert correction.correct([streams.MID])[0] == 128


def test_ramps_give_ideal_codes():
    inputs = streams.ramp()
    ideal = np.clip(np.floor(inputs / LSB + 128), 0, 255)
    for offsets in streams.offset_sets():
        words = correction.pack(*streams.pipeline(inputs, offsets))
        assert np.array_equal(correction.correct(words), ideal)


def test_ramps_reach_beyond_full_scale_and_use_the_redundancy():
    inputs = streams.ramp()
    assert inputs[0] < -VREF and inputs[-1] > VREF
    plain = correction.pack(*streams.pipeline(inputs))
    for offsets in streams.offset_sets()[1:]:
        assert np.any(correction.pack(*streams.pipeline(inputs, offsets)) != plain)


def test_threshold_tie_and_large_offset_fail():
    with pytest.raises(streams.StreamError):
        streams.pipeline([VREF / 4])
    with pytest.raises(streams.StreamError):
        streams.pipeline([0.1], np.full((6, 2), 0.13))
    with pytest.raises(streams.StreamError):
        streams.pipeline([0.1], np.zeros((5, 2)))


# ----------------------------------------------------------------------------
# Stream sections and file
# ----------------------------------------------------------------------------

def test_combinations_hold_every_word_once_shuffled():
    words = streams.combinations()
    assert np.array_equal(np.sort(words), np.arange(1 << 15))
    assert np.count_nonzero(np.diff(words) == 1) < 100


def test_build_sections_and_reset():
    stream = streams.build()
    words, codes = stream["words"], stream["codes"]
    assert np.array_equal(codes, correction.correct(words))

    start = 0
    for _, first, count in stream["sections"]:
        assert first == start
        start += count
    assert start == len(words)

    names = [name for name, _, _ in stream["sections"]]
    _, gap_start, gap_length = stream["sections"][names.index("reset gap")]
    assert gap_start + 8 <= stream["reset_sample"] <= gap_start + gap_length - 8

    for name in ("range ends", "range ends after reset"):
        _, first, count = stream["sections"][names.index(name)]
        assert {0, 255} <= set(codes[first:first + count])


def test_write_known_lines(tmp_path):
    path = tmp_path / "stream.hex"
    streams.write(path, [13431, 0, 32767], [204, 0, 255])
    assert path.read_text() == "663477\n000000\n7fffff\n"


def test_write_rejects_bad_values(tmp_path):
    with pytest.raises(streams.StreamError):
        streams.write(tmp_path / "a.hex", [1, 2], [3])
    with pytest.raises(streams.StreamError):
        streams.write(tmp_path / "b.hex", [1], [256])
    with pytest.raises(streams.StreamError):
        streams.write(tmp_path / "c.hex", [1 << 15], [0])


# ----------------------------------------------------------------------------
# Simulation log
# ----------------------------------------------------------------------------

def test_parse_known_log():
    text = (CASES / "logic_known.log").read_text()
    assert run_logic.parse(text) == {"failures": 3, "vectors": 1207, "unknown_outputs": 0}


@pytest.mark.parametrize("name", ["logic_missing.log", "logic_garbled.log", "logic_twice.log"])
def test_bad_log_fails(name):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Testbench on the RTL and on slipped copies
# ----------------------------------------------------------------------------

RTL = (ROOT / "rtl" / "adc_correct.sv").read_text()


def slipped_copy(folder, old, new):
    """A project root holding the testbench and the RTL with old replaced by new."""
    assert old in RTL
    (folder / "rtl").mkdir(parents=True)
    (folder / "tb").mkdir()
    (folder / "rtl" / "adc_correct.sv").write_text(RTL.replace(old, new))
    shutil.copy(ROOT / "tb" / "tb_adc_correct.sv", folder / "tb")
    return folder


def compared_samples(stream):
    """Samples read while valid: all but the two at the start and seven at the second reset."""
    lost = {0, 1} | set(range(stream["reset_sample"] - 4, stream["reset_sample"] + 3))
    return np.array([n for n in range(len(stream["words"])) if n not in lost])


def test_clean_rtl_passes(tmp_path):
    stream = streams.build()
    figures = run_logic.bench(tmp_path)
    assert figures == {"failures": 0, "vectors": len(compared_samples(stream)), "unknown_outputs": 0}


def test_stage3_alignment_slip_is_counted(tmp_path):
    # with one delay register too few, sample n takes the stage-3 digits of sample n+1
    root = slipped_copy(tmp_path / "root",
                        "weight[2]    = stage3_d[1][1] + stage3_d[1][0]",
                        "weight[2]    = stage3_d[0][1] + stage3_d[0][0]")
    stream = streams.build()
    stage, _ = correction.unpack(np.append(stream["words"], 0))
    samples = compared_samples(stream)
    expected = np.count_nonzero(stage[samples + 1, 2] != stage[samples, 2])
    figures = run_logic.bench(tmp_path / "run", root)
    assert expected > 1000
    assert figures["failures"] == expected


def test_early_valid_is_counted(tmp_path):
    # valid from the fourth rising edge after each release flags one partial sample per reset
    root = slipped_copy(tmp_path / "root", "valid <= (fill == 3'd5);", "valid <= (fill >= 3'd3);")
    figures = run_logic.bench(tmp_path / "run", root)
    assert figures["failures"] == 2


def test_unreset_valid_is_unknown(tmp_path):
    # valid and fill never reset: valid is X at every edge and every read misses
    root = slipped_copy(tmp_path / "root",
                        "            valid <= 1'b0;\n            fill  <= '0;\n", "")
    samples = len(streams.build()["words"])
    figures = run_logic.bench(tmp_path / "run", root)
    assert figures["unknown_outputs"] == 2 * (samples + 4)
    assert figures["failures"] == samples


def test_broken_rtl_fails_to_compile(tmp_path):
    root = slipped_copy(tmp_path / "root", "endmodule", "")
    with pytest.raises(run_logic.BenchError, match="iverilog"):
        run_logic.bench(tmp_path / "run", root)


@pytest.mark.parametrize("name, samples, message", [
    ("logic_garbled_stream.hex", 20, "entry 7 is missing or unreadable"),
    ("logic_short_stream.hex", 20, "entry 19 is missing or unreadable"),
    ("logic_short_stream.hex", 18, "holds more than 18 entries"),
])
def test_unreadable_stream_stops_the_simulation(tmp_path, name, samples, message):
    image = run_logic.compile_bench(tmp_path)
    with pytest.raises(run_logic.BenchError, match=message):
        run_logic.simulate(tmp_path, image, CASES / name, samples, 10)


def test_script_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 0", "vectors = 35343", "unknown_outputs = 0"]


def test_script_without_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "no run folder" in result.stderr
