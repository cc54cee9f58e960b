"""Builds and runs the logic bench on Icarus Verilog and prints its tally.

Exits non-zero when the simulation fails, a test ends in an error, or the checks file is missing
or unreadable. Failed checks are the figure `failures`, not an error.
"""

import os
import sys
from pathlib import Path
from xml.etree import ElementTree

from measure.cpu import process_seconds
from verify.checks import read_checks

ROOT = Path(__file__).resolve().parents[1]
SEED = 20261222


def output_folder(name):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "verify" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def test_outcomes(results):
    """(test, passed) for every test case in a cocotb results file."""
    outcomes = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes.append((case.get("name"), not failed))
    return outcomes


def main():
    from cocotb_tools.runner import get_runner

    folder = output_folder("logic")
    checks_file = folder / "logic_checks.txt"
    results = folder / "results.xml"
    for stale in (checks_file, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "openroad_clkgate.sv"], hdl_toplevel="sar_logic",
                 build_dir=folder / "sim_build", always=True, timescale=("1ns", "1ps"),
                 log_file=folder / "build.log")
    runner.test(test_module="verify.logic_bench", hdl_toplevel="sar_logic", test_dir=folder,
                results_xml=str(results), seed=SEED, log_file=folder / "logic.log",
                extra_env={"LOGIC_CHECKS": str(checks_file)})

    if not results.is_file():
        sys.exit(f"logic: no cocotb results file {results}")
    outcomes = test_outcomes(results)
    broken = [name for name, passed in outcomes if not passed]
    if not outcomes or broken:
        sys.exit(f"logic: cocotb tests ended in an error: {', '.join(broken) or 'none ran'} (see {folder / 'logic.log'})")
    try:
        tally = read_checks(checks_file)
    except (OSError, ValueError) as error:
        sys.exit(f"logic: {error}")
    missing = {name for name, _ in outcomes} - set(tally.complete)
    if missing:
        sys.exit(f"logic: tests without checks: {', '.join(sorted(missing))}")

    for test, name, evaluated, failed, first in tally.rows:
        if failed:
            print(f"failed {test}/{name}: {failed} of {evaluated}, first {first}", file=sys.stderr)
    print(f"failures = {tally.failures}")
    print(f"checks = {tally.checks}")
    print(f"cpu_s = {process_seconds():.3g}")


if __name__ == "__main__":
    main()
