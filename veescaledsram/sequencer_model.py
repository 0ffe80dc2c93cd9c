"""Cycle model of the sequencer, written from the access sequence rather than from the RTL."""

from dataclasses import dataclass

PRE, EVAL, LATCH = "pre", "eval", "latch"

# phase of each clock cycle of an access, by mode pin value
PHASES = {
    0: (PRE, EVAL, EVAL, LATCH),
    1: (PRE, PRE, EVAL, EVAL, EVAL, EVAL, LATCH, LATCH),
}

ALL_BITS = 0xFFFF

OUTPUTS = ("a", "d", "en", "pch_b", "wwl_en", "rwl_en", "underdrive", "lat")

IDLE_OUTPUTS = {"a": 0, "d": 0, "en": ALL_BITS, "pch_b": 0, "wwl_en": 0, "rwl_en": 0, "underdrive": 0, "lat": 0}


@dataclass
class Access:
    mode: int
    write: bool
    addr: int
    din: int
    bm: int = ALL_BITS
    cycle: int = 0

    @property
    def masked(self):
        return self.write and self.bm != ALL_BITS

    @property
    def length(self):
        return len(PHASES[self.mode])

    @property
    def phase(self):
        return PHASES[self.mode][self.cycle]

    @property
    def last(self):
        return self.cycle == self.length - 1


class SequencerModel:
    """Call rising_edge() with the pins as they are at each rising clock edge, then read
    outputs(high) for the half cycle after that edge (high=True) or before the next (high=False)."""

    def __init__(self):
        self.access = None
        self.just_ended = False
        self.started = 0
        self.writes = 0
        self.masked_writes = 0

    def rising_edge(self, we, re, mode, addr, din, bm=ALL_BITS, ret=0):
        for name, value, limit in (("mode", mode, 1), ("addr", addr, 15), ("din", din, ALL_BITS), ("bm", bm, ALL_BITS),
                                   ("ret", ret, 1)):
            if not 0 <= value <= limit:
                raise ValueError(f"{name} = {value} is out of range")

        current = self.access
        sampling = current is None or current.last
        self.just_ended = current is not None and current.last

        if sampling and (we or re) and not ret:
            self.access = Access(mode=int(mode), write=bool(we), addr=addr, din=din, bm=bm)
            self.started += 1
            self.writes += self.access.write
            self.masked_writes += self.access.masked
        elif current is not None and not current.last:
            current.cycle += 1
        else:
            self.access = None

    @property
    def busy(self):
        return self.access is not None

    def outputs(self, high):
        result = dict(IDLE_OUTPUTS)
        access = self.access
        if access is not None:
            result["a"] = access.addr
            result["d"] = access.din if access.write else 0
            if access.masked:
                result["en"] = access.bm
                result["underdrive"] = 1
            if access.phase == EVAL:
                result["wwl_en" if access.write else "rwl_en"] = 1
            if access.phase == LATCH and not access.write:
                result["lat"] = 1
            if access.phase in (EVAL, LATCH):
                result["pch_b"] = 1

        # precharge comes back on at the falling edge after an access ends
        if high and self.just_ended:
            result["pch_b"] = 1
        return result
