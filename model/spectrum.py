"""Coherent sine through the converter and its SNDR."""

import numpy as np

POINTS = 4096
CYCLES = 163
SAMPLE_RATE = 500e3


def sine_input(reference, level_dbfs=-1.0, points=POINTS, cycles=CYCLES):
    amplitude = reference * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def sndr_db(codes, cycles):
    """Signal bin against every other bin but DC, one-sided, with no window (the record is coherent)."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * np.log10(signal / rest)


def input_frequency(points=POINTS, cycles=CYCLES, sample_rate=SAMPLE_RATE):
    return cycles * sample_rate / points
