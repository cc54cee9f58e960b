"""Figures of the whole-circuit runs, read from the waveform table that the deck writes."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from .waves import WaveError, Waves, code_from_bits, corner_value, ideal_code, run_file

OUTPUT_BITS = [f"dout{bit}" for bit in range(9, -1, -1)]
TRIM_BITS = [f"trim{bit}" for bit in range(5, -1, -1)]
DECISION_CYCLES = 10
DONE_CYCLE = 13


class Conversion:
    def __init__(self, done, sampled, code, differential, ideal):
        self.done = done
        self.sampled = sampled
        self.code = code
        self.differential = differential
        self.ideal = ideal

    @property
    def error(self):
        return abs(self.code - self.ideal)


def conversions(waves, period, reference, threshold):
    """Every conversion that DONE marks: the code read in the middle of the pulse, the input sampled 10 cycles earlier."""
    found = []
    for done in waves.crossings("done", threshold, "rise"):
        sampled = done - DECISION_CYCLES * period
        middle = done + period / 2
        if sampled < waves.time[0] or middle > waves.time[-1]:
            continue
        code = code_from_bits([waves.at(bit, middle) for bit in OUTPUT_BITS], threshold)
        differential = waves.at("inps", sampled) - waves.at("inns", sampled)
        found.append(Conversion(done, sampled, code, differential, ideal_code(differential, reference)))
    return found


def releases(waves, threshold):
    """Rising edges of RST_N at the core's pin."""
    return waves.crossings("rst_n", threshold, "rise")


def ready_cycles(waves, period, threshold, release):
    """Clock cycles from a release of RST_N to the next rise of READY."""
    rises = [time for time in waves.crossings("ready", threshold, "rise") if time > release]
    if not rises:
        raise WaveError(f"READY never rose after the release of RST_N at {release:.4g} s")
    return (rises[0] - release) / period


def trim_code(waves, when, threshold):
    """Trim code at a time; a bit between 10% and 90% of the rail is not a logic level and fails."""
    levels = [waves.at(bit, when) for bit in TRIM_BITS]
    for bit, level in zip(TRIM_BITS, levels):
        if 0.2 * threshold < level < 1.8 * threshold:
            raise WaveError(f"{bit} is at {level:.3g} V at {when:.4g} s, between the logic levels")
    return code_from_bits(levels, threshold)


def supplies():
    return {"sup": "vsup#branch", "refs": "vrefs#branch", "rsts": "vrsts#branch"}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def convert_figures(waves, period, reference, expected, options=None):
    threshold = waves["sup"][-1] / 2
    found = conversions(waves, period, reference, threshold)
    if len(found) != expected:
        raise WaveError(f"{len(found)} conversions were read, {expected} expected")
    release = releases(waves, threshold)
    if len(release) != 1:
        raise WaveError(f"RST_N rose {len(release)} times, once expected")
    first_start = found[0].done - DONE_CYCLE * period
    last_start = found[-1].done - DONE_CYCLE * period
    figures = {
        "code_error_lsb": max(conversion.error for conversion in found),
        "ready_cycles": ready_cycles(waves, period, threshold, release[0]),
        "trim_code": trim_code(waves, found[-1].done + period / 2, threshold),
    }
    for number, conversion in enumerate(found, start=1):
        figures[f"code_{number}"] = conversion.code
        figures[f"ideal_{number}"] = conversion.ideal
        figures[f"trim_at_done_{number}"] = trim_code(waves, conversion.done + period / 2, threshold)
    for node in ("lp", "ln", "mp", "mn"):
        figures[f"lowest_{node}_v"] = waves.lowest(f"xcore.top_{node}", first_start, waves.time[-1])
    figures["lowest_l_v"] = min(figures["lowest_lp_v"], figures["lowest_ln_v"])
    figures["analog_power_uw"] = 1e6 * waves.mean_power(supplies(), first_start, last_start)
    if options is not None and options.agree:
        figures.update(agreement(found, options))
        figures["trim_code_diff"] = abs(figures["model_trim_code"] - figures["trim_code"])
    if options is not None and options.logic_power and os.environ.get("SIGNOFF_CORNER", "typ") == "typ":
        figures.update(total_power(figures["analog_power_uw"], options.logic_power))
    return figures


def total_power(analog, report):
    """The analog blocks' power and the routed logic's from OpenSTA at the typical Liberty, 1.2 V."""
    from flow.power import FlowError, read_logic_power
    try:
        logic = read_logic_power(report)
    except FlowError as error:
        raise WaveError(f"logic power: {error}") from None
    return {"logic_power_uw": logic, "power_uw": analog + logic}


def agreement(found, options):
    """The model's codes for the same sampled inputs, with block runs on the run's own cells."""
    from model.agree import model_codes
    from model.blocks import BlockRunError
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("the agreement needs $SIGNOFF_DIR, the folder of the run")
    try:
        codes, converter = model_codes(
            folder, [conversion.differential for conversion in found], options.reference,
            environment_value("SIGNOFF_VRST"), environment_value("SIGNOFF_VCM"),
            environment_value("SIGNOFF_TEMP"), run_input_shift(Path(folder) / "run.log"))
    except BlockRunError as error:
        raise WaveError(f"model: {error}") from None
    figures = {f"model_code_{number}": int(code) for number, code in enumerate(codes, start=1)}
    figures["model_trim_code"] = converter.comparator.tracked_code()
    figures["code_diff_lsb"] = max(abs(int(code) - conversion.code) for code, conversion in zip(codes, found))
    return figures


def run_input_shift(log):
    """The comparator's input threshold shift in V that the deck printed as input_shift_v."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"cannot read the run's log {log}: {error.strerror}") from None
    found = re.findall(r"^input_shift_v\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise WaveError(f"the run's log {log} gives input_shift_v {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveError(f"the run's log gives input_shift_v = {found[0]!r}") from None
    if not math.isfinite(value):
        raise WaveError(f"the run's log gives input_shift_v = {value}")
    return value


def environment_value(variable):
    try:
        return float(os.environ[variable])
    except (KeyError, ValueError):
        raise WaveError(f"{variable} is not set to a number") from None


def arguments(argv, program, counted):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{program}")
    parser.add_argument("table", help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    if counted:
        parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--period", type=float, default=125e-9)
    parser.add_argument("--reference", type=float, default=None, help="VREF; default $SIGNOFF_VREF")
    if counted:
        parser.add_argument("--agree", action="store_true",
                            help="run the model on the same inputs with block runs on the run's cells")
        parser.add_argument("--logic-power", default=None,
                            help="the routed logic's power report, added at the typical corner")
    options = parser.parse_args(argv)
    options.reference = corner_value(parser, options.reference, "SIGNOFF_VREF", "--reference")
    options.table = run_file(options.table)
    return options


def command(argv, program, figures, counted=False):
    """Read the table a run wrote, print its figures, and return the exit status."""
    options = arguments(argv, program, counted)
    try:
        report(figures(Waves.read(options.table), options))
    except WaveError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command(argv, "convert", lambda waves, options: convert_figures(
        waves, options.period, options.reference, options.conversions, options), counted=True)


if __name__ == "__main__":
    sys.exit(main())
