"""Long records on the model, too long for sign-off: a 64k-point sine at several levels."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .agree import converter_from
from .blocks import BlockRunError
from .linearity import dnl_inl, transition_levels
from .spectrum import sine_input, sndr_db

POINTS = 65536
CYCLES = 2609
LEVELS_DBFS = (-1.0, -6.0, -20.0, -40.0, -60.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.long")
    parser.add_argument("folder", help="a model run folder of signoff, holding header.spice and cells.spice")
    parser.add_argument("--temperature", type=float, required=True)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    try:
        converter = converter_from(folder / "header.spice", folder / "cells.spice", folder / "long",
                                   options.temperature, seed=options.seed)
    except BlockRunError as error:
        print(f"long: {error}", file=sys.stderr)
        return 1

    print(f"note: model, {POINTS} points, {CYCLES} cycles at 500 kS/s, noise seed {options.seed}, "
          f"blocks from {folder}")
    dnl, inl = dnl_inl(transition_levels(converter))
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4g}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4g}")
    for level in LEVELS_DBFS:
        codes = converter.convert(sine_input(converter.reference, level, POINTS, CYCLES))
        print(f"sndr_{abs(level):g}_dbfs_db = {sndr_db(codes, CYCLES):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
