#!/usr/bin/env python3
# ============================================================================
# plot_model.py
# Datasheet plots of the model from a parameter file
# ============================================================================

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import bench, parameters, pipeline, spectrum

FREQUENCIES = np.arange(1e6, 20.01e6, 1e6)
AMPLITUDES = np.arange(-40.0, 0.01, 2.0)


def figures(converter, samples, frequency, amplitude):
    signal_bin = spectrum.odd_bin(samples, frequency, pipeline.RATE)
    codes = pipeline.record(converter, samples, signal_bin, amplitude, noise=True, seed=bench.NOISE_SEED)
    return spectrum.sndr(codes, signal_bin), spectrum.sfdr(codes, signal_bin)


def plot_spectrum(converter, samples, output, title):
    signal_bin = spectrum.odd_bin(samples, bench.INPUT_FREQUENCY, pipeline.RATE)
    codes = pipeline.record(converter, samples, signal_bin, bench.AMPLITUDE_DBFS, noise=True, seed=bench.NOISE_SEED)
    power = spectrum.power_spectrum(codes, signal_bin)[:samples // 2 + 1]
    power[1:samples // 2] *= 2
    full_scale = (256 / 2)**2 * samples**2 / 4 * 2
    frequency = np.arange(len(power)) / samples * pipeline.RATE

    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(frequency[1:] / 1e6, 10 * np.log10(power[1:] / full_scale + 1e-30), lw=0.5)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    sndr, sfdr = spectrum.sndr(codes, signal_bin), spectrum.sfdr(codes, signal_bin)
    axes.set_title(f"{title}\n{samples} samples, bin {signal_bin}: SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_sweep(values, results, label, output, title):
    results = np.array(results)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(values, results[:, 0], "o-", ms=3, label="SNDR")
    axes.plot(values, results[:, 1], "s-", ms=3, label="SFDR")
    axes.axhline(46, color="grey", lw=0.5, ls="--")
    axes.set_xlabel(label)
    axes.set_ylabel("dB")
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="model plots of the datasheet")
    parser.add_argument("kind", choices=["spectrum", "frequency", "amplitude"])
    parser.add_argument("parameters", help="model_parameters.json of a model bench run")
    parser.add_argument("output")
    parser.add_argument("--samples", type=int, default=bench.RECORD)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    try:
        converter = parameters.load(arguments.parameters)
        if arguments.kind == "spectrum":
            plot_spectrum(converter, arguments.samples, arguments.output, arguments.title)
        elif arguments.kind == "frequency":
            results = [figures(converter, arguments.samples, f, bench.AMPLITUDE_DBFS) for f in FREQUENCIES]
            plot_sweep(FREQUENCIES / 1e6, results, "input frequency (MHz), -0.5 dBFS", arguments.output,
                       arguments.title)
        else:
            results = [figures(converter, arguments.samples, bench.INPUT_FREQUENCY, a) for a in AMPLITUDES]
            plot_sweep(AMPLITUDES, results, "input amplitude (dBFS), 18.75 MHz", arguments.output,
                       arguments.title)
    except (parameters.ParameterError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
