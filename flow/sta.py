"""Paths of the routed logic and OpenSTA runs on it."""

import os
import re
import pathlib
import subprocess

DESIGN = "sar_logic"
WORK = pathlib.Path("build/flow")
RESULTS = WORK / "results/ihp-sg13g2" / DESIGN / "base"
REPORTS = WORK / "reports/ihp-sg13g2" / DESIGN / "base"
LOGS = WORK / "logs/ihp-sg13g2" / DESIGN / "base"
SDC = pathlib.Path("flow/sar_logic.sdc")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
FINISHED = "sta script finished"


class FlowError(Exception):
    """A file, report or number of the flow is missing or garbled, or a tool failed."""


def required(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing; run 'make flow' first")
    return path


def liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    return required(pathlib.Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner])


def design_commands(corner, library=None):
    """Tcl that loads the routed netlist with its SPEF at one Liberty corner, or with a given Liberty."""
    return "\n".join([
        f"read_liberty {library or liberty(corner)}",
        f"read_verilog {required(RESULTS / '6_final.v')}",
        f"link_design {DESIGN}",
        f"read_sdc {required(SDC)}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {required(RESULTS / '6_final.spef')}",
    ])


def run_sta(commands, folder, name):
    """Runs OpenSTA on a script written to folder/name.tcl and returns its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(commands + f'\nputs "{FINISHED}"\n')
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"cannot run sta: {error.strerror}") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or FINISHED not in result.stdout:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise FlowError(f"sta failed on {script} (exit {result.returncode}): {last[0]}")
    for line in output.splitlines():
        if line.startswith("Error"):
            raise FlowError(f"sta reported on {script}: {line}")
    return output


def unannotated_drivers(text):
    """Drivers without parasitics, from report_parasitic_annotation -report_unannotated."""
    whole = re.findall(r"^Found (\d+) unannotated drivers\.$", text, re.MULTILINE)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if len(whole) != 1 or len(partial) != 1:
        raise FlowError("the parasitic annotation report is missing or garbled")
    listing = text.split(f"Found {whole[0]} unannotated drivers.", 1)[1]
    listing = listing.split(f"Found {partial[0]} partially", 1)[0]
    drivers = listing.split()
    if len(drivers) != int(whole[0]):
        raise FlowError(f"the parasitic annotation report counts {whole[0]} drivers and lists {len(drivers)}")
    return drivers, int(partial[0])


def check_annotation(text):
    """Every driven net must have parasitics; the tree's dummy loads drive no net."""
    drivers, partial = unannotated_drivers(text)
    missing = [driver for driver in drivers if not re.fullmatch(r"clkload\d+/\w+", driver)]
    if missing or partial:
        raise FlowError(f"{len(missing)} drivers lack parasitics ({' '.join(missing[:5])}), "
                        f"{partial} partially")
