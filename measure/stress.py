"""Largest terminal voltages of the converter's transistors by group, and the lowest top plates, in the stress run."""

import argparse
import os
import sys

import numpy as np

from .waves import WaveError, Waves, corner_value, run_file

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "0"


class NetlistError(Exception):
    """A netlist the measure reads is missing or lacks a line it needs."""


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments and inline comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(path, name):
    """Ports and element lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise NetlistError(f"{path} has no complete .subckt {name}")


def instance(lines, name, cell):
    """Nets of the instance `name` of `cell` among element lines."""
    for words in lines:
        if words[0] == name:
            if words[-1] != cell:
                raise NetlistError(f"{name} is an instance of {words[-1]}, not {cell}")
            return words[1:-1]
    raise NetlistError(f"no instance {name} of {cell}")


def transistors(path, cell):
    """Name, drain, gate and source of every MOS of one cell, with the cell's port list."""
    ports, body = subcircuit(path, cell)
    found = [(words[0], words[1], words[2], words[3]) for words in body
             if len(words) > 5 and words[5] in MOS_MODELS]
    if not found:
        raise NetlistError(f"{path} holds no sg13_lv transistor in {cell}")
    return ports, found


def cell_nodes(deck_file, levels):
    """Map from the innermost cell's node names to the bench's, with the cell's transistors.

    levels runs from the bench down, one (file, cell, instance) a level; a net of a level that is
    not one of its ports is named by the instance path, as ngspice names it.
    """
    lines = [line.split() for line in logical_lines(deck_file)]
    names, path = {}, ""
    for index, (path_file, cell, name) in enumerate(levels):
        ports, body = subcircuit(path_file, cell)
        nets = instance(lines, name, cell)
        if len(nets) != len(ports):
            raise NetlistError(f"{name} has {len(nets)} nets for the {len(ports)} ports of {cell}")
        if index == 0:
            names = dict(zip(ports, nets))
        else:
            names = {port: names.get(net, f"{path}.{net}") for port, net in zip(ports, nets)}
        path = f"{path}.{name}" if path else name
        lines = body
    _, devices = transistors(levels[-1][0], levels[-1][1])
    for _, drain, gate, source in devices:
        for node in (drain, gate, source):
            names.setdefault(node, f"{path}.{node}")
    return names, devices


# cells whose transistors are measured, by group, and the levels that are walked to reach them
GROUPS = {
    "sampler": "sampler",
    "top_reset": "top_reset",
    "drive_enable": "drive_enable",
    "driver": "driver",
    "driver_lsb": "driver",
    "comparator": "comparator",
    "trim_array": "trim_array",
}
LEVELS = ("frontend", "dac_array")
KIT_PREFIX = "sg13g2_"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
L_NODES = ("top_lp", "top_ln")
M_NODES = ("top_mp", "top_mn")


def kit_cells():
    """The kit's standard-cell netlist, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    return f"{root}/{KIT_CELLS}"


def measured_instances(deck_file, spice):
    """Group and hierarchy of every instance of a measured cell in a deck, walking down through LEVELS.

    The kit's standard cells inside a measured cell form a group of their own, named after it.
    """
    found = []

    def walk(lines, above):
        for words in lines:
            if not words[0].lower().startswith("x"):
                continue
            cell = words[-1]
            if cell not in LEVELS and cell not in GROUPS:
                continue
            path = f"{spice}/{cell}.spice"
            level = above + [(path, cell, words[0])]
            if cell in LEVELS:
                walk(subcircuit(path, cell)[1], level)
                continue
            found.append((GROUPS[cell], level))
            for inner in subcircuit(path, cell)[1]:
                if inner[0].lower().startswith("x") and inner[-1].startswith(KIT_PREFIX):
                    found.append((f"{GROUPS[cell]}_cells", level + [(kit_cells(), inner[-1], inner[0])]))

    walk([line.split() for line in logical_lines(deck_file)], [])
    if not found:
        raise NetlistError(f"{deck_file} holds no instance of {', '.join(GROUPS)}")
    return found


def groups_of(deck_file, spice):
    """Node maps and transistors of every measured instance, keyed by group and instance path."""
    groups = {}
    for group, levels in measured_instances(deck_file, spice):
        path = ".".join(name for _, _, name in levels)
        groups.setdefault(group, {})[path] = cell_nodes(deck_file, levels)
    return groups


def nets(groups):
    """Every bench net that the measure reads, ground left out, in a stable order."""
    found = set(L_NODES + M_NODES + ("vdd",))
    for instances in groups.values():
        for names, _ in instances.values():
            found.update(net for net in names.values() if net != GROUND)
    return sorted(found)


def worst(waves, names, devices, path, keep=None):
    """Largest |Vgs|, |Vgd| or |Vds| of an instance's transistors over the kept samples (default the whole
    run), with where and when it was."""
    def volts(node):
        net = names[node]
        return np.zeros_like(waves.time) if net == GROUND else waves[net]

    if keep is None:
        keep = np.ones_like(waves.time, dtype=bool)
    time = waves.time[keep]
    best = (-1.0, "", "", 0.0)
    for device, drain, gate, source in devices:
        for pair, high, low in (("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)):
            values = np.abs(volts(high) - volts(low))[keep]
            if not values.size:
                continue
            index = int(values.argmax())
            if values[index] > best[0]:
                best = (float(values[index]), f"{path}.{device}", pair, float(time[index]))
    return best


def stress_figures(waves, groups, supply):
    """Largest device voltage by group and over all, its margin below supply + 0.1 V, and the lowest L and M."""
    figures, places = {}, {}
    peak = (-1.0, "", "", 0.0)
    for group, instances in groups.items():
        group_worst = max(worst(waves, names, devices, path) for path, (names, devices) in instances.items())
        figures[f"stress_{group}_v"] = group_worst[0]
        figures[f"stress_{group}_margin_v"] = supply + 0.1 - group_worst[0]
        places[group] = group_worst[1:]
        peak = max(peak, group_worst)
    figures["stress_peak_v"] = peak[0]
    figures["stress_margin_v"] = supply + 0.1 - peak[0]
    places["peak"] = peak[1:]
    figures["lowest_l_v"] = min(float(waves[node].min()) for node in L_NODES)
    figures["lowest_m_v"] = min(float(waves[node].min()) for node in M_NODES)
    return figures, places


def save_lines(groups, width=100):
    """.save lines for every net that the measure reads."""
    lines, line = [], ".save"
    for net in nets(groups):
        word = f" v({net})"
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += word
    lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress")
    parser.add_argument("table", nargs="?", help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--deck", required=True, help="the bench deck")
    parser.add_argument("--spice", default="spice", help="folder of the cells")
    parser.add_argument("--supply", type=float, default=None, help="VDD; default $SIGNOFF_VDD")
    parser.add_argument("--save", action="store_true", help="print the deck's .save lines and stop")
    options = parser.parse_args(argv)
    try:
        groups = groups_of(options.deck, options.spice)
        if options.save:
            print("\n".join(save_lines(groups)))
            return 0
        if options.table is None:
            parser.error("a table is needed unless --save is given")
        options.supply = corner_value(parser, options.supply, "SIGNOFF_VDD", "--supply")
        figures, places = stress_figures(Waves.read(run_file(options.table)), groups, options.supply)
    except (WaveError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    devices = sum(len(devices) for instances in groups.values() for _, devices in instances.values())
    print(f"devices = {devices}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for group, (device, pair, when) in places.items():
        print(f"worst {group}: {pair} of {device} at {when * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
