# ============================================================================
# streams.py
# Digit streams and expected codes for adc_correct
# ============================================================================

import numpy as np

from model import correction

VREF = 0.5
STAGES = correction.STAGES
SEED = 1

RAMP_POINTS = 250
RAMP_SPAN = 1.1
RANDOM_OFFSET_SETS = 4
LEAD_IN = 4
RESET_GAP = 16


class StreamError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ideal 1.5-bit pipeline
# ----------------------------------------------------------------------------

def decide(values, thresholds, vref):
    """Digits (n, k) of values (n,) against thresholds (k,), 1 above."""
    values = values[:, None]
    if np.any(np.isclose(values, thresholds, rtol=0, atol=1e-9 * vref)):
        raise StreamError("a comparator input sits on its threshold")
    return (values > thresholds).astype(int)


def pipeline(vin, offsets=None, vref=VREF):
    """Stage digits (n, 6, 2) and flash digits (n, 3) of an ideal pipeline.

    offsets (6, 2) moves the lo and hi thresholds of each stage away from
    -vref/4 and +vref/4; the flash thresholds are ideal.
    """
    residue = np.atleast_1d(np.asarray(vin, dtype=float))
    offsets = np.zeros((STAGES, 2)) if offsets is None else np.asarray(offsets, dtype=float)
    if offsets.shape != (STAGES, 2):
        raise StreamError("offsets must be (6, 2)")
    if np.any(np.abs(offsets) > vref / 4 * (1 + 1e-12)):
        raise StreamError("an offset beyond vref/4 leaves the redundancy")

    stage_digits = np.zeros((len(residue), STAGES, 2), dtype=int)
    for stage in range(STAGES):
        thresholds = np.array([-vref / 4, vref / 4]) + offsets[stage]
        stage_digits[:, stage] = decide(residue, thresholds, vref)
        value = stage_digits[:, stage].sum(axis=1)
        residue = 2 * residue - (value - 1) * vref

    flash_digits = decide(residue, np.array([-vref / 2, 0.0, vref / 2]), vref)
    return stage_digits, flash_digits


def ramp(points=RAMP_POINTS, span=RAMP_SPAN, vref=VREF):
    """Inputs from -span*vref to +span*vref, centred between grid points."""
    return span * vref * ((2 * np.arange(points) + 1) / points - 1)


def offset_sets(vref=VREF, seed=SEED):
    """Threshold offsets up to vref/4: the redundancy edges, then random sets."""
    edge = vref / 4
    both = np.array([1.0, 1.0])
    apart = np.array([-1.0, 1.0])
    alternate = np.array([[1.0], [-1.0]] * (STAGES // 2))
    sets = [
        np.zeros((STAGES, 2)),
        np.tile(edge * both, (STAGES, 1)),
        np.tile(-edge * both, (STAGES, 1)),
        np.tile(-edge * apart, (STAGES, 1)),
        np.tile(edge * apart, (STAGES, 1)),
        edge * alternate * both,
    ]
    rng = np.random.default_rng(seed)
    sets += [rng.uniform(-edge, edge, (STAGES, 2)) for _ in range(RANDOM_OFFSET_SETS)]
    return sets


# ----------------------------------------------------------------------------
# Stream sections
# ----------------------------------------------------------------------------

LOW = 0
HIGH = (1 << (2 * STAGES + correction.FLASH_DIGITS)) - 1
MID = int(correction.pack(*pipeline([VREF / 256]))[0])


def range_ends():
    """Runs at both ends of the range and full-scale steps between them."""
    return np.array([LOW] * 6 + [HIGH] * 6 + [LOW, HIGH] * 8 + [MID] * 4)


def ramps(vref=VREF, seed=SEED):
    """Ramps beyond full scale through pipelines with offset thresholds."""
    inputs = ramp(vref=vref)
    return np.concatenate([correction.pack(*pipeline(inputs, offsets, vref))
                           for offsets in offset_sets(vref, seed)])


def combinations(seed=SEED):
    """Every 15-bit digit word once, in a shuffled order."""
    return np.random.default_rng(seed).permutation(HIGH + 1)


def build(seed=SEED):
    """Digit words, expected codes, the sample of the second reset and the sections.

    The second reset lands in the middle of a gap of random words, so the
    samples it clears belong to no section.
    """
    rng = np.random.default_rng(seed + 1)
    parts = [
        ("lead-in", np.full(LEAD_IN, MID)),
        ("range ends", range_ends()),
        ("ramps", ramps(seed=seed)),
        ("combinations", combinations(seed)),
        ("reset gap", rng.integers(0, HIGH + 1, RESET_GAP)),
        ("range ends after reset", range_ends()),
    ]

    sections = []
    start = 0
    for name, words in parts:
        sections.append((name, start, len(words)))
        start += len(words)
    _, gap_start, gap_length = sections[4]
    words = np.concatenate([words for _, words in parts]).astype(int)
    return {
        "words": words,
        "codes": correction.correct(words),
        "reset_sample": gap_start + gap_length // 2,
        "sections": sections,
    }


def write(path, words, codes):
    """One hex line per sample: the expected code above the 15-bit word."""
    words = np.asarray(words, dtype=int)
    codes = np.asarray(codes, dtype=int)
    if words.shape != codes.shape:
        raise StreamError("words and codes differ in length")
    if np.any((words < 0) | (words > HIGH)) or np.any((codes < 0) | (codes > 255)):
        raise StreamError("a word or code is out of range")
    with open(path, "w") as handle:
        for word, code in zip(words, codes):
            handle.write(f"{(int(code) << 15) | int(word):06x}\n")
