"""CPU time of every ngspice run of a sign-off, from the analysis time that each deck's rusage prints."""

import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def analysis_seconds(log):
    """The last analysis time a run's log gives, or None when it gives none."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = ANALYSIS.match(line.strip())
        if match:
            found = float(match.group(1))
    return found


def runs(folder):
    """(configuration, bench, run, seconds or None) for every run log of one sign-off folder, faults too."""
    folder = pathlib.Path(folder)
    found = []
    for log in sorted(folder.glob("spec/*/*/run.log")):
        found.append((folder.name, log.parent.parent.name, log.parent.name, analysis_seconds(log)))
    for log in sorted(folder.glob("faults/*/run/spec/*/*/run.log")):
        fault = log.parents[4].name
        found.append((folder.name, f"{log.parent.parent.name} under fault {fault}", log.parent.name,
                      analysis_seconds(log)))
    return found


def table(found):
    lines = ["| configuration | bench | runs | CPU s, all runs | CPU s, longest run | runs without a figure |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    groups = {}
    for configuration, bench, _, seconds in found:
        groups.setdefault((configuration, bench), []).append(seconds)
    for (configuration, bench), values in groups.items():
        timed = [value for value in values if value is not None]
        total += sum(timed)
        longest = f"{max(timed):.0f}" if timed else "none"
        lines.append(f"| {configuration} | {bench} | {len(values)} | {sum(timed):.0f} | {longest} | "
                     f"{len(values) - len(timed)} |")
    lines.append(f"| all | | {len(found)} | {total:.0f} ({total / 60:.1f} min) | | "
                 f"{sum(1 for *_, seconds in found if seconds is None)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cpu")
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/kawa_sar")
    options = parser.parse_args(argv)
    found = [run for folder in options.folders for run in runs(folder)]
    if not found:
        print(f"cpu: no run log below {', '.join(options.folders)}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
