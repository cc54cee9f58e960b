"""Figures of the restart run: over-range inputs, then RST_N pulled low in the middle of a conversion."""

import sys

from .convert import DONE_CYCLE, command, conversions, ready_cycles, releases
from .waves import WaveError


def restart_figures(waves, period, reference):
    threshold = waves["sup"][-1] / 2
    release = releases(waves, threshold)
    if len(release) != 2:
        raise WaveError(f"RST_N rose {len(release)} times, twice expected")
    found = conversions(waves, period, reference, threshold)
    before = [conversion for conversion in found if conversion.done < release[1]]
    after = [conversion for conversion in found if conversion.done > release[1]]
    if len(before) != 2 or len(after) != 1:
        raise WaveError(f"{len(before)} conversions before the second release and {len(after)} after, 2 and 1 expected")
    high, low = sorted(before, key=lambda conversion: conversion.differential, reverse=True)
    if not high.differential > reference > -reference > low.differential:
        raise WaveError("the first two inputs are not beyond full scale on either side")
    fall = [time for time in waves.crossings("rst_n", threshold, "fall") if release[0] < time < release[1]]
    if len(fall) != 1:
        raise WaveError(f"RST_N fell {len(fall)} times between the releases, once expected")
    last_done = before[-1].done
    if not last_done + (16 - DONE_CYCLE) * period < fall[0] < last_done + (16 - DONE_CYCLE + 13) * period:
        raise WaveError("RST_N did not fall during the bit cycles of the third conversion")
    ready_low = waves.at("ready", (fall[0] + release[1]) / 2) < threshold
    return {
        "overrange_high_code": high.code,
        "overrange_low_code": low.code,
        "ready_cleared": int(ready_low),
        "recal_ready_cycles": ready_cycles(waves, period, threshold, release[1]),
        "restart_code_error_lsb": after[0].error,
        "restart_code": after[0].code,
    }


def main(argv=None):
    return command(argv, "restart", lambda waves, options: restart_figures(waves, options.period, options.reference))


if __name__ == "__main__":
    sys.exit(main())
