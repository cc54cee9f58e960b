"""Worst terminal voltages of the samplers' and top-plate resets' transistors in the settle run."""

import argparse
import sys

import numpy as np

from .waves import WaveError, Waves, corner_value, run_file

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "0"
EDGE_GUARD = 20e-9
EDGE_LEAD = 1e-9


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


def frontend_sides(spice, instance_name="xfe"):
    """Hierarchy of each sampler and top-plate reset below the frontend instance of a bench."""
    frontend = (f"{spice}/frontend.spice", "frontend", instance_name)
    array = (f"{spice}/dac_array.spice", "dac_array", "xarray")
    return {
        "xsp": [frontend, (f"{spice}/sampler.spice", "sampler", "xsp")],
        "xsn": [frontend, (f"{spice}/sampler.spice", "sampler", "xsn")],
        "xrp": [frontend, array, (f"{spice}/top_reset.spice", "top_reset", "xrp")],
        "xrn": [frontend, array, (f"{spice}/top_reset.spice", "top_reset", "xrn")],
    }


def steady(time, track, threshold, stop):
    """Samples in steady track or hold: not from EDGE_LEAD before to EDGE_GUARD after an edge of track, and before stop.

    The lead covers a bench input that steps with the start of track, and the guard the first trial's
    overshoot, which the drivers release about 3 ns after the sampling edge.
    """
    keep = (time >= EDGE_GUARD) & (time <= stop)
    for edge in ("rise", "fall"):
        for when in track.crossings("track", threshold, edge):
            keep &= ~((time >= when - EDGE_LEAD) & (time < when + EDGE_GUARD))
    return keep


def worst(waves, names, devices, side, keep):
    """Largest |Vgs|, |Vgd| or |Vds| of a side's transistors over the kept samples, with where it was."""
    def volts(node):
        net = names[node]
        return np.zeros_like(waves.time) if net == GROUND else waves[net]

    best = (-1.0, "", "")
    for device, drain, gate, source in devices:
        for pair, high, low in (("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)):
            values = np.abs(volts(high) - volts(low))[keep]
            if values.size and values.max() > best[0]:
                best = (float(values.max()), f"{side}.{device}", pair)
    return best


def stress_figures(waves, sides, supply, stop):
    threshold = supply / 2
    keep_steady = steady(waves.time, waves, threshold, stop)
    keep_all = waves.time <= stop
    if not keep_steady.any():
        raise WaveError("no steady sample before the end of the window")
    figures, places = {}, {}
    steady_worst, peak_worst = (-1.0, "", ""), (-1.0, "", "")
    for side, (names, devices) in sides.items():
        steady_worst = max(steady_worst, worst(waves, names, devices, side, keep_steady))
        peak_worst = max(peak_worst, worst(waves, names, devices, side, keep_all))
    figures["stress_steady_v"] = steady_worst[0]
    figures["stress_peak_v"] = peak_worst[0]
    figures["stress_margin_v"] = supply + 0.1 - steady_worst[0]
    places["steady"] = steady_worst[1:]
    places["peak"] = peak_worst[1:]
    return figures, places


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress")
    parser.add_argument("table", help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--deck", required=True, help="the bench deck that instantiates the frontend")
    parser.add_argument("--spice", default="spice", help="folder of the frontend and its cells")
    parser.add_argument("--instance", default="xfe")
    parser.add_argument("--stop", type=float, required=True, help="end of the window in seconds")
    parser.add_argument("--supply", type=float, default=None, help="VDD; default $SIGNOFF_VDD")
    options = parser.parse_args(argv)
    options.supply = corner_value(parser, options.supply, "SIGNOFF_VDD", "--supply")
    table = run_file(options.table)
    try:
        sides = {side: cell_nodes(options.deck, levels)
                 for side, levels in frontend_sides(options.spice, options.instance).items()}
        figures, places = stress_figures(Waves.read(table), sides, options.supply, options.stop)
    except (WaveError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for window, (device, pair) in places.items():
        print(f"worst {window}: {pair} of {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
