"""Builds and runs the Icarus reset test and prints the number of output bits ever unknown.

Exits non-zero when the build or the simulation fails or the results file is missing or unreadable.
"""

import subprocess
import sys

from measure.cpu import process_seconds
from verify.logic import ROOT, output_folder

PORTS = {"track": 1, "rst_top": 1, "en_n": 1, "bitp": 10, "bitn": 10, "trim": 6,
         "search": 1, "ready": 1, "done": 1, "dout": 10}
COVERAGE = ("edges", "assertions", "releases", "ready_rises", "done_pulses")


def read_unknowns(path):
    """(unknown bits of each port, coverage counts) from the test's results file."""
    unknowns = {}
    coverage = None
    ended = False
    with open(path) as source:
        for number, line in enumerate(source, 1):
            fields = line.split()
            if ended:
                raise ValueError(f"{path}:{number}: text after the end line")
            try:
                if fields[:1] == ["port"] and len(fields) == 4:
                    name, width, count = fields[1], int(fields[2]), int(fields[3])
                    if PORTS.get(name) != width or not 0 <= count <= width or name in unknowns:
                        raise ValueError
                    unknowns[name] = count
                elif fields[:1] == ["coverage"] and len(fields) == 1 + len(COVERAGE) and coverage is None:
                    coverage = dict(zip(COVERAGE, (int(field) for field in fields[1:])))
                elif fields == ["end"]:
                    ended = True
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: not a line of the reset test's results") from None
    if not ended or coverage is None or set(unknowns) != set(PORTS):
        raise ValueError(f"{path}: incomplete, the test did not run to its end")
    return unknowns, coverage


def main():
    folder = output_folder("reset")
    image = folder / "reset_test.vvp"
    results = folder / "reset_test.txt"
    results.unlink(missing_ok=True)

    with open(folder / "reset_test.log", "w") as log:
        for command in (["iverilog", "-g2012", "-o", str(image), str(ROOT / "verify" / "reset_test.sv"),
                         str(ROOT / "rtl" / "sar_logic.sv"), str(ROOT / "rtl" / "openroad_clkgate.sv")],
                        ["vvp", "-n", str(image), f"+results={results}"]):
            if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
                sys.exit(f"reset: {command[0]} failed (see {folder / 'reset_test.log'})")
    try:
        unknowns, coverage = read_unknowns(results)
    except (OSError, ValueError) as error:
        sys.exit(f"reset: {error}")

    for name, count in unknowns.items():
        if count:
            print(f"unknown bits of {name}: {count}", file=sys.stderr)
    print(", ".join(f"{coverage[key]} {key.replace('_', ' ')}" for key in COVERAGE), file=sys.stderr)
    print(f"unknown_outputs = {sum(unknowns.values())}")
    print(f"cpu_s = {process_seconds():.3g}")


if __name__ == "__main__":
    main()
