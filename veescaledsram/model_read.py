import importlib.util
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from veescaledsram.margins import LOG_FAILURES
from veescaledsram.spice_table import printed_figures, read_table

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 16
FAR_ROW = 15
FAR_COLUMN = 15
MAX_SECONDS = 600

# the macro reads in its slow mode below this supply
FAST_VDD = 1.08
SLOW_PERIOD = 25.0

# periphery instances that the clock-to-wordline path does not need
OFF_PATH = re.compile(r"x(wd|sa|ol)\d+$")

# the bitline capacitance is taken as charge between two linear ramps, one twice the other's length
RAMP_NS = 0.5
SETTLE_NS = 0.2

VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ReadModelError(RuntimeError):
    pass


def _bench_generator():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches" / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


benches = _bench_generator()


# running ngspice

def stdcell_library():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ReadModelError("environment lacks PDK_ROOT")
    path = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise ReadModelError(f"{path} does not exist")
    return path


def prologue(title, setting, stdcells=False):
    # ngspice keeps the first copy of a subcircuit, so the kit's file after the netlist adds only
    # the cells that the netlist lacks, such as the pin drivers
    lines = [f"* {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"']
    if stdcells:
        lines.append(f'.include "{stdcell_library()}"')
    return lines + [".csparam vdd_cs = {vdd}", ""]


def simulate(setting, name, lines, outputs=()):
    """Run one deck in the bench folder and return its log, raising on any ngspice failure."""
    folder = setting.folder
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")

    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MAX_SECONDS)
    except subprocess.TimeoutExpired:
        raise ReadModelError(f"{deck.name} ran past {MAX_SECONDS} s, see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ReadModelError(f"ngspice exited with {done.returncode} on {deck.name}, see {log}")
    if found := LOG_FAILURES.search(text):
        raise ReadModelError(f"ngspice reported '{found.group(0).strip()}' on {deck.name}, see {log}")
    return text


def figures(text, names, source):
    return printed_figures(text, names, source, ReadModelError)


def echoed(names):
    return [f'echo "{name} = $&{name}"' for name in names]


# extracted wire

def spice_number(word):
    found = VALUE.match(word)
    if not found:
        raise ReadModelError(f"{word!r} is not a SPICE number")
    suffix = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SCALE[suffix]


def net_capacitance(text, net, subcircuit="sram_array"):
    """Sum of the capacitors with a terminal on net inside subcircuit, with their count.

    Coupling capacitors count whole, as if their far side held still."""
    net = net.lower()
    inside = seen = False
    total, count = 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
            seen |= inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ReadModelError(f"line {number} is a capacitor without two nets and a value: {line.strip()}")
            ends = {words[1].lower(), words[2].lower()}
            if net in ends and len(ends) == 2:
                total += spice_number(words[3])
                count += 1
    if not seen:
        raise ReadModelError(f"the netlist holds no subcircuit {subcircuit}")
    if count == 0:
        raise ReadModelError(f"{subcircuit} holds no capacitor on {net}, so it is not an extraction")
    return total, count


@dataclass
class Wire:
    rbl: float     # F, rbl15
    rwl: float     # F, rwl15
    pch_b: float   # F
    sout: float    # F, sout15 inside the array


def extracted_wire(setting):
    text = setting.netlist.read_text(errors="replace")
    loads = {name: net_capacitance(text, net)[0]
             for name, net in (("rbl", f"rbl{FAR_COLUMN}"), ("rwl", f"rwl{FAR_ROW}"), ("pch_b", "pch_b"),
                               ("sout", f"sout{FAR_COLUMN}"))}
    return Wire(**loads)


# t_control

def subcircuit(path, name):
    """Port list and body lines of one subcircuit in a netlist file, without comments or includes."""
    lines = path.read_text().splitlines()
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise ReadModelError(f"{path} holds no whole subcircuit {name}")


def control_path():
    """The periphery without write drivers, sense stages and output latches, connected as in
    spice/periphery.sp."""
    ports, body = subcircuit(ROOT / "spice" / "periphery.sp", "periphery")
    kept = [line for line in body if not OFF_PATH.match(line.split()[0].lower())]
    used = {word for line in kept for word in line.split()[1:]}
    ports = [port for port in ports if port in used]
    return ports, [f".subckt control_path {' '.join(ports)}", *kept, ".ends control_path"]


def read_mode(vdd):
    """Mode and clock period (ns) in which the macro reads at vdd."""
    return ("slow", SLOW_PERIOD) if vdd < FAST_VDD else ("fast", benches.FAST_PERIOD)


def control_deck(setting, wire):
    # Below 1.08 V the mode pin is high, so the phase gate passes every second clock and evaluation
    # opens on E2 of a 25 ns access. The deck follows the mode that the macro runs at the supply,
    # so that the clock gate and sequencer are timed as they switch there.
    mode, period = read_mode(setting.vdd)
    bench = benches.Bench("model_control", "", mode, period, target="slice")
    bench.access("r", str(FAR_ROW))
    bench.preload([])
    evaluate = bench.edge(bench.evaluate_edge(0))
    window = f"td={evaluate - bench.period / 2:.3f}n"
    # the run ends a nanosecond after the falling edge, so that rwl has settled at every corner
    stop = evaluate + bench.period / 2 + 1.0

    ports, definition = control_path()
    supplies = {"vdd": "vdd", "vdd_logic": "vdd", "vss": "0"}
    pins = [line for line in bench.pin_lines() if not line.startswith(("cdout", "* pin loads"))]

    lines = prologue("clock pin to the far read wordline: sequencer, phase buffers, decoder and wordline drivers",
                     setting, stdcells=True)
    lines += definition + ["", f"xperiph {' '.join(supplies.get(port, port) for port in ports)} control_path"]
    lines += pins + ["", benches.FUNCS, ".param max_step=100p", ".csparam max_step_cs = {max_step}"] + bench.ic

    # row 15 stores ones and rbl stays precharged, as it is while rwl rises; the far cell's rbl
    # has a source of its own to take its read current
    lines += ["", "* far read wordline: extracted wire and the sixteen read gates of row 15",
              f"crwl_wire rwl{FAR_ROW} 0 {wire.rwl:.6g}", "vrbl_far rbl_far 0 {vdd}"]
    lines += [f"xrow{column} 0 rwl{FAR_ROW} 0 vdd {'rbl_far' if column == FAR_COLUMN else 'vdd'} vdd 0 vdd 0 bitcell8t"
              for column in range(COLUMNS)]
    lines += ["", "* pch_b: extracted wire and the sixteen precharge gates",
              f"cpch_b_wire pch_b 0 {wire.pch_b:.6g}"]
    lines += [f"xpre{column} pch_b vdd 0 vdd 0 precharge" for column in range(COLUMNS)]

    # The read current follows rwl through its rise, so the discharge does not start at rwl's
    # midpoint. It starts, in effect, at the instant from which the full current, switched on at
    # once, would have drawn by the end of the run the same charge as the cell did.
    opening, closing = evaluate - bench.period / 2, stop - 0.05
    settled = closing - 0.5
    names = ["t_control_ns", "t_wordline_ns", "pch_to_rwl_ps", "settled_ratio"]
    lines += ["", ".control", f"save v(clk) v(pch_b) v(rwl{FAR_ROW}) i(vrbl_far)",
              f"tran 50p {stop:.3f}n 0 $&max_step_cs", "let half = vdd_cs/2",
              f"meas tran edge when v(clk)=$&half {window} rise=1",
              f"meas tran wordline trig v(clk) val=$&half {window} rise=1 targ v(rwl{FAR_ROW}) val=$&half {window} rise=1",
              f"meas tran gap trig v(pch_b) val=$&half {window} rise=1 targ v(rwl{FAR_ROW}) val=$&half {window} rise=1",
              f"meas tran charge integ i(vrbl_far) from={opening:.3f}n to={closing:.3f}n",
              f"meas tran full find i(vrbl_far) at={closing:.3f}n",
              f"meas tran earlier find i(vrbl_far) at={settled:.3f}n",
              f"let t_control_ns = ({closing:.3f}e-9 - charge/full - edge)*1e9",
              "let t_wordline_ns = wordline*1e9", "let pch_to_rwl_ps = gap*1e12", "let settled_ratio = earlier/full",
              *echoed(names), ".endc", ".end"]
    return lines, names


def control_time(setting, wire):
    """Clock pin at vdd/2 to the charge-equivalent start of the far cell's read current, in s,
    with the figures of the wordline's own rise."""
    lines, names = control_deck(setting, wire)
    found = figures(simulate(setting, "model_control", lines), names, "model_control")
    if abs(found["settled_ratio"] - 1) > 0.01:
        raise ReadModelError(f"the far cell's read current still moved {found['settled_ratio'] - 1:.2%} "
                             f"in the last 0.5 ns of model_control")
    if not 0 < found["t_wordline_ns"] < found["t_control_ns"]:
        raise ReadModelError(f"the discharge starts at {found['t_control_ns']} ns, against rwl's midpoint at "
                             f"{found['t_wordline_ns']} ns")
    return found["t_control_ns"] * 1e-9, found


# v_trip, i_read, i_keeper

def sense_load(rbl, sout, lat="0"):
    """The sense stage of one column with what hangs on sout: the keeper gate of its precharge
    block (precharge off) and the output latch, closed as it is while rbl discharges."""
    return [f"xsense {rbl} {sout} vdd 0 sense", f"xsense_pre vdd {rbl} {sout} vdd 0 precharge",
            f"xlatch {sout} {lat} dout vdd 0 output_latch"]


SWEEP_FILE = "model_trip.txt"


def trip_deck(setting):
    lines = prologue("sense trip point: dc sweep of rbl with the sense stage and its load", setting)
    lines += ["vdd vdd 0 {vdd}", "vrbl rbl 0 {vdd}", *sense_load("rbl", "sout"), "",
              ".control", "set wr_singlescale", "set wr_vecnames", "dc vrbl 0 $&vdd_cs 1m",
              f"wrdata {SWEEP_FILE} v(sout)", ".endc", ".end"]
    return lines


def crossing(levels, response, target):
    """The one level at which response crosses target, by linear interpolation."""
    above = response > target
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise ReadModelError(f"the response crosses {target:.4g} {len(changes)} times, not once")
    index = changes[0]
    x0, x1, y0, y1 = levels[index], levels[index + 1], response[index], response[index + 1]
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def trip_from_table(path, vdd):
    names, table = read_table(path, ReadModelError)
    if names != ["v-sweep", "v(sout)"] or table.shape[1] != 2:
        raise ReadModelError(f"{path.name} holds {names}, not v-sweep and v(sout)")
    if len(table) < 100:
        raise ReadModelError(f"{path.name} holds {len(table)} points of a 1 mV sweep")
    level = crossing(table[:, 0], table[:, 1], vdd / 2)
    if not 0 < level < vdd:
        raise ReadModelError(f"trip point {level:.4f} V lies outside 0 to {vdd} V")
    return level


def trip_point(setting):
    """rbl level at which sout crosses vdd/2, in V."""
    simulate(setting, "model_trip", trip_deck(setting), [SWEEP_FILE])
    return trip_from_table(setting.folder / SWEEP_FILE, setting.vdd)


def stack_deck(setting, v_trip):
    lines = prologue("read stack and half keeper at the sense trip point", setting)
    lines += ["vdd vdd 0 {vdd}",
              "* one cell storing 1 with its read wordline high",
              f"vrbl_read rbl_read 0 {v_trip:.6f}", "xcell 0 vdd 0 vdd rbl_read vdd 0 vdd 0 bitcell8t",
              "* precharge off and sout low, so the half keeper is on",
              f"vrbl_keep rbl_keep 0 {v_trip:.6f}", "xkeep vdd rbl_keep 0 vdd 0 precharge"]
    names = ["i_read_ua", "i_keeper_ua"]
    lines += ["", ".control", "op",
              # the cell sinks current from its source, the keeper feeds current into its source
              "let i_read_ua = -i(vrbl_read)*1e6", "let i_keeper_ua = i(vrbl_keep)*1e6",
              *echoed(names), ".endc", ".end"]
    return lines, names


def stack_currents(setting, v_trip):
    lines, names = stack_deck(setting, v_trip)
    found = figures(simulate(setting, "model_stack", lines), names, "model_stack")
    for name in names:
        if found[name] <= 0:
            raise ReadModelError(f"{name} came out {found[name]}, not a current in its direction")
    return found["i_read_ua"] * 1e-6, found["i_keeper_ua"] * 1e-6


def read_current(setting, v_trip):
    return stack_currents(setting, v_trip)[0]


def keeper_current(setting, v_trip):
    return stack_currents(setting, v_trip)[1]


# c_rbl

def bitline_deck(setting, v_trip):
    """Two copies of the devices on rbl15, each ramped from vdd to the trip point, the second
    twice as slowly.

    The junctions and gates are nonlinear, and rbl swings the whole way from vdd to the trip
    point, so the charge between those two levels over the swing is the capacitance that the
    bitline term needs. An ac at one level would give the slope there alone. The read stack and
    keeper draw steady currents that depend on the level only, so their charge doubles with the
    ramp time and 2 q(T) - q(2T) leaves the capacitive charge."""
    vdd = setting.vdd
    start = SETTLE_NS
    lines = prologue("devices on rbl15: sixteen read stacks, precharge and keeper, sense input", setting)
    lines += ["vdd vdd 0 {vdd}"]
    for copy, length in (("a", RAMP_NS), ("b", 2 * RAMP_NS)):
        rbl = f"rbl_{copy}"
        lines += ["", f"* ramp over {length:g} ns",
                  f"vrbl_{copy} {rbl} 0 pwl(0 {vdd:.6f} {start:.3f}n {vdd:.6f} {start + length:.3f}n {v_trip:.6f} "
                  f"{start + 2 * RAMP_NS + 0.1:.3f}n {v_trip:.6f})"]
        # rows 0 to 14 store 0 with rwl low, row 15 stores 1 with rwl high, as in the read
        lines += [f"x{copy}_row{row} 0 0 0 vdd {rbl} 0 vdd vdd 0 bitcell8t" for row in range(FAR_ROW)]
        lines += [f"x{copy}_row{FAR_ROW} 0 vdd 0 vdd {rbl} vdd 0 vdd 0 bitcell8t"]
        # sout is held low, where it stays until rbl nears the trip point
        lines += [f"x{copy}_pre vdd {rbl} 0 vdd 0 precharge", f"x{copy}_sense {rbl} 0 vdd 0 sense"]
    names = ["q_short_fc", "q_long_fc"]
    lines += ["", ".control", "save i(vrbl_a) i(vrbl_b)",
              f"tran 1p {start + 2 * RAMP_NS + 0.1:.3f}n 0 2p",
              f"meas tran q_a integ i(vrbl_a) from={start:.3f}n to={start + RAMP_NS:.3f}n",
              f"meas tran q_b integ i(vrbl_b) from={start:.3f}n to={start + 2 * RAMP_NS:.3f}n",
              "let q_short_fc = q_a*1e15", "let q_long_fc = q_b*1e15", *echoed(names), ".endc", ".end"]
    return lines, names


def device_capacitance(setting, v_trip):
    """Large-signal capacitance of the devices on rbl between vdd and v_trip, in F."""
    lines, names = bitline_deck(setting, v_trip)
    found = figures(simulate(setting, "model_bitline", lines), names, "model_bitline")
    charge = (2 * found["q_short_fc"] - found["q_long_fc"]) * 1e-15
    capacitance = charge / (setting.vdd - v_trip)
    if capacitance <= 0:
        raise ReadModelError(f"the devices on rbl gave {capacitance * 1e15:.3f} fF")
    return capacitance


def bitline_capacitance(setting, v_trip, wire):
    """rbl15: extracted capacitors plus the devices that the extraction lists as transistors."""
    devices = device_capacitance(setting, v_trip)
    return wire.rbl + devices, devices


# t_sense

def sense_deck(setting, v_trip, slope, wire):
    vdd = setting.vdd
    start = SETTLE_NS
    fall = vdd / slope * 1e9
    stop = start + fall + 1.0
    lines = prologue("sense stage into its load, rbl falling at the slope of the bitline term", setting)
    lines += ["vdd vdd 0 {vdd}",
              f"vrbl rbl 0 pwl(0 {vdd:.6f} {start:.3f}n {vdd:.6f} {start + fall:.4f}n 0 {stop:.3f}n 0)",
              *sense_load("rbl", "sout"), f"csout_wire sout 0 {wire.sout:.6g}"]
    names = ["t_sense_ns"]
    lines += ["", ".control", "save v(rbl) v(sout)", f"tran 1p {stop:.3f}n 0 5p", "let half = vdd_cs/2",
              f"meas tran sense trig v(rbl) val={v_trip:.6f} fall=1 targ v(sout) val=$&half rise=1",
              "let t_sense_ns = sense*1e9", *echoed(names), ".endc", ".end"]
    return lines, names


def sense_time(setting, v_trip, slope, wire):
    """rbl at v_trip to sout at vdd/2, with rbl falling at slope V/s, in s."""
    lines, names = sense_deck(setting, v_trip, slope, wire)
    found = figures(simulate(setting, "model_sense", lines), names, "model_sense")
    if found["t_sense_ns"] <= 0:
        raise ReadModelError(f"sout crossed vdd/2 {found['t_sense_ns']} ns after rbl crossed the trip point")
    return found["t_sense_ns"] * 1e-9


# the extracted read

REFERENCE_DECK = ROOT / "benches" / "read_delay.sp"


def reference_deck(setting):
    """benches/read_delay.sp on the signoff header and netlist, with the periphery and macro
    subcircuits typed in from spice/ since the netlist holds the cells alone."""
    lines = REFERENCE_DECK.read_text().splitlines()
    macro = [index for index, line in enumerate(lines) if line.split()[:2] == [".include", "../spice/veescaledsram.sp"]]
    if len(macro) != 1:
        raise ReadModelError(f"{REFERENCE_DECK} includes the macro {len(macro)} times, not once")
    own = []
    for name, path in (("periphery", "periphery.sp"), ("veescaledsram", "veescaledsram.sp")):
        ports, body = subcircuit(ROOT / "spice" / path, name)
        own += [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    library = f'.include "{stdcell_library()}"'
    out = []
    for index, line in enumerate(lines):
        if index == macro[0]:
            out += [f'.include "{setting.header}"', f'.include "{setting.netlist}"', library, *own]
        elif not line.startswith(".include $PDK_ROOT/"):
            out.append(line)
    return out


def reference_delay(setting):
    """delay_ns of the extracted read, in s, with its pch_b to rwl gap."""
    names = ["delay_ns", "pch_to_rwl_ps", "bit_errors", "bits_checked"]
    found = figures(simulate(setting, "model_reference", reference_deck(setting)), names, "model_reference")
    if found["bit_errors"] != 0 or found["bits_checked"] != COLUMNS:
        raise ReadModelError(f"the extracted read got {found['bit_errors']:g} of {found['bits_checked']:g} bits wrong")
    return found["delay_ns"] * 1e-9, found["pch_to_rwl_ps"] * 1e-12
