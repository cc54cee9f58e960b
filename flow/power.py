"""Power of the routed logic at typical from a gate-level run of the convert bench's conversions, taken with
the corrected Liberty copy, and the cross-check of that copy against the kit's cells on transistors."""

import math
import os
import pathlib
import re
import subprocess
import sys

from measure.cpu import process_seconds

from .cells import cell_figures, corrected_typ_liberty, power_row
from .sta import RESULTS, WORK, FlowError, check_annotation, design_commands, liberty, required, run_sta

BENCH = pathlib.Path("flow/power_bench.v")
SCOPE = "power_bench/core"
CONVERSIONS = 4
OUTPUT = WORK / "logic_power.txt"


def read_logic_power(path=OUTPUT):
    """The logic's power in uW from the last line of the power report."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    match = re.fullmatch(r"logic_power_uw = (\S+)", lines[-1].strip()) if lines else None
    if not match:
        raise FlowError(f"{path} does not end with 'logic_power_uw = <number>'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FlowError(f"{path} gives {match.group(1)!r} as the power") from None
    if not (math.isfinite(value) and value > 0):
        raise FlowError(f"{path} gives {value} uW as the power")
    return value


def conversion_starts(output):
    """Times in ps at which TRACK rose, from the bench's output, checked against its own failures."""
    failures = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    if len(failures) != 1:
        raise FlowError("the gate-level run printed no failure count")
    if int(failures[0]):
        errors = [line for line in output.splitlines() if line.startswith("error:")]
        raise FlowError(f"the gate-level run failed {failures[0]} checks: {'; '.join(errors)}")
    starts = [int(value) for value in re.findall(r"^conversion_start_ps = (\d+)$", output, re.MULTILINE)]
    if len(starts) != CONVERSIONS:
        raise FlowError(f"the gate-level run started {len(starts)} conversions, {CONVERSIONS} expected")
    return starts


def window_vcd(lines, start, end):
    """A VCD that holds the values at start and every change up to end, both in the file's units.

    OpenSTA takes the first and last time stamps as the span of its activity, so the
    changes at start itself are folded into the initial values and the file ends on end.
    """
    header = []
    lines = iter(lines)
    for line in lines:
        header.append(line)
        if line.strip().startswith("$enddefinitions"):
            break
    else:
        raise FlowError("the VCD has no $enddefinitions")
    values = {}
    body = []
    time = None
    for line in lines:
        text = line.strip()
        if not text or text.startswith("$"):
            continue
        if text.startswith("#"):
            try:
                time = int(text[1:])
            except ValueError:
                raise FlowError(f"the VCD has a garbled time stamp {text!r}") from None
            if time > end:
                break
            if time > start:
                body.append(text)
            continue
        if time is None:
            raise FlowError("the VCD has a value change before its first time stamp")
        if text[0] in "bBrR":
            parts = text.split()
            if len(parts) != 2:
                raise FlowError(f"the VCD has a garbled vector change {text!r}")
            identifier = parts[1]
        else:
            identifier = text[1:]
        if time <= start:
            values[identifier] = text
        else:
            body.append(text)
    if time is None or time < end:
        raise FlowError(f"the VCD ends at {time} before the window's end {end}")
    if not values:
        raise FlowError("the VCD has no values at the window's start")
    if f"#{end}" not in body:
        body.append(f"#{end}")
    return header + [f"#{start}", "$dumpvars"] + list(values.values()) + ["$end"] + body


def total_power_w(report):
    """Total power in W from report_power."""
    return power_row(report)[3]


def check_activity(text):
    """Every pin's activity must come from the VCD, none from a default."""
    counts = dict(re.findall(r"^(vcd|unannotated|user|default|constant|propagated)\s+(\d+)$",
                             text, re.MULTILINE))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError("the activity annotation report is missing or garbled")
    others = {origin: int(count) for origin, count in counts.items() if origin != "vcd" and int(count)}
    if int(counts["vcd"]) == 0 or others:
        raise FlowError(f"pins without VCD activity: {others}")


def simulate(folder):
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [required(BENCH), required(RESULTS / "6_final.v"),
               required(cells / "sg13g2_stdcell.v"), required(cells / "sg13g2_udp.v")]
    program = folder / "power_bench.vvp"
    commands = [
        ["iverilog", "-g2012", "-o", str(program.resolve())] + [str(source.resolve()) for source in sources],
        ["vvp", "-n", str(program.resolve())],
    ]
    outputs = []
    for command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {folder / command[0]}.log")
        outputs.append(result.stdout)
    return outputs[-1]


def report_power(folder, window, library, name):
    commands = "\n".join([
        design_commands("typ", library),
        "report_parasitic_annotation -report_unannotated",
        f"read_vcd -scope {SCOPE} {window.resolve()}",
        "report_activity_annotation",
        "report_power -digits 6",
    ])
    output = run_sta(commands, folder, name)
    check_annotation(output)
    check_activity(output)
    report = output[output.index("Group "):output.index("sta script finished")].rstrip()
    return report, 1e6 * total_power_w(report)


def measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    starts = conversion_starts(simulate(folder))
    start, end = starts[0], starts[-1]
    with open(required(folder / "power_bench.vcd")) as handle:
        window = window_vcd(handle, start, end)
    (folder / "window.vcd").write_text("\n".join(window) + "\n")

    # the kit's Liberty adds a pin's default internal power table to the conditional one that
    # applies, so the figure is taken with a copy in which the default covers only what is left
    corrected = corrected_typ_liberty(folder)
    report, power_uw = report_power(folder, folder / "window.vcd", corrected.resolve(), "power")
    _, kit_uw = report_power(folder, folder / "window.vcd", liberty("typ"), "power_kit")
    heading = (f"routed logic at typical ({corrected.name}, made from the kit's "
               f"{liberty('typ').name}), extracted parasitics, "
               f"activity from the gate-level run from {start / 1e6:g} us to {end / 1e6:g} us "
               f"(start of the first to the start of the last of {CONVERSIONS} conversions)")
    text = (f"{heading}\n\n{report}\n\nwith the kit's Liberty as it is: {kit_uw:.6g} uW\n\n"
            f"logic_power_uw = {power_uw:.6g}\n")
    return text, {"logic_power_uw": power_uw, "logic_power_kit_uw": kit_uw}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK / "power"
    output = folder / OUTPUT.name if os.environ.get("SIGNOFF_DIR") else OUTPUT
    try:
        text, figures = measure(folder)
        figures.update(cell_figures(folder / "cells"))
    except (FlowError, OSError) as error:
        print(f"flow.power: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(text)
    for name, value in figures.items():
        if name != "logic_power_uw":
            print(f"{name} = {value:.6g}")
        if name.endswith("_ratio"):
            print(f"cell_power_ratio = {value:.6g}")
    print(f"cpu_s = {process_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
