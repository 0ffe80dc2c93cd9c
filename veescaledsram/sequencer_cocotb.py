"""cocotb tests of the sequencer against SequencerModel, run by veescaledsram.sequencer_bench."""

import json
import os
import random

import cocotb
from cocotb.triggers import RisingEdge, Timer

from veescaledsram.sequencer_model import ALL_BITS, IDLE_OUTPUTS, OUTPUTS, PHASES, SequencerModel

HALF_NS = 5
SAMPLE_NS = 1
CLEAR_CYCLES = 8

# every register but the captured address, data and mask
CONTROL = ("stage_0", "stage_01", "stage_012", "evaluate", "precharge_off", "latch_open",
           "second_cycle", "precharge_hold", "write", "slow", "masked")

# masks of the masked-write tests, all ones and all zeros among them
MASKS = (0x0000, ALL_BITS, 0x5555, 0xAAAA, 0x0001, 0x8000, 0x7FFF, 0xFFFE, 0x00FF, 0xF00F)


def read(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def pins(we=0, re=0, mode=0, addr=0, din=0, bm=ALL_BITS, ret=0):
    return {"we": we, "re": re, "mode": mode, "addr": addr, "din": din, "bm": bm, "ret": ret}


class Harness:
    """Drives one input set per clock cycle (changed on the falling edge) and compares every
    output with the model just before each clock edge."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = SequencerModel()
        self.samples = []
        self.checks = 0
        self.mismatches = 0
        self.unknown = 0
        self.rule_checks = 0
        self.rule_violations = 0
        self.states = 0
        self.flush_cycles = 0
        self.reported = 0
        self.clocks = None

    def fail(self, text):
        if self.reported < 20:
            self.dut._log.error(text)
        self.reported += 1

    def sample(self, high, compare):
        observed = {name: read(getattr(self.dut, name)) for name in OUTPUTS}
        expected = self.model.outputs(high)
        index = len(self.samples)
        self.samples.append((high, observed))
        if not compare:
            return
        for name in OUTPUTS:
            self.checks += 1
            if observed[name] is None:
                self.unknown += 1
                self.mismatches += 1
                self.fail(f"sample {index}: {name} is unknown, model {expected[name]}")
            elif observed[name] != expected[name]:
                self.mismatches += 1
                self.fail(f"sample {index}: {name} = {observed[name]:#x}, model {expected[name]:#x}")

    async def run(self, stimulus, compare_from=0):
        dut = self.dut
        for cycle, setting in enumerate(stimulus):
            dut.clk.value = 0
            for name, value in setting.items():
                getattr(dut, name).value = value
            await Timer(HALF_NS - SAMPLE_NS, unit="ns")
            self.sample(False, cycle >= compare_from)
            await Timer(SAMPLE_NS, unit="ns")

            dut.clk.value = 1
            self.model.rising_edge(**setting)
            await Timer(HALF_NS - SAMPLE_NS, unit="ns")
            self.sample(True, cycle >= compare_from)
            await Timer(SAMPLE_NS, unit="ns")

    def count_clocks(self):
        """Counts the edges of the data and mask clocks from now on, to be set against the model's writes."""
        self.clocks = {"data_clock": 0, "mask_clock": 0}
        self.counted_from = (self.model.writes, self.model.masked_writes)
        for name in self.clocks:
            cocotb.start_soon(self.count_edges(name))

    async def count_edges(self, name):
        signal = getattr(self.dut, name)
        while True:
            await RisingEdge(signal)
            self.clocks[name] += 1

    def check_clocks(self):
        if self.clocks is None:
            return
        writes = self.model.writes - self.counted_from[0]
        masked_writes = self.model.masked_writes - self.counted_from[1]
        for name, expected in (("data_clock", writes), ("mask_clock", masked_writes)):
            self.checks += 1
            if self.clocks[name] != expected:
                self.mismatches += 1
                self.fail(f"{name} rose {self.clocks[name]} times, model {expected}")

    def check_rules(self, start=0):
        """Ordering rules of the access sequence, checked on the samples alone."""
        known = [(high, s) for high, s in self.samples[start:] if None not in s.values()]

        def rule(ok, index, text):
            self.rule_checks += 1
            if not ok:
                self.rule_violations += 1
                self.fail(f"rule at sample {start + index}: {text}")

        for i, (high, s) in enumerate(known):
            rule(not (s["wwl_en"] and s["rwl_en"]), i, "both wordline enables high")
            rule(not s["rwl_en"] or s["pch_b"], i, "read wordline enabled with precharge on")
            rule(not (s["underdrive"] and s["rwl_en"]), i, "underdrive with the read wordline enabled")
            rule(s["underdrive"] or s["en"] == ALL_BITS, i, "a write enable low without underdrive")
            if i == 0:
                continue
            previous = known[i - 1][1]
            if any(s[name] != previous[name] for name in ("a", "d", "en", "underdrive")):
                enables = (s["wwl_en"], s["rwl_en"], previous["wwl_en"], previous["rwl_en"])
                rule(not any(enables), i, "address, data, enables or underdrive moved with a wordline enable high")
            if previous["lat"]:
                rule(s["pch_b"] == 1, i, "precharge on within half a cycle of the latch closing")
            if s["wwl_en"] and not previous["wwl_en"]:
                before = [written(known[j][1]) for j in range(max(0, i - 2), i + 1)]
                rule(len(before) == 3 and len(set(before)) == 1, i, "write not stable a cycle before the write wordline")
            if previous["wwl_en"] and not s["wwl_en"]:
                after = [written(known[j][1]) for j in range(i - 1, min(len(known), i + 2))]
                rule(len(after) == 3 and len(set(after)) == 1, i, "write not stable a cycle after the write wordline")

    def finish(self):
        self.check_rules()
        self.check_clocks()
        record = {
            "test": self.name,
            "checks": self.checks,
            "mismatches": self.mismatches,
            "unknown": self.unknown,
            "rule_checks": self.rule_checks,
            "rule_violations": self.rule_violations,
            "accesses": self.model.started,
            "masked_writes": self.model.masked_writes,
            "states": self.states,
            "flush_cycles": self.flush_cycles,
        }
        summary = os.environ.get("SEQUENCER_BENCH_SUMMARY")
        if summary:
            with open(summary, "a") as stream:
                stream.write(json.dumps(record) + "\n")
        assert self.checks > 0, "no output was compared"
        assert self.mismatches == 0, f"{self.mismatches} of {self.checks} output checks failed"
        assert self.rule_violations == 0, f"{self.rule_violations} of {self.rule_checks} rule checks failed"


def written(sample):
    return sample["d"], sample["en"], sample["underdrive"]


def any_mask(masks):
    """bm for a cycle whose mask does not count: all ones unless the test draws masks."""
    return ALL_BITS if masks is None else masks.choice((ALL_BITS, 0, masks.getrandbits(16)))


def idle(cycles, rng=None, masks=None):
    rng = rng or random.Random(0)
    return [pins(mode=rng.getrandbits(1), addr=rng.getrandbits(4), din=rng.getrandbits(16), bm=any_mask(masks))
            for _ in range(cycles)]


def one_cycle_requests(kinds, mode, rng, masks=None):
    """One request per access, raised for exactly the cycle before its start edge.

    A kind is "write", "read" or "both", or a pair of one of these and the bm of its start edge.
    With masks (a Random), bm also moves on every cycle that is not a start edge."""
    stimulus = []
    for kind in kinds:
        kind, bm = kind if isinstance(kind, tuple) else (kind, ALL_BITS)
        we, re = {"write": (1, 0), "read": (0, 1), "both": (1, 1)}[kind]
        stimulus.append(pins(we, re, mode, rng.getrandbits(4), rng.getrandbits(16), bm))
        for _ in range(len(PHASES[mode]) - 1):
            stimulus.append(pins(mode=rng.getrandbits(1), addr=rng.getrandbits(4), din=rng.getrandbits(16),
                                 bm=any_mask(masks)))
    return stimulus


async def clear(harness):
    """The previous test may end inside an access, which the fresh model doesn't know of."""
    await harness.run(idle(CLEAR_CYCLES), compare_from=CLEAR_CYCLES)
    harness.count_clocks()


@cocotb.test()
async def reset_from_unknown(dut):
    """Every register starts unknown; eight idle cycles must leave every output known and inactive."""
    harness = Harness(dut, "reset_from_unknown")
    await harness.run(idle(CLEAR_CYCLES, random.Random(1), random.Random(12)), compare_from=CLEAR_CYCLES)

    rng = random.Random(2)
    after = idle(2, rng) + one_cycle_requests(["write", "read"], 0, rng) + one_cycle_requests(["read", "write"], 1, rng)
    masks = random.Random(13)
    after += one_cycle_requests([("write", 0x0F0F), "write", ("read", 0)], 0, rng, masks)
    after += one_cycle_requests([("write", 0), ("write", 0xF0F0)], 1, rng, masks) + idle(10)
    start = len(harness.samples)
    await harness.run(after)

    for name in OUTPUTS:
        harness.checks += 1
        value = harness.samples[start][1][name]
        if value != IDLE_OUTPUTS[name]:
            harness.mismatches += 1
            harness.fail(f"after {CLEAR_CYCLES} idle cycles {name} = {value}, not {IDLE_OUTPUTS[name]}")
    harness.finish()


@cocotb.test()
async def binary_states(dut):
    """Each binary state of the control registers, set directly, clears within eight idle cycles.

    The reset test leans on Icarus taking the unknown pulses of the phase clock gate as edges,
    which silicon never sees, so this test covers the states that silicon can power up in."""
    harness = Harness(dut, "binary_states")
    rng = random.Random(10)
    for state in range(1 << len(CONTROL)):
        dut.clk.value = 0
        for name, value in pins().items():
            getattr(dut, name).value = value
        await Timer(SAMPLE_NS, unit="ns")
        for bit, name in enumerate(CONTROL):
            getattr(dut, name).value = (state >> bit) & 1
        dut.address.value = rng.getrandbits(4)
        dut.data.value = rng.getrandbits(16)
        dut.mask.value = rng.getrandbits(16)
        await Timer(HALF_NS - SAMPLE_NS, unit="ns")

        settled = None
        for edge in range(1, CLEAR_CYCLES + 1):
            dut.clk.value = 1
            await Timer(HALF_NS, unit="ns")
            dut.clk.value = 0
            await Timer(HALF_NS - SAMPLE_NS, unit="ns")
            observed = {name: read(getattr(dut, name)) for name in OUTPUTS}
            if observed == IDLE_OUTPUTS:
                settled = settled or edge
            else:
                settled = None
            await Timer(SAMPLE_NS, unit="ns")

        harness.states += 1
        for name in OUTPUTS:
            harness.checks += 1
            if observed[name] != IDLE_OUTPUTS[name]:
                harness.mismatches += 1
                harness.unknown += observed[name] is None
                harness.fail(f"state {state:#05x}: {name} = {observed[name]} after {CLEAR_CYCLES} idle cycles")
        if settled:
            harness.flush_cycles = max(harness.flush_cycles, settled)
    harness.finish()


@cocotb.test()
async def fast_back_to_back(dut):
    harness = Harness(dut, "fast_back_to_back")
    await clear(harness)
    rng = random.Random(3)
    await harness.run(one_cycle_requests(["write", "read"] * 8 + ["read", "read", "write", "write"], 0, rng) + idle(4))
    harness.finish()


@cocotb.test()
async def slow_back_to_back(dut):
    harness = Harness(dut, "slow_back_to_back")
    await clear(harness)
    rng = random.Random(4)
    await harness.run(one_cycle_requests(["read", "write"] * 6 + ["read", "read", "write", "write"], 1, rng) + idle(10))
    harness.finish()


@cocotb.test()
async def held_requests(dut):
    """Requests held high start an access every 4 or 8 cycles, with nothing lost between them."""
    harness = Harness(dut, "held_requests")
    await clear(harness)
    rng = random.Random(5)
    stimulus = []
    for we, re, mode in ((1, 0, 0), (0, 1, 0), (1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 1, 1)):
        stimulus += [pins(we, re, mode, rng.getrandbits(4), rng.getrandbits(16)) for _ in range(20)]
    await harness.run(stimulus + idle(10))
    harness.finish()


@cocotb.test()
async def ignored_requests(dut):
    """A request raised for one cycle inside an access, at every offset, starts nothing."""
    harness = Harness(dut, "ignored_requests")
    await clear(harness)
    rng = random.Random(6)
    stimulus = []
    for mode in (0, 1):
        length = len(PHASES[mode])
        for offset in range(1, length):
            for we, re in ((1, 0), (0, 1)):
                stimulus.append(pins(0, 1, mode, rng.getrandbits(4), rng.getrandbits(16)))
                for cycle in range(1, length):
                    request = (we, re) if cycle == offset else (0, 0)
                    stimulus.append(pins(*request, 1 - mode, rng.getrandbits(4), rng.getrandbits(16)))
                stimulus += idle(1, rng)
    await harness.run(stimulus + idle(10))
    harness.finish()


@cocotb.test()
async def mode_changes(dut):
    """The mode pin moves between every access and inside them; only the start edge counts."""
    harness = Harness(dut, "mode_changes")
    await clear(harness)
    rng = random.Random(7)
    stimulus = []
    for index in range(16):
        mode = index % 2 if index < 8 else rng.getrandbits(1)
        kind = rng.choice(["write", "read", "both"])
        access = one_cycle_requests([kind], mode, rng)
        for setting in access[1:]:
            setting["mode"] = 1 - mode
        stimulus += access
    await harness.run(stimulus + idle(10))
    harness.finish()


@cocotb.test()
async def write_wins(dut):
    harness = Harness(dut, "write_wins")
    await clear(harness)
    rng = random.Random(8)
    await harness.run(one_cycle_requests(["both", "read", "both"], 0, rng) + one_cycle_requests(["both", "read"], 1, rng) + idle(10))
    harness.finish()


@cocotb.test()
async def random_traffic(dut):
    """Random pins every cycle, fixed seed, with idle stretches so the clock-gated chain restarts."""
    harness = Harness(dut, "random_traffic")
    await clear(harness)
    rng = random.Random(9)
    masks = random.Random(11)
    stimulus = []
    for _ in range(3000):
        roll = rng.random()
        we = int(roll < 0.3)
        re = int(0.2 < roll < 0.6)
        bm = masks.choice((ALL_BITS, ALL_BITS, 0, masks.getrandbits(16)))
        stimulus.append(pins(we, re, rng.getrandbits(1), rng.getrandbits(4), rng.getrandbits(16), bm))
    await harness.run(stimulus + idle(10))
    harness.finish()


@cocotb.test()
async def masked_writes(dut):
    """Masked writes, all ones and all zeros among the masks, back to back with unmasked writes and reads."""
    harness = Harness(dut, "masked_writes")
    await clear(harness)
    rng = random.Random(14)
    masks = random.Random(15)
    stimulus = []
    for mode in (0, 1):
        accesses = []
        for bm in MASKS + (masks.getrandbits(16), masks.getrandbits(16)):
            accesses += [("write", bm), ("write", ALL_BITS), ("read", masks.getrandbits(16)), ("write", bm)]
        accesses += [("both", 0x3C3C), ("read", 0), ("write", 0), ("write", 0), ("write", ALL_BITS), ("write", 0x0001)]
        stimulus += one_cycle_requests(accesses, mode, rng, masks) + idle(3, rng, masks)

        # held requests with a held mask, then the mask released
        for bm in (0x0F0F, ALL_BITS):
            stimulus += [pins(1, 0, mode, rng.getrandbits(4), rng.getrandbits(16), bm) for _ in range(3 * len(PHASES[mode]))]
        stimulus += idle(10, rng, masks)
    await harness.run(stimulus)
    harness.finish()


@cocotb.test()
async def mask_rests(dut):
    """The mask registers keep a masked write's bits through reads, unmasked writes and idle cycles."""
    harness = Harness(dut, "mask_rests")
    await clear(harness)
    rng = random.Random(16)
    masks = random.Random(17)
    for mode, bm in ((0, 0x0000), (1, 0x3C3C), (0, 0xFFFE)):
        others = ["read", "write", ("read", 0), ("both", ALL_BITS), "write", ("read", 0x1234)]
        stimulus = one_cycle_requests([("write", bm)], mode, rng, masks) + idle(4, rng, masks)
        stimulus += one_cycle_requests(others, 0, rng, masks) + one_cycle_requests(others, 1, rng, masks)
        await harness.run(stimulus + idle(10, rng, masks))

        harness.checks += 1
        kept = read(dut.mask)
        if kept != bm:
            harness.mismatches += 1
            harness.fail(f"mask registers hold {kept}, not {bm:#06x} of the last masked write")
    harness.finish()


@cocotb.test()
async def retention_requests(dut):
    """With ret high no request starts an access, held or for one cycle, in either mode; once ret
    falls, with the sequencer idle, accesses start again from the next edge."""
    harness = Harness(dut, "retention_requests")
    await clear(harness)
    rng = random.Random(18)
    masks = random.Random(19)
    stimulus = []
    for mode in (0, 1):
        stimulus += one_cycle_requests(["write", "read"], mode, rng) + idle(2, rng)

        # ret rises while idle, then requests of every kind, held and for one cycle
        held = [pins(we, re, mode, rng.getrandbits(4), rng.getrandbits(16), masks.getrandbits(16), ret=1)
                for we, re in ((1, 0), (0, 1), (1, 1)) for _ in range(2 * len(PHASES[mode]))]
        single = [pins(we, re, 1 - mode, rng.getrandbits(4), rng.getrandbits(16), any_mask(masks), ret=1)
                  for we, re in ((1, 0), (0, 0), (0, 1), (0, 0), (1, 1), (0, 0))]
        stimulus += [pins(ret=1)] + held + single + [pins(ret=1)]

        # ret falls; a request on the first edge without it starts at once
        accesses = one_cycle_requests([("write", 0x5A5A), "read", "both", "write"], mode, rng, masks)
        stimulus += accesses + idle(2, rng)
    await harness.run(stimulus + idle(10))

    # two accesses before each retention span and four after it, none inside
    harness.checks += 1
    if harness.model.started != 12:
        harness.mismatches += 1
        harness.fail(f"the model started {harness.model.started} accesses, not 12")
    harness.finish()
