import os
import re
import subprocess
import sys
from pathlib import Path

from veescaledsram import model
from veescaledsram.margins import LOG_FAILURES, MarginError, setting
from veescaledsram.spice_table import printed_figures

ROOT = Path(__file__).resolve().parent.parent
ENERGY_DECK = ROOT / "benches" / "energy.sp"
PERIPHERY = ROOT / "spice" / "periphery.sp"
SEQUENCER = "sequencer"
COLUMNS = 16
COLUMN_CELLS = 16

# the decks run at every temperature, the fit takes the ends, and 27 C checks the exponential
FIT_TEMPS = (0.0, 70.0)
RUN_TEMPS = (0.0, 27.0, 70.0)
REPORT_TEMPS = (0.0, 27.0, 70.0)

# the log of the retention current bends by up to 15% of a single exponential at 27 C, so its fit
# takes all three temperatures, and 50 C checks it
RETENTION_FIT_TEMPS = (0.0, 27.0, 70.0)
RETENTION_RUN_TEMPS = (0.0, 27.0, 50.0, 70.0)

# the standby bench stores checkerboard row 0 and ones in the other 15 rows
STANDBY_BENCH_ONES = 8 + 15 * COLUMNS

# slow_current in benches/make_benches.py: eight cycles an access at a 25 ns clock
SLOW_CYCLES = 8
SLOW_PERIOD = 25e-9

# a 1 kohm resistor with tc1 = 1e-3 at 1 V reads the simulator's temperature back from its current
THERMOMETER_TC1 = 1e-3
TNOM = 27.0
TEMP_TOLERANCE = 0.01

# the periphery's current must hold within 0.5% over the second half of a 20 ns settling
SETTLE_NS = 20.0
SETTLE_TOLERANCE = 0.005

# a node counts as settled within a tenth of vdd of its rail
RAIL_FRACTION = 0.1

INTEGRAL = re.compile(r"^meas tran q_(\w+) integ i\((\w+)\) from=([\d.]+)n to=([\d.]+)n\s*$", re.MULTILINE)
SUPPLIES = ("vdd", "vdd_logic", "vdd_array")


class PowerError(RuntimeError):
    pass


# running decks

def run(folder, title, text):
    """Run a deck in folder and return what ngspice printed on stdout.

    stderr goes to a file of its own, because its notes otherwise land inside printed numbers.
    """
    deck = folder / f"{title}.sp"
    log = folder / f"{title}.log"
    errors = folder / f"{title}.err"
    deck.write_text(text)
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=error_stream, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise PowerError(f"ngspice exited with {done.returncode}, see {log} and {errors}")
    for path in (log, errors):
        if found := LOG_FAILURES.search(path.read_text(errors="replace")):
            raise PowerError(f"ngspice reported '{found.group(0).strip()}', see {path}")
    return output


def figures(output, names, source="the log"):
    return printed_figures(output, names, source, PowerError)


def deck_temperature(current):
    """Temperature from the thermometer's current out of its 1 V source (negative in ngspice)."""
    if current >= 0:
        raise PowerError(f"the thermometer carries {current:g} A, not a current out of its source")
    resistance = 1.0 / -current / 1e3
    return TNOM + (resistance - 1.0) / THERMOMETER_TC1


# netlist pieces

def subcircuits(text):
    """Name to text of every .subckt block."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name, lines = words[1], []
        if name is not None:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def called(text):
    names = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1])
    return names


def kit_cells(netlist_text, *texts):
    """Kit cells that the texts call and the netlist lacks, copied from the kit's own library."""
    defined = set(subcircuits(netlist_text))
    wanted = sorted({name for text in texts for name in called(text) if name.startswith("sg13g2_")} - defined)
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not library.is_file():
        raise PowerError(f"{library} does not exist, so {', '.join(wanted)} cannot be defined")
    blocks = subcircuits(library.read_text())
    missing = [name for name in wanted if name not in blocks]
    if missing:
        raise PowerError(f"the kit library lacks {', '.join(missing)}")
    return "\n".join(blocks[name] for name in wanted)


def periphery_body():
    """spice/periphery.sp without its includes, whose cells come from the netlist."""
    lines = [line for line in PERIPHERY.read_text().splitlines() if not line.lower().startswith(".include")]
    text = "\n".join(lines)
    if "periphery" not in subcircuits(text):
        raise PowerError(f"{PERIPHERY} holds no periphery subcircuit")
    return text


def flip_flops(netlist_text):
    """(instance, output net, input net) of every sg13g2_dfrbpq_1 in the sequencer, with ports
    renamed to the periphery's nets."""
    blocks = subcircuits(netlist_text)
    if SEQUENCER not in blocks:
        raise PowerError("the netlist holds no sequencer")
    lines = blocks[SEQUENCER].splitlines()
    ports = lines[0].split()[2:]
    call = next((line.split() for line in PERIPHERY.read_text().splitlines() if line.startswith("xseq ")), None)
    if call is None or len(call) != len(ports) + 2:
        raise PowerError(f"the sequencer call in {PERIPHERY} does not match the sequencer's {len(ports)} ports")
    outside = dict(zip(ports, call[1:-1]))
    def periphery_net(net):
        return f"xperiph.{outside[net]}" if net in outside else f"xperiph.xseq.{net}"

    found = []
    for line in lines[1:]:
        words = line.split()
        if words and words[-1] == "sg13g2_dfrbpq_1":
            found.append((words[0], periphery_net(words[1]), periphery_net(words[3])))
    if not found:
        raise PowerError("the sequencer holds no sg13g2_dfrbpq_1")
    return found


# leakage decks

def temperature_runs(measure, temps=RUN_TEMPS):
    """Control lines that run an operating point at each temperature; measure(tag) gives the
    lines after each."""
    lines = []
    for temp in temps:
        tag = f"{temp:g}c"
        lines += [f"option temp={temp:g}", "op", *report(f"thermometer_{tag}", "i(vtherm)")]
        lines += measure(tag)
    return lines


def settled_runs(measure):
    """Control lines that run a short transient from the .ic states at each fit temperature;
    measure(tag) reads the end of it."""
    lines = []
    for temp in RUN_TEMPS:
        tag = f"{temp:g}c"
        lines += [f"option temp={temp:g}", f"tran 0.1n {SETTLE_NS:g}n",
                  f"meas tran therm find i(vtherm) at={SETTLE_NS:g}n", *report(f"thermometer_{tag}", "therm")]
        lines += measure(tag)
    return lines


def report(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def state_checks(nodes, at=None):
    """Control lines counting the nodes further than a tenth of vdd from their expected rail, at
    the operating point or at time at (ns) of a transient."""
    lines = ["let states_wrong = 0"]
    for number, (node, level) in enumerate(nodes):
        value = f"v({node})"
        if at is not None:
            lines.append(f"meas tran s{number} find v({node}) at={at:g}n")
            value = f"s{number}"
        lines.append(f"let states_wrong = states_wrong + (abs({value} - {level}*vdd_cs) gt {RAIL_FRACTION}*vdd_cs)")
    return lines


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise PowerError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def shunt_conductance(header_text):
    """1/rshunt from the header's options, 0 without one."""
    found = re.findall(r"^\.options?\b.*?\brshunt\s*=\s*(\S+)", header_text, re.IGNORECASE | re.MULTILINE)
    if not found:
        return 0.0
    resistance = spice_number(found[-1])
    if resistance <= 0:
        raise PowerError(f"rshunt {found[-1]} is not a resistance")
    return 1.0 / resistance


def cell_deck(setting):
    nodes = [("zero_q", 0), ("zero_qb", 1), ("one_q", 1), ("one_qb", 0)]

    # rshunt ties every node to ground, so the current of each source also carries its own node's
    # shunt. In the macro vdd and the bitlines are shared by 16 or 256 cells, so those three
    # shunts are taken off the cell.
    shunts = f"3*vdd_cs*{shunt_conductance(setting.header.read_text()):.6g}"

    def measure(tag):
        lines = []
        for data in ("zero", "one"):
            lines += report(f"cell_{data}_{tag}", f"-(i(v{data}_vdd) + i(v{data}_wblb) + i(v{data}_rbl)) - {shunts}")
        return lines + state_checks(nodes) + report(f"cell_states_wrong_{tag}", "states_wrong")

    lines = ["* cell leakage storing 0 and 1, wordlines low, write bitlines idle, rbl precharged",
             f'.include "{setting.header}"', f'.include "{setting.netlist}"', ".csparam vdd_cs = {vdd}", ""]
    # an idle write driver holds wbl low and wblb high
    for data in ("zero", "one"):
        lines += [f"v{data}_vdd {data}_vdd 0 {{vdd}}", f"v{data}_wblb {data}_wblb 0 {{vdd}}", f"v{data}_rbl {data}_rbl 0 {{vdd}}",
                  f"x{data} 0 0 0 {data}_wblb {data}_rbl {data}_q {data}_qb {data}_vdd 0 bitcell8t"]
    lines += ["", "* thermometer", "vtherm therm 0 1", f"rtherm therm 0 1k tc1={THERMOMETER_TC1:g}", ""]
    lines.append(".nodeset " + " ".join(f"v({node})={{vdd*{level}}}" for node, level in nodes))
    lines += ["", ".control", *temperature_runs(measure), ".endc", ".end", ""]
    return "\n".join(lines)


def retention_supply():
    """vddr in retention: the vret parameter of the run, or the model's own value."""
    word = os.environ.get("SIGNOFF_VRET")
    if word is None:
        return model.RETENTION_SUPPLY
    try:
        value = float(word)
    except ValueError:
        raise PowerError(f"SIGNOFF_VRET is {word!r}, not a number") from None
    if not 0 < value < 1.32:
        raise PowerError(f"vret {value} V lies outside 0 to 1.32 V")
    return value


def retention_deck(setting, vret):
    """A column of cells storing 0, and one storing 1, on vddr at vret with the column's write
    driver, precharge and sense stage on vdd at 0 V."""
    rows = range(COLUMN_CELLS)
    nodes = [(f"{data}_{node}{row}", level) for data, stored in (("zero", 0), ("one", 1)) for row in rows
             for node, level in (("q", stored), ("qb", 1 - stored))]

    # as in cell_deck, the shunt on the shared rail is taken off the cells
    shunt = f"{vret:g}*{shunt_conductance(setting.header.read_text()):.6g}"

    def measure(tag):
        lines = []
        for data, line in (("zero", "wblb"), ("one", "wbl")):
            lines += report(f"retention_{data}_{tag}", f"(-i(v{data}_vddr) - {shunt})/{COLUMN_CELLS}")
            lines += report(f"retention_{data}_line_{tag}", f"v({data}_{line})")
        return lines + state_checks(nodes) + report(f"retention_states_wrong_{tag}", "states_wrong")

    # the wordline clamps hold every wordline at vss. The bitlines are left to the write driver
    # and precharge devices of the powered-down column, because the cells' leakage lifts the line
    # on their high side by tens of millivolts, which lowers the leakage of their access devices.
    lines = ["* retention leakage of a column of cells storing 0 and 1 on vddr at vret, vdd at 0 V",
             f'.include "{setting.header}"', f'.include "{setting.netlist}"', f".csparam vdd_cs = {vret:g}", ""]
    for data in ("zero", "one"):
        lines += [f"v{data}_vddr {data}_vddr 0 {vret:g}", f"v{data}_vdd {data}_vdd 0 0",
                  *(f"x{data}{row} 0 0 {data}_wbl {data}_wblb {data}_rbl {data}_q{row} {data}_qb{row} {data}_vddr 0 bitcell8t"
                    for row in rows),
                  f"x{data}_write 0 0 {data}_wbl {data}_wblb {data}_vdd 0 write_driver",
                  f"x{data}_precharge 0 {data}_rbl {data}_sout {data}_vdd 0 precharge",
                  f"x{data}_sense {data}_rbl {data}_sout {data}_vdd 0 sense", ""]
    lines += ["* thermometer", "vtherm therm 0 1", f"rtherm therm 0 1k tc1={THERMOMETER_TC1:g}", ""]
    lines.append(".nodeset " + " ".join(f"v({node})={vret * level:g}" for node, level in nodes))
    lines += ["", ".control", *temperature_runs(measure, RETENTION_RUN_TEMPS), ".endc", ".end", ""]
    return "\n".join(lines)


def retention_fits(output):
    """Fitted CurvedLeakage of a cell storing 0 and 1 in retention, the simulated currents and the
    level of the column's high bitline."""
    tags = [f"{temp:g}c" for temp in RETENTION_RUN_TEMPS]
    values = figures(output, [f"{name}_{tag}" for tag in tags for name in
                              ("retention_zero", "retention_one", "retention_zero_line", "retention_one_line",
                               "retention_states_wrong", "thermometer")],
                     "the retention deck")
    for tag, temp in zip(tags, RETENTION_RUN_TEMPS):
        read = deck_temperature(values[f"thermometer_{tag}"])
        if abs(read - temp) > TEMP_TOLERANCE:
            raise PowerError(f"the retention deck ran at {read:.3f} C where {temp:g} C was set")
        if values[f"retention_states_wrong_{tag}"] != 0:
            raise PowerError(f"{values[f'retention_states_wrong_{tag}']:g} cell nodes left their data in retention at {temp:g} C")

    fits, simulated, levels = {}, {}, {}
    for data in ("zero", "one"):
        simulated[data] = {temp: values[f"retention_{data}_{tag}"] for tag, temp in zip(tags, RETENTION_RUN_TEMPS)}
        levels[data] = {temp: values[f"retention_{data}_line_{tag}"] for tag, temp in zip(tags, RETENTION_RUN_TEMPS)}
        fits[data] = model.CurvedLeakage.from_three([(temp, simulated[data][temp]) for temp in RETENTION_FIT_TEMPS])
    return fits, simulated, levels


def retention_lines(fits, simulated, levels, vret):
    lines = [f"vret_v = {vret:g}"]
    for data, fit in fits.items():
        lines += [f"retention_cell_{data}_{temp:g}c_pa = {1e12 * fit.at(temp):.4g}" for temp in FIT_TEMPS]
        lines += [f"retention_cell_{data}_ts_{temp:g}c_k = {fit.t_s(temp):.3f}" for temp in FIT_TEMPS]
        lines += [f"retention_line_{data}_{temp:g}c_mv = {1e3 * levels[data][temp]:.3f}" for temp in REPORT_TEMPS]
        for temp in (temp for temp in RETENTION_RUN_TEMPS if temp not in RETENTION_FIT_TEMPS):
            error = 100 * (fit.at(temp) - simulated[data][temp]) / simulated[data][temp]
            lines.append(f"retention_cell_{data}_fit_error_{temp:g}c_percent = {error:.2f}")
    for temp in REPORT_TEMPS:
        lines += [f"retention_worst_{temp:g}c_na = {1e9 * model.retention_current(fits['zero'], fits['one'], temp):.4g}",
                  f"retention_checkerboard_{temp:g}c_na = "
                  f"{1e9 * model.retention_current(fits['zero'], fits['one'], temp, ones=model.ARRAY_BITS // 2):.4g}"]
    return lines


def latch_levels():
    # the standby bench reads checkerboard row 0, so output latch b holds b mod 2
    return [bit % 2 for bit in range(COLUMNS)]


def periphery_deck(setting, netlist_text):
    body = periphery_body()
    pins = ["ret", "clk", "mode", "we", "re"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(COLUMNS)]
    groups = ("wwl", "rwl", "wbl", "wblb", "rbl", "sout")
    ports = " ".join(f"{group}{index}" for group in groups for index in range(COLUMNS))
    outputs = " ".join(f"dout{bit}" for bit in range(COLUMNS))

    registers = flip_flops(netlist_text)
    levels = latch_levels()
    nodes = [(net, 0) for _, net, _ in registers]
    nodes += [(f"{group}{index}", 0) for group in ("wwl", "rwl", "wbl", "sout") for index in range(COLUMNS)]
    nodes += [(f"{group}{index}", 1) for group in ("wblb", "rbl") for index in range(COLUMNS)]
    nodes += [(f"dout{bit}", level) for bit, level in enumerate(levels)]
    nodes += [("pch_b", 0), ("xperiph.wwl_en", 0), ("xperiph.rwl_en", 0), ("xperiph.lat", 0)]

    def measure(tag):
        return ["let supply = -(i(vdd) + i(vdd_logic))",
                f"meas tran early find supply at={SETTLE_NS / 2:g}n", f"meas tran periphery find supply at={SETTLE_NS:g}n",
                *report(f"periphery_half_{tag}", "early"), *report(f"periphery_{tag}", "periphery"),
                *state_checks(nodes, SETTLE_NS), *report(f"periphery_states_wrong_{tag}", "states_wrong")]

    lines = ["* periphery leakage with the read bitline precharge, clock stopped low, sequencer idle",
             f'.include "{setting.header}"', f'.include "{setting.netlist}"', kit_cells(netlist_text, body), body,
             ".csparam vdd_cs = {vdd}", "", "* supplies and pins, every bm high as in the standby bench", "vdd vdd 0 {vdd}", "vdd_logic vdd_logic 0 {vdd}",
             "vlow low 0 0",
             "vhigh high 0 {vdd}",
             f"xperiph vdd vdd_logic 0 {' '.join('low' for _ in pins)} {' '.join('high' for _ in range(COLUMNS))} {outputs} {ports} pch_b periphery",
             "",
             "* precharge and half keeper of each column, which the array holds",
             *(f"xpre{column} pch_b rbl{column} sout{column} vdd 0 precharge" for column in range(COLUMNS)),
             "", "* thermometer", "vtherm therm 0 1", f"rtherm therm 0 1k tc1={THERMOMETER_TC1:g}", "",
             "* every flip-flop holds 0 in its slave and its input in its master, which is open while the",
             "* clock is low, and the output latches hold checkerboard row 0",
             "* these are .ic states released by a short transient, because the operating point lost the",
             "* nodesets of the output latches to gmin stepping"]
    high = {f"xperiph.bm{bit}" for bit in range(COLUMNS)}
    for instance, _, data in registers:
        path = f"xperiph.xseq.{instance}"
        # a master started against its input flips at once, and the flip lifts the node between
        # its two feedback PMOS above vdd, which then leaks down for microseconds at 0 C
        master = "0" if data in high else "{vdd}"
        inverse = "{vdd}" if data in high else "0"
        lines.append(f".ic v({path}.net6)={master} v({path}.net2)={{vdd}} v({path}.net4)={inverse} v({path}.net5)=0")
    lines.append(".ic " + " ".join(f"v(xperiph.xol{bit}.store)={{vdd*{level}}}" for bit, level in enumerate(levels)))
    lines += ["", ".control", "option noinit", *settled_runs(measure), *report("periphery_states_checked", str(len(nodes))),
              ".endc", ".end", ""]
    return "\n".join(lines), len(nodes)


def leakage_fits(cell_output, periphery_output, states):
    """Fitted Leakage of cell_zero, cell_one and periphery, the deck temperatures read back, and
    the simulated currents at every temperature."""
    tags = [f"{temp:g}c" for temp in RUN_TEMPS]
    cells = figures(cell_output, [f"{name}_{tag}" for tag in tags for name in
                                  ("cell_zero", "cell_one", "cell_states_wrong", "thermometer")], "the cell deck")
    periphery = figures(periphery_output, [f"{name}_{tag}" for tag in tags for name in
                                           ("periphery", "periphery_half", "periphery_states_wrong", "thermometer")]
                        + ["periphery_states_checked"], "the periphery deck")
    if periphery["periphery_states_checked"] != states:
        raise PowerError(f"the periphery deck checked {periphery['periphery_states_checked']:g} nodes, not {states}")

    temps = {}
    for tag, temp in zip(tags, RUN_TEMPS):
        for deck, values in (("cell", cells), ("periphery", periphery)):
            read = deck_temperature(values[f"thermometer_{tag}"])
            if abs(read - temp) > TEMP_TOLERANCE:
                raise PowerError(f"the {deck} deck ran at {read:.3f} C where {temp:g} C was set")
            temps[f"{deck}_{tag}"] = read
        if cells[f"cell_states_wrong_{tag}"] != 0:
            raise PowerError(f"{cells[f'cell_states_wrong_{tag}']:g} cell nodes left their data at {temp:g} C")
        early, final = periphery[f"periphery_half_{tag}"], periphery[f"periphery_{tag}"]
        if abs(final - early) > SETTLE_TOLERANCE * abs(final):
            raise PowerError(f"the periphery current moved from {early:.4g} A to {final:.4g} A over the second half "
                             f"of the settling at {temp:g} C")
        if periphery[f"periphery_states_wrong_{tag}"] != 0:
            raise PowerError(f"{periphery[f'periphery_states_wrong_{tag}']:g} periphery nodes are not idle at {temp:g} C")

    low, high = FIT_TEMPS
    fits, simulated = {}, {}
    for name, values in (("cell_zero", cells), ("cell_one", cells), ("periphery", periphery)):
        simulated[name] = {temp: values[f"{name}_{tag}"] for tag, temp in zip(tags, RUN_TEMPS)}
        fits[name] = model.Leakage.from_two(low, simulated[name][low], high, simulated[name][high])
    return fits, temps, simulated


def leakage_lines(fits, temps, simulated, bench_temp):
    lines = []
    for tag, temp in zip((f"{temp:g}c" for temp in FIT_TEMPS), FIT_TEMPS):
        lines += [f"cell_zero_{tag}_pa = {1e12 * fits['cell_zero'].at(temp):.4g}",
                  f"cell_one_{tag}_pa = {1e12 * fits['cell_one'].at(temp):.4g}",
                  f"periphery_{tag}_ua = {1e6 * fits['periphery'].at(temp):.4g}",
                  f"deck_temp_{tag} = {round(temps[f'cell_{tag}'], 3) + 0.0:.3f}"]
    lines += [f"{name}_ts_k = {fit.t_s:.3f}" for name, fit in fits.items()]

    # the exponential against the decks between the fitted ends
    for temp in (temp for temp in RUN_TEMPS if temp not in FIT_TEMPS):
        tag = f"{temp:g}c"
        for name, fit in fits.items():
            lines.append(f"{name}_fit_error_{tag}_percent = {100 * (fit.at(temp) - simulated[name][temp]) / simulated[name][temp]:.2f}")
        worst = model.ARRAY_BITS * max(simulated["cell_zero"][temp], simulated["cell_one"][temp]) + simulated["periphery"][temp]
        lines.append(f"standby_worst_{tag}_simulated_ua = {1e6 * worst:.4g}")

    parts = (fits["cell_zero"], fits["cell_one"], fits["periphery"])
    lines += [f"bench_temp_c = {bench_temp:g}",
              f"standby_bench_data_ua = {1e6 * model.standby_current(*parts, bench_temp, ones=STANDBY_BENCH_ONES):.4g}"]
    for label, temp in [("", bench_temp)] + [(f"_{temp:g}c", temp) for temp in REPORT_TEMPS]:
        lines += [f"standby_worst{label}_ua = {1e6 * model.worst_standby_current(*parts, temp):.4g}",
                  f"standby_checkerboard{label}_ua = {1e6 * model.standby_current(*parts, temp):.4g}"]
    return lines


# energy

def energy_deck(setting, netlist_text):
    """benches/energy.sp with the header and netlist in place of its own models and cells."""
    source = ENERGY_DECK.read_text()
    body = periphery_body()
    lines = []
    for line in source.splitlines():
        if not line.lower().startswith(".include"):
            lines.append(line)
            continue
        target = line.split(None, 1)[1].strip().strip('"')
        if target.endswith("sg13g2_stdcell.spice"):
            lines += [f'.include "{setting.header}"', f'.include "{setting.netlist}"', kit_cells(netlist_text, source, body)]
        elif target == "../spice/periphery.sp":
            lines.append(body)
        elif target in ("../spice/sram_array.sp", "../spice/bitcell8t.sp", "../spice/precharge.sp"):
            continue
        else:
            raise PowerError(f"{ENERGY_DECK} includes {target}, which this bench does not place")
    if not any(line.startswith(".include") and str(setting.header) in line for line in lines):
        raise PowerError(f"{ENERGY_DECK} does not include the kit's cells, so the header has no place")
    return "\n".join(lines) + "\n"


def windows(deck_text):
    """Length in ns of each integrated window (write, read, idle, gated), the same on all three supplies."""
    spans = {}
    for name, supply, begin, end in INTEGRAL.findall(deck_text):
        if supply not in SUPPLIES:
            continue
        # q_vdd_write for the accesses, q_idle_vdd for the single cycles
        if name.startswith(f"{supply}_"):
            part = name[len(supply) + 1:]
        elif name.endswith(f"_{supply}"):
            part = name[:-len(supply) - 1]
        else:
            raise PowerError(f"q_{name} integrates i({supply})")
        spans.setdefault(part, {})[supply] = (float(begin), float(end))
    result = {}
    for part in ("write", "read", "idle", "gated"):
        if sorted(spans.get(part, {})) != sorted(SUPPLIES):
            raise PowerError(f"the energy deck does not integrate the {part} window on every supply")
        if len(set(spans[part].values())) != 1:
            raise PowerError(f"the {part} window differs between supplies")
        begin, end = spans[part]["vdd"]
        result[part] = round(end - begin, 6)
    if result["idle"] != result["gated"] or result["idle"] <= 0:
        raise PowerError(f"the idle and gated windows ({result['idle']} and {result['gated']} ns) are not one clock")
    return result


def cycles(length, period):
    count = length / period
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise PowerError(f"a {length} ns window is not a whole number of {period} ns cycles")
    return round(count)


def energy_parts(values, spans):
    """model.Energy from the deck's figures, with the number of clocks in the write and read windows."""
    if values["bit_errors"] != 0 or values["bits_checked"] <= 0:
        raise PowerError(f"the energy deck read {values['bit_errors']:g} of {values['bits_checked']:g} bits wrong")
    idle = sum(values[f"idle_{supply}_fj"] for supply in SUPPLIES) * 1e-15
    gated = sum(values[f"gated_{supply}_fj"] for supply in SUPPLIES) * 1e-15
    clock, step = gated, idle - gated
    if clock <= 0 or step <= 0:
        raise PowerError(f"the gated cycle ({gated * 1e15:.1f} fJ) and the idle cycle ({idle * 1e15:.1f} fJ) give no clock and step")

    # every clock of the fast windows steps the chain; the read window runs one clock past the
    # access to hold the bitline recharge, and the deck takes an idle cycle off read_pj for it
    period = spans["idle"]
    write_cycles, read_cycles = cycles(spans["write"], period), cycles(spans["read"], period) - 1
    write = values["write_pj"] * 1e-12 - write_cycles * (clock + step)
    read = values["read_pj"] * 1e-12 - read_cycles * (clock + step)
    if write <= 0 or read <= 0:
        raise PowerError(f"the write ({write * 1e15:.1f} fJ) or read ({read * 1e15:.1f} fJ) energy is not positive")
    return model.Energy(clock, step, write, read), write_cycles, read_cycles


ENERGY_NAMES = (["write_pj", "read_pj", "access_pj", "bit_errors", "bits_checked"]
                + [f"{cycle}_{supply}_fj" for cycle in ("idle", "gated") for supply in SUPPLIES])


def energy_lines(energy, write_cycles, read_cycles, deck_access, vdd, leakage):
    fast = 0.5 * (model.access_energy(energy, 4, "write") + model.access_energy(energy, 4, "read"))
    slow = model.supply_current(energy, vdd, SLOW_CYCLES, SLOW_PERIOD, leakage)
    every = model.Energy(energy.clock + energy.step, 0.0, energy.write, energy.read)
    flat = model.supply_current(every, vdd, SLOW_CYCLES, SLOW_PERIOD, leakage)
    return [
        f"e_clock_fj = {1e15 * energy.clock:.2f}",
        f"e_step_fj = {1e15 * energy.step:.2f}",
        f"e_write_fj = {1e15 * energy.write:.2f}",
        f"e_read_fj = {1e15 * energy.read:.2f}",
        f"write_window_cycles = {write_cycles}",
        f"read_window_cycles = {read_cycles}",
        f"deck_access_pj = {deck_access:.4f}",
        f"model_access_pj = {1e12 * fast:.4f}",
        f"model_access_error_percent = {model.error_percent(1e12 * fast, deck_access):.2f}",
        f"slow_leakage_ua = {1e6 * leakage:.4g}",
        f"slow_current_ua = {1e6 * slow:.3f}",
        f"slow_current_every_cycle_ua = {1e6 * flat:.3f}",
        f"every_cycle_over_percent = {100 * (flat - slow) / slow:.2f}",
    ]


# the bench

def bench(where):
    netlist_text = where.netlist.read_text()
    try:
        bench_temp = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        raise PowerError(f"SIGNOFF_TEMP is {os.environ.get('SIGNOFF_TEMP')!r}, not a number") from None

    cell_output = run(where.folder, "leakage_cell", cell_deck(where))
    periphery_text, states = periphery_deck(where, netlist_text)
    periphery_output = run(where.folder, "leakage_periphery", periphery_text)
    fits, temps, simulated = leakage_fits(cell_output, periphery_output, states)
    lines = leakage_lines(fits, temps, simulated, bench_temp)

    vret = retention_supply()
    retention_output = run(where.folder, "retention_cell", retention_deck(where, vret))
    lines += retention_lines(*retention_fits(retention_output), vret)

    deck_text = energy_deck(where, netlist_text)
    energy_output = run(where.folder, "energy", deck_text)
    values = figures(energy_output, ENERGY_NAMES, "the energy deck")
    energy, write_cycles, read_cycles = energy_parts(values, windows(deck_text))
    leakage = model.standby_current(fits["cell_zero"], fits["cell_one"], fits["periphery"], bench_temp)
    lines += energy_lines(energy, write_cycles, read_cycles, values["access_pj"], where.vdd, leakage)
    print("\n".join(lines))


def main():
    try:
        bench(setting())
    except (PowerError, MarginError, model.ModelError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
