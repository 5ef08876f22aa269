#!/usr/bin/env python3
# ============================================================================
# post_loop.py
# Loop gain and phase margins from loop-probe runs
# ============================================================================

import argparse
import glob
import os

import numpy as np

import adcmeas


def read_loops(path):
    table = adcmeas.read_table(path, ["frequency", "tdm_re", "tdm_im", "tcm_re", "tcm_im"])
    frequency = table["frequency"]
    differential = table["tdm_re"] + 1j * table["tdm_im"]
    common = table["tcm_re"] + 1j * table["tcm_im"]
    return frequency, differential, common


def figures(paths):
    """Worst figures over every probed loop."""
    if not paths:
        raise adcmeas.MeasureError("no loop-probe file")
    gains, margins, common_margins = [], [], []
    for path in paths:
        frequency, differential, common = read_loops(path)
        gain_db, margin, _ = adcmeas.loop_figures(frequency, differential)
        _, common_margin, _ = adcmeas.loop_figures(frequency, common)
        gains.append(gain_db)
        margins.append(margin)
        common_margins.append(common_margin)
    return {"gain_db": min(gains), "phase_margin_deg": min(margins),
            "cm_phase_margin_deg": min(common_margins)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="*", help="loop files (default: loop*.dat in SIGNOFF_DIR)")
    arguments = parser.parse_args()

    paths = arguments.data or sorted(glob.glob(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop*.dat")))
    try:
        result = figures(paths)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))

    print(f"gain_db = {result['gain_db']:.2f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.2f}")
    print(f"cm_phase_margin_deg = {result['cm_phase_margin_deg']:.2f}")


if __name__ == "__main__":
    main()
