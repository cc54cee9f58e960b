"""Datasheet plots from one signoff run: DNL and INL, the output spectrum, residual offsets."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.agree import converter_from  # noqa: E402
from model.blocks import BlockRunError  # noqa: E402
from model.linearity import dnl_inl, transition_levels  # noqa: E402
from model.spectrum import CYCLES, POINTS, sine_input  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


class FigureError(Exception):
    pass


def printed(path, name):
    """A value that a run printed as 'name = number'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) == name:
            return float(found.group(2))
    raise FigureError(f"{path} has no line '{name} = number'")


def model_run(folder, temperature, seed):
    """The model with block runs on the cells and header of one model run folder."""
    folder = Path(folder)
    try:
        return converter_from(folder / "header.spice", folder / "cells.spice", folder / "figures", temperature,
                              seed=seed)
    except BlockRunError as error:
        raise FigureError(f"{folder}: {error}") from None


def linearity_plot(converter, output, title):
    dnl, inl = dnl_inl(transition_levels(converter))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(np.arange(1, 1023), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, 1024), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def spectrum_plot(converter, output, title):
    codes = converter.convert(sine_input(converter.reference)).astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[CYCLES]
    sndr = 10 * np.log10(signal / (power[1:].sum() - signal))
    frequency = np.arange(power.size) * 500.0 / POINTS
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / signal + 1e-20) - 1, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title(f"{title}, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return sndr


def offset_plot(spec, output, samples):
    figure, axes = plt.subplots(figsize=(6, 3))
    worst = {}
    for position, corner in enumerate(CORNERS):
        raw = [printed(spec / "trim" / f"{corner}_sample_{k}" / "run.log", "raw_offset_mv") for k in samples]
        residual = [printed(spec / "trim" / f"{corner}_sample_{k}" / "run.log", "residual_mv") for k in samples]
        axes.scatter(np.full(len(raw), position - 0.1), raw, marker="o", s=12, color="tab:gray",
                     label="before trim" if position == 0 else None)
        axes.scatter(np.full(len(residual), position + 0.1), residual, marker="x", s=16, color="tab:blue",
                     label="after trim, magnitude" if position == 0 else None)
        worst[corner] = max(abs(value) for value in residual)
    axes.axhline(2, color="tab:red", linewidth=0.6)
    axes.axhline(-2, color="tab:red", linewidth=0.6)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("offset (mV)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.figures")
    parser.add_argument("run", help="a signoff run's output folder, holding spec/")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the model plots")
    parser.add_argument("--offset-samples", type=int, default=8)
    options = parser.parse_args(argv)
    spec = Path(options.run) / "spec"
    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        converter = model_run(spec / "model" / f"typ_sample_{options.sample}", 27.0, 1)
        dnl, inl = linearity_plot(converter, output / "linearity.png",
                                  f"model, typ, mismatch sample {options.sample}")
        hot = model_run(spec / "model" / f"typ_temp_125_sample_{options.sample}", 125.0, 1)
        sndr = spectrum_plot(hot, output / "spectrum.png",
                             f"model, typ at 125 C, sample {options.sample}, 19.9 kHz at -1 dBFS")
        worst = offset_plot(spec, output / "offsets.png", range(1, options.offset_samples + 1))
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"sndr_db = {sndr:.4g}")
    for corner, value in worst.items():
        print(f"residual_{corner}_mv = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
