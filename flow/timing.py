"""Route violations and derated slack of the routed logic at the slow and fast Liberty corners."""

import math
import os
import pathlib
import re
import sys

from measure.cpu import process_seconds

from .sta import LOGS, REPORTS, FlowError, check_annotation, design_commands, required, run_sta

CORNERS = ("slow", "fast")


def count_route_violations(report):
    """Markers in the detailed router's DRC report; an empty report has none."""
    markers = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and not markers:
        raise FlowError("the DRC report holds text but no violation markers")
    return markers


def final_violation_count(log):
    """The count that the detailed router printed after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log has no final violation count")
    return int(counts[-1])


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single worst {check} slack in the report")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"the worst {check} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"the worst {check} slack is {found[0]}, so no path is timed")
        slacks[check] = value
    return slacks["setup"], slacks["hold"]


def corner_commands(corner):
    return "\n".join([
        design_commands(corner),
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        "report_parasitic_annotation -report_unannotated",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4",
    ])


def route_violations():
    report = required(REPORTS / "5_route_drc.rpt").read_text()
    markers = count_route_violations(report)
    printed = final_violation_count(required(LOGS / "5_2_route.log").read_text())
    if markers != printed:
        raise FlowError(f"the DRC report holds {markers} markers, the route log counts {printed}")
    return markers


def figures(folder):
    values = {"route_violations": route_violations()}
    setup = {}
    hold = {}
    for corner in CORNERS:
        output = run_sta(corner_commands(corner), folder, f"timing_{corner}")
        check_annotation(output)
        setup[corner], hold[corner] = worst_slacks(output)
    values["setup_slack_ns"] = min(setup.values())
    values["hold_slack_ns"] = min(hold.values())
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = setup[corner]
    for corner in CORNERS:
        values[f"hold_slack_{corner}_ns"] = hold[corner]
    return values


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/flow/timing")
    try:
        values = figures(folder)
    except (FlowError, OSError) as error:
        print(f"flow.timing: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {process_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
