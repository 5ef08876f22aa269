# ============================================================================
# adcmeas.py
# Figures of the converter benches from waveforms
# ============================================================================

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in names}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising (edge > 0) or falling (edge < 0)."""
    above = value > level
    if edge > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Code test
# ----------------------------------------------------------------------------

def ideal_codes(vin, vref, bits=8):
    """Ideal quantizer of a differential input over +-vref."""
    lsb = 2 * vref / 2**bits
    codes = np.floor(vin / lsb + 2**(bits - 1))
    return np.clip(codes, 0, 2**bits - 1)


def read_codes(time, bits, at, threshold=0.5):
    """Codes from the logic's output bits (MSB first), read at the given times."""
    code = np.zeros(len(at), dtype=int)
    for bit in bits:
        level = np.interp(at, time, bit)
        if np.any(np.abs(level - threshold) < 0.25 * threshold):
            raise MeasureError("an output bit is mid-level at a read time")
        code = 2 * code + (level > threshold)
    return code


def code_error(source_time, source, sample_edges, codes, vref,
               window=1e-9, step=1e-12):
    """Largest code error against the ideal quantizer after one fitted delay.

    The delay is searched only within +-window of the sampling edges; the
    smallest largest error wins, then the smallest rms error.
    """
    if len(sample_edges) != len(codes):
        raise MeasureError("as many sampling edges as codes are needed")
    if len(codes) == 0:
        raise MeasureError("no codes")
    if sample_edges[0] - window < source_time[0] or sample_edges[-1] + window > source_time[-1]:
        raise MeasureError("the source waveform does not cover the samples")

    best = None
    for delay in np.arange(-window, window + step / 2, step):
        ideal = ideal_codes(np.interp(sample_edges + delay, source_time, source), vref)
        error = codes - ideal
        key = (np.max(np.abs(error)), np.sqrt(np.mean(error**2)))
        if best is None or key < best[0]:
            best = (key, delay)
    (largest, _), delay = best
    return float(largest), float(delay)


def sndr(codes, signal_bin):
    """SNDR in dB of a coherent record; the signal is one bin and its image."""
    record = np.asarray(codes, dtype=float)
    length = len(record)
    if length < 8 or not 0 < signal_bin < length / 2:
        raise MeasureError("record too short or signal bin out of range")
    power = np.abs(np.fft.fft(record - np.mean(record)))**2
    signal = power[signal_bin] + power[length - signal_bin]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise MeasureError("no noise in the record")
    return 10 * math.log10(signal / rest)


# ----------------------------------------------------------------------------
# Sampled values of the first stage
# ----------------------------------------------------------------------------

def worst_difference(reference, others):
    """Largest absolute difference between a sampled record and each other one."""
    reference = np.asarray(reference)
    if len(reference) == 0:
        raise MeasureError("no samples")
    worst = 0.0
    for other in others:
        other = np.asarray(other)
        if other.shape != reference.shape:
            raise MeasureError("records of unequal length")
        worst = max(worst, float(np.max(np.abs(other - reference))))
    return worst


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_figures(frequency, loop):
    """DC gain in dB and phase margin in degrees of a complex loop gain T(f).

    T is the return ratio, positive at DC for a stable negative-feedback loop.
    """
    frequency = np.asarray(frequency)
    loop = np.asarray(loop)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to one")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    crossing = log_f[0] + (0 - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0])
    phase = np.unwrap(np.angle(loop))
    phase_at = np.interp(crossing, np.log10(frequency), phase)
    margin = 180 + math.degrees(phase_at)
    gain_db = 20 * math.log10(magnitude[0])
    return gain_db, margin, 10**crossing


def gain_margin(frequency, loop):
    """Gain margin in dB where the phase of T(f) first reaches -180 degrees.

    A loop whose phase stays above -180 degrees over the sweep gets the
    margin at the highest frequency, which is a lower bound.
    """
    frequency = np.asarray(frequency)
    loop = np.asarray(loop)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    beyond = np.nonzero(phase <= -180)[0]
    if len(beyond) == 0:
        return -20 * math.log10(abs(loop[-1]))
    index = beyond[0]
    if index == 0:
        raise MeasureError("phase at -180 degrees at the lowest frequency")
    log_f = np.log10(frequency[index - 1:index + 1])
    share = (-180 - phase[index - 1]) / (phase[index] - phase[index - 1])
    crossing = log_f[0] + share * (log_f[1] - log_f[0])
    magnitude = np.interp(crossing, np.log10(frequency), np.abs(loop))
    return -20 * math.log10(magnitude)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
