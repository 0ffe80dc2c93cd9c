"""Input setup and hold of the macro's pins around the edge that starts an access.

Each search moves one pin's change against the clock pin's rising edge E0 and asks
whether the sequencer still took the value, by bisection on transistor runs of the
macro's clock buffer and the sequencer with their real loads.
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from veescaledsram.margins import LOG_FAILURES
from veescaledsram.sequencer_netlist import NetlistError, read_subcircuit_ports

PERIOD = {"fast": 5.0, "slow": 25.0}
# 1 ns lost the time step on a clock edge at ss, 1.0 V
MAX_STEP_PS = {"fast": 100, "slow": 250}
GRID_PS = 20
EDGE_PS = 100
IDLE_REGISTERS = ["stage_0", "stage_01", "stage_012", "evaluate", "precharge_off", "latch_open", "second_cycle", "precharge_hold"]
# the mask registers start at 1, so a masked write whose mask clock does not fire leaves en high
MASK_REGISTERS = [f"mask_{bit}" for bit in range(16)]
# the change is placed up to 1 ns (2 ns in the slow mode, where din may arrive over 1 ns late at
# ss, 0.9 V) either side of E0, and bisected to 10 ps
WINDOW_NS = {"fast": 1.0, "slow": 2.0}
RESOLUTION_NS = 0.01
PINS = (("clk", "mode", "we", "re", "ret", "addr0", "addr1", "addr2", "addr3")
        + tuple(f"din{bit}" for bit in range(16)) + tuple(f"bm{bit}" for bit in range(16)))
# pins not named by a group: ret low, every bm high (an unmasked write), the rest low
IDLE_LEVELS = {f"bm{bit}": 1 for bit in range(16)}
# the bench's drivers and loads come from the kit's library; the netlist's own copies come first
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUTS = (("a0", "a1", "a2", "a3") + tuple(f"d{bit}" for bit in range(16)) + tuple(f"en{bit}" for bit in range(16))
           + ("pch_b", "wwl_en", "rwl_en", "underdrive", "lat"))
# the periphery's phase buffers, by the sequencer output that each takes
BUFFERED = {"pch_b": "sg13g2_buf_4", "wwl_en": "sg13g2_buf_2", "rwl_en": "sg13g2_buf_4", "underdrive": "sg13g2_buf_2",
            "lat": "sg13g2_buf_2"}
# --at part=1 or 2 runs the request pins' searches or the address, data and mask searches alone
PARTS = {1: ("re", "we", "mode"), 2: ("addr", "din", "bm")}


class TimingError(RuntimeError):
    pass


@dataclass
class Search:
    """pin changes from before to after at E0 + offset; the run passes when probe reads
    expected at the check time, E0 + check cycles."""

    name: str
    pin: str
    before: int
    after: int
    kind: str              # setup: the new value must be taken; hold: the old one
    probe: str
    check: float
    expected: int


def groups(mode):
    """Searches that share a run, each group with the pins it holds steady. The address, data
    and mask bits are captured by flip-flops of their own, so one write searches eight of them at
    once. The mask bits are probed on en in a write that bm0 low makes masked. The masking searches
    move the only low bm, which also decides through the mask gate whether the write is masked,
    and the d outputs of the address and data searches do not depend on it."""
    slow = int(mode == "slow")
    request = 2.5 if slow else 1.5
    # a slow access holds rwl_en low through E1, a fast one raises it there
    mode_level = 1 - slow
    write = {"we": 1, "mode": slow}
    masked = {"we": 1, "mode": slow, "bm0": 0}
    return [
        ([Search("re_setup", "re", 0, 1, "setup", "rwl_en", request, 1)], {"mode": slow}),
        ([Search("re_hold", "re", 1, 0, "hold", "rwl_en", request, 1)], {"mode": slow}),
        ([Search("we_setup", "we", 0, 1, "setup", "d0", 0.5, 1)], {"din0": 1, "mode": slow}),
        ([Search("we_hold", "we", 1, 0, "hold", "d0", 0.5, 1)], {"din0": 1, "mode": slow}),
        ([Search("mode_setup", "mode", 1 - slow, slow, "setup", "rwl_en", 1.5, mode_level)], {"re": 1}),
        ([Search("mode_hold", "mode", slow, 1 - slow, "hold", "rwl_en", 1.5, mode_level)], {"re": 1}),
        ([Search("addr_rise_setup", "addr0", 0, 1, "setup", "a0", 0.5, 1),
          Search("addr_fall_setup", "addr1", 1, 0, "setup", "a1", 0.5, 0),
          Search("addr_rise_hold", "addr2", 1, 0, "hold", "a2", 0.5, 1),
          Search("addr_fall_hold", "addr3", 0, 1, "hold", "a3", 0.5, 0),
          Search("din_rise_setup", "din4", 0, 1, "setup", "d4", 0.5, 1),
          Search("din_fall_setup", "din5", 1, 0, "setup", "d5", 0.5, 0),
          Search("din_rise_hold", "din6", 1, 0, "hold", "d6", 0.5, 1),
          Search("din_fall_hold", "din7", 0, 1, "hold", "d7", 0.5, 0),
          Search("masking_setup", "bm3", 1, 0, "setup", "en3", 0.5, 0)], write),
        ([Search("bm_rise_setup", "bm4", 0, 1, "setup", "en4", 0.5, 1),
          Search("bm_fall_setup", "bm5", 1, 0, "setup", "en5", 0.5, 0),
          Search("bm_rise_hold", "bm6", 1, 0, "hold", "en6", 0.5, 1),
          Search("bm_fall_hold", "bm7", 0, 1, "hold", "en7", 0.5, 0)], masked),
        ([Search("masking_hold", "bm3", 0, 1, "hold", "en3", 0.5, 0)], write),
    ]


def deck(header, netlist, trials, steady, mode):
    """trials: (search, offset in ns) pairs sharing one run."""
    period = PERIOD[mode]
    # one idle cycle at the fast period before E0, as the macro benches run it
    e0 = 1.5 * PERIOD["fast"]
    stop = e0 + (max(search.check for search, _ in trials) + 0.5) * period
    lines = [f"* {', '.join(f'{search.name} at {offset:+.3f} ns' for search, offset in trials)}",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{STDCELLS}"', "",
             ".csparam vdd_cs = {vdd}", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]

    # clock: low at 0, rising at E0 less one fast period, at E0 and on
    clock = ["0 {vdd}"]
    rises = [e0 - PERIOD["fast"]] + [e0 + index * period for index in range(int((stop - e0) / period) + 2)]
    for index, start in enumerate(rises):
        rise = start * 1000
        fall = rise + (PERIOD["fast"] if index == 0 else period) * 500
        clock += [f"{rise:.0f}p {{vdd}}", f"{rise + EDGE_PS:.0f}p 0", f"{fall:.0f}p 0", f"{fall + EDGE_PS:.0f}p {{vdd}}"]
    lines += ["vclk clk_n 0 pwl(" + " ".join(clock) + ")", "xdrv_clk clk clk_n vbench 0 sg13g2_inv_2"]

    if mode == "slow":
        # the slow mode's quiet cycles take a longer step, and breakpoints every 20 ps hold the
        # steps fine around E0, where the pins change and the capture registers switch
        points, level = ["0 0"], 0
        span = WINDOW_NS[mode] + 0.5
        for index in range(round(2 * span * 1000 / GRID_PS) + 1):
            level = 1 - level
            points.append(f"{(e0 - span) * 1000 + index * GRID_PS:.0f}p {level}m")
        lines += ["vgrid grid 0 pwl(" + " ".join(points) + ")", "rgrid grid 0 1k"]

    # pins go to their levels on the falling edge before E0, as the macro benches set them,
    # so that no request is taken on the first edge; each searched pin then steps at E0 + its offset
    preset = (e0 - 0.5 * PERIOD["fast"]) * 1000
    searched = {search.pin: (search, offset) for search, offset in trials}
    for pin in PINS[1:]:
        if pin in searched:
            search, offset = searched[pin]
            change = (e0 + offset) * 1000 - EDGE_PS / 2
            steps = [(preset, search.before), (change, search.after)]
        else:
            steps = [(preset, steady.get(pin, IDLE_LEVELS.get(pin, 0)))]
        points, level = ["0 {vdd}"], 0
        for time, value in steps:
            if value != level:
                points += [f"{time:.0f}p {{vdd*{1 - level}}}", f"{time + EDGE_PS:.0f}p {{vdd*{1 - value}}}"]
                level = value
        lines += [f"v{pin} {pin}_n 0 pwl(" + " ".join(points) + ")", f"xdrv_{pin} {pin} {pin}_n vbench 0 sg13g2_inv_1"]

    # the macro's clock buffer and sequencer, each output into the cell it drives
    lines += ["", "xclkbuf clk_buf clk vdd 0 sg13g2_buf_4",
              "xseq clk_buf " + " ".join(PINS[1:]) + " " + " ".join(OUTPUTS) + " vdd 0 sequencer"]
    for name, buffer in BUFFERED.items():
        lines.append(f"xbuf_{name} {name}_buf {name} vdd 0 {buffer}")
    for name in OUTPUTS:
        if name not in BUFFERED:
            lines.append(f"xload_{name} {name}_load {name} vdd 0 sg13g2_inv_1")

    lines += ["", "* sequencer idle, as the macro benches preset it"]
    for register in IDLE_REGISTERS:
        path = f"xseq.x{register}"
        lines.append(f".ic v({path}.net6)={{vdd}} v({path}.net2)={{vdd}} v({path}.net4)=0 v({path}.net5)=0")
    for register in MASK_REGISTERS:
        path = f"xseq.x{register}"
        lines.append(f".ic v({path}.net6)=0 v({path}.net2)=0 v({path}.net4)={{vdd}} v({path}.net5)={{vdd}}")

    saved = sorted({f"v({search.probe})" for search, _ in trials} | {f"v({search.pin})" for search, _ in trials} | {"v(clk)"})
    lines += ["", ".control", "save " + " ".join(saved), f"tran 20p {stop * 1000:.0f}p 0 {MAX_STEP_PS[mode]}p", "let half = vdd_cs/2",
              f"meas tran clk_cross when v(clk)=$&half rise=1 td={(e0 - 0.5 * PERIOD['fast']) * 1000:.0f}p",
              'echo "clk_cross = $&clk_cross"']
    for search, _ in trials:
        check = (e0 + search.check * period) * 1000
        lines += [f"meas tran {search.name}_level find v({search.probe}) at={check:.0f}p",
                  f"meas tran {search.name}_cross when v({search.pin})=$&half cross=1 td={(e0 - WINDOW_NS[mode] - 0.2) * 1000:.0f}p",
                  f'echo "{search.name}_level = $&{search.name}_level"',
                  f'echo "{search.name}_cross = $&{search.name}_cross"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NUMBER = r"([-+0-9.eE]+)"


def printed(text, key, path):
    found = re.search(rf"^{key} = {NUMBER}\s*$", text, re.MULTILINE)
    if not found:
        raise TimingError(f"{path.name} printed no {key}")
    return float(found.group(1))


def run(folder, header, netlist, trials, steady, mode, vdd):
    """For each search, whether the sequencer took what it expects, and the pin's 50% crossing
    less the clock pin's, in ns."""
    name = f"{trials[0][0].name}_{mode}"
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, trials, steady, mode))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise TimingError(f"ngspice exited with {done.returncode} on {path.name}")
    if found := LOG_FAILURES.search(text):
        raise TimingError(f"ngspice reported '{found.group(0).strip()}' on {path.name}")
    clock = printed(text, "clk_cross", path)
    results = []
    for search, _ in trials:
        level = printed(text, f"{search.name}_level", path) / vdd
        if 0.2 < level < 0.8:
            raise TimingError(f"{search.probe} sits at {level:.2f} of vdd at the check time of {path.name}")
        crossing = printed(text, f"{search.name}_cross", path)
        results.append((round(level) == search.expected, 1e9 * (crossing - clock)))
    return results


def bisect(folder, header, netlist, group, steady, mode, vdd):
    """Setup: the latest change before E0 that is still taken. Hold: the earliest change after E0
    that leaves the old value. Both in ns from the clock pin's 50% crossing, positive outward.
    Every search of the group halves its own bracket on each shared run."""
    # a setup passes early and fails late; a hold fails early and passes late
    passes_early = [search.kind == "setup" for search in group]
    window = WINDOW_NS[mode]
    at_early = run(folder, header, netlist, [(search, -window) for search in group], steady, mode, vdd)
    at_late = run(folder, header, netlist, [(search, window) for search in group], steady, mode, vdd)
    for search, wanted, (took_early, _), (took_late, _) in zip(group, passes_early, at_early, at_late):
        if took_early != wanted or took_late == wanted:
            raise TimingError(f"{search.name} ({mode}) does not change over +-{window} ns of E0")
    early = [-window] * len(group)
    late = [window] * len(group)
    while max(b - a for a, b in zip(early, late)) > RESOLUTION_NS:
        middle = [0.5 * (a + b) for a, b in zip(early, late)]
        results = run(folder, header, netlist, list(zip(group, middle)), steady, mode, vdd)
        for index, (took, _) in enumerate(results):
            if took == passes_early[index]:
                early[index] = middle[index]
            else:
                late[index] = middle[index]
    edges = [a if wanted else b for a, b, wanted in zip(early, late, passes_early)]
    final = run(folder, header, netlist, list(zip(group, edges)), steady, mode, vdd)
    return [-crossing if search.kind == "setup" else crossing for search, (_, crossing) in zip(group, final)]


def check_ports(netlist):
    """The bench's pin lists must be the sequencer's ports in order, or its deck would wire the
    pins to the wrong nodes without an error from ngspice."""
    try:
        ports = read_subcircuit_ports(netlist.read_text()).get("sequencer")
    except (OSError, NetlistError) as error:
        raise TimingError(f"cannot read the sequencer's ports from {netlist}: {error}")
    if ports is None:
        raise TimingError(f"{netlist} holds no sequencer subcircuit")
    expected = [*PINS, *OUTPUTS, "vdd", "vss"]
    if [port.lower() for port in ports] != expected:
        raise TimingError(f"the sequencer's ports ({' '.join(ports)}) differ from the bench's ({' '.join(expected)})")


def selected(mode, part):
    """The groups of one part, or every group for part 0."""
    chosen = groups(mode)
    if part == 0:
        return chosen
    if part not in PARTS:
        raise TimingError(f"part {part} is not one of {', '.join(map(str, PARTS))}")
    return [(group, steady) for group, steady in chosen
            if any(re.sub(r"\d+$", "", search.pin) in PARTS[part] for search in group)]


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"error: environment lacks {', '.join(missing)}")
        sys.exit(1)
    header, netlist, folder = (Path(os.environ[name]).resolve()
                               for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the fast mode runs from 1.08 V, the slow one below
    mode = "fast" if vdd >= 1.08 else "slow"
    # a run can take one part of the searches, so that the slow mode's parts run side by side
    part = round(float(os.environ.get("SIGNOFF_PART", "0")))
    try:
        check_ports(netlist)
        worst = {"setup": None, "hold": None}
        for group, steady in selected(mode, part):
            for search, time in zip(group, bisect(folder, header, netlist, group, steady, mode, vdd)):
                print(f"{search.name}_ns = {time:.3f}")
                if worst[search.kind] is None or time > worst[search.kind]:
                    worst[search.kind] = time
        if part == 0:
            print(f"setup_ns = {worst['setup']:.3f}")
            print(f"hold_ns = {worst['hold']:.3f}")
    except TimingError as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
