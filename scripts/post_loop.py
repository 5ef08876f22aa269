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


def common_error(path):
    """Largest output common-mode error in mV, either sign, over a common-mode file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise adcmeas.MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise adcmeas.MeasureError(f"{path}: no data")
    errors = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise adcmeas.MeasureError(f"{path}:{number}: {len(fields)} fields, 2 expected")
        try:
            value = float(fields[1])
        except ValueError:
            raise adcmeas.MeasureError(f"{path}:{number}: not a number")
        if not abs(value) < 1e3:
            raise adcmeas.MeasureError(f"{path}:{number}: {fields[1]} mV is not a common-mode error")
        errors.append(value)
    return max(abs(error) for error in errors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="*", help="loop files (default: loop*.dat in SIGNOFF_DIR)")
    parser.add_argument("--common", help="common-mode file (default: common.dat in SIGNOFF_DIR, if present)")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = arguments.data or sorted(glob.glob(os.path.join(folder, "loop*.dat")))
    common = arguments.common
    if common is None and not arguments.data and os.path.exists(os.path.join(folder, "common.dat")):
        common = os.path.join(folder, "common.dat")
    try:
        result = figures(paths)
        if common is not None:
            result["cm_error_mv"] = common_error(common)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))

    print(f"gain_db = {result['gain_db']:.2f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.2f}")
    print(f"cm_phase_margin_deg = {result['cm_phase_margin_deg']:.2f}")
    if "cm_error_mv" in result:
        print(f"cm_error_mv = {result['cm_error_mv']:.2f}")


if __name__ == "__main__":
    main()
