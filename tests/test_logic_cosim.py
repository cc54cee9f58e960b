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
LSB_MASK = 31
DONE_CYCLE = 13
PROBE_CYCLE = 14
FULL_CODE = 1023
TOP_TRIM = 63
BLOCK = 7
MOVE_VOTES = 5

# the deck's offsets of 2.4 and 61.7 steps round to these codes
TRIM_CODES = [2, 62]
# four inputs after the first calibration and then one input until RST_N falls, one after the second
CODES = [[51, 384, 639, 972] + [682] * 60, [341] * 22]

# probe blocks as the deck's offset moves: kind, probes that ask for a move, code after the block.
# the first block has three upsets, so a move that four probes ask for is held.
BLOCKS = [
    [("down", 4, 2), ("up", 2, 2), ("down", 5, 1), ("down", 5, 0), ("down", 5, 0),
     ("up", 5, 1), ("up", 5, 2), ("up", 2, 2), ("down", 2, 2)],
    [("down", 2, 62), ("up", 5, 63), ("down", 2, 63)],
]
# kind of the block left unfinished at the end of each window
LAST_KINDS = ["up", "down"]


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

    def cycle_values(self, name, release, edge):
        """Value just after an edge and just before the next, to show it held through the cycle."""
        start = self.edges(release)[edge - 1]
        return round(self.waves.at(name, start + SETTLED)), round(self.waves.at(name, start + self.period - 5e-9))

    def conversion_count(self, index):
        start, stop = self.window(index)
        return len(self.rises("v(done)", start, stop))

    def probes(self, index):
        """Tracked code, probe trim and the decision taken of every conversion after a release."""
        release = self.releases[index]
        found = []
        for number in range(self.conversion_count(index)):
            first = READY_EDGE + 1 + number * CONVERSION_CYCLES
            code = self.code("v(trim_code)", release, first)
            probe = self.code("v(trim_code)", release, first + PROBE_CYCLE)
            taken = self.edges(release)[first + PROBE_CYCLE] - 5e-9
            found.append((code, probe, self.waves.at("v(cmp)", taken) > THRESHOLD))
        return found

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
        stop = min(stop, run.edges(release)[READY_EDGE])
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


def test_trim_code_found(run):
    for index, release in enumerate(run.releases):
        assert run.code("v(trim_code)", release, READY_EDGE) == TRIM_CODES[index]
        assert run.probes(index)[0][0] == TRIM_CODES[index]


def test_trim_at_done_is_the_tracked_code(run):
    for index, release in enumerate(run.releases):
        start, stop = run.window(index)
        dones = run.rises("v(done)", start, stop)
        for done, (code, _, _) in zip(dones, run.probes(index)):
            assert round(run.waves.at("v(trim_code)", done + SETTLED)) == code


def test_trim_held_outside_the_probe(run):
    for index, release in enumerate(run.releases):
        previous = TRIM_CODES[index]
        for number in range(run.conversion_count(index)):
            first = READY_EDGE + 1 + number * CONVERSION_CYCLES
            code = run.code("v(trim_code)", release, first)
            assert code == previous, number
            for cycle in range(CONVERSION_CYCLES):
                held = run.cycle_values("v(trim_code)", release, first + cycle)
                assert held[0] == held[1], (number, cycle)
                if cycle < PROBE_CYCLE:
                    assert held[0] == code, (number, cycle)
            previous = run.code("v(trim_code)", release, first + PROBE_CYCLE + 1)


def test_probe_is_the_code_or_one_above_with_the_search_unit(run):
    for index, release in enumerate(run.releases):
        for number, (code, probe, _) in enumerate(run.probes(index)):
            first = READY_EDGE + 1 + number * CONVERSION_CYCLES
            assert probe in (code, code + 1), number
            assert not (code == TOP_TRIM and probe != code), number
            for cycle in range(CONVERSION_CYCLES):
                assert run.high("v(search)", release, first + cycle) == (cycle == PROBE_CYCLE), (number, cycle)


def blocks(probes):
    """Probes in blocks of seven: kind, probes asking for a move, and the code after the block."""
    found = []
    for start in range(0, len(probes) - BLOCK + 1, BLOCK):
        block = probes[start:start + BLOCK]
        kinds = {"up" if probe == code + 1 else "down" for code, probe, _ in block}
        assert len(kinds) == 1, f"block at conversion {start} mixes {kinds}"
        assert len({code for code, _, _ in block}) == 1, f"code moved inside the block at conversion {start}"
        kind = kinds.pop()
        # a down probe at code c asks to move down when the trip point lies below c - 1/2 (cmp = 1)
        asking = sum(taken != (kind == "up") for _, _, taken in block)
        after = probes[start + BLOCK][0] if start + BLOCK < len(probes) else None
        found.append((kind, asking, after))
    return found


def test_probe_blocks_follow_the_offset(run):
    for index in range(len(run.releases)):
        probes = run.probes(index)
        found = blocks(probes)
        assert found == BLOCKS[index]
        last = probes[len(BLOCKS[index]) * BLOCK:]
        assert last, "no probe after the last full block"
        assert {"up" if probe == code + 1 else "down" for code, probe, _ in last} == {LAST_KINDS[index]}


def test_probe_rule(run):
    """Every block against the rule, and each case of the rule met at least once."""
    cases = set()
    for index in range(len(run.releases)):
        probes = run.probes(index)
        kind, code = "down", TRIM_CODES[index]
        for block_kind, asking, after in blocks(probes):
            assert block_kind == kind
            move = asking >= MOVE_VOTES and not (kind == "down" and code == 0)
            expected = code + (1 if kind == "up" else -1) if move else code
            assert after == expected
            cases.add((kind, "move" if move else "blocked" if asking >= MOVE_VOTES else "hold", asking))
            kind = kind if move else ("down" if kind == "up" else "up")
            if kind == "up" and after == TOP_TRIM:
                cases.add(("up", "skipped at the top", None))
                kind = "down"
            code = after
    assert {("down", "move", 5), ("up", "move", 5), ("down", "hold", 4), ("down", "blocked", 5),
            ("up", "hold", 2), ("down", "hold", 2), ("up", "skipped at the top", None)} <= cases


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
                assert run.high("v(rst_top)", release, edge) != (deciding or cycle == DONE_CYCLE), (number, cycle)
                assert run.high("v(en_n)", release, edge) != (deciding or cycle == PROBE_CYCLE), (number, cycle)
                assert run.high("v(done)", release, edge) == (cycle == DONE_CYCLE), (number, cycle)
                code_p, code_n = run.code("v(code_p)", release, edge), run.code("v(code_n)", release, edge)
                if tracking:
                    assert code_p == 0 and code_n == 0, (number, cycle)
                elif deciding:
                    assert code_n == FULL_CODE - code_p, (number, cycle)
                if cycle == 3:
                    assert code_p == 512, number
                if cycle > 12:
                    # the lsb plates are cleared at the edge that decides bit 0
                    assert code_p == expected & ~LSB_MASK, (number, cycle)
                    assert code_n == (FULL_CODE - expected) & ~LSB_MASK, (number, cycle)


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
