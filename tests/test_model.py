# ============================================================================
# test_model.py
# Effects, conversion and spectra of the model against known answers
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

import adcmeas
from model import effects, pipeline, spectrum

LSB = 2 * pipeline.VREF / 256
AMPLITUDE = 0.472


def long_sine(converter, length=65536, noise=None):
    signal_bin = spectrum.odd_bin(length, 18.75e6, 40e6)
    instants = np.arange(length) / 40e6
    codes = pipeline.sine_record(converter, AMPLITUDE, signal_bin / length * 40e6, instants, noise=noise)
    return codes, signal_bin


# ----------------------------------------------------------------------------
# Ideal converter
# ----------------------------------------------------------------------------

def test_ideal_converter_is_the_ideal_quantizer():
    vin = np.random.default_rng(3).uniform(-0.55, 0.55, 100000)
    assert np.array_equal(pipeline.convert(pipeline.Converter(), vin), adcmeas.ideal_codes(vin, pipeline.VREF))


def test_ideal_converter_sndr_over_a_long_record():
    codes, signal_bin = long_sine(pipeline.Converter())
    assert spectrum.sndr(codes, signal_bin) == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.15)


def test_ideal_converter_saturates_at_both_ends():
    codes = pipeline.convert(pipeline.Converter(), [-0.8, -0.5001, 0.5001, 0.8])
    assert list(codes) == [0, 0, 255, 255]


# ----------------------------------------------------------------------------
# kT/C noise
# ----------------------------------------------------------------------------

def test_ktc_noise_of_one_picofarad():
    # sqrt(2 k T / C) at 300.15 K
    assert effects.ktc_noise(27.0, 1e-12) == pytest.approx(91.03e-6, rel=1e-3)
    assert effects.ktc_noise(127.0, 1e-12) == pytest.approx(91.03e-6 * math.sqrt(400.15 / 300.15), rel=1e-3)


def test_ktc_noise_alone_gives_its_snr():
    # 0.3 fF gives about 5 mV, so noise outweighs quantization fourfold in power
    rms = effects.ktc_noise(27.0, 0.3e-15)
    converter = pipeline.Converter()
    converter.stages[0].ktc_rms = rms
    codes, signal_bin = long_sine(converter, noise=np.random.default_rng(5))
    expected = 10 * math.log10((AMPLITUDE**2 / 2) / (rms**2 + LSB**2 / 12))
    assert spectrum.sndr(codes, signal_bin) == pytest.approx(expected, abs=0.5)


def test_noise_off_repeats_and_fixed_seed_repeats():
    converter = pipeline.Converter()
    converter.stages[0].ktc_rms = 2e-3
    first, _ = long_sine(converter, 4096, np.random.default_rng(8))
    second, _ = long_sine(converter, 4096, np.random.default_rng(8))
    quiet, _ = long_sine(converter, 4096)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, quiet)


# ----------------------------------------------------------------------------
# Stage gain error
# ----------------------------------------------------------------------------

def analog_shift(converter, vin):
    ideal = pipeline.analog_output(pipeline.Converter(), vin)
    return pipeline.analog_output(converter, vin) - ideal


def test_stage1_gain_error_shifts_by_its_share_of_half_the_residue():
    vin = np.random.default_rng(11).uniform(-0.47, 0.47, 2000)
    loop_gain = 99.0       # 1 / (1 + 1/T) = 0.99
    converter = pipeline.Converter()
    converter.stages[0].gain = effects.stage_gain(0.5, 0.5, loop_gain)
    converter.stages[0].levels = tuple(effects.dac_levels(0.5, 0.5, pipeline.VREF, loop_gain))
    digit = effects.decisions(vin, pipeline.STAGE_THRESHOLDS).sum(axis=1) - 1
    residue = 2 * vin - digit * pipeline.VREF
    assert np.allclose(analog_shift(converter, vin), -0.01 * residue / 2, atol=1e-12)


def test_analog_output_of_the_ideal_converter_is_its_input():
    vin = np.linspace(-0.49, 0.49, 999)
    assert np.allclose(pipeline.analog_output(pipeline.Converter(), vin), vin, atol=1e-12)


def test_stage_gain_and_its_inverse():
    assert effects.stage_gain(0.5, 0.5, 1000.0) == pytest.approx(2 / 1.001)
    assert effects.loop_gain_from_gain(2 / 1.001, 0.5, 0.5) == pytest.approx(1000.0)
    with pytest.raises(ValueError):
        effects.loop_gain_from_gain(2.001, 0.5, 0.5)


def test_dac_levels_follow_the_halves():
    levels = effects.dac_levels(0.6, 0.4, 0.5, math.inf)
    assert levels == pytest.approx([0.5, -0.1, -0.5])


def test_feedback_factor():
    assert effects.feedback_factor(200e-15, 200e-15, 100e-15) == pytest.approx(0.4)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_linear_settling():
    # SR tau of 10 V: no slewing
    error = effects.settling_error([0.3, -0.3], 1e-9, 1e10, 5e-9)
    assert error == pytest.approx([0.3 * math.exp(-5), -0.3 * math.exp(-5)])


def test_slewing_then_linear_settling():
    # SR tau = 0.1 V: 0.4 V slewed in 4 ns, then 1 ns of linear settling
    error = effects.settling_error(-0.5, 1e-9, 1e8, 5e-9)
    assert error == pytest.approx(-0.1 * math.exp(-1))


def test_settling_window_inverts_the_error():
    for step in (0.05, 0.45, -0.45):
        error = effects.settling_error(step, 1.2e-9, 0.3e9, 9e-9)
        assert effects.settling_window(step, error, 1.2e-9, 0.3e9) == pytest.approx(9e-9)
    with pytest.raises(ValueError):
        effects.settling_window(0.4, -1e-5, 1e-9, 1e9)


def test_settling_error_lowers_each_residue():
    converter = pipeline.Converter()
    converter.stages[0].window = 3e-9
    vin = np.array([0.1, -0.1])
    _, held = pipeline.stage_output(converter.stages[0], vin)
    assert held == pytest.approx(0.2 * (1 - math.exp(-3)) * np.array([1, -1]))


# ----------------------------------------------------------------------------
# Sub-ADC
# ----------------------------------------------------------------------------

def test_capacitive_thresholds():
    assert effects.capacitive_threshold(25e-15, 3.125e-15, 2, 0.5) == pytest.approx(0.125)
    assert effects.capacitive_threshold(25e-15, 3.125e-15, -4, 0.5) == pytest.approx(-0.25)


def test_threshold_offset_inside_the_redundancy_changes_no_code():
    vin = np.random.default_rng(4).uniform(-0.49, 0.49, 20000)
    converter = pipeline.Converter()
    converter.stages[0].thresholds = (-0.125 + 0.06, 0.125 - 0.05)
    converter.stages[2].thresholds = (-0.125 - 0.04, 0.125 + 0.07)
    assert np.array_equal(pipeline.convert(converter, vin), pipeline.convert(pipeline.Converter(), vin))


def test_flash_threshold_error_moves_codes():
    vin = np.random.default_rng(4).uniform(-0.49, 0.49, 20000)
    converter = pipeline.Converter()
    converter.flash = pipeline.Flash(thresholds=(-0.25, 0.1, 0.25))
    assert not np.array_equal(pipeline.convert(converter, vin), pipeline.convert(pipeline.Converter(), vin))


def test_network_gain():
    assert effects.network_gain(25e-15, 6.25e-15, 3.75e-15) == pytest.approx(25 / 35)


# ----------------------------------------------------------------------------
# Sampling instant
# ----------------------------------------------------------------------------

def test_aperture_delay_sign():
    assert effects.aperture_delay(2.2e-3, 0.0, 55e6) == pytest.approx(40e-12)
    assert effects.aperture_delay(-2.2e-3, 0.0, 55e6) == pytest.approx(-40e-12)


def test_aperture_moves_the_sampled_sine():
    converter = pipeline.Converter(aperture=1e-9)
    late = pipeline.sine_record(converter, 0.4, 1e6, [0.0])
    assert late[0] == adcmeas.ideal_codes(0.4 * math.sin(2 * math.pi * 1e6 * 1e-9), 0.5)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def tone(length, bins_and_amplitudes):
    n = np.arange(length)
    return sum(amplitude * np.cos(2 * np.pi * k * n / length) for k, amplitude in bins_and_amplitudes)


def test_sfdr_picks_the_larger_spur_in_either_order():
    first = tone(1024, [(101, 1.0), (5, 10**(-50 / 20)), (300, 10**(-60 / 20))])
    second = tone(1024, [(101, 1.0), (5, 10**(-60 / 20)), (300, 10**(-50 / 20))])
    assert spectrum.sfdr(first, 101) == pytest.approx(50, abs=1e-6)
    assert spectrum.sfdr(second, 101) == pytest.approx(50, abs=1e-6)


def test_sndr_of_a_sine_and_one_spur():
    record = tone(1024, [(101, 1.0), (7, 10**(-40 / 20))])
    assert spectrum.sndr(record, 101) == pytest.approx(40, abs=1e-6)


def test_sndr_is_the_code_bench_definition():
    codes = np.random.default_rng(2).integers(0, 256, 32)
    assert spectrum.sndr(codes, 15) == pytest.approx(adcmeas.sndr(codes, 15), abs=1e-12)


def test_odd_bin():
    assert spectrum.odd_bin(4096, 18.75e6, 40e6) == 1919
    assert spectrum.odd_bin(4096, 18.7599e6, 40e6) == 1921
    assert spectrum.odd_bin(32, 18.75e6, 40e6) == 15


def test_spectra_refuse_bad_records():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(np.zeros(4), 1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(tone(64, [(5, 1.0)]), 40)
