# ============================================================================
# pipeline.py
# Six 1.5-bit stages, the flash and the correction
# ============================================================================

import dataclasses

import numpy as np

from model import correction, effects

VREF = 0.5
RATE = 40e6
STAGE_THRESHOLDS = (-VREF / 4, VREF / 4)
FLASH_THRESHOLDS = (-VREF / 2, 0.0, VREF / 2)


@dataclasses.dataclass
class Stage:
    gain: float = 2.0
    levels: tuple = (VREF, 0.0, -VREF)      # residue at zero input for d = -1, 0, +1
    thresholds: tuple = STAGE_THRESHOLDS    # lo (d >= 0) and hi (d = +1)
    tau: float = 1e-9
    slew_rate: float = 1e9
    window: float = 1.0                     # long enough to leave no settling error
    ktc_rms: float = 0.0                    # sampled noise at the input
    amplifier_rms: float = 0.0              # hold noise at the output


@dataclasses.dataclass
class Flash:
    thresholds: tuple = FLASH_THRESHOLDS
    ktc_rms: float = 0.0


@dataclasses.dataclass
class Converter:
    stages: list = dataclasses.field(default_factory=lambda: [Stage() for _ in range(correction.STAGES)])
    flash: Flash = dataclasses.field(default_factory=Flash)
    aperture: float = 0.0


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def stage_output(stage, vin, noise=None):
    """Digits and end-of-hold residue of one stage."""
    if noise is not None and stage.ktc_rms > 0:
        vin = vin + noise.normal(0, stage.ktc_rms, np.shape(vin))
    bits = effects.decisions(vin, stage.thresholds)
    digit = bits.sum(axis=-1) - 1
    settled = effects.residue(vin, digit, stage.gain, stage.levels)
    held = settled - effects.settling_error(settled, stage.tau, stage.slew_rate, stage.window)
    if noise is not None and stage.amplifier_rms > 0:
        held = held + noise.normal(0, stage.amplifier_rms, np.shape(held))
    return bits, held


def convert(converter, vin, noise=None):
    """Codes of a record of differential inputs; noise is a numpy Generator, or None for none."""
    value = np.asarray(vin, dtype=float)
    stage_bits = []
    for stage in converter.stages:
        bits, value = stage_output(stage, value, noise)
        stage_bits.append(bits)
    if noise is not None and converter.flash.ktc_rms > 0:
        value = value + noise.normal(0, converter.flash.ktc_rms, np.shape(value))
    flash_bits = effects.decisions(value, converter.flash.thresholds)
    words = correction.pack(np.stack(stage_bits, axis=1), flash_bits)
    return correction.correct(words)


def analog_output(converter, vin):
    """Output before the flash quantizes: sum of d_s Vref / 2^s over the stages, plus r_6 / 2^6."""
    value = np.asarray(vin, dtype=float)
    total = np.zeros_like(value)
    for index, stage in enumerate(converter.stages, start=1):
        bits, value = stage_output(stage, value)
        total += (bits.sum(axis=-1) - 1) * VREF / 2**index
    return total + value / 2**len(converter.stages)


def sine_record(converter, amplitude, frequency, instants, phase=0.0, noise=None):
    """Codes of a sine sampled at the given clock edges, each late by the aperture delay."""
    taken = np.asarray(instants) + converter.aperture
    return convert(converter, amplitude * np.sin(2 * np.pi * frequency * taken + phase), noise)


def record(converter, samples, signal_bin, amplitude_dbfs, noise=True, seed=0):
    """Codes of a coherent sine record at 40 MS/s: signal_bin cycles in the record, amplitude in dBFS."""
    amplitude = VREF * 10**(amplitude_dbfs / 20)
    instants = np.arange(samples) / RATE
    generator = np.random.default_rng(seed) if noise else None
    return sine_record(converter, amplitude, signal_bin / samples * RATE, instants, noise=generator)
