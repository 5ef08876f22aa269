# ============================================================================
# spectrum.py
# SNDR and SFDR of coherent records
# ============================================================================

import math

import numpy as np


class SpectrumError(Exception):
    pass


def odd_bin(length, frequency, rate):
    """The odd bin nearest a frequency, the lower one on a tie."""
    exact = frequency / rate * length
    lower = 2 * math.floor((exact - 1) / 2) + 1
    return lower if exact - lower <= lower + 2 - exact else lower + 2


def power_spectrum(codes, signal_bin):
    record = np.asarray(codes, dtype=float)
    length = len(record)
    if length < 8 or not 0 < signal_bin < length / 2:
        raise SpectrumError("record too short or signal bin out of range")
    return np.abs(np.fft.fft(record - np.mean(record)))**2


def sndr(codes, signal_bin):
    """SNDR in dB; the signal is one bin and its image, the rest is every other bin but DC."""
    power = power_spectrum(codes, signal_bin)
    signal = power[signal_bin] + power[len(power) - signal_bin]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise SpectrumError("no noise in the record")
    return 10 * math.log10(signal / rest)


def sfdr(codes, signal_bin):
    """SFDR in dB: the signal against the largest other bin, each with its image."""
    power = power_spectrum(codes, signal_bin)
    length = len(power)
    folded = power[1:length // 2 + 1].copy()
    folded[:length // 2 - 1] += power[length - 1:length // 2:-1]
    signal = folded[signal_bin - 1]
    folded[signal_bin - 1] = 0
    spur = folded.max()
    if spur <= 0:
        raise SpectrumError("no spur in the record")
    return 10 * math.log10(signal / spur)
