"""Transistor-level run of the synthesised sequencer against SequencerModel, with its supply energy.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. Run by hand,
--corner, --vdd and --temp build the same deck around the kit's models and build/sequencer/sequencer.sp.
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from veescaledsram.sequencer_model import OUTPUTS, SequencerModel
from veescaledsram.spice_table import read_table

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = ROOT / "build" / "sequencer" / "sequencer.sp"

# phase registers of the netlist, and the kit flip-flop nodes that hold a low output with the clock low
PHASE_REGISTERS = ("stage_0", "stage_01", "stage_012", "evaluate", "precharge_off", "latch_open",
                   "second_cycle", "precharge_hold")
IDLE_NODES = {"net6": "{vdd}", "net4": 0, "net5": 0, "net2": "{vdd}"}

FAST_NS = 5.0
SLOW_NS = 25.0
EDGE_NS = 0.1
CLEAR_CYCLES = 8
# the fast mode is specified from 1.08 V up, so below that only the slow mode runs
FAST_MIN_VDD = 1.05

INPUTS = ["mode", "we", "re"] + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(16)]
BENCH_CELLS = ("sg13g2_inv_1", "sg13g2_buf_4")
WIDTHS = {"a": 4, "d": 16, "pch_b": 1, "wwl_en": 1, "rwl_en": 1, "lat": 1}

LOG_FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"undefined parameter|unable to open|too (few|many) parameters|singular matrix|"
    r"source stepping failed|is not a valid|unknown subckt|non-existent node",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceFailure(RuntimeError):
    pass


@dataclass
class Cycle:
    period: float
    pins: dict
    section: str
    falling: float = 0.0

    @property
    def rising(self):
        return self.falling + self.period / 2


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    extra: list = field(default_factory=list)


def program(vdd, seed=11):
    """Cycles of the run: a clear, fast accesses, then slow ones, each ending idle.

    The quiet sections hold every pin but the request steady through an access, so their
    energy is that of the logic alone. The moving section changes the other pins on every
    cycle of an access, which must not matter."""
    rng = random.Random(seed)

    def idle(period, section, count):
        mode = int(period == SLOW_NS)
        return [Cycle(period, dict(we=0, re=0, mode=mode, addr=0, din=0), section) for _ in range(count)]

    def accesses(period, mode, kinds, section, moving=False):
        cycles = []
        for kind in kinds:
            we, re = (1, 0) if kind == "write" else (0, 1)
            pins = dict(we=we, re=re, mode=mode, addr=rng.getrandbits(4), din=rng.getrandbits(16))
            cycles.append(Cycle(period, pins, section))
            for _ in range(3 if mode == 0 else 7):
                if moving:
                    held = dict(we=0, re=0, mode=1 - mode, addr=rng.getrandbits(4), din=rng.getrandbits(16))
                else:
                    held = dict(pins, we=0, re=0)
                cycles.append(Cycle(period, held, section))
        return cycles

    cycles = idle(FAST_NS, "clear", CLEAR_CYCLES)
    if vdd >= FAST_MIN_VDD:
        cycles += accesses(FAST_NS, 0, ["write", "read", "read", "write"], "fast")
        cycles += accesses(FAST_NS, 0, ["read", "write"], "moving", moving=True)
        cycles += idle(FAST_NS, "gap", 2)
    cycles += accesses(SLOW_NS, 1, ["write", "read"], "slow") + idle(SLOW_NS, "tail", 2)

    time = 1.0
    for cycle in cycles:
        cycle.falling = time
        time += cycle.period
    return cycles


def pwl(points):
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def deck(setting, cycles):
    end = cycles[-1].falling + cycles[-1].period
    lines = [
        "* sequencer netlist against its model",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        *(f'.include "{path}"' for path in setting.extra),
        "",
        "vseq vseq 0 {vdd}",
        "vclock vclock 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vload vload 0 {vdd}",
        "",
    ]

    # pins through kit inverters on the bench supply, each source the complement of its pin
    clock = [(0, "{vdd}")]
    for cycle in cycles:
        clock += [(cycle.rising, "{vdd}"), (cycle.rising + EDGE_NS, 0),
                  (cycle.falling + cycle.period, 0), (cycle.falling + cycle.period + EDGE_NS, "{vdd}")]
    lines.append(f"vclk_b clk_b 0 PWL({pwl(clock)})")
    lines.append("xdrv_clk clk_pin clk_b vbench 0 sg13g2_inv_1")

    for pin in INPUTS:
        name, bit = re.fullmatch(r"([a-z]+)(\d*)", pin).groups()
        value = lambda cycle: (cycle.pins[name] >> int(bit)) & 1 if bit else cycle.pins[name]
        points, level = [(0, "{vdd}" if value(cycles[0]) == 0 else 0)], value(cycles[0])
        for cycle in cycles[1:]:
            if value(cycle) != level:
                high, low = ("{vdd}", 0) if level else (0, "{vdd}")
                points += [(cycle.falling, low), (cycle.falling + EDGE_NS, high)]
                level = value(cycle)
        lines.append(f"v{pin}_b {pin}_b 0 PWL({pwl(points)})")
        lines.append(f"xdrv_{pin} {pin} {pin}_b vbench 0 sg13g2_inv_1")

    # clock buffer of the macro, on the sequencer's own supply
    ports = ["clk", *INPUTS]
    ports += [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)] + ["pch_b", "wwl_en", "rwl_en", "lat"]
    lines += [
        "",
        "xclkbuf clk clk_pin vclock 0 sg13g2_buf_4",
        f"xseq {' '.join(ports)} vseq 0 sequencer",
        "",
    ]

    # start idle, as a bench that preloads the array must
    lines += [" ".join([".ic", *(f"v(xseq.x{register}.{node})={value}" for node, value in IDLE_NODES.items())])
              for register in PHASE_REGISTERS]

    # next stages: phase buffers for the enables, decoder and write driver inputs for a and d
    for net in ("pch_b", "wwl_en", "rwl_en", "lat"):
        lines += [f"xload_{net} {net}_buffered {net} vload 0 sg13g2_buf_4", f"c{net} {net} 0 2f"]
    for i in range(4):
        lines += [f"xload_a{i}_{k} a{i}_load{k} a{i} vload 0 sg13g2_inv_1" for k in range(3)] + [f"ca{i} a{i} 0 4f"]
    for i in range(16):
        lines += [f"xload_d{i} d{i}_load d{i} vload 0 sg13g2_inv_1", f"cd{i} d{i} 0 2f"]

    saved = ["v(clk)", "i(vseq)", "i(vclock)"] + [f"v({port})" for port in ports[-24:]]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran 10p {end:.3f}n 0 100p",
        f"wrdata sequencer_spice.txt {' '.join(saved)}",
        "rusage totalcputime",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_waves(path):
    names, data = read_table(path, SpiceFailure)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SpiceFailure(f"{path} holds {data.shape[0]} points of {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def sample(waves, time_ns, vdd):
    """Output words at one instant, None where a bit sits between 30% and 70% of vdd."""
    time = waves["time"]
    if not time[0] <= time_ns * 1e-9 <= time[-1]:
        raise SpiceFailure(f"sample at {time_ns} ns lies outside the run")
    words = {}
    for name, width in WIDTHS.items():
        word = 0
        for bit in range(width):
            node = f"v({name}{bit})" if width > 1 else f"v({name})"
            level = float(np.interp(time_ns * 1e-9, time, waves[node])) / vdd
            if 0.3 < level < 0.7:
                word = None
                break
            word |= int(level >= 0.7) << bit
        words[name] = word
    return words


def supply_energy(waves, supply, start_ns, stop_ns, vdd):
    time, current = waves["time"], -waves[f"i({supply})"]
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if inside.sum() < 10:
        raise SpiceFailure(f"only {inside.sum()} points between {start_ns} and {stop_ns} ns")
    return vdd * float(np.trapezoid(current[inside], time[inside]))


def evaluate(waves, cycles, vdd):
    model = SequencerModel()
    result = {"samples": 0, "checks": 0, "mismatches": 0, "unknown": 0, "first": []}
    for index, cycle in enumerate(cycles):
        settle = min(0.5, cycle.period / 10)
        halves = [(False, cycle.rising - settle)]
        model_before = model.outputs(False)
        model.rising_edge(**cycle.pins)
        halves.append((True, cycle.falling + cycle.period - settle))
        for high, time in halves:
            expected = model_before if not high else model.outputs(True)
            observed = sample(waves, time, vdd)
            result["samples"] += 1
            for name in OUTPUTS:
                result["checks"] += 1
                if observed[name] != expected[name]:
                    result["mismatches"] += 1
                    result["unknown"] += observed[name] is None
                    if len(result["first"]) < 5:
                        result["first"].append(f"{name} at {time:.2f} ns is {observed[name]}, model {expected[name]}")
    result["accesses"] = model.started

    # energy of the quiet sections, sequencer and clock buffer apart
    for section in ("fast", "slow"):
        members = [cycle for cycle in cycles if cycle.section == section]
        if not members:
            continue
        start, stop = members[0].falling, members[-1].falling + members[-1].period
        count = sum(1 for cycle in members if cycle.pins["we"] or cycle.pins["re"])
        result[f"{section}_accesses"] = count
        for supply, label in (("vseq", "logic"), ("vclock", "clock_buffer")):
            energy = supply_energy(waves, supply, start, stop, vdd)
            result[f"{section}_{label}_energy_pj"] = energy / count * 1e12
            result[f"{section}_{label}_current_ua"] = energy / vdd / ((stop - start) * 1e-9) * 1e6
    return result


def run(setting):
    cycles = program(setting.vdd)
    setting.folder.mkdir(parents=True, exist_ok=True)
    path = setting.folder / "sequencer_spice.sp"
    path.write_text(deck(setting, cycles))
    log = setting.folder / "sequencer_spice.log"
    (setting.folder / "sequencer_spice.txt").unlink(missing_ok=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env={**os.environ, "PDK_ROOT": str(PDK.parent), "PDK": PDK.name})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceFailure(f"ngspice exited with {done.returncode}, see {log}")
    if found := LOG_FAILURES.search(text):
        raise SpiceFailure(f"ngspice reported '{found.group(0).strip()}', see {log}")
    cpu = re.search(r"Total (?:CPU|elapsed) time \(seconds\) = ([\d.]+)", text)
    result = evaluate(read_waves(setting.folder / "sequencer_spice.txt"), cycles, setting.vdd)
    if not cpu:
        raise SpiceFailure(f"no run time in {log}")
    result["run_seconds"] = float(cpu.group(1))
    return result


def signoff_setting():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SpiceFailure(f"environment lacks {', '.join(missing)}")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceFailure(f"{path} does not exist")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE))
    if "sequencer" not in defined:
        raise SpiceFailure(f"{netlist} holds no sequencer subcircuit")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SpiceFailure(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None

    # the netlist carries only the kit cells that the sequencer uses, so add the bench's own
    folder = Path(os.environ["SIGNOFF_DIR"])
    missing = sorted(set(BENCH_CELLS) - defined)
    extra = [kit_cells(missing, folder / "bench_cells.sp")] if missing else []
    return Setting(header, netlist, folder, vdd, extra)


def kit_cells(names, path, library=KIT_CELLS):
    """Copies the named subcircuits of the kit's cell library into one file."""
    text = library.read_text()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not found:
            raise SpiceFailure(f"{library} has no {name}")
        blocks.append(found.group(0))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* copied from the kit's standard-cell library by veescaledsram.sequencer_spice\n"
                    + "\n".join(blocks) + "\n")
    return path


def own_setting(corner, vdd, temp, folder):
    """A header of the same form as signoff's, for runs by hand."""
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", init)
    with open(init, "a") as stream:
        stream.write("\nset num_threads=1\n")
    header = folder / "header.sp"
    models = PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
    header.write_text(f'.lib "{models}" mos_{corner}\n.temp {temp}\n.param vdd={vdd}\n'
                      ".option method=gear reltol=1e-4\n")
    if not SEQUENCER.is_file():
        raise SpiceFailure(f"{SEQUENCER} is missing, run rtl/synth.sh first")
    return Setting(header, SEQUENCER, folder, vdd, [KIT_CELLS])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="tt ss ff sf fs, for a run by hand")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--work", default=str(ROOT / "build" / "sequencer_spice"))
    arguments = parser.parse_args()
    try:
        if arguments.corner:
            setting = own_setting(arguments.corner, arguments.vdd, arguments.temp, Path(arguments.work))
        else:
            setting = signoff_setting()
        result = run(setting)
    except SpiceFailure as failure:
        print(f"sequencer spice run failed: {failure}")
        return 1

    for key in ("accesses", "samples", "checks", "mismatches", "unknown"):
        print(f"{key} = {result[key]}")
    for key, value in result.items():
        if key.startswith(("fast_", "slow_")):
            print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"run_seconds = {result['run_seconds']:.1f}")
    for line in result["first"]:
        print(f"# mismatch: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
