# ============================================================================
# bench.py
# The model bench: block runs, parameters and figures
# ============================================================================

import dataclasses
import math
import os
import sys

import numpy as np

from model import blocks, effects, mismatch, netlist, parameters, pipeline, spectrum

RECORD = 4096
INPUT_FREQUENCY = 18.75e6
AMPLITUDE_DBFS = -0.5
AMPLITUDE = 0.472          # differential peak of the code sine, -0.5 dBFS of the 0.5 V reference
NOISE_SEED = 20261223

# Code bench: falling edges of clk_src from its record start, and the sine of
# its sources with their 10 degree phase at t = 0
CODE_FIRST_EDGE = 237.55e-9
CODE_RECORD = 32
CODE_BIN = 15
CODE_PHASE = math.radians(10)

RAMP_INDEX = [index for index, sample in enumerate(blocks.TRANSFER_SAMPLES) if sample.ramp][0]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def note(text):
    print(text, file=sys.stderr)


# ----------------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------------

def capacitors(environment):
    header = environment.header.read_text()
    cells = environment.netlist.read_text()
    area = netlist.cmim_area(header, os.environ.get("PDK_ROOT", "/opt/pdk"))
    stage_text = (blocks.ROOT / "spice" / "stage.spice").read_text()
    core_text = (blocks.ROOT / "spice" / "adc_core.spice").read_text()
    route = netlist.between(netlist.capacitors(netlist.subcircuit(core_text, "adc_core")), "r1p", "vss")
    values = {
        "stage1": netlist.stage_capacitors(cells, "mdac1_core", area),
        "stage2": netlist.stage_capacitors(stage_text, "stage", area),
        "network": netlist.network_capacitors(cells, area),
        "cmfb2": netlist.between(netlist.capacitors(netlist.subcircuit(cells, "cmfb2"), area), "outp", "cmfb"),
        "route1": route,
    }
    return values


def comparator_wiring(environment):
    """Flipped Cb units of every comparator, from the networks' switch gates in the netlists.

    The first stage is read from its LVS schematic, since its extracted
    netlist is flat.
    """
    network_ports = netlist.ports(environment.netlist.read_text(), "compnet")
    wiring = {}
    for name in ("mdac1_core", "stage", "flash"):
        text = (blocks.ROOT / "spice" / f"{name}.spice").read_text()
        wiring[name] = netlist.comparator_flips(text, name, network_ports)
    expected = {"mdac1_core": 2, "stage": 2, "flash": 3}
    for name, count in expected.items():
        if len(wiring[name]) != count:
            raise netlist.NetlistError(f"{name} has {len(wiring[name])} comparators, not {count}")
    return wiring


def sampled(capacitance):
    return capacitance["cf"] + capacitance["cs_a"] + capacitance["cs_b"]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def transfer_run(environment, high):
    plan = blocks.transfer_plan()
    blocks.run(environment, "transfer", blocks.transfer_deck(environment, plan, high), "transfer: written")
    return blocks.read_transfer(environment.folder / "transfer.dat", plan, high)


def amplifier_run(environment, caps):
    stage1, stage2, network = caps["stage1"], caps["stage2"], caps["network"]
    next_input = sampled(stage2) + 2 * network["ca"]
    fields = {
        "cf1": stage1["cf"], "cs1": stage1["cs_a"] + stage1["cs_b"], "cp1": stage1["cp"], "cm1": stage1["cmfb"],
        "cl1": next_input + caps["route1"] + stage1["out"],
        "cf2": stage2["cf"], "cs2": stage2["cs_a"] + stage2["cs_b"], "cp2": stage2["cp"], "cm2": caps["cmfb2"],
        "cl2": next_input + stage2["out"],
    }
    text = blocks.amplifier_deck(environment, {name: f"{value * 1e15:.3f}f" for name, value in fields.items()})
    output = blocks.run(environment, "amplifiers", text, "amplifiers: done")
    return blocks.amplifier_results(output)


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------

def latch_run(environment, high):
    plan = blocks.latch_plan()
    blocks.run(environment, "latches", blocks.latch_deck(environment, plan, high), "latches: written")
    trips, falling = blocks.read_latches(environment.folder / "latches.dat", plan, high)
    if not np.all(falling):
        raise blocks.BlockError("a latch output rises with its input difference: the latch polarity is not the converter's")
    return trips


def comparator_thresholds(network, comparators, trips, generator):
    """Thresholds of one stage's or the flash's comparators at the stage input, lowest first.

    comparators holds the flipped Cb units of each comparator, one entry per
    compnet unit. Each latch trip point is referred back through its network,
    and each network's Cb/Ca is drawn where there is a generator.
    """
    gain = effects.network_gain(network["ca"], network["cb_total"], 0.0)
    found = []
    for flips, trip in zip(comparators, trips):
        ratio = network["cb"] / network["ca"]
        if generator is not None:
            ratio *= mismatch.threshold_ratio(generator, network["ca_area"], network["cb_area"], len(flips))
        found.append(effects.capacitive_threshold(1.0, ratio, np.mean(flips), pipeline.VREF) - trip / gain)
    return tuple(sorted(found))


def build(environment):
    high = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))
    caps = capacitors(environment)
    hold1, hold2 = transfer_run(environment, high)
    amplifiers = amplifier_run(environment, caps)

    # A mismatch sample draws its own latch offsets in ngspice and its own
    # capacitors of stages 3 to 6 and of every comparator network in Python.
    drawing = environment.seed is not None
    trips = latch_run(environment, high) if drawing else np.zeros(blocks.LATCHES)
    generator = np.random.default_rng([environment.seed, 1]) if drawing else None

    network = caps["network"]
    flips = comparator_wiring(environment)
    thresholds = [comparator_thresholds(network, flips["mdac1_core" if stage == 0 else "stage"],
                                        trips[2 * stage:2 * stage + 2], generator) for stage in range(6)]
    flash_thresholds = comparator_thresholds(network, flips["flash"], trips[12:15], generator)

    timing1, transfer1, static1 = parameters.stage_from_hold(hold1, RAMP_INDEX)
    timing2, transfer2, _ = parameters.stage_from_hold(hold2)
    delay = parameters.aperture(hold1, transfer1, static1, RAMP_INDEX,
                                blocks.TRANSFER_SAMPLES[RAMP_INDEX].level, blocks.RAMP_SLOPE)

    temperature = environment.temperature
    stage1, stage2 = caps["stage1"], caps["stage2"]
    first = parameters.stage(timing1, transfer1, thresholds[0], effects.ktc_noise(temperature, sampled(stage1)),
                             amplifiers["noise1"])
    second = parameters.stage(timing2, transfer2, thresholds[1], effects.ktc_noise(temperature, sampled(stage2)),
                              amplifiers["noise2"])
    stages = [first, second]
    nominal = (stage2["cs_a"] / stage2["cf"], stage2["cs_b"] / stage2["cf"])
    beta = effects.feedback_factor(stage2["cs_a"] + stage2["cs_b"], stage2["cf"], stage2["cp"])
    for index in range(2, 6):
        later = dataclasses.replace(second, thresholds=thresholds[index])
        if drawing:
            drawn = mismatch.stage_ratios(generator, stage2["unit_area"], stage2["cf_units"])
            ratios = tuple(value * stage2["cf_units"] * part for value, part in zip(drawn, nominal))
            later = parameters.stage_with_draws(later, nominal, ratios, amplifiers[f"offset{index + 1}"] / beta)
        stages.append(later)

    converter = pipeline.Converter(
        stages=stages, flash=pipeline.Flash(flash_thresholds, effects.ktc_noise(temperature, network["ca"])),
        aperture=delay)
    report = {"caps": caps, "timing": (timing1, timing2), "transfer": (transfer1, transfer2),
              "amplifiers": amplifiers, "trips": trips}
    return converter, report


def figures(converter):
    signal_bin = spectrum.odd_bin(RECORD, INPUT_FREQUENCY, pipeline.RATE)
    codes = pipeline.record(converter, RECORD, signal_bin, AMPLITUDE_DBFS, noise=True, seed=NOISE_SEED)
    code_instants = CODE_FIRST_EDGE + np.arange(CODE_RECORD) / pipeline.RATE
    codes32 = pipeline.sine_record(converter, AMPLITUDE, INPUT_FREQUENCY, code_instants, CODE_PHASE)
    return {"sndr_db": spectrum.sndr(codes, signal_bin), "sfdr_db": spectrum.sfdr(codes, signal_bin),
            "sndr32_db": spectrum.sndr(codes32, CODE_BIN), "signal_bin": signal_bin, "codes32": codes32}


def describe(converter, report):
    for index, stage in enumerate(converter.stages, start=1):
        levels = " ".join(f"{level * 1e3:.3f}" for level in stage.levels)
        note(f"stage {index}: gain {stage.gain:.6f}, levels {levels} mV, thresholds "
             f"{stage.thresholds[0] * 1e3:.2f} {stage.thresholds[1] * 1e3:.2f} mV, tau {stage.tau * 1e9:.3f} ns, "
             f"slew {stage.slew_rate * 1e-9:.3f} V/ns, window {stage.window * 1e9:.2f} ns, "
             f"kT/C {stage.ktc_rms * 1e6:.1f} uV, amplifier {stage.amplifier_rms * 1e6:.1f} uV")
    note(f"aperture delay {converter.aperture * 1e12:.1f} ps")
    for index, (name, transfer) in enumerate(zip(("stage1", "stage2"), report["transfer"]), start=1):
        caps = report["caps"][name]
        try:
            loop_gain = effects.loop_gain_from_gain(transfer.gain, caps["cs_a"] / caps["cf"], caps["cs_b"] / caps["cf"])
            text = f"{20 * math.log10(loop_gain):.1f} dB"
        except ValueError:
            text = "not defined, the gain is at or above the netlist's ratio"
        note(f"stage {index}: loop gain with the netlist's capacitor ratio {text}, fit misfit "
             f"{transfer.misfit * 1e6:.1f} uV")
    offsets = " ".join(f"{report['amplifiers'][f'offset{index}'] * 1e3:.3f}" for index in range(1, 7))
    note(f"amplifier offsets, stages 1 to 6: {offsets} mV")
    note("latch trip points: " + " ".join(f"{trip * 1e3:.1f}" for trip in report["trips"]) + " mV")


def main():
    try:
        environment = blocks.Environment.from_signoff()
        converter, report = build(environment)
        result = figures(converter)
    except (blocks.BlockError, parameters.ParameterError, netlist.NetlistError, spectrum.SpectrumError,
            ValueError) as error:
        fail(str(error))
    describe(converter, report)
    about = {name.lower(): os.environ.get(f"SIGNOFF_{name}", "")
             for name in ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "SEED")}
    parameters.save(converter, environment.folder / "model_parameters.json", about)
    note(f"record of {RECORD} samples, signal in bin {result['signal_bin']}")
    note("codes32 " + " ".join(str(code) for code in result["codes32"]))
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"sndr32_db = {result['sndr32_db']:.2f}")


if __name__ == "__main__":
    main()
