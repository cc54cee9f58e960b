"""The model beside a whole-circuit run: block runs with that run's header and cells, then its inputs."""

from pathlib import Path

import numpy as np

from .blocks import BlockRunError, run
from .converter import Converter

CELLS = ".include cells.spice"


def header_of(deck_path, folder):
    """The models, options, temperature and parameters that signoff put above the cells of a deck."""
    lines = []
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read {deck_path}: {error.strerror}") from None
    for line in text.splitlines()[1:]:
        if line.strip().lower() == CELLS:
            break
        lines.append(line)
    else:
        raise BlockRunError(f"{deck_path} has no '{CELLS}' line after its header")
    if not any(line.lower().startswith(".lib") for line in lines):
        raise BlockRunError(f"{deck_path} has no model library above its cells")
    header = Path(folder) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(lines) + "\n")
    return header


def converter_from(header, netlist, folder, temperature, reference=0.9, reset_level=0.3, common_mode=0.45,
                   input_shift=0.0, seed=1):
    """The model with block runs in folder on a header and a cells netlist."""
    blocks = run(header, netlist, folder, reference, reset_level, input_shift)
    return Converter(blocks.dac(), blocks.comparator(), temperature, common_mode, seed)


def model_codes(run_folder, differentials, reference, reset_level, common_mode, temperature, input_shift):
    """Codes of the model, noise off, for the inputs that a run sampled, with block runs on its cells."""
    run_folder = Path(run_folder)
    folder = run_folder / "model"
    header = header_of(run_folder / "run.sp", folder)
    netlist = run_folder / "cells.spice"
    if not netlist.exists():
        raise BlockRunError(f"{netlist} is missing")
    converter = converter_from(header, netlist, folder, temperature, reference, reset_level, common_mode,
                               input_shift)
    codes = converter.convert(np.asarray(differentials, dtype=float), noisy=False)
    return codes, converter
