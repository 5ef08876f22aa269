#!/usr/bin/env python3
# ============================================================================
# post_front.py
# Sampled values, residue offset and aperture of stage 1
# ============================================================================

import argparse
import os

import numpy as np

import adcmeas

COLUMNS = ["time", "pse", "ps", "hold", "latch", "mdac", "hiplate", "hilat",
           "loplate", "lolat", "residue", "vref", "hi", "lo", "srcp", "srcn", "clk"]

# Largest change of a comparator's held charge between its reading and its
# decision, as an input voltage. More means a reading instant is wrong.
CONSERVATION_LIMIT = 2e-3

# An aperture fit beyond 2 ns is taken as a wrong edge, not a delay.
APERTURE_LIMIT = 2e-9


# ----------------------------------------------------------------------------
# Reading instants
# ----------------------------------------------------------------------------

def instants(table):
    """Opening, reading, decision and end-of-hold instants, one row per complete sample.

    The bottom plates open as pse falls. The comparators are read with their
    bottom plates open (pse low) and the top-plate switches not yet opening
    (ps high), and again at the decision, with the plates settled and the
    latch clock not yet falling. The MDAC is read at the end of hold, before
    ph2 falls.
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
        rows.append((start, 0.5 * (start + top_plate), latch, hold_end))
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


# ----------------------------------------------------------------------------
# Aperture delay
# ----------------------------------------------------------------------------

def sampling_edges(time, clock, opened):
    """Falling edge of clk at the pin that starts each sample's bottom-plate opening."""
    high = np.percentile(clock, 75)
    if high <= 0:
        raise adcmeas.MeasureError("clk never rises")
    falls = adcmeas.crossings(time, clock, 0.5 * high, -1)
    if len(falls) < 2:
        raise adcmeas.MeasureError("clk has fewer than two falling edges")
    period = np.median(np.diff(falls))

    index = np.searchsorted(falls, opened) - 1
    if np.any(index < 0):
        raise adcmeas.MeasureError("a bottom plate opens before the first falling edge of clk")
    edges = falls[index]
    lag = opened - edges
    if np.any(lag > 0.5 * period):
        worst = opened[np.argmax(lag)]
        raise adcmeas.MeasureError(f"no falling edge of clk within half a period before the sample at {worst * 1e9:.2f} ns")
    return edges


def aperture_delay(time, source, edges, held, iterations=20):
    """Delay tau that fits held = gain * source(edge + tau) + offset in least squares.

    Gain and offset are fitted with it, so neither moves tau. Each step
    linearizes the source about the present instants (Gauss-Newton).
    """
    if len(edges) < 4:
        raise adcmeas.MeasureError("too few samples for the aperture fit")
    if edges[0] - APERTURE_LIMIT < time[0] or edges[-1] + APERTURE_LIMIT > time[-1]:
        raise adcmeas.MeasureError("the source waveform does not cover the sampling edges")
    if np.ptp(np.interp(edges, time, source)) < 0.01:
        raise adcmeas.MeasureError("the source hardly moves at the sampling edges")

    step = 50e-12
    delay = 0.0
    for _ in range(iterations):
        value = np.interp(edges + delay, time, source)
        slope = (np.interp(edges + delay + step, time, source)
                 - np.interp(edges + delay - step, time, source)) / (2 * step)
        system = np.column_stack([value, slope, np.ones_like(value)])
        (gain, lead, offset), *_ = np.linalg.lstsq(system, held, rcond=None)
        if gain <= 0:
            raise adcmeas.MeasureError("the held charge does not follow the source with positive gain")
        delay += lead / gain
        if abs(delay) > APERTURE_LIMIT:
            raise adcmeas.MeasureError(f"aperture fit runs away beyond {APERTURE_LIMIT * 1e9:.0f} ns")
        if abs(lead / gain) < 1e-15:
            break
    else:
        raise adcmeas.MeasureError("aperture fit does not converge")

    fitted = gain * np.interp(edges + delay, time, source) + offset
    return delay, gain, offset, np.sqrt(np.mean((held - fitted) ** 2))


def figures(path, record=32):
    if not os.path.exists(path):
        raise adcmeas.MeasureError(f"no record {path}: the deck writes it only once bias and common modes have settled")
    table = adcmeas.read_table(path, COLUMNS)
    time = table["time"]
    samples = instants(table)
    if len(samples) < record:
        raise adcmeas.MeasureError(f"{len(samples)} complete samples, a record needs {record}")
    samples = samples[-record:]
    opened, reading, decision, hold_end = samples.T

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

    # The MDAC is read at the end of hold, with its summing nodes at virtual
    # ground. Read 0.2 ns after pse falls, the plates miss the charge on the
    # summing-node parasitics, and the fit gave 167 ps in place of 40 ps at tt.
    edges = sampling_edges(time, table["clk"], opened)
    delay, gain, held_offset, misfit = aperture_delay(time, table["srcp"] - table["srcn"], edges, mdac)

    return {"aperture_ps": 1e12 * delay, "aperture_gain": gain, "aperture_offset_mv": 1e3 * held_offset,
            "aperture_misfit_mv": 1e3 * misfit, "edges": edges,
            "sample_difference_mv": 1e3 * difference, "residue_offset_mv": 1e3 * offset,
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
    print(f"aperture_ps = {result['aperture_ps']:.1f}")


if __name__ == "__main__":
    main()
