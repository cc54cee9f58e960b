import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

BUILD_STEPS = {
    "logic": "vlnggen",
    "layout": "layout/cdac.py",
    "flow": "flow/run.sh",
    "logic power": "flow.power",
}


def dry_run(target, build):
    result = subprocess.run(
        ["make", "-n", "-C", str(ROOT), target, f"BUILD={build}"],
        capture_output=True, text=True, check=True,
    )
    return result.stdout.splitlines()


def first_line(lines, text):
    return next((number for number, line in enumerate(lines) if text in line), None)


# an empty build folder stands for a fresh clone, so every step is due
@pytest.mark.parametrize("target", ["convert", "restart"])
def test_build_products_come_before_the_simulation(target, tmp_path):
    lines = dry_run(target, tmp_path)
    simulation = first_line(lines, "signoff sim")
    assert simulation is not None, "\n".join(lines)

    for step, text in BUILD_STEPS.items():
        number = first_line(lines, text)
        assert number is not None, f"make {target} does not run the {step} step"
        assert number < simulation, f"make {target} runs the {step} step after the simulation"
