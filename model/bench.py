# ============================================================================
# bench.py
# The model bench: block runs, parameters and figures
# ============================================================================

import math
import os
import sys

import numpy as np

from model import blocks, effects, netlist, parameters, pipeline, spectrum

RATE = 40e6
RECORD = 4096
INPUT_FREQUENCY = 18.75e6
AMPLITUDE = 0.472          # differential peak, -0.5 dBFS of the 0.5 V reference
NOISE_SEED = 20261223

# Code bench: falling edges of clk_src from the first one after 230 ns, and
# the sine of its sources with their 10 degree phase at t = 0
CODE_FIRST_EDGE = 237.55e-9
CODE_RECORD = 32
CODE_BIN = 15
CODE_PHASE = math.radians(10)

STAGE_FLIPS = (-2, 2)
FLASH_FLIPS = (-4, 0, 4)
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

def build(environment):
    high = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))
    caps = capacitors(environment)
    hold1, hold2 = transfer_run(environment, high)
    amplifiers = amplifier_run(environment, caps)

    network = caps["network"]
    stage_thresholds = [effects.capacitive_threshold(network["ca"], network["cb"], flips, pipeline.VREF)
                        for flips in STAGE_FLIPS]
    flash_thresholds = [effects.capacitive_threshold(network["ca"], network["cb"], flips, pipeline.VREF)
                        for flips in FLASH_FLIPS]

    timing1, transfer1, static1 = parameters.stage_from_hold(hold1, RAMP_INDEX)
    timing2, transfer2, _ = parameters.stage_from_hold(hold2)
    delay = parameters.aperture(hold1, transfer1, static1, RAMP_INDEX,
                                blocks.TRANSFER_SAMPLES[RAMP_INDEX].level, blocks.RAMP_SLOPE)

    temperature = environment.temperature
    first = parameters.stage(timing1, transfer1, stage_thresholds,
                             effects.ktc_noise(temperature, sampled(caps["stage1"])),
                             amplifiers["noise1"])
    later = parameters.stage(timing2, transfer2, stage_thresholds,
                             effects.ktc_noise(temperature, sampled(caps["stage2"])),
                             amplifiers["noise2"])
    converter = pipeline.Converter(
        stages=[first] + [parameters.copy_stage(later) for _ in range(5)],
        flash=pipeline.Flash(tuple(flash_thresholds), effects.ktc_noise(temperature, network["ca"])),
        aperture=delay)

    report = {"caps": caps, "timing": (timing1, timing2), "transfer": (transfer1, transfer2),
              "amplifiers": amplifiers}
    return converter, report


def figures(converter):
    signal_bin = spectrum.odd_bin(RECORD, INPUT_FREQUENCY, RATE)
    instants = np.arange(RECORD) / RATE
    noise = np.random.default_rng(NOISE_SEED)
    codes = pipeline.sine_record(converter, AMPLITUDE, signal_bin / RECORD * RATE, instants, noise=noise)
    code_instants = CODE_FIRST_EDGE + np.arange(CODE_RECORD) / RATE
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


def main():
    try:
        environment = blocks.Environment.from_signoff()
        converter, report = build(environment)
        result = figures(converter)
    except (blocks.BlockError, parameters.ParameterError, netlist.NetlistError, spectrum.SpectrumError) as error:
        fail(str(error))
    describe(converter, report)
    note(f"record of {RECORD} samples, signal in bin {result['signal_bin']}")
    note("codes32 " + " ".join(str(code) for code in result["codes32"]))
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"sndr32_db = {result['sndr32_db']:.2f}")


if __name__ == "__main__":
    main()
