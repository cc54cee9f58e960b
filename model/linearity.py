"""Transition levels, DNL and INL of the static converter."""

import numpy as np

from .converter import CODES

BISECTIONS = 40


def transition_levels(converter):
    """Differential input at which the code first reaches k, for k = 1..1023, with noise off.

    A binary successive-approximation converter's transfer is monotonic, so each level is found by
    bisection over an input range wider than full scale.
    """
    targets = np.arange(1, CODES)
    low = np.full(targets.size, -1.1 * converter.reference)
    high = np.full(targets.size, 1.1 * converter.reference)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        reached = converter.convert(middle, noisy=False) >= targets
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return (low + high) / 2


def dnl_inl(levels):
    """DNL of codes 1..1022 and INL of codes 1..1023 in LSB, against the end-point line."""
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return dnl, inl
