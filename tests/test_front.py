# ============================================================================
# test_front.py
# Known answers for the sampled-value measurement
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import adcmeas
import post_front

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# ----------------------------------------------------------------------------
# Synthetic front records
# ----------------------------------------------------------------------------

PERIOD = 25e-9
FREQUENCY = 18.75e6
AMPLITUDE = 0.472
RATIO = 0.75
THRESHOLD = 0.125
HIGH = 1.2
STEP = 20e-12

# edges within a period, from its start
CLOCK_FALL = 11.9e-9
SAMPLE_OPEN = 12.0e-9
TOP_PLATE_OPEN = 12.6e-9
HOLD_RISE = 12.8e-9
LATCH_FALL = 13.3e-9
HOLD_FALL = 25.0e-9


def source(time):
    return AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * time + 0.3) if np.isscalar(time) \
        else AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * time + 0.3)


def slope(time):
    return 2 * math.pi * FREQUENCY * AMPLITUDE * np.cos(2 * math.pi * FREQUENCY * time + 0.3)


def phase(time, falls_at, rises_at):
    """Clock that is high from rises_at to falls_at within each period, 40 ps edges."""
    within = time % PERIOD
    edge = 40e-12
    up = np.clip((within - rises_at) / edge, 0, 1) if rises_at > 0 else np.ones_like(time)
    down = np.clip((falls_at - within) / edge, 0, 1)
    return HIGH * np.minimum(up, down)


def write_record(path, periods=34, skew=None, offset=0.0, kicks=(), leak=0.0, low_threshold=-THRESHOLD,
                 overshoot=0.0, aperture=None, gain=1.0, held_offset=0.0, columns=None):
    """A front record of ideal networks.

    skew maps "hi" and "lo" to the delay of that comparator's sampling instant
    against the MDAC's. kicks lists (comparator, time after its bottom plate
    opens, step) applied to its far plate. leak moves the hi latch-side node
    between reading and decision in the samples above zero. overshoot adds a
    100 ps spike of that share of the supply after every phase edge. With
    aperture given, the MDAC holds gain times the source that long after the
    clk edge, plus held_offset; otherwise it holds the source as pse opens.
    """
    skew = {"hi": 0.0, "lo": 0.0, **(skew or {})}
    time = np.arange(0, periods * PERIOD, STEP)
    start = PERIOD * np.floor(time / PERIOD)
    within = time - start
    frozen = start + SAMPLE_OPEN
    holding = (within >= HOLD_RISE)

    table = {"time": time,
             "clk": phase(time, CLOCK_FALL + 20e-12, 0.0),
             "srcp": 0.6 + source(time) / 2,
             "srcn": 0.6 - source(time) / 2,
             "pse": phase(time, SAMPLE_OPEN, 0.0),
             "ps": phase(time, TOP_PLATE_OPEN, 0.0),
             "hold": phase(time, HOLD_FALL, HOLD_RISE),
             "latch": HIGH - phase(time, HOLD_FALL, LATCH_FALL)}
    if overshoot:
        for name in ("pse", "ps", "hold", "latch"):
            rising = np.diff(table[name], prepend=table[name][0]) > 0
            spike = np.convolve(rising, np.ones(int(100e-12 / STEP) + 1), mode="full")[:len(time)] > 0
            table[name] = table[name] + overshoot * HIGH * spike

    # the held charge shows on the MDAC's caps only once its loop has settled
    sampled = source(frozen)
    held = sampled if aperture is None else gain * source(start + CLOCK_FALL + aperture) + held_offset
    settling = np.exp(-np.clip(within - HOLD_RISE, 0, None) / 1e-9)
    table["mdac"] = np.where(holding, held + (source(start + HOLD_RISE) - held) * settling, source(time))
    high = np.where(holding, sampled > THRESHOLD, 0.0)
    low = np.where(holding, sampled > low_threshold, 0.0)
    level = high + low - 1
    table["residue"] = np.where(holding, 2 * sampled - level * 0.5 + offset, 0.0)
    table["vref"] = np.full_like(time, 0.5)
    table["hi"] = HIGH * high
    table["lo"] = HIGH * low

    for name, threshold in (("hi", THRESHOLD), ("lo", low_threshold)):
        value = source(frozen + skew[name])
        plate = np.where(within < TOP_PLATE_OPEN, source(time), source(start + TOP_PLATE_OPEN))
        plate = np.where(holding, 0.0, plate)
        for kicked, after, size in kicks:
            if kicked == name:
                plate = plate + np.where(within >= SAMPLE_OPEN + after, size, 0.0)
        node = RATIO * (plate + threshold * holding - value)
        node = np.where(within < SAMPLE_OPEN + skew[name], 0.0, node)
        if name == "hi" and leak:
            node = node + np.where(holding & (sampled > 0), leak, 0.0)
        table[name + "plate"] = plate
        table[name + "lat"] = node

    columns = columns or post_front.COLUMNS
    np.savetxt(path, np.column_stack([table[name] for name in columns]), header=" ".join(columns), comments="")
    counted = np.arange(periods - 32, periods) * PERIOD + SAMPLE_OPEN
    return counted


def run_post(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "post_front.py"), str(path)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_matched_networks_agree(tmp_path):
    write_record(tmp_path / "front.dat")
    result = post_front.figures(tmp_path / "front.dat")
    assert result["sample_difference_mv"] < 0.05
    assert result["hi_threshold_mv"] == pytest.approx(125.0, abs=0.05)
    assert result["lo_threshold_mv"] == pytest.approx(-125.0, abs=0.05)
    assert result["hi_ratio"] == pytest.approx(RATIO, rel=1e-3)
    assert result["samples"] == 32


def test_phase_overshoot_changes_nothing(tmp_path):
    counted = write_record(tmp_path / "front.dat", skew={"hi": 100e-12}, overshoot=0.1)
    result = post_front.figures(tmp_path / "front.dat")
    expected = source(counted + 100e-12) - source(counted)
    assert result["samples"] == 32
    assert result["hi"] - result["mdac"] == pytest.approx(expected, abs=5e-5)


def test_skew_gives_difference_along_the_slope(tmp_path):
    counted = write_record(tmp_path / "front.dat", skew={"hi": 100e-12})
    result = post_front.figures(tmp_path / "front.dat")
    expected = source(counted + 100e-12) - source(counted)
    assert result["hi"] - result["mdac"] == pytest.approx(expected, abs=5e-5)
    assert np.corrcoef(result["hi"] - result["mdac"], slope(counted))[0, 1] > 0.999
    assert result["sample_difference_mv"] == pytest.approx(1e3 * np.max(np.abs(expected)), abs=0.05)
    assert 4.5 < result["sample_difference_mv"] < 5.6


def test_doubled_and_early_skew(tmp_path):
    write_record(tmp_path / "late.dat", skew={"hi": 100e-12})
    write_record(tmp_path / "double.dat", skew={"hi": 200e-12})
    write_record(tmp_path / "early.dat", skew={"hi": -100e-12})
    late = post_front.figures(tmp_path / "late.dat")
    double = post_front.figures(tmp_path / "double.dat")
    early = post_front.figures(tmp_path / "early.dat")
    assert double["sample_difference_mv"] == pytest.approx(2 * late["sample_difference_mv"], rel=0.02)
    assert np.corrcoef(late["hi"] - late["mdac"], early["hi"] - early["mdac"])[0, 1] < -0.999


def test_far_plate_kick_after_sampling_changes_nothing(tmp_path):
    write_record(tmp_path / "quiet.dat", skew={"lo": 60e-12})
    kicks = [("hi", 0.1e-9, 0.03), ("lo", 0.1e-9, -0.02), ("hi", 0.5e-9, 0.05)]
    write_record(tmp_path / "kicked.dat", skew={"lo": 60e-12}, kicks=kicks)
    quiet = post_front.figures(tmp_path / "quiet.dat")
    kicked = post_front.figures(tmp_path / "kicked.dat")
    assert kicked["sample_difference_mv"] == pytest.approx(quiet["sample_difference_mv"], abs=0.01)
    assert kicked["hi"] == pytest.approx(quiet["hi"], abs=1e-5)


def test_worst_comparator_in_both_orders(tmp_path):
    write_record(tmp_path / "a.dat", skew={"hi": 100e-12, "lo": 40e-12})
    write_record(tmp_path / "b.dat", skew={"hi": 40e-12, "lo": 100e-12})
    first = post_front.figures(tmp_path / "a.dat")
    second = post_front.figures(tmp_path / "b.dat")
    single = post_front.figures(tmp_path / "a.dat")["hi"] - first["mdac"]
    assert first["sample_difference_mv"] == pytest.approx(second["sample_difference_mv"], abs=0.01)
    assert first["sample_difference_mv"] == pytest.approx(1e3 * np.max(np.abs(single)), abs=0.01)


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_residue_offset_known(tmp_path, offset):
    write_record(tmp_path / "front.dat", offset=offset, skew={"hi": 80e-12})
    result = post_front.figures(tmp_path / "front.dat")
    assert result["residue_offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_residue_offset_with_uneven_digits(tmp_path):
    # a low threshold at -0.3 V gives more samples at D = +1 than at D = -1
    write_record(tmp_path / "front.dat", offset=0.003, low_threshold=-0.3)
    result = post_front.figures(tmp_path / "front.dat")
    assert result["lo_threshold_mv"] == pytest.approx(-300.0, abs=0.05)
    assert result["residue_offset_mv"] == pytest.approx(3.0, abs=0.01)


def test_post_front_prints_figures(tmp_path):
    write_record(tmp_path / "front.dat", skew={"hi": 100e-12}, offset=0.002)
    run = run_post(tmp_path / "front.dat")
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert 4.5 < float(printed["sample_difference_mv"]) < 5.6
    assert float(printed["residue_offset_mv"]) == pytest.approx(2.0, abs=0.01)


# ----------------------------------------------------------------------------
# Aperture delay
# ----------------------------------------------------------------------------

def test_aperture_at_the_opening_edge(tmp_path):
    write_record(tmp_path / "front.dat")
    result = post_front.figures(tmp_path / "front.dat")
    assert result["aperture_ps"] == pytest.approx(1e12 * (SAMPLE_OPEN - CLOCK_FALL), abs=2)


@pytest.mark.parametrize("delay", [40e-12, -40e-12])
def test_aperture_known(tmp_path, delay):
    write_record(tmp_path / "front.dat", aperture=delay)
    result = post_front.figures(tmp_path / "front.dat")
    assert result["aperture_ps"] == pytest.approx(1e12 * delay, abs=2)
    assert result["aperture_gain"] == pytest.approx(1.0, abs=1e-3)


def test_aperture_scales_with_delay(tmp_path):
    write_record(tmp_path / "single.dat", aperture=40e-12)
    write_record(tmp_path / "double.dat", aperture=80e-12)
    single = post_front.figures(tmp_path / "single.dat")["aperture_ps"]
    double = post_front.figures(tmp_path / "double.dat")["aperture_ps"]
    assert double == pytest.approx(2 * single, rel=0.05)


@pytest.mark.parametrize("gain, held_offset", [(0.9, 0.0), (1.0, 0.005), (1.08, -0.004)])
def test_gain_and_offset_leave_aperture(tmp_path, gain, held_offset):
    write_record(tmp_path / "front.dat", aperture=40e-12, gain=gain, held_offset=held_offset)
    result = post_front.figures(tmp_path / "front.dat")
    assert result["aperture_ps"] == pytest.approx(40, abs=2)
    assert result["aperture_gain"] == pytest.approx(gain, abs=1e-3)
    assert result["aperture_offset_mv"] == pytest.approx(1e3 * held_offset, abs=0.05)


def test_inverted_held_charge_fails(tmp_path):
    write_record(tmp_path / "front.dat", aperture=40e-12, gain=-1.0)
    with pytest.raises(adcmeas.MeasureError, match="positive gain"):
        post_front.figures(tmp_path / "front.dat")


def test_post_front_prints_aperture(tmp_path):
    write_record(tmp_path / "front.dat", aperture=-40e-12)
    run = run_post(tmp_path / "front.dat")
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["aperture_ps"]) == pytest.approx(-40, abs=2)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    run = run_post(tmp_path / "front.dat")
    assert run.returncode != 0
    assert "settled" in run.stderr


@pytest.mark.parametrize("name", ["front_garbled.dat", "front_short_row.dat", "front_no_column.dat"])
def test_garbled_record_fails(name):
    run = run_post(CASES / name)
    assert run.returncode != 0
    assert run.stderr.startswith("error:")


@pytest.mark.parametrize("missing", ["srcn", "clk"])
def test_record_without_source_or_clock_fails(tmp_path, missing):
    columns = [name for name in post_front.COLUMNS if name != missing]
    write_record(tmp_path / "front.dat", columns=columns)
    run = run_post(tmp_path / "front.dat")
    assert run.returncode != 0
    assert run.stderr.startswith("error:")
    assert f"no column {missing}" in run.stderr


def test_clock_that_never_falls_fails(tmp_path):
    path = tmp_path / "front.dat"
    write_record(path)
    text = path.read_text().splitlines()
    column = text[0].split().index("clk")
    rows = [" ".join("1.2" if index == column else field for index, field in enumerate(line.split()))
            for line in text[1:]]
    path.write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(adcmeas.MeasureError, match="falling edge"):
        post_front.figures(path)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "front.dat", periods=20)
    with pytest.raises(adcmeas.MeasureError, match="complete samples"):
        post_front.figures(tmp_path / "front.dat")


def test_charge_lost_before_decision_fails(tmp_path):
    write_record(tmp_path / "front.dat", leak=0.01)
    with pytest.raises(adcmeas.MeasureError, match="conserved"):
        post_front.figures(tmp_path / "front.dat")

