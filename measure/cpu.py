"""CPU time of every ngspice run of a sign-off, from the analysis time that each deck's rusage prints."""

import argparse
import pathlib
import re
import resource
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$")


def process_seconds():
    """CPU time of this process and of the children it waited for, which a command bench prints as cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def last_seconds(log, pattern):
    """The last figure of a log that matches a pattern, or None when none does."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            found = float(match.group(1))
    return found


def analysis_seconds(log):
    """The last analysis time a run's log gives, or None when it gives none."""
    return last_seconds(log, ANALYSIS)


def command_seconds(log):
    """The CPU time a command bench printed as 'cpu_s = N', or None when it printed none."""
    return last_seconds(log, COMMAND)


def model_seconds(run):
    """Analysis time of the model's block runs that a post script made inside a deck's run folder."""
    return sum(analysis_seconds(log) or 0.0 for log in sorted(run.glob("model/model_*.log")))


def runs(folder):
    """(configuration, bench, run, seconds or None) for every run of one sign-off folder, faults too.

    A deck's run counts the analysis time of its rusage and of any model block runs of its post
    script; a command bench's run counts the CPU time that it printed itself.
    """
    folder = pathlib.Path(folder)
    found = []
    for prefix, faulted in (("spec", False), ("faults/*/run/spec", True)):
        logs = [(log, analysis_seconds) for log in folder.glob(f"{prefix}/*/*/run.log")]
        logs += [(log, command_seconds) for log in folder.glob(f"{prefix}/*/*/command.log")]
        for log, reader in sorted(logs, key=lambda item: item[0]):
            seconds = reader(log)
            if seconds is not None and reader is analysis_seconds:
                seconds += model_seconds(log.parent)
            bench = log.parent.parent.name
            if faulted:
                bench = f"{bench} under fault {log.parents[4].name}"
            found.append((folder.name, bench, log.parent.name, seconds))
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
