#!/usr/bin/env python3
# ============================================================================
# post_front.py
# Sampled-value difference and residue offset of stage 1
# ============================================================================

import argparse
import os

import numpy as np

import adcmeas

COLUMNS = ["time", "pse", "ps", "hold", "latch", "mdac", "hiplate", "hilat",
           "loplate", "lolat", "residue", "vref", "hi", "lo"]

# Largest change of a comparator's held charge between its reading and its
# decision, as an input voltage. More means a reading instant is wrong.
CONSERVATION_LIMIT = 2e-3


# ----------------------------------------------------------------------------
# Reading instants
# ----------------------------------------------------------------------------

def instants(table):
    """Reading, decision and end-of-hold instants, one row per complete sample.

    The comparators are read with their bottom plates open (pse low) and the
    top-plate switches not yet opening (ps high), and again at the decision,
    with the plates settled and the latch clock not yet falling. The MDAC is
    read at the end of hold, before ph2 falls.
    """
    time = table["time"]
    # Couplings kick the phases above the supply for a moment, so the high
    # level is taken from the plateau rather than the peak.
    high = np.percentile(table["hold"], 75)
    if high <= 0:
        raise adcmeas.MeasureError("the clock phases never rise")

    opened = adcmeas.crossings(time, table["pse"], 0.05 * high, -1)
    falls = [adcmeas.crossings(time, table[name], 0.95 * high, -1) for name in ("ps", "latch", "hold")]
    rows = []
    for start in opened:
        edges = [later[later > start] for later in falls]
        if min(len(later) for later in edges) == 0:
            break
        top_plate, latch, hold_end = (later[0] for later in edges)
        if not top_plate < latch < hold_end:
            raise adcmeas.MeasureError(f"phases out of order in the sample at {start * 1e9:.2f} ns")
        rows.append((0.5 * (start + top_plate), latch, hold_end))
    if not rows:
        raise adcmeas.MeasureError("no complete sample")
    return np.array(rows)


# ----------------------------------------------------------------------------
# Sampled values as input voltages
# ----------------------------------------------------------------------------

def comparator_values(time, plate, node, reading, decision):
    """Input that would leave the same charge on a latch-side node while tracking.

    The node floats from its reading to its decision, so the change of plate
    differential is the node's capacitance over Ca (scale) times the change of
    node differential, plus the threshold that the Cb flips add. Both are
    fitted over the record, and the value is the plate differential less scale
    times the node differential.
    """
    plate_early = np.interp(reading, time, plate)
    node_early = np.interp(reading, time, node)
    plate_late = np.interp(decision, time, plate)
    node_late = np.interp(decision, time, node)

    swing = node_early - node_late
    if np.ptp(swing) < 0.05:
        raise adcmeas.MeasureError("the latch-side nodes hardly move, so their ratio cannot be found")
    system = np.column_stack([swing, np.ones_like(swing)])
    (scale, threshold), *_ = np.linalg.lstsq(system, plate_early - plate_late, rcond=None)
    lost = np.max(np.abs(plate_early - plate_late - system @ np.array([scale, threshold])))
    if lost > CONSERVATION_LIMIT:
        raise adcmeas.MeasureError(f"held charge not conserved to {lost * 1e3:.2f} mV between reading and decision")
    return plate_early - scale * node_early, scale, threshold


def figures(path, record=32):
    if not os.path.exists(path):
        raise adcmeas.MeasureError(f"no record {path}: the deck writes it only once bias and common modes have settled")
    table = adcmeas.read_table(path, COLUMNS)
    time = table["time"]
    samples = instants(table)
    if len(samples) < record:
        raise adcmeas.MeasureError(f"{len(samples)} complete samples, a record needs {record}")
    samples = samples[-record:]
    reading, decision, hold_end = samples.T

    mdac = np.interp(hold_end, time, table["mdac"])
    values, scales, thresholds = {}, {}, {}
    for name in ("hi", "lo"):
        values[name], scales[name], thresholds[name] = comparator_values(
            time, table[name + "plate"], table[name + "lat"], reading, decision)
    difference = adcmeas.worst_difference(mdac, [values["hi"], values["lo"]])

    # over one whole coherent record the sampled sine sums to zero
    high = np.percentile(table["hold"], 75)
    level = (np.round(np.interp(hold_end, time, table["hi"]) / high)
             + np.round(np.interp(hold_end, time, table["lo"]) / high) - 1)
    residue = np.interp(hold_end, time, table["residue"])
    vref = np.interp(hold_end, time, table["vref"])
    offset = abs(np.mean(residue + level * vref))

    return {"sample_difference_mv": 1e3 * difference, "residue_offset_mv": 1e3 * offset,
            "hi_threshold_mv": 1e3 * thresholds["hi"], "lo_threshold_mv": 1e3 * thresholds["lo"],
            "hi_ratio": 1 / scales["hi"], "lo_ratio": 1 / scales["lo"],
            "mdac": mdac, "hi": values["hi"], "lo": values["lo"], "samples": len(samples)}


def main():
    parser = argparse.ArgumentParser(description="sampled-value figures of the front bench")
    parser.add_argument("data", nargs="?", help="wrdata file (default: front.dat in SIGNOFF_DIR)")
    parser.add_argument("--record", type=int, default=32, help="samples in one coherent record")
    arguments = parser.parse_args()

    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "front.dat")
    try:
        result = figures(path, arguments.record)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))

    for name in ("sample_difference_mv", "residue_offset_mv", "hi_threshold_mv", "lo_threshold_mv"):
        print(f"{name} = {result[name]:.2f}")
    for name in ("hi_ratio", "lo_ratio"):
        print(f"{name} = {result[name]:.4f}")
    print(f"front_samples = {result['samples']}")


if __name__ == "__main__":
    main()
