import pathlib
import shutil
import subprocess

import pytest

from measure.waves import Waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_cosim.spice"
SUBCIRCUIT = ROOT / "spice" / "sar_logic.spice"
LIBRARY = ROOT / "build" / "sar_logic_cosim.so"

THRESHOLD = 0.6
SETTLED = 30e-9
READY_EDGE = 54
SEARCH_EDGE = 6
READY_LIMIT_CYCLES = 55
CONVERSION_CYCLES = 16
DONE_CYCLE = 13
FULL_CODE = 1023

# the deck's offsets of 44.6 and 18.7 steps round to these codes
TRIM_CODES = [45, 19]
# four conversions after the first calibration, one after the second
CODES = [[51, 384, 639, 972], [341]]


class Run:
    def __init__(self, waves):
        self.waves = waves
        self.clock = waves.crossings("v(clk)", THRESHOLD, "rise")
        self.releases = waves.crossings("v(rst_n)", THRESHOLD, "rise")
        self.assertions = waves.crossings("v(rst_n)", THRESHOLD, "fall")
        self.period = self.clock[1] - self.clock[0]

    def edges(self, release):
        """Rising clock edges after a release, edge n at index n - 1."""
        return [time for time in self.clock if time > release]

    def edge_number(self, release, time):
        """The edge after a release that an output change at this time follows."""
        edges = [edge for edge in self.edges(release) if edge < time]
        assert edges, f"change at {time:.4g} s comes before the first edge"
        assert time - edges[-1] < 1e-9, f"change at {time:.4g} s is not at a clock edge"
        return len(edges)

    def during(self, name, release, edge):
        """Value in the cycle that starts at an edge after a release."""
        return self.waves.at(name, self.edges(release)[edge - 1] + SETTLED)

    def high(self, name, release, edge):
        return self.during(name, release, edge) > THRESHOLD

    def code(self, name, release, edge):
        return round(self.during(name, release, edge))

    def rises(self, name, start, stop=float("inf")):
        return [time for time in self.waves.crossings(name, THRESHOLD, "rise") if start < time < stop]

    def falls(self, name, start, stop=float("inf")):
        return [time for time in self.waves.crossings(name, THRESHOLD, "fall") if start < time < stop]

    def window(self, index):
        """Times from a release to the next assertion of rst_n or the end of the run."""
        stops = [time for time in self.assertions if time > self.releases[index]]
        return self.releases[index], stops[0] if stops else float("inf")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, build it with make logic"

    folder = tmp_path_factory.mktemp("logic_cosim")
    (folder / SUBCIRCUIT.name).write_text(SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT)))
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    # d_cosim reports a library it cannot load or a port count it does not expect, and runs on
    for message in ("failed to load", "Cannot open", "mismatched", "Error", "ERROR"):
        assert message not in log, log

    simulated = Run(Waves.read(folder / "logic_cosim.txt"))
    assert len(simulated.releases) == 2 and len(simulated.assertions) == 1
    return simulated


def test_ready_rises_on_edge_54(run):
    for index, release in enumerate(run.releases):
        start, stop = run.window(index)
        rises = run.rises("v(ready)", start, stop)
        assert len(rises) == 1, f"release {index}: READY rises {len(rises)} times"
        assert run.edge_number(release, rises[0]) == READY_EDGE
        assert (rises[0] - release) / run.period <= READY_LIMIT_CYCLES
        assert not any(run.high("v(ready)", release, edge) for edge in range(1, READY_EDGE))


def test_search_unit_from_first_trial_to_ready(run):
    for index, release in enumerate(run.releases):
        start, stop = run.window(index)
        rises, falls = run.rises("v(search)", start, stop), run.falls("v(search)", start, stop)
        assert len(rises) == 1 and len(falls) == 1
        assert run.edge_number(release, rises[0]) == SEARCH_EDGE
        assert run.edge_number(release, falls[0]) == READY_EDGE


def test_calibration_holds_top_plates_and_votes_seven_times(run):
    for release in run.releases:
        for edge in range(1, READY_EDGE):
            assert run.high("v(rst_top)", release, edge), edge
            assert not run.high("v(track)", release, edge), edge
            assert run.code("v(code_p)", release, edge) == 0, edge
            assert run.code("v(code_n)", release, edge) == 0, edge
            voting = edge > SEARCH_EDGE and (edge - SEARCH_EDGE) % 8 != 0
            assert run.high("v(en_n)", release, edge) != voting, edge


def test_trim_code_found_and_held(run):
    for index, release in enumerate(run.releases):
        start, stop = run.window(index)
        assert run.code("v(trim_code)", release, READY_EDGE) == TRIM_CODES[index]
        for done in run.rises("v(done)", start, stop):
            assert round(run.waves.at("v(trim_code)", done + SETTLED)) == TRIM_CODES[index]


def test_done_pulses_at_cycle_13_of_every_conversion(run):
    for index, release in enumerate(run.releases):
        start, stop = run.window(index)
        rises, falls = run.rises("v(done)", start, stop), run.falls("v(done)", start, stop)
        assert len(rises) == len(CODES[index])
        first = READY_EDGE + 1 + DONE_CYCLE
        for number, (rise, fall) in enumerate(zip(rises, falls)):
            assert run.edge_number(release, rise) == first + number * CONVERSION_CYCLES
            assert run.edge_number(release, fall) == first + number * CONVERSION_CYCLES + 1


def test_codes(run):
    for index, release in enumerate(run.releases):
        start, stop = run.window(index)
        found = [round(run.waves.at("v(dout_code)", done + SETTLED)) for done in run.rises("v(done)", start, stop)]
        assert found == CODES[index]


def test_conversion_cycles(run):
    for index, release in enumerate(run.releases):
        for number, expected in enumerate(CODES[index]):
            first = READY_EDGE + 1 + number * CONVERSION_CYCLES
            for cycle in range(CONVERSION_CYCLES):
                edge = first + cycle
                tracking = cycle < 3
                deciding = 3 <= cycle <= 12
                assert run.high("v(track)", release, edge) == tracking, (number, cycle)
                assert run.high("v(rst_top)", release, edge) != deciding, (number, cycle)
                assert run.high("v(en_n)", release, edge) != deciding, (number, cycle)
                assert run.high("v(done)", release, edge) == (cycle == DONE_CYCLE), (number, cycle)
                code_p, code_n = run.code("v(code_p)", release, edge), run.code("v(code_n)", release, edge)
                if tracking:
                    assert code_p == 0 and code_n == 0, (number, cycle)
                else:
                    assert code_n == FULL_CODE - code_p, (number, cycle)
                if cycle == 3:
                    assert code_p == 512, number
                if cycle > 12:
                    assert code_p == expected, (number, cycle)


def test_reset_in_the_middle_of_a_conversion(run):
    assertion = run.assertions[0]
    after = assertion + 20e-9
    assert not any(assertion < edge <= after for edge in run.clock), "no clock edge may fall inside the check"

    waves = run.waves
    before = assertion - 5e-9
    assert waves.at("v(ready)", before) > THRESHOLD
    assert waves.at("v(rst_top)", before) < THRESHOLD
    assert round(waves.at("v(code_p)", before)) != 0

    for name in ("v(ready)", "v(search)", "v(done)", "v(track)"):
        assert waves.at(name, after) < THRESHOLD, name
    for name in ("v(rst_top)", "v(en_n)"):
        assert waves.at(name, after) > THRESHOLD, name
    for name in ("v(trim_code)", "v(code_p)", "v(code_n)", "v(dout_code)"):
        assert round(waves.at(name, after)) == 0, name

    assert not run.rises("v(ready)", assertion, run.releases[1])
    assert not run.rises("v(done)", assertion, run.releases[1])
