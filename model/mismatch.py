# ============================================================================
# mismatch.py
# Capacitor draws with the kit's cap_cmim matching
# ============================================================================

import numpy as np

# cap_cmim matching of the kit: 1 % over the square root of the area in um2
MATCHING = 0.01


def unit_sigma(area):
    return MATCHING / np.sqrt(area)


def draw_units(generator, area, count):
    """Relative values of count units of one size."""
    return 1 + generator.normal(0, unit_sigma(area), count)


def stage_ratios(generator, unit_area, feedback_units):
    """Csa/Cf and Csb/Cf of one stage, the mean of its two sides, each half of Cs one unit."""
    ratios = []
    for _ in range(2):
        feedback = draw_units(generator, unit_area, feedback_units).sum()
        half_a, half_b = draw_units(generator, unit_area, 2)
        ratios.append((half_a / feedback, half_b / feedback))
    return tuple(np.mean(ratios, axis=0))


def threshold_ratio(generator, ca_area, cb_area, units):
    """Cb/Ca of a comparator of one or more compnet units, as the mean of its two sides.

    A side's Ca and its flipping Cb are each one unit per compnet.
    """
    sides = []
    for _ in range(2):
        ca = draw_units(generator, ca_area, units).sum()
        cb = draw_units(generator, cb_area, units).sum()
        sides.append(cb / ca)
    return float(np.mean(sides))
