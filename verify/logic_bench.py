import os
import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.converter import Comparator, Converter, code_centre
from verify.checks import Checks

PERIOD_NS = 125
REFERENCE = 0.9
COMMON_MODE = 0.45
TRIM_STEP = 1.9e-3
OFFSET = -0.03

# rising edges counted from the release of RST_N
SEARCH_EDGE = 6
READY_EDGE = 54
FIRST_EDGE = 55
CYCLES = 16
TRIM_BITS = 6
SEARCH_VOTES = 7
PROBES = 7
MOVE_VOTES = 5
TOP_TRIM = 63
BITS = 10
MASK = (1 << BITS) - 1
LSB_MASK = 31

OUTPUTS = ("track", "rst_top", "en_n", "bitp", "bitn", "trim", "search", "ready", "done", "dout")

checks = Checks()


def level(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def offset_for(code):
    """Raw offset that puts trim level `code` 0.2 step below zero, so the tracked code is `code`."""
    return -(code - 31.5 + 0.2) * TRIM_STEP


class Tracking:
    """The tracking rule as specified, fed with the probe decisions that the bench drives."""

    def __init__(self, code):
        self.code = code
        self.up = False
        self.probes = 0
        self.votes = 0
        self.blocks = []

    def probe_trim(self):
        return self.code + 1 if self.up else self.code

    def vote(self, cmp):
        # a down probe moves on cmp = 1, an up probe on cmp = 0
        self.votes += int(cmp != self.up)
        self.probes += 1
        if self.probes < PROBES:
            return
        moved = self.votes >= MOVE_VOTES and (self.up or self.code > 0)
        self.blocks.append((self.up, self.votes, moved))
        if moved:
            self.code += 1 if self.up else -1
        else:
            self.up = not self.up
        if self.up and self.code == TOP_TRIM:
            self.up = False
        self.probes = 0
        self.votes = 0


class Bench:
    def __init__(self, dut, offset=OFFSET, noise=0.0, seed=1):
        self.dut = dut
        self.converter = Converter.ideal(reference=REFERENCE, offset=offset, trim_step=TRIM_STEP,
                                         noise=noise, seed=seed)
        self.edges = 0
        self.release_edge = None
        self.held = False
        self.previous = None
        self.vinp = self.vinn = COMMON_MODE
        self.input_serial = 0
        self.charge = None
        self.sample_serial = None
        self.search_bits = 0
        self.search_votes = 0
        self.search_counts = []
        self.tracking = None
        self.code = 0
        self.trial = 0
        self.conversions = []
        self.cmp = 0
        self.probed_at_zero = False

    async def start(self):
        self.dut.rst_n.value = 1
        self.dut.cmp.value = 0
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self._count_edges())
        cocotb.start_soon(self._monitor())
        await FallingEdge(self.dut.clk)

    # comparator

    def set_offset(self, offset, noise=0.0):
        self.converter.comparator = Comparator.linear(offset, TRIM_STEP, noise)

    @property
    def noisy(self):
        return self.converter.comparator.noise > 0

    def set_input(self, differential):
        self.vinp = COMMON_MODE + differential / 2
        self.vinn = COMMON_MODE - differential / 2
        self.input_serial += 1
        return self.input_serial

    def decide(self, snap):
        if snap["rst_top"] is None or snap["trim"] is None or snap["search"] is None:
            return 0
        if snap["rst_top"]:
            return int(self.converter.decide_reset(trim=snap["trim"], search=bool(snap["search"]),
                                                   noisy=self.noisy))
        if self.charge is None or snap["bitp"] is None:
            return 0
        return int(self.converter.decide(self.charge, snap["bitp"], noisy=self.noisy, trim=snap["trim"],
                                         search=bool(snap["search"]))[0])

    # reset

    @property
    def cycle(self):
        """Rising edges since the release; the cycle seen now is the one that edge started."""
        if self.held or self.release_edge is None:
            return None
        return self.edges - self.release_edge

    async def assert_reset(self):
        self.dut.rst_n.value = 0
        self.cmp = 0
        self.dut.cmp.value = 0
        self.held = True
        await Timer(1, unit="ns")
        self.check_reset(self.read(), "asserted 1 ns before")

    def release(self):
        self.dut.rst_n.value = 1
        self.held = False
        self.release_edge = self.edges
        self.search_bits = 0
        self.search_votes = 0
        self.tracking = None
        self.charge = None

    def check_reset(self, snap, where):
        checks.equal("reset_ready_low", snap["ready"], 0, where)
        checks.equal("reset_top_plates_at_vrst", snap["rst_top"], 1, where)
        checks.equal("reset_bits_low", (snap["bitp"], snap["bitn"]), (0, 0), where)
        checks.equal("reset_track_low", snap["track"], 0, where)
        checks.equal("reset_done_low", snap["done"], 0, where)
        checks.equal("reset_comparator_off", snap["en_n"], 1, where)
        checks.equal("reset_search_unit_off", snap["search"], 0, where)
        checks.equal("reset_trim_cleared", snap["trim"], 0, where)
        checks.equal("reset_dout_cleared", snap["dout"], 0, where)

    async def reset(self, cycles=3):
        await Timer(30, unit="ns")
        await self.assert_reset()
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
        await Timer(20, unit="ns")
        self.release()

    # monitor

    def read(self):
        return {name: level(getattr(self.dut, name)) for name in OUTPUTS}

    async def _count_edges(self):
        while True:
            await RisingEdge(self.dut.clk)
            self.edges += 1

    async def _monitor(self):
        while True:
            await FallingEdge(self.dut.clk)
            snap = self.read()
            cycle = self.cycle
            if self.held:
                self.check_reset(snap, "held")
            elif cycle is not None:
                if self.previous is not None and self.previous["track"] == 1 and snap["track"] == 0:
                    self.charge = self.converter.sample(self.vinp, self.vinn, thermal=False)
                    self.sample_serial = self.input_serial
                if snap["en_n"] == 0:
                    self.cmp = self.decide(snap)
                    self.dut.cmp.value = self.cmp
                if cycle < READY_EDGE:
                    self._calibration(cycle, snap)
                else:
                    self._conversion(cycle, snap)
            self.previous = snap

    def _calibration(self, cycle, snap):
        where = f"cycle {cycle + 1} of calibration"
        checks.equal("calibration_ready_low", snap["ready"], 0, where)
        checks.equal("calibration_top_plates_at_vrst", snap["rst_top"], 1, where)
        checks.equal("calibration_bits_low", (snap["track"], snap["bitp"], snap["bitn"], snap["done"]),
                     (0, 0, 0, 0), where)
        checks.equal("calibration_search_unit", snap["search"], int(cycle >= SEARCH_EDGE), where)
        if cycle < SEARCH_EDGE:
            checks.equal("calibration_comparator_idle", snap["en_n"], 1, where)
            return

        step = cycle - SEARCH_EDGE
        bit = TRIM_BITS - 1 - step // 8
        checks.equal("search_trial_trim", snap["trim"], self.search_bits | (1 << bit), where)
        checks.equal("search_comparator_enable", snap["en_n"], int(step % 8 == 0), where)
        if step % 8 == 0:
            self.search_votes = 0
            return
        self.search_votes += self.cmp
        if step % 8 == SEARCH_VOTES:
            self.search_counts.append(self.search_votes)
            if 2 * self.search_votes < SEARCH_VOTES:
                self.search_bits |= 1 << bit

    def _conversion(self, cycle, snap):
        phase = (cycle - FIRST_EDGE) % CYCLES
        number = (cycle - FIRST_EDGE) // CYCLES
        where = f"cycle {phase} of conversion {number}"
        if cycle == READY_EDGE:
            checks.equal("ready_at_cycle_55", snap["ready"], 1, where)
            checks.equal("search_released_with_ready", snap["search"], 0, where)
            checks.equal("trim_search_reference", snap["trim"], self.search_bits, where)
            if not self.noisy:
                checks.equal("trim_found", snap["trim"], self.converter.comparator.tracked_code(), where)
            self.tracking = Tracking(self.search_bits)
        else:
            checks.equal("ready_held", snap["ready"], 1, where)
        tracking = self.tracking

        checks.equal("done_one_cycle", snap["done"], int(phase == 13), where)
        if phase != 13 and self.previous is not None and cycle > READY_EDGE:
            checks.equal("dout_changes_only_at_cycle_13", snap["dout"], self.previous["dout"], where)

        if phase <= 2:
            checks.equal("track_phase", (snap["track"], snap["rst_top"], snap["en_n"], snap["search"]),
                         (1, 1, 1, 0), where)
            lsb = None if snap["bitp"] is None or snap["bitn"] is None else (snap["bitp"] & 31, snap["bitn"] & 31)
            checks.equal("lsb_low_while_tracking", lsb, (0, 0), where)
            checks.equal("bits_low_while_tracking", (snap["bitp"], snap["bitn"]), (0, 0), where)
            checks.equal("trim_steady_in_conversion", snap["trim"], tracking.code, where)
        elif phase <= 12:
            if phase == 3:
                self.code = 0
            self.trial = self.code | (1 << (12 - phase))
            checks.equal("bit_phase", (snap["track"], snap["rst_top"], snap["en_n"], snap["search"]),
                         (0, 0, 0, 0), where)
            checks.equal("trial_code", snap["bitp"], self.trial, where)
            checks.equal("bitn_complement", snap["bitn"],
                         None if snap["bitp"] is None else ~snap["bitp"] & MASK, where)
            checks.equal("trim_steady_in_conversion", snap["trim"], tracking.code, where)
            if not self.cmp:
                self.code = self.trial
        elif phase == 13:
            checks.equal("lsb_clear_phase", (snap["track"], snap["rst_top"], snap["en_n"], snap["search"]),
                         (0, 0, 1, 0), where)
            self.check_last_code(snap, where)
            checks.equal("dout_capture", snap["dout"], self.code, where)
            checks.equal("trim_valid_with_done", snap["trim"], tracking.code, where)
            self.conversions.append({"serial": self.sample_serial, "dout": snap["dout"],
                                     "reference": self.code, "trim": snap["trim"]})
        elif phase == 14:
            checks.equal("probe_phase", (snap["track"], snap["rst_top"], snap["en_n"], snap["search"]),
                         (0, 1, 0, 1), where)
            self.check_last_code(snap, where)
            checks.equal("probe_trim", snap["trim"], tracking.probe_trim(), where)
            if tracking.code == TOP_TRIM:
                checks.equal("no_up_probe_at_63", snap["trim"], TOP_TRIM, where)
            self.probed_at_zero = tracking.code == 0
            tracking.vote(self.cmp)
        else:
            checks.equal("plate_reset_phase", (snap["track"], snap["rst_top"], snap["en_n"], snap["search"]),
                         (0, 1, 1, 0), where)
            if cycle > READY_EDGE:
                self.check_last_code(snap, where)
            checks.equal("trim_returned", snap["trim"], tracking.code, where)
            if cycle > READY_EDGE and self.probed_at_zero:
                checks.equal("no_down_move_below_0", snap["trim"], 0, where)

    def check_last_code(self, snap, where):
        """MSB plates keep the decided code and the LSB plates are at ground after the bit-0 edge."""
        checks.equal("last_code_plates", (snap["bitp"], snap["bitn"]),
                     (self.code & ~LSB_MASK, ~self.code & MASK & ~LSB_MASK), where)

    # scenario steps

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def calibrate(self, offset=None, noise=0.0):
        if offset is not None:
            self.set_offset(offset, noise)
        await self.reset()
        await self.cycles(READY_EDGE + 2)

    async def convert(self, differential):
        """The record of the first conversion that samples this input, or None if none is seen in time."""
        serial = self.set_input(differential)
        for _ in range(3 * CYCLES):
            await FallingEdge(self.dut.clk)
            for record in self.conversions:
                if record["serial"] == serial:
                    self.conversions.clear()
                    checks.true("conversion_seen", True)
                    return record
        checks.true("conversion_seen", False, f"no conversion of {differential:+.6f} V in {3 * CYCLES} cycles")
        return None

    async def run_conversions(self, count):
        """The record of the last of `count` conversions, or None if they are not seen in time."""
        self.conversions.clear()
        done = 0
        for _ in range(count * CYCLES * 2):
            await FallingEdge(self.dut.clk)
            if self.conversions:
                done += len(self.conversions)
                last = self.conversions[-1]
                self.conversions.clear()
                if done >= count:
                    checks.true("conversion_seen", True)
                    return last
        checks.true("conversion_seen", False, f"{done} of {count} conversions")
        return None


def finish(name):
    checks.complete.append(name)
    checks.write(os.environ.get("LOGIC_CHECKS", "logic_checks.txt"))


def model_code(bench, differential):
    return int(bench.converter.convert(np.array([differential]), noisy=False)[0])


@cocotb.test()
async def calibration(dut):
    checks.test = "calibration"
    bench = Bench(dut)
    await bench.start()

    for code in (47, 21, 5, 58, 32, 31, 63, 0):
        await bench.calibrate(offset_for(code))
        checks.equal("calibration_tracked_code", level(dut.trim), code, f"offset {offset_for(code) * 1e3:.2f} mV")
        record = await bench.convert(code_centre(700, REFERENCE))
        if record is not None:
            checks.equal("first_conversion", record["dout"], 700, f"trim {code}")
    for offset in (0.02, -0.03, 0.09, -0.09):
        await bench.calibrate(offset)

    # a trim level at zero and noise split the votes of one bit
    for code in (47, 21, 40, 12, 55, 33, 26, 50):
        await bench.calibrate(-(code - 31.5 - 0.5) * TRIM_STEP, noise=1.0e-3)
    counts = set(bench.search_counts)
    checks.true("search_majority_covered", {3, 4} <= counts, f"vote counts seen {sorted(counts)}")
    finish("calibration")


@cocotb.test()
async def codes(dut):
    checks.test = "codes"
    bench = Bench(dut)
    await bench.start()
    await bench.calibrate()

    for code in (51, 384, 639, 972):
        differential = float(code_centre(code, REFERENCE))
        record = await bench.convert(differential)
        if record is not None:
            checks.equal(f"code_{code}", record["dout"], code, "ideal code")
            checks.equal(f"code_{code}_model", record["dout"], model_code(bench, differential), "model")

    rng = random.Random(7)
    sweep = [float(code_centre(code, REFERENCE)) for code in [0, 1, 511, 512, 1022, 1023]
             + rng.sample(range(1024), 48)]
    sweep += [rng.uniform(-REFERENCE, REFERENCE) for _ in range(24)]
    for differential in sweep:
        record = await bench.convert(differential)
        if record is not None:
            checks.equal("sweep_model", record["dout"], model_code(bench, differential),
                         f"{differential * 1e3:+.3f} mV")

    for differential, code in ((0.92, 1023), (-0.92, 0), (1.2, 1023), (-1.2, 0), (0.9, 1023), (-0.9, 0)):
        record = await bench.convert(differential)
        if record is not None:
            checks.equal("over_range", record["dout"], code, f"{differential:+.3f} V")
    finish("codes")


async def walk(bench, offset, conversions, noise=0.0):
    """Moves the offset, converts, and checks that the trim settles on the model's tracked code."""
    bench.set_offset(offset, noise)
    bench.set_input(float(code_centre(300, REFERENCE)))
    record = await bench.run_conversions(conversions)
    if noise == 0 and record is not None:
        target = bench.converter.comparator.tracked_code()
        checks.equal("trim_tracks_offset", record["trim"], target,
                     f"offset {offset * 1e3:.2f} mV after {conversions} conversions")


@cocotb.test()
async def tracking(dut):
    checks.test = "tracking"
    bench = Bench(dut)
    await bench.start()
    await bench.calibrate(offset_for(40))

    await walk(bench, offset_for(44), 6 * 7 + 14)
    await walk(bench, offset_for(37), 9 * 7 + 14)
    await walk(bench, offset_for(38), 3 * 7 + 14)

    # top end, reached by moving blocks and then held with down probes alone
    await bench.calibrate(offset_for(59))
    await walk(bench, offset_for(75), 5 * 7 + 14)
    top = len(bench.tracking.blocks)
    await walk(bench, offset_for(75), 6 * 7)
    kinds = {up for up, _, _ in bench.tracking.blocks[top:]}
    checks.equal("down_probes_only_at_63", kinds, {False})

    # bottom end, where down blocks are held
    await bench.calibrate(offset_for(3))
    await walk(bench, offset_for(-12), 4 * 7 + 14)
    held = [moved for up, votes, moved in bench.tracking.blocks if not up and votes >= MOVE_VOTES]
    checks.true("down_move_blocked_at_0", held and not held[-1], "no held down block at code 0")

    # votes split by noise with a level at zero, so blocks of every count occur
    await bench.calibrate(offset_for(30))
    start = len(bench.tracking.blocks)
    await walk(bench, -(30 - 31.5 - 0.5) * TRIM_STEP, 40 * 7, noise=1.0e-3)
    counts = {votes for _, votes, _ in bench.tracking.blocks[start:]}
    checks.true("vote_threshold_covered", {4, 5} <= counts, f"vote counts seen {sorted(counts)}")
    finish("tracking")


# phases as (name, first cycle, last cycle), cycles counted in rising edges from the release;
# the conversion phases are cycles of a conversion
PHASES = [
    ("synchroniser", 1, 2), ("hold", 3, 6), ("search", 7, 53), ("ready", 54, 54),
    ("track", 0, 2), ("bits", 3, 12), ("done", 13, 13), ("probe", 14, 14), ("last", 15, 15),
]
CALIBRATION_PHASES = ("synchroniser", "hold", "search", "ready")


async def assert_in_cycle(bench, target, rng):
    """Asserts RST_N at a random time in cycle `target`, at least 1 ns from either clock edge."""
    if bench.cycle is None or bench.cycle >= target:
        await bench.reset()
    delay = rng.choice([rng.uniform(1.0, 61.5), rng.uniform(63.5, 124.0)])
    for _ in range(target + 1):
        await RisingEdge(bench.dut.clk)
        await Timer(round(delay * 1000), unit="ps")
        if bench.cycle == target:
            break
    checks.equal("reset_cycle_reached", bench.cycle, target)
    await bench.assert_reset()


@cocotb.test()
async def reset(dut):
    checks.test = "reset"
    bench = Bench(dut)
    await bench.start()
    rng = random.Random(11)

    await bench.calibrate()
    for _ in range(2):
        for name, first, last in PHASES:
            target = rng.randint(first, last)
            if name not in CALIBRATION_PHASES:
                target += FIRST_EDGE + CYCLES * rng.randint(0, 9)
            bench.set_input(float(code_centre(rng.randrange(1024), REFERENCE)))
            await assert_in_cycle(bench, target, rng)

            # held from part of a cycle to five cycles, released in a low phase
            await Timer(round(rng.uniform(0.3, 5.0) * PERIOD_NS * 1000), unit="ps")
            await FallingEdge(dut.clk)
            await Timer(round(rng.uniform(1.0, 61.5) * 1000), unit="ps")
            bench.release()

            await bench.cycles(READY_EDGE + 2)
            for _ in range(2):
                differential = float(code_centre(rng.randrange(1024), REFERENCE))
                record = await bench.convert(differential)
                if record is not None:
                    checks.equal("code_after_reset", record["dout"], model_code(bench, differential), name)
    finish("reset")
