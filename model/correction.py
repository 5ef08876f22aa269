# ============================================================================
# correction.py
# Redundant-digit addition of adc_correct, in Python
# ============================================================================

import numpy as np

STAGES = 6
FLASH_DIGITS = 3
BITS = 8


class DigitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Digit words
# ----------------------------------------------------------------------------

# Stage s (1 to 6) gives bit 2s-2 (above -Vref/4) and bit 2s-1 (above +Vref/4);
# the flash gives bits 12 to 14.

def pack(stage_digits, flash_digits):
    """15-bit digit words from (n, 6, 2) stage digits and (n, 3) flash digits."""
    stage_digits = np.asarray(stage_digits, dtype=int)
    flash_digits = np.asarray(flash_digits, dtype=int)
    if stage_digits.shape[1:] != (STAGES, 2) or flash_digits.shape[1:] != (FLASH_DIGITS,):
        raise DigitError("stage digits must be (n, 6, 2) and flash digits (n, 3)")
    if np.any((stage_digits < 0) | (stage_digits > 1)) or np.any((flash_digits < 0) | (flash_digits > 1)):
        raise DigitError("a digit is neither 0 nor 1")

    words = np.zeros(len(stage_digits), dtype=int)
    for stage in range(STAGES):
        for side in range(2):
            words |= stage_digits[:, stage, side] << (2 * stage + side)
    for bit in range(FLASH_DIGITS):
        words |= flash_digits[:, bit] << (2 * STAGES + bit)
    return words


def unpack(words):
    """Stage values (n, 6), each 0 to 2, and flash values (n,), 0 to 3."""
    words = np.asarray(words, dtype=int)
    if np.any((words < 0) | (words >= 1 << (2 * STAGES + FLASH_DIGITS))):
        raise DigitError("a digit word is outside 15 bits")
    stage = np.stack([((words >> (2 * s)) & 1) + ((words >> (2 * s + 1)) & 1)
                      for s in range(STAGES)], axis=1)
    flash = sum((words >> (2 * STAGES + bit)) & 1 for bit in range(FLASH_DIGITS))
    return stage, flash


# ----------------------------------------------------------------------------
# Code
# ----------------------------------------------------------------------------

def code(stage_values, flash_values):
    """code = sum over s of D_s 2^(7-s) + D_flash, stage s from 1 to 6, D_s from 0 to 2."""
    stage_values = np.asarray(stage_values, dtype=int)
    weights = 2 ** (BITS - 2 - np.arange(STAGES))
    return stage_values @ weights + np.asarray(flash_values, dtype=int)


def correct(words):
    """Codes of 15-bit digit words of one sample each."""
    return code(*unpack(words))
