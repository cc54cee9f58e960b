"""Energy a clock cycle of a flop and a clock gate from OpenSTA, on the kit's and the corrected Liberty,
and from ngspice on the kit's transistor netlists."""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from measure.cpu import process_seconds

from .liberty import Condition, LibertyError, correct_liberty, parse
from .sta import FlowError, liberty, run_sta

PERIOD = 125.0
SUPPLY = 1.2
SUPPLY_RAMP = 1.0
TEMPERATURE = 25
# index points of the kit's power tables, so no figure is interpolated. 0.0966 ns is close to the
# slew of an sg13g2_buf_1 clock-tree leaf (0.104 ns into 23.4 fF in its own table), and 1 fF, the
# smallest load point, is the one nearest a short net to one or two inputs.
SLEW = 0.0966
LOAD = 0.001
# even, so the measured cycles start in the same state as the first
WARMUP = 4
MEASURED = 4
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CORRECTED = "sg13g2_stdcell_typ_1p20V_25C_corrected.lib"
FINISHED = "cell run finished"


@dataclasses.dataclass
class Case:
    name: str
    cell: str
    ports: tuple
    output: str
    static: dict
    toggled: str = ""
    follows_clock: bool = False
    # state of the clock pin's conditions whose table is printed against OpenSTA's figure
    clock_state: "dict | None" = None

    def output_after_edge(self, cycle):
        if self.toggled:
            return 1 if cycle % 2 == 0 else 0
        return self.static.get(self.output, 0)


FLOP = ("Q", "CLK", "D", "RESET_B")
GATE = ("GCLK", "CLK", "GATE")
CASES = (
    Case("dfrbpq_idle_low", "sg13g2_dfrbpq_1", FLOP, "Q", {"D": 0, "RESET_B": 1, "Q": 0},
         clock_state={"D": False, "RESET_B": True, "Q": False}),
    Case("dfrbpq_idle_high", "sg13g2_dfrbpq_1", FLOP, "Q", {"D": 1, "RESET_B": 1, "Q": 1},
         clock_state={"D": True, "RESET_B": True, "Q": True}),
    Case("dfrbpq_toggle", "sg13g2_dfrbpq_1", FLOP, "Q", {"RESET_B": 1}, toggled="D"),
    Case("lgcp_off", "sg13g2_lgcp_1", GATE, "GCLK", {"GATE": 0, "GCLK": 0}),
    Case("lgcp_on", "sg13g2_lgcp_1", GATE, "GCLK", {"GATE": 1}, follows_clock=True),
)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    path = pathlib.Path(root, "ihp-sg13g2", *parts)
    if not path.exists():
        raise FlowError(f"{path} is missing from the kit")
    return path


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


# logical waveforms

def waveforms(case, cycles, first_edge):
    """Initial value and changes (time in ns, value) of every pin, the clock rising at first_edge + k PERIOD."""
    half = PERIOD / 2
    edges = [first_edge + cycle * PERIOD for cycle in range(cycles)]
    signals = {"CLK": (0, [change for edge in edges for change in ((edge, 1), (edge + half, 0))])}
    for pin, value in case.static.items():
        signals[pin] = (value, [])
    if case.toggled:
        # the flop captures 1 at the first edge, and every change comes half a period after an edge
        signals[case.toggled] = (1, [(edge + half, cycle % 2) for cycle, edge in enumerate(edges)])
        signals[case.output] = (0, [(edge, case.output_after_edge(cycle)) for cycle, edge in enumerate(edges)])
    if case.follows_clock:
        signals[case.output] = signals["CLK"]
    return signals


def vcd(case):
    """The measured cycles as a VCD, the cell's pins under the instance's scope as well as the ports."""
    codes = {pin: chr(ord("a") + place) for place, pin in enumerate(case.ports)}
    declarations = [f"$var wire 1 {codes[pin]} {pin} $end" for pin in case.ports]
    lines = (["$timescale 1ps $end", "$scope module cell_case $end"] + declarations
             + ["$scope module dut $end"] + declarations
             + ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"])
    signals = waveforms(case, MEASURED, PERIOD / 4)
    missing = set(case.ports) - set(signals)
    if missing:
        raise FlowError(f"{case.name} gives no waveform for {', '.join(sorted(missing))}")
    lines += [f"{signals[pin][0]}{codes[pin]}" for pin in case.ports] + ["$end"]
    changes = {}
    for pin in case.ports:
        for time, value in signals[pin][1]:
            changes.setdefault(round(time * 1000), []).append(f"{value}{codes[pin]}")
    end = round(MEASURED * PERIOD * 1000)
    changes.setdefault(end, [])
    for time in sorted(changes):
        lines += [f"#{time}"] + changes[time]
    return "\n".join(lines) + "\n"


# opensta

def verilog(case):
    connections = ", ".join(f".{pin}({pin})" for pin in case.ports)
    inputs = [pin for pin in case.ports if pin != case.output]
    return "\n".join([
        f"module cell_case ({', '.join(case.ports)});",
        f"  input {', '.join(inputs)};",
        f"  output {case.output};",
        f"  {case.cell} dut ({connections});",
        "endmodule",
        "",
    ])


def power_commands(library, netlist, activity):
    # an ideal clock has no slew, so the clock is propagated and takes the port's transition
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {netlist}",
        "link_design cell_case",
        f"create_clock -name clock -period {PERIOD:g} [get_ports CLK]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {SLEW} [all_inputs]",
        f"set_load {LOAD} [all_outputs]",
        f"read_vcd -scope cell_case {activity}",
        "report_activity_annotation",
        "report_power -digits 6",
    ])


def power_row(report):
    """Internal, switching, leakage and total power in W from the Total row of report_power."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the power report has no single Total row")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise FlowError(f"the power report's Total row {found[0]} is not numbers") from None
    if not (total > 0 and math.isfinite(total)) or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power report's Total row {found[0]} does not add up")
    return internal, switching, leakage, total


def check_activity(report, pins):
    counts = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)$", report, re.MULTILINE))
    if set(counts) != {"vcd", "unannotated"}:
        raise FlowError("the activity annotation report is missing or garbled")
    if int(counts["vcd"]) != 2 * pins or int(counts["unannotated"]):
        raise FlowError(f"{counts['vcd']} pins have VCD activity and {counts['unannotated']} none, "
                        f"{2 * pins} ports and cell pins expected")


def output_transitions(case):
    return len(waveforms(case, MEASURED, PERIOD / 4).get(case.output, (0, []))[1])


def sta_energy_fj(case, library, folder, label):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell_case.v"
    netlist.write_text(verilog(case))
    activity = folder / "cell_case.vcd"
    activity.write_text(vcd(case))
    output = run_sta(power_commands(library, netlist.resolve(), activity.resolve()), folder, label)
    warnings = [line for line in output.splitlines() if line.startswith("Warning")]
    if warnings:
        raise FlowError(f"{case.name}: sta warned on {folder / label}.tcl: {warnings[0]}")
    check_activity(output, len(case.ports))
    internal, switching, leakage, total = power_row(output)

    # the transistor figure counts the load's charge from the cell's supply, so the switching
    # power must be exactly that of the port load
    expected = 0.5 * LOAD * 1e-12 * SUPPLY ** 2 * output_transitions(case) / (MEASURED * PERIOD * 1e-9)
    if abs(switching - expected) > 1e-3 * max(expected, total):
        raise FlowError(f"{case.name}: OpenSTA gives {switching:.6g} W of switching power, the port load "
                        f"{expected:.6g} W")
    return total * PERIOD * 1e-9 * 1e15


# liberty tables

def table_indices(library, table):
    index = table.complex_attribute("index_1")
    if index is None:
        templates = [group for group in library.groups
                     if group.name in ("power_lut_template", "lu_table_template")
                     and group.arguments.strip() == table.arguments.strip()]
        index = templates[0].complex_attribute("index_1") if templates else None
    return numbers(index) if index is not None else None


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise FlowError(f"a Liberty table holds {text.strip()[:60]!r}, not numbers") from None


def table_value_fj(library, group, kind):
    tables = group.children(kind)
    if len(tables) != 1:
        raise FlowError(f"an internal_power group has {len(tables)} {kind} tables")
    table = tables[0]
    values = numbers(table.complex_attribute("values") or "")
    if table.arguments.strip() == "scalar":
        if len(values) != 1:
            raise FlowError(f"a scalar {kind} table holds {len(values)} values")
        return 1e3 * values[0]
    indices = table_indices(library, table)
    if indices is None or len(indices) != len(values):
        raise FlowError(f"a {kind} table ({table.arguments.strip()}) is not one row over input transition")
    places = [place for place, index in enumerate(indices) if abs(index - SLEW) < 1e-9]
    if not places:
        raise FlowError(f"{SLEW} ns is no index point of the {kind} table ({table.arguments.strip()})")
    return 1e3 * values[places[0]]


def library_group(text):
    try:
        libraries = parse(text).children("library")
    except LibertyError as error:
        raise FlowError(f"the kit's Liberty: {error}") from None
    if len(libraries) != 1:
        raise FlowError(f"the Liberty holds {len(libraries)} libraries")
    library = libraries[0]
    if (library.complex_attribute("capacitive_load_unit") or "").replace(" ", "") != "1,pf" \
            or library.attribute("voltage_unit") != "1V":
        raise FlowError("the Liberty's energy unit is not 1 pJ (1 V and 1 pF)")
    return library


def clock_tables_fj(library, case):
    """Rise plus fall energy of the CLK pin's table for the case's state, and of the pin's default table."""
    cells = library.children("cell", case.cell)
    pins = cells[0].children("pin", "CLK") if len(cells) == 1 else []
    if len(pins) != 1:
        raise FlowError(f"the Liberty has no single {case.cell} with a CLK pin")
    applying = []
    defaults = []
    for group in pins[0].children("internal_power"):
        when = group.attribute("when")
        if when is None:
            defaults.append(group)
            continue
        try:
            if Condition(when).value(case.clock_state):
                applying.append(group)
        except (LibertyError, KeyError) as error:
            raise FlowError(f"{case.cell} CLK condition {when!r} cannot be evaluated: {error}") from None
    if len(applying) != 1 or len(defaults) != 1:
        raise FlowError(f"{case.cell} CLK has {len(applying)} tables for the state {case.clock_state} "
                        f"and {len(defaults)} without a condition, one of each expected")
    return [sum(table_value_fj(library, group, kind) for kind in ("rise_power", "fall_power"))
            for group in (applying[0], defaults[0])]


def ramps(library):
    """Full 0 to 100% rise and fall times in ns for the table slew, from the Liberty's slew thresholds."""
    if float(library.attribute("slew_derate_from_library") or 1) != 1:
        raise FlowError("the Liberty derates its slews, which the ramps do not follow")
    found = {}
    for edge in ("rise", "fall"):
        try:
            lower = float(library.attribute(f"slew_lower_threshold_pct_{edge}"))
            upper = float(library.attribute(f"slew_upper_threshold_pct_{edge}"))
        except (TypeError, ValueError):
            raise FlowError(f"the Liberty gives no slew thresholds for the {edge}") from None
        found[edge] = SLEW / ((upper - lower) / 100)
    return found


# ngspice

def pwl(initial, changes, ramp):
    points = [(0.0, 0.0)]
    if initial:
        points.append((SUPPLY_RAMP, SUPPLY))
    level = initial
    for time, value in changes:
        if value == level:
            continue
        width = ramp["rise" if value else "fall"]
        points += [(time - width / 2, level * SUPPLY), (time + width / 2, value * SUPPLY)]
        level = value
    return "pwl(" + " ".join(f"{time:.4f}n {volts:g}" for time, volts in points) + ")"


def deck(case, ramp):
    """A transistor run of the case, WARMUP cycles after the supply ramp and MEASURED cycles integrated."""
    first_edge = PERIOD
    signals = waveforms(case, WARMUP + MEASURED, first_edge)
    start = first_edge + WARMUP * PERIOD - PERIOD / 4
    end = start + MEASURED * PERIOD
    model = kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    cells = kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    nodes = " ".join(pin.lower() for pin in case.ports)
    # the cell's node charges are a few fC, under the default chgtol of 10 fC, so the truncation error
    # is held to 1e-17 C. With the default the energies came out 1 to 5% low against reltol=1e-6.
    lines = [
        f"{case.cell} energy a cycle at {1e3 / PERIOD:g} MHz, case {case.name}",
        f".lib {model} mos_tt",
        f".include {cells}",
        ".options method=gear reltol=1e-4 chgtol=1e-17",
        f".temp {TEMPERATURE}",
        "",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g}n {SUPPLY})",
        "vss vss 0 0",
    ]
    for pin in case.ports:
        if pin != case.output:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(*signals[pin], ramp)}")
    lines += [
        f"xdut {nodes} vdd vss {case.cell}",
        f"cload {case.output.lower()} 0 {LOAD * 1e3:g}f",
        "",
        ".control",
        f"tran 10p {end + PERIOD / 8:g}n 0 1n",
        f"meas tran charge integ i(vdd) from={start:g}n to={end:g}n",
        f"let energy_fj = -charge * {SUPPLY} * 1e15 / {MEASURED}",
        "print energy_fj",
    ]
    samples = []
    for cycle in range(WARMUP, WARMUP + MEASURED):
        edge = first_edge + cycle * PERIOD
        for phase, clock in ((PERIOD / 4, 1), (3 * PERIOD / 4, 0)):
            expected = clock if case.follows_clock else case.output_after_edge(cycle)
            samples.append((f"sample_{len(samples)}", expected))
            lines.append(f"meas tran {samples[-1][0]} find v({case.output.lower()}) at={edge + phase:g}n")
    lines += ["rusage time", f"echo {FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines), samples


def spiceinit():
    osdi = kit_file("libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise FlowError(f"{osdi / name} is missing from the kit")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def spice_energy_fj(case, ramp, folder, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    text, samples = deck(case, ramp)
    path = folder / f"{case.name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"cannot run ngspice: {error.strerror}") from None
    output = result.stdout + result.stderr
    log = folder / f"{case.name}.log"
    log.write_text(output)
    if result.returncode != 0 or FINISHED not in result.stdout:
        raise FlowError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise FlowError(f"ngspice, {case.name}: {line.strip()}")
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            raise FlowError(f"ngspice, {case.name}: {name} = {value!r} is not a number") from None
    for name, expected in samples:
        if name not in values:
            raise FlowError(f"ngspice, {case.name}: {name} was not measured, see {log}")
        if abs(values[name] - expected * SUPPLY) > 0.1 * SUPPLY:
            raise FlowError(f"ngspice, {case.name}: {case.output} is {values[name]:.3g} V at {name}, "
                            f"{expected * SUPPLY:g} V expected")
    energy = values.get("energy_fj")
    if energy is None or not (math.isfinite(energy) and energy > 0):
        raise FlowError(f"ngspice, {case.name}: no positive energy_fj, see {log}")
    return energy


# liberty copies

def read_warnings(library, folder, name):
    output = run_sta(f"read_liberty {library}", folder, name)
    warnings = []
    for line in output.splitlines():
        if line.startswith("Warning"):
            line = line.replace(str(library), "LIBERTY")
            warnings.append(re.sub(r"\bline \d+", "line", line))
    return warnings


def corrected_typ_liberty(folder):
    """The kit's typical Liberty with its unconditional internal power tables corrected, written to folder."""
    folder = pathlib.Path(folder)
    source = liberty("typ")
    output = folder / CORRECTED
    try:
        correct_liberty(source, output)
    except LibertyError as error:
        raise FlowError(f"{source}: {error}") from None
    original = read_warnings(source, folder, "read_kit")
    corrected = read_warnings(output.resolve(), folder, "read_corrected")
    new = [line for line in corrected if line not in original]
    if new:
        raise FlowError(f"OpenSTA warns on {output} as it does not on the kit's file: {new[0]}")
    return output


def cell_figures(folder):
    """Energy a cycle in fJ of every case from both Liberty files and from ngspice, with the ratios."""
    folder = pathlib.Path(folder)
    tool("sta")
    ngspice = tool("ngspice")
    original = liberty("typ")
    corrected = corrected_typ_liberty(folder)
    library = library_group(original.read_text())
    ramp = ramps(library)
    values = {}
    for case in CASES:
        run = folder / case.name
        kit = sta_energy_fj(case, original, run, "sta_kit")
        fixed = sta_energy_fj(case, corrected.resolve(), run, "sta_corrected")
        transistor = spice_energy_fj(case, ramp, run, ngspice)
        values[f"{case.name}_kit_fj"] = kit
        values[f"{case.name}_corrected_fj"] = fixed
        values[f"{case.name}_transistor_fj"] = transistor
        if case.clock_state:
            table, default = clock_tables_fj(library, case)
            values[f"{case.name}_clk_table_fj"] = table
            values[f"{case.name}_clk_default_fj"] = default
        values[f"{case.name}_ratio"] = fixed / transistor
    return values


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/cells")
    try:
        values = cell_figures(folder)
    except (FlowError, OSError) as error:
        print(f"flow.cells: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
        if name.endswith("_ratio"):
            print(f"cell_power_ratio = {value:.6g}")
    print(f"cpu_s = {process_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
