#!/usr/bin/env python3
# ============================================================================
# post_front.py
# Sampled-value difference and residue offset of stage 1
# ============================================================================

import argparse
import os

import numpy as np

import adcmeas


def figures(path, vref, first):
    names = ["time", "hold", "mdac", "comphi", "complo", "residue", "hi", "lo"]
    table = adcmeas.read_table(path, names)
    time = table["time"]
    high = np.max(table["hold"])

    # sampled values are read while every switch is open, as hold starts
    starts = adcmeas.crossings(time, table["hold"], 0.1 * high, +1)[first:]
    ends = adcmeas.crossings(time, table["hold"], 0.9 * high, -1)
    ends = np.array([ends[ends > start][0] for start in starts if np.any(ends > start)])
    starts = starts[:len(ends)]
    if len(starts) == 0:
        raise adcmeas.MeasureError("no complete hold phase")

    mdac = np.interp(starts, time, table["mdac"])
    comparators = [np.interp(starts, time, table[name]) for name in ("comphi", "complo")]
    difference = adcmeas.worst_difference(mdac, comparators)

    level = np.round(np.interp(ends, time, table["hi"]) / high) + \
        np.round(np.interp(ends, time, table["lo"]) / high) - 1
    residue = np.interp(ends, time, table["residue"])
    offset = abs(np.mean(residue - (2 * mdac - level * vref)))
    return {"sample_difference_mv": 1e3 * difference, "residue_offset_mv": 1e3 * offset,
            "samples": len(starts)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: front.dat in SIGNOFF_DIR)")
    parser.add_argument("--vref", type=float, default=0.5)
    parser.add_argument("--first", type=int, default=2, help="hold phases skipped at the start")
    arguments = parser.parse_args()

    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "front.dat")
    try:
        result = figures(path, arguments.vref, arguments.first)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))

    print(f"sample_difference_mv = {result['sample_difference_mv']:.2f}")
    print(f"residue_offset_mv = {result['residue_offset_mv']:.2f}")
    print(f"front_samples = {result['samples']}")


if __name__ == "__main__":
    main()
