#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py
# Datasheet plots from bench waveforms
# ============================================================================

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import adcmeas
import post_code
import post_loop


def plot_code(data, output, title):
    result = post_code.figures(data, 0.5, 6, 32, 5, 15)
    table = adcmeas.read_table(data, ["time", "clk_src", "srcp", "srcn"])
    edges = result["edges"] + result["fit_delay_ps"] * 1e-12
    source = table["srcp"] - table["srcn"]
    ideal = adcmeas.ideal_codes(np.interp(edges, table["time"], source), 0.5)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    index = np.arange(32)
    upper.plot(index, ideal, "o", mfc="none", label="ideal quantizer")
    upper.plot(index, result["codes"], "x", label="converter")
    upper.set_ylabel("code")
    upper.legend(fontsize=7, loc="lower right")
    upper.set_title(title, fontsize=8)
    lower.stem(index, result["codes"] - ideal)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("sample")
    lower.set_ylim(-2.5, 2.5)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_loop(data, output, title):
    frequency, differential, common = post_loop.read_loops(data)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True)
    for loop, name in ((differential, "differential"), (common, "common mode")):
        upper.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=name)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=name)
    upper.axhline(0, color="grey", lw=0.5)
    upper.set_ylabel("|T| (dB)")
    upper.legend(fontsize=7)
    upper.set_title(title, fontsize=8)
    lower.axhline(-180, color="grey", lw=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_settle(data, output, title, start=286e-9, read=300e-9, settled=385e-9):
    table = adcmeas.read_table(data, ["time", "residue"])
    time, residue = table["time"], table["residue"]
    if time[0] > start or time[-1] < settled:
        raise adcmeas.MeasureError(f"{data}: the record does not cover {start * 1e9:.0f} to {settled * 1e9:.0f} ns")
    window = (time >= start) & (time <= read + 1e-9)
    final = np.interp(settled, time, residue)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time[window] * 1e9, residue[window], lw=0.8)
    upper.axvline(read * 1e9, color="grey", lw=0.5)
    upper.set_ylabel("residue (V)")
    upper.set_title(title, fontsize=8)
    lower.plot(time[window] * 1e9, (residue[window] - final) * 1e3, lw=0.8)
    lower.axvline(read * 1e9, color="grey", lw=0.5)
    for bound in (3.906, -3.906):
        lower.axhline(bound, color="grey", lw=0.5, ls="--")
    lower.set_ylim(-10, 10)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["code", "loop", "settle"])
    parser.add_argument("data")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    try:
        plot = {"code": plot_code, "loop": plot_loop, "settle": plot_settle}[arguments.kind]
        plot(arguments.data, arguments.output, arguments.title)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
