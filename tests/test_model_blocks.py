# ============================================================================
# test_model_blocks.py
# Block results, netlist values and parameters of the model bench
# ============================================================================

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import bench, blocks, effects, netlist, parameters, pipeline

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HIGH = 1.2


# ----------------------------------------------------------------------------
# A transfer run with a known answer
# ----------------------------------------------------------------------------

GAIN1, LEVELS1, TAU1, APERTURE = 1.996, (0.4991, -0.0012, -0.5005), 1.1e-9, 40e-12
GAIN2, LEVELS2, TAU2 = 1.998, (0.4995, 0.0004, -0.4997), 0.9e-9
START = 1.5e-9             # settling starts this long after the clock edge


def pwl_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def hold_wave(time, starts, ends, finals, tau):
    wave = np.zeros_like(time)
    for start, end, final in zip(starts, ends, finals):
        inside = (time > start + START) & (time <= end)
        wave[inside] = final * (1 - np.exp(-(time[inside] - start - START) / tau))
    return wave


def held_bits(time, starts, bits):
    levels = np.zeros((len(time), 2))
    for index, start in enumerate(starts):
        levels[time >= start + 1.7e-9] = bits[index] * HIGH
    return levels


def decide(values):
    bits = effects.decisions(values, pipeline.STAGE_THRESHOLDS)
    return bits, bits.sum(axis=1) - 1


def write_transfer(path, plan):
    time = np.arange(0, plan.stop, 0.01e-9)
    vin = pwl_at(plan.source(+1), time) - pwl_at(plan.source(-1), time)
    edges = plan.edges
    taken = pwl_at(plan.source(+1), edges + APERTURE) - pwl_at(plan.source(-1), edges + APERTURE)
    bits1, digit1 = decide(taken)
    final1 = GAIN1 * taken + np.array(LEVELS1)[digit1 + 1]
    r1 = hold_wave(time, edges, plan.stage1_ends, final1, TAU1)

    edges2 = plan.stage1_ends + blocks.EDGE / 2
    input2 = np.interp(plan.stage1_ends - blocks.READ_EARLY, time, r1)
    bits2, digit2 = decide(input2)
    final2 = GAIN2 * input2 + np.array(LEVELS2)[digit2 + 1]
    r2 = hold_wave(time, edges2, plan.stage2_ends, final2, TAU2)

    digits1 = held_bits(time, edges, bits1)
    digits2 = held_bits(time, edges2, bits2)
    columns = {"time": time, "clk_src": pwl_at(plan.clock(HIGH), time),
               "srcp": 0.6 + vin / 2, "srcn": 0.6 - vin / 2, "r1p": 0.6 + r1 / 2, "r1n": 0.6 - r1 / 2,
               "r2p": 0.6 + r2 / 2, "r2n": 0.6 - r2 / 2, "d0": digits1[:, 0], "d1": digits1[:, 1],
               "d2": digits2[:, 0], "d3": digits2[:, 1]}
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    return final1, final2


@pytest.fixture(scope="module")
def known_transfer(tmp_path_factory):
    plan = blocks.transfer_plan()
    path = tmp_path_factory.mktemp("transfer") / "transfer.dat"
    finals = write_transfer(path, plan)
    return plan, blocks.read_transfer(path, plan, HIGH), finals


def test_transfer_plan_matches_the_code_clock():
    plan = blocks.transfer_plan()
    assert plan.edges[0] == pytest.approx(blocks.WARMUP_PERIODS * 25e-9 + 12.55e-9)
    assert np.diff(plan.edges[:7]) == pytest.approx([25e-9] * 6)
    stretched = [index for index, sample in enumerate(plan.samples) if sample.stretched]
    assert plan.stage1_ends[stretched] - plan.edges[stretched] == pytest.approx(
        [12.45e-9 + blocks.STRETCH] * len(stretched))


def test_transfer_checks_follow_the_warmup(tmp_path, monkeypatch):
    environment = blocks.Environment(tmp_path / "h", tmp_path / "n", tmp_path, 27.0)
    for periods, level in ((11, "187.5000n"), (7, "87.5000n")):
        monkeypatch.setattr(blocks, "WARMUP_PERIODS", periods)
        plan = blocks.transfer_plan()
        deck = blocks.transfer_deck(environment, plan, 1.2)
        assert f"let settle1_at = {level}" in deck
        first = plan.falls[plan.first]
        assert f"let settle6_at = {(first - 113e-9) * 1e9:.4f}n" in deck
        assert f"let settle7_at = {(first - 100.5e-9) * 1e9:.4f}n" in deck
        assert f"tran 0.1n {plan.stop * 1e9:.4f}n {(first - 137.5e-9) * 1e9:.4f}n 0.2n uic" in deck


def test_known_transfer_gives_its_stages(known_transfer):
    plan, (hold1, hold2), _ = known_transfer
    ramp = bench.RAMP_INDEX
    timing1, transfer1, static1 = parameters.stage_from_hold(hold1, ramp)
    timing2, transfer2, _ = parameters.stage_from_hold(hold2)
    assert transfer1.gain == pytest.approx(GAIN1, abs=2e-5)
    assert transfer1.levels == pytest.approx(LEVELS1, abs=5e-6)
    assert transfer2.gain == pytest.approx(GAIN2, abs=2e-5)
    assert transfer2.levels == pytest.approx(LEVELS2, abs=5e-6)
    assert timing1.tau == pytest.approx(TAU1, rel=0.02)
    assert timing2.tau == pytest.approx(TAU2, rel=0.02)
    delay = parameters.aperture(hold1, transfer1, static1, ramp, plan.samples[ramp].level, blocks.RAMP_SLOPE)
    assert delay == pytest.approx(APERTURE, abs=1e-12)


def test_known_transfer_settling_scales_with_the_step(known_transfer):
    _, (hold1, _), _ = known_transfer
    timing = parameters.settling(hold1)
    window = 12.4e-9 - START
    for step in (0.42, 0.2, -0.1):
        expected = step * math.exp(-window / TAU1)
        assert effects.settling_error(step, timing.tau, timing.slew_rate, timing.window) == pytest.approx(
            expected, rel=0.1)


def test_known_transfer_reads_digits_and_inputs(known_transfer):
    plan, (hold1, hold2), finals = known_transfer
    levels = np.array([sample.level for sample in plan.samples])
    flat = ~np.array([sample.ramp for sample in plan.samples])
    assert hold1.inputs[flat] == pytest.approx(levels[flat], abs=1e-9)
    assert list(hold1.bits.sum(axis=1) - 1) == list(np.sign(np.round(levels / 0.25)).astype(int))
    stretched = np.isfinite(hold1.settled)
    assert hold1.settled[stretched] == pytest.approx(finals[0][stretched], abs=1e-7)
    assert hold2.settled[stretched] == pytest.approx(finals[1][stretched], abs=1e-7)


def test_static_transfer_needs_every_digit():
    with pytest.raises(parameters.ParameterError):
        parameters.static_transfer([0.1, 0.2, 0.3, 0.05, 0.02], [0, 0, 1, 0, 0], [0.2, 0.4, 0.1, 0.1, 0.04])


def test_settling_needs_a_large_stretched_step():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(parameters.ParameterError):
        parameters.hold_timing(time, 0.05 * (1 - np.exp(-time / 1e-9)), 0.05)


# ----------------------------------------------------------------------------
# Waveform and printed results
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["model_transfer_no_column.dat", "model_transfer_garbled.dat",
                                  "model_transfer_short_row.dat", "empty.dat", "no_such_file.dat"])
def test_bad_transfer_data_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(CASES / name, blocks.TRANSFER_COLUMNS)


def test_transfer_outside_the_waveform_fails(known_transfer):
    table = {"time": np.array([0.0, 1e-9]), "r1": np.array([0.0, 1.0])}
    with pytest.raises(blocks.BlockError):
        blocks.value_at(table, "r1", [2e-9])


def test_amplifier_results_known():
    values = blocks.amplifier_results((CASES / "model_amplifiers_known.log").read_text())
    assert values["offset2"] == -2e-3
    assert values["noise1"] == 8e-4
    assert values["noise2"] == 9.5e-4


@pytest.mark.parametrize("name", ["model_amplifiers_missing.log", "model_amplifiers_garbled.log"])
def test_bad_amplifier_results_fail(name):
    with pytest.raises(blocks.BlockError):
        blocks.amplifier_results((CASES / name).read_text())


def test_amplifier_result_printed_twice_fails():
    text = (CASES / "model_amplifiers_known.log").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.amplifier_results(text + "noise1 = 1.0e-03\n")


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def case_run(tmp_path, name, marker="case: done"):
    environment = blocks.Environment(tmp_path / "h", tmp_path / "n", tmp_path, 27.0)
    return blocks.run(environment, name.split(".")[0], (CASES / name).read_text(), marker, minutes=1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_good_deck_runs(tmp_path):
    output = case_run(tmp_path, "model_deck_good.sp")
    assert blocks.printed_values(output, ["current"])["current"] == pytest.approx(1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("name", ["model_deck_error.sp", "model_deck_missing_vector.sp",
                                  "model_deck_unsettled.sp", "model_deck_silent.sp"])
def test_failed_deck_fails(tmp_path, name):
    with pytest.raises(blocks.BlockError):
        case_run(tmp_path, name)


def test_unfilled_deck_field_fails():
    with pytest.raises(blocks.BlockError):
        blocks.fill("amplifiers.sp", {"header": "h", "netlist": "n", "root": "r"})


# ----------------------------------------------------------------------------
# Capacitors from netlists
# ----------------------------------------------------------------------------

def test_cmim_of_the_stage1_unit():
    assert netlist.cmim(8.11e-6, 8.11e-6) == pytest.approx(99.96e-15, abs=0.01e-15)


def test_stage_capacitors_known():
    values = netlist.stage_capacitors((CASES / "model_stage_caps.spice").read_text(), "half")
    unit = 151.6e-15
    assert values["cf"] == pytest.approx(2 * unit)
    assert values["cs_a"] == pytest.approx(unit)
    assert values["cs_b"] == pytest.approx(unit)
    assert values["cp"] == pytest.approx(3e-15)
    assert values["out"] == pytest.approx(12e-15)
    assert values["cmfb"] == pytest.approx(30.72e-15)


def test_corner_area_scales_the_area_term_only():
    values = netlist.stage_capacitors((CASES / "model_stage_caps.spice").read_text(), "half", 1.1 * 1.5e-3)
    assert values["cs_a"] == pytest.approx(1.1 * 150e-15 + 1.6e-15)


def test_capacitor_with_multiplier_fails():
    text = (CASES / "model_stage_caps.spice").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.capacitors(netlist.subcircuit(text, "doubled"))


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.stage_capacitors((CASES / "model_stage_caps.spice").read_text(), "stage")


def test_cmim_area_from_the_header(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    assert netlist.cmim_area(f".lib {library} cap_wcs\n", "/") == pytest.approx(1.65e-3)
    assert netlist.cmim_area(f".lib {library} cap_typ\n", "/") == pytest.approx(1.5e-3)
    with pytest.raises(netlist.NetlistError):
        netlist.cmim_area("* no library\n", "/")


# ----------------------------------------------------------------------------
# The bench itself
# ----------------------------------------------------------------------------

def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert "sndr_db" not in done.stdout


def test_bench_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    (tmp_path / "header.spice").write_text("* header\n")
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cells.spice does not exist" in done.stderr


def test_code_record_matches_the_code_bench():
    code = (ROOT / "benches" / "code.sp").read_text()
    sources = (ROOT / "benches" / "converter.inc").read_text()
    assert ".param amp  = 0.236" in code and ".param fin  = 18.75meg" in code and ".param tclk = 25n" in code
    assert "let counted = time ge record_start - 7.5n" in code
    assert "sin(0.6 {amp}  {fin} 0 0 10)" in sources
    assert "pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})" in sources
    # the first sampling edge is the middle of the fall that starts at the record start
    start = [line.split("=")[1].strip() for line in code.splitlines() if line.startswith(".param record_start")]
    assert len(start) == 1 and start[0].endswith("n")
    assert bench.CODE_FIRST_EDGE == pytest.approx(float(start[0][:-1]) * 1e-9 + 0.05e-9)
    assert (bench.CODE_FIRST_EDGE - 12.55e-9) / 25e-9 == pytest.approx(round((bench.CODE_FIRST_EDGE - 12.55e-9) / 25e-9))
    assert bench.AMPLITUDE == pytest.approx(2 * 0.236)
    assert bench.CODE_PHASE == pytest.approx(math.radians(10))


# ----------------------------------------------------------------------------
# Latch trip points
# ----------------------------------------------------------------------------

def write_latches(path, plan, trips, rising=()):
    time = np.arange(0, plan.stop, 0.01e-9)
    difference = pwl_at(plan.source(+1), time) - pwl_at(plan.source(-1), time)
    columns = {"time": time}
    for index in range(blocks.LATCHES):
        trip = trips[index]
        decided = difference > trip if index in rising else difference < trip
        columns[f"q{index}"] = decided * HIGH
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


def test_latch_trip_points_known(tmp_path):
    plan = blocks.latch_plan()
    step = plan.steps[1] - plan.steps[0]
    trips = np.linspace(-30e-3, 30e-3, blocks.LATCHES)
    write_latches(tmp_path / "latches.dat", plan, trips, rising=(4,))
    found, falling = blocks.read_latches(tmp_path / "latches.dat", plan, HIGH)
    assert found == pytest.approx(trips, abs=step / 2 + 1e-12)
    assert list(falling) == [index != 4 for index in range(blocks.LATCHES)]


def test_latch_outside_the_staircase_fails(tmp_path):
    plan = blocks.latch_plan()
    trips = np.zeros(blocks.LATCHES)
    trips[7] = 2 * blocks.LATCH_SPAN
    write_latches(tmp_path / "latches.dat", plan, trips)
    with pytest.raises(blocks.BlockError):
        blocks.read_latches(tmp_path / "latches.dat", plan, HIGH)


def test_latch_trip_moves_the_threshold_against_its_sign():
    network = {"ca": 25e-15, "cb": 3.125e-15, "cb_total": 6.25e-15, "ca_area": 16.2, "cb_area": 1.9}
    gain = 25 / 31.25
    nominal = bench.comparator_thresholds(network, [[-2], [2]], [0.0, 0.0], None)
    moved = bench.comparator_thresholds(network, [[-2], [2]], [8e-3, -4e-3], None)
    assert nominal == pytest.approx((-0.125, 0.125))
    assert moved == pytest.approx((-0.125 - 8e-3 / gain, 0.125 + 4e-3 / gain))
    # two units that flip one each make a threshold of half of two that flip two each
    assert bench.comparator_thresholds(network, [[2, 0], [2, 2]], [0.0, 0.0], None) == pytest.approx(
        (0.0625, 0.125))


# ----------------------------------------------------------------------------
# Capacitor draws
# ----------------------------------------------------------------------------

def test_unit_sigma_is_the_kit_matching():
    from model import mismatch
    assert mismatch.unit_sigma(100.0) == pytest.approx(1e-3)
    assert mismatch.unit_sigma(25.0) == pytest.approx(2e-3)


def test_stage_ratio_spread():
    from model import mismatch
    generator = np.random.default_rng(1)
    draws = np.array([mismatch.stage_ratios(generator, 32.7, 2) for _ in range(4000)])
    # one side's Csa/Cf spreads by sigma sqrt(1 + 1/2) / 2; the mean of two sides by 1/sqrt(2) of that
    expected = mismatch.unit_sigma(32.7) * math.sqrt(1.5) / 2 / math.sqrt(2)
    assert draws.mean(axis=0) == pytest.approx([0.5, 0.5], abs=1e-4)
    assert draws.std(axis=0) == pytest.approx([expected, expected], rel=0.1)


def test_stage_with_draws_keeps_the_nominal_stage():
    stage = pipeline.Stage(gain=1.998, levels=(0.4993, -0.0002, -0.4997))
    same = parameters.stage_with_draws(stage, (0.5, 0.5), (0.5, 0.5), 0.0)
    assert same.gain == pytest.approx(stage.gain)
    assert same.levels == pytest.approx(stage.levels)


def test_stage_with_draws_moves_gain_levels_and_offset():
    stage = pipeline.Stage(gain=2.0, levels=(0.5, 0.0, -0.5))
    moved = parameters.stage_with_draws(stage, (0.5, 0.5), (0.51, 0.5), 2e-3)
    assert moved.gain == pytest.approx(2.01)
    assert moved.levels == pytest.approx((0.505 + 2e-3, -0.005 + 2e-3, -0.505 + 2e-3))


# ----------------------------------------------------------------------------
# Parameter files and records
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    converter = pipeline.Converter(aperture=37e-12)
    converter.stages[0] = pipeline.Stage(gain=1.9989, levels=(0.4997, -0.0002, -0.5), window=1.02e-8,
                                         ktc_rms=1.4e-4, amplifier_rms=8e-4)
    converter.stages[3].window = math.inf
    parameters.save(converter, tmp_path / "model_parameters.json", {"corner": "tt"})
    loaded = parameters.load(tmp_path / "model_parameters.json")
    assert loaded == converter


@pytest.mark.parametrize("text", ["", "{}", '{"stages": [], "flash": {"thresholds": [], "ktc_rms": 0}, "aperture": 0}',
                                  "not json"])
def test_bad_parameter_file_fails(tmp_path, text):
    (tmp_path / "model_parameters.json").write_text(text)
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "model_parameters.json")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "none.json")


def test_record_amplitude_and_noise():
    converter = pipeline.Converter()
    quiet = pipeline.record(converter, 4096, 1919, -0.5, noise=False)
    assert quiet.max() - quiet.min() == pytest.approx(2 * 0.4720 / (1 / 256), abs=1.5)
    lower = pipeline.record(converter, 4096, 1919, -6.5, noise=False)
    assert lower.max() - lower.min() == pytest.approx(2 * 0.2366 / (1 / 256), abs=1.5)
    converter.stages[0].ktc_rms = 3e-3
    assert np.array_equal(pipeline.record(converter, 4096, 1919, -0.5, True, 4),
                          pipeline.record(converter, 4096, 1919, -0.5, True, 4))
    assert not np.array_equal(pipeline.record(converter, 4096, 1919, -0.5, True, 4), quiet)


# ----------------------------------------------------------------------------
# Comparator wiring
# ----------------------------------------------------------------------------

NETWORK_PORTS = ["inp", "inn", "latp", "latn", "gp", "gn", "pse", "ph", "u1p", "d1p", "u1n", "d1n",
                 "u2p", "d2p", "u2n", "d2n", "vrefp", "vrefn", "vcmx", "vdda", "vss"]


def test_comparator_flips_of_the_project_netlists():
    for name, expected in (("mdac1_core", [[2, 2], [-2, -2]]), ("stage", [[2], [-2]]),
                           ("flash", [[-4], [0], [4]])):
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        assert netlist.comparator_flips(text, name, NETWORK_PORTS) == expected


def test_comparator_flips_known_and_broken():
    text = (CASES / "model_networks.spice").read_text()
    assert netlist.comparator_flips(text, "known", NETWORK_PORTS) == [[2], [-4], [0]]
    with pytest.raises(netlist.NetlistError, match="shorted"):
        netlist.comparator_flips(text, "shorted", NETWORK_PORTS)
    with pytest.raises(netlist.NetlistError, match="floating"):
        netlist.comparator_flips(text, "floating", NETWORK_PORTS)
    with pytest.raises(netlist.NetlistError, match="no phase"):
        netlist.comparator_flips(text, "unknown_gate", NETWORK_PORTS)


def test_ringing_hold_is_read_by_its_envelope():
    time = np.linspace(0, 30e-9, 30001)
    settled, tau = 0.34, 1.0e-9
    residue = settled * (1 - np.exp(-time / tau) * np.cos(2 * np.pi * time / 1.6e-9))
    found, _ = parameters.hold_timing(time, residue, settled)
    assert found == pytest.approx(tau, rel=0.1)
