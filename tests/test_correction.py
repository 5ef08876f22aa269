# ============================================================================
# test_correction.py
# Redundant-digit addition against hand-worked words
# ============================================================================

import numpy as np
import pytest

from model import correction


def word(stage_values, flash_value):
    stage = np.zeros((1, 6, 2), dtype=int)
    for index, value in enumerate(stage_values):
        stage[0, index, :value] = 1
    flash = np.zeros((1, 3), dtype=int)
    flash[0, :flash_value] = 1
    return correction.pack(stage, flash)


def test_mid_scale():
    assert correction.correct(word([1] * 6, 2))[0] == 128


def test_ends_of_range():
    assert correction.correct(word([0] * 6, 0))[0] == 0
    assert correction.correct(word([2] * 6, 3))[0] == 255


def test_stage_weights():
    assert correction.correct(word([2, 0, 0, 0, 0, 0], 0))[0] == 128
    assert correction.correct(word([0, 0, 0, 0, 0, 2], 0))[0] == 4
    assert correction.correct(word([0, 1, 0, 0, 0, 0], 1))[0] == 33


def test_digit_order_within_stage():
    lower_only = correction.pack(np.array([[[1, 0]] + [[0, 0]] * 5]), np.zeros((1, 3), dtype=int))
    assert lower_only[0] == 1
    upper_only = correction.pack(np.array([[[0, 1]] + [[0, 0]] * 5]), np.zeros((1, 3), dtype=int))
    assert upper_only[0] == 2


def test_round_trip():
    words = np.arange(0, 1 << 15, 97)
    stage, flash = correction.unpack(words)
    assert np.all(stage <= 2) and np.all(flash <= 3)


def test_bad_words_fail():
    with pytest.raises(correction.DigitError):
        correction.unpack([1 << 15])
    with pytest.raises(correction.DigitError):
        correction.pack(np.full((1, 6, 2), 2), np.zeros((1, 3), dtype=int))
