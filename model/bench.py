"""The model bench: block runs at the corner and sample, then linearity and SNDR from the model."""

import argparse
import os
import sys

import numpy as np

from measure.cpu import process_seconds

from .agree import converter_from
from .blocks import BlockRunError
from .linearity import dnl_inl, transition_levels
from .spectrum import CYCLES, input_frequency, sine_input, sndr_db

NOISE_SEED = 20261222


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise BlockRunError(f"{name} is not set; the bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--level-dbfs", type=float, default=-1.0)
    options = parser.parse_args(argv)
    try:
        reference = float(environment("SIGNOFF_VREF"))
        reset_level = float(environment("SIGNOFF_VRST"))
        common_mode = float(environment("SIGNOFF_VCM"))
        temperature = float(environment("SIGNOFF_TEMP"))
        sample = os.environ.get("SIGNOFF_SEED") or "0"

        # the noise draws take their own seed, fixed and distinct for every mismatch sample
        seed = NOISE_SEED + int(sample)
        converter = converter_from(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                   environment("SIGNOFF_DIR"), temperature, reference, reset_level,
                                   common_mode, seed=seed)
    except BlockRunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    dac, comparator = converter.dac, converter.comparator
    levels = transition_levels(converter)
    dnl, inl = dnl_inl(levels)
    codes = converter.convert(sine_input(reference, options.level_dbfs))
    sndr = sndr_db(codes, CYCLES)

    print("note: every figure below is from the Python model, with parameters from block runs "
          "on the extracted DAC and the comparator schematic at this corner and sample")
    print(f"note: noise seed {seed}, ngspice mismatch sample {sample}")
    figures = {
        "sndr_db": sndr,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "input_khz": input_frequency() / 1e3,
        "raw_offset_mv": 1e3 * comparator.raw_offset,
        "residual_offset_mv": 1e3 * comparator.residual_offset,
        "trim_code": comparator.tracked_code(),
        "trim_range_mv": 1e3 * min(abs(comparator.trim_offsets[0] - comparator.raw_offset),
                                   abs(comparator.trim_offsets[-1] - comparator.raw_offset)),
        "noise_uv": 1e6 * comparator.noise,
        "ktc_uv": 1e6 * float(np.sqrt(1.380649e-23 * (temperature + 273.15) / dac.node_capacitance()[0])),
        "top_mp_ff": 1e15 * dac.node_capacitance()[0],
        "top_lp_ff": 1e15 * dac.node_capacitance()[1],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {process_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
