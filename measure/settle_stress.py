"""Worst terminal voltages of the samplers' and top-plate resets' transistors in steady track and hold of the settle run."""

import argparse
import sys

from .stress import NetlistError, cell_nodes, worst
from .waves import WaveError, Waves, corner_value, run_file

EDGE_GUARD = 20e-9
EDGE_LEAD = 1e-9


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


def stress_figures(waves, sides, supply, stop):
    threshold = supply / 2
    keep_steady = steady(waves.time, waves, threshold, stop)
    keep_all = waves.time <= stop
    if not keep_steady.any():
        raise WaveError("no steady sample before the end of the window")
    figures, places = {}, {}
    steady_worst, peak_worst = (-1.0, "", "", 0.0), (-1.0, "", "", 0.0)
    for side, (names, devices) in sides.items():
        steady_worst = max(steady_worst, worst(waves, names, devices, side, keep_steady))
        peak_worst = max(peak_worst, worst(waves, names, devices, side, keep_all))
    figures["stress_steady_v"] = steady_worst[0]
    figures["stress_peak_v"] = peak_worst[0]
    figures["stress_margin_v"] = supply + 0.1 - steady_worst[0]
    places["steady"] = steady_worst[1:3]
    places["peak"] = peak_worst[1:3]
    return figures, places


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle_stress")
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
