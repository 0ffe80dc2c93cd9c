"""Type out the system benches of veescaledsram as plain ngspice decks.

Every deck feeds the pins through kit inverters on a bench supply equal to vdd, changes inputs on
the falling clock edge, loads each output with 10 fF and takes its maximum time step from the
parameter max_step. A deck that presets the sequencer idle with .ic idles one cycle before its
first access, and the energy deck starts the sequencer from its power-up state and idles the
eight cycles of the flush from a supply ramp. Levels that depend on the signoff parameters
(pattern, quarter) are written as brace expressions, so one deck serves every point.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from veescaledsram.model import RETENTION_SUPPLY  # noqa: E402

HERE = Path(__file__).resolve().parent
BITS = 16
EDGE_PS = 100
GRID_PS = 50
PRESET_IDLE = 1
FLUSH_IDLE = 8
CYCLES = {"fast": 4, "slow": 8}
FAST_PERIOD = 5.0
RAMP_NS = 1.0
# bm of a write of the even bits alone, bit 0 first
ALTERNATE = [1 - bit % 2 for bit in range(16)]
IDLE_REGISTERS = ["stage_0", "stage_01", "stage_012", "evaluate", "precharge_off", "latch_open", "second_cycle", "precharge_hold"]

FUNCS = """.func cb(r,c) {(r+c+pattern) - 2*floor((r+c+pattern)/2)}
.func inq(r) {(r >= 4*quarter) * (r < 4*quarter+4)}
.func abit(row,w) {floor(row/w) - 2*floor(row/(2*w))}"""


def driven(pin, changes, inverter):
    """A kit inverter driving pin, fed by a source that steps its input to each (time ns,
    fraction of vdd) with EDGE_PS edges."""
    points, level = [], None
    for time, fraction in changes:
        value = f"{{vdd*{fraction}}}"
        if level is None:
            points.append(f"0 {value}")
        else:
            points += [f"{time * 1000:.0f}p {level}", f"{time * 1000 + EDGE_PS:.0f}p {value}"]
        level = value
    return [f"v{pin} {pin}_n 0 pwl(" + " ".join(points) + ")", f"xdrv_{pin} {pin} {pin}_n vbench 0 {inverter}"]


class Bench:
    def __init__(self, name, title, mode, period_ns, target="macro", idle=PRESET_IDLE, max_step="100p", trailing=1):
        self.name, self.title, self.mode, self.period = name, title, mode, period_ns
        self.target = target
        self.idle = idle
        self.trailing = trailing
        self.max_step = max_step
        self.grid = []
        self.power_up = False
        self.accesses = []
        self.masks = []
        self.requests = []
        self.starts = []
        self.lines = []
        self.params = []
        self.control = []
        self.ic = []
        self.stop_after = None
        self.preloaded = 0
        self.stepping_first = False
        self.options = []
        # pin levels that the host leaves from the falling edge after the last access's start edge
        self.left = {}

    def cycle(self, index):
        """Clock period of cycle index in ns. The idle cycles run at the fast period, which only
        shortens the slow-mode benches: an idle macro takes any clock."""
        return FAST_PERIOD if index < self.idle else self.period

    def edge(self, index):
        """Time of rising clock edge number index at the source, in ns."""
        return self.cycle(0) / 2 + sum(self.cycle(number) for number in range(index))

    def falling(self, index):
        return self.edge(index) + self.cycle(index) / 2

    def start(self, number):
        return self.starts[number]

    def access(self, kind, row, data=None, mode=None, gap=0, mask=None, request="1"):
        """kind 'w' or 'r'; row and data bits are numbers or brace-free expressions; gap idle
        cycles go before the access; mask holds the write's bm bits, all ones if None; request is
        the level of we or re, an expression that may leave the access out."""
        begin = self.end_edge(len(self.accesses) - 1) if self.accesses else self.idle
        self.accesses.append((kind, row, data, mode or self.mode))
        self.masks.append(mask)
        self.requests.append(request)
        self.starts.append(begin + gap)

    def end_edge(self, number):
        return self.start(number) + CYCLES[self.accesses[number][3]]

    def evaluate_edge(self, number):
        """Rising edge that opens evaluation: the second stage of the access."""
        return self.start(number) + CYCLES[self.accesses[number][3]] // 4

    # pins

    def waveforms(self):
        """Pin levels (0/1 expressions) as lists of (time ns, level), changed on falling edges."""
        wave = {"we": [(0, "0")], "re": [(0, "0")], "mode": [(0, "1" if self.mode == "slow" else "0")]}
        for bit in range(4):
            wave[f"addr{bit}"] = [(0, "0")]
        for bit in range(BITS):
            wave[f"din{bit}"] = [(0, "0")]
        for bit in range(BITS):
            wave[f"bm{bit}"] = [(0, "1")]
        for number, (kind, row, data, mode) in enumerate(self.accesses):
            set_at = self.falling(self.start(number) - 1)
            clear_at = self.falling(self.start(number))
            request = "we" if kind == "w" else "re"
            wave[request] += [(set_at, self.requests[number]), (clear_at, "0")]
            if mode != self.mode:
                wave["mode"] += [(set_at, "1" if mode == "slow" else "0"), (clear_at, wave["mode"][0][1])]
            for bit, weight in enumerate((1, 2, 4, 8)):
                wave[f"addr{bit}"].append((set_at, f"abit({row},{weight})"))
            if kind == "w":
                for bit in range(BITS):
                    wave[f"din{bit}"].append((set_at, str(data[bit])))
            mask = self.masks[number]
            if mask is not None:
                for bit in range(BITS):
                    wave[f"bm{bit}"] += [(set_at, str(mask[bit])), (clear_at, "1")]
        if self.left:
            last = self.falling(self.start(len(self.accesses) - 1))
            for pin, level in self.left.items():
                wave[pin] = [change for change in wave[pin] if change[0] < last] + [(last, level)]
        return wave

    def clock(self):
        edges = self.stop_after if self.stop_after is not None else self.total_edges()
        points = ["0 {vdd}"]
        for index in range(edges + 1):
            rise = self.edge(index) * 1000
            fall = self.falling(index) * 1000
            points += [f"{rise:.0f}p {{vdd}}", f"{rise + EDGE_PS:.0f}p 0", f"{fall:.0f}p 0", f"{fall + EDGE_PS:.0f}p {{vdd}}"]
        return "vclk clk_n 0 pwl(" + " ".join(points) + ")"

    def total_edges(self):
        return self.end_edge(len(self.accesses) - 1) + 1

    def stop_time(self):
        """Half a cycle past the last access's closing edge and trailing further clock edges."""
        return self.edge(self.end_edge(len(self.accesses) - 1) + self.trailing) + self.period / 2

    def pin_lines(self):
        lines = ["", "* supplies", f"vdd vdd 0 {self.supply()}", "vbench vbench 0 {vdd}", "", "* clock and pins through kit inverters",
                 self.clock(), "xdrv_clk clk clk_n vbench 0 sg13g2_inv_2"]
        lines += ["xdrv_ret ret vbench vbench 0 sg13g2_inv_1"]
        for pin, changes in self.waveforms().items():
            lines += driven(pin, [(time, f"(1-({new}))") for time, new in changes], "sg13g2_inv_1")
        if self.target == "split":
            lines += ["", "* pin loads through ammeters"] + [f"vload{bit} dout{bit} load{bit} 0\ncdout{bit} load{bit} 0 10f" for bit in range(BITS)]
        else:
            lines += ["", "* pin loads"] + [f"cdout{bit} dout{bit} 0 10f" for bit in range(BITS)]
        return lines

    # the circuit

    def dut(self, supply="vdd"):
        pins = ("clk mode we re " + " ".join(f"addr{i}" for i in range(4)) + " " + " ".join(f"din{i}" for i in range(BITS)) + " "
                + " ".join(f"bm{i}" for i in range(BITS)) + " " + " ".join(f"dout{i}" for i in range(BITS)))
        ports = " ".join(" ".join(f"{group}{i}" for i in range(BITS)) for group in ("wwl", "rwl", "wbl", "wblb", "rbl", "sout")) + " pch_b"
        # the locked rows hold the cells' rail at vdd, ret low and every bm high, so no retention or
        # assist device acts
        if self.target == "macro":
            return [".include ../spice/veescaledsram.sp", "", "* macro", f"xsram {pins.replace(' re ', ' re ret ')} {supply} {supply} 0 veescaledsram"]
        if self.target == "split":
            # KLU lost the time step 2.3 ns into this deck with nothing switching, so it runs the sparse solver
            return [".option sparse", ".include ../spice/periphery.sp", ".include ../spice/sram_array.sp", ".include ../spice/bitcell8t.sp",
                    ".include ../spice/precharge.sp", "", "* macro split by supply: periphery, logic and array",
                    f"vdd_logic vdd_logic 0 {self.supply()}", "vdd_array vdd_array 0 {vdd}",
                    f"xperiph vdd vdd_logic 0 ret {pins} {ports} periphery", f"xarray {ports} vdd_array vdd_array 0 sram_array"]
        return [".include ../spice/periphery.sp", ".include ../spice/sram_slice.sp", ".include ../spice/bitcell8t.sp",
                ".include ../spice/precharge.sp", "", "* periphery and the critical row and column",
                f"xperiph vdd vdd 0 ret {pins} {ports} periphery", f"xslice {ports} vdd vdd 0 sram_slice"]

    def supply(self):
        """Periphery and logic supply: steady, or ramped from 0 V on power-up."""
        return f"pwl(0 0 {RAMP_NS:g}n {{vdd}})" if self.power_up else "{vdd}"

    def cell(self, row, column):
        if self.target == "macro":
            return f"xsram.xarray.xr{row}c{column}"
        if self.target == "split":
            return f"xarray.xr{row}c{column}"
        return f"xslice.xr{row}c{column}"

    def net(self, name):
        return {"macro": f"xsram.{name}", "split": name, "slice": name}[self.target]

    def preload(self, cells, idle_sequencer=True, both_held=False):
        """cells: (row, column, level expression); q set with .ic and qb with .nodeset, or both with
        .ic and the plain Newton iteration tried first if both_held."""
        lines = []
        self.stepping_first = idle_sequencer and not both_held
        if idle_sequencer:
            lines += ["", "* sequencer idle, so no power-up state finishes a write over the preloaded cells",
                      "* the internal nodes are those of sg13g2_dfrbpq_1 holding 0 with the clock low"]
            sequencer = {"macro": "xsram.xperiph.xseq", "split": "xperiph.xseq", "slice": "xperiph.xseq"}[self.target]
            for register in IDLE_REGISTERS:
                path = f"{sequencer}.x{register}"
                lines.append(f".ic v({path}.net6)={{vdd}} v({path}.net2)={{vdd}} v({path}.net4)=0 v({path}.net5)=0")
        # every .ic node adds to the cost of each operating point iteration, and both nodes of every
        # cell held doubled it for the whole macro, so only q is held and qb, which the cell's
        # inverter then sets, gets a starting guess
        lines += ["", "* preloaded cells"]
        self.preloaded = len(set((row, column) for row, column, _ in cells))
        for row, column, level in cells:
            path = self.cell(row, column)
            if both_held:
                lines.append(f".ic v({path}_q)={{vdd*({level})}} v({path}_qb)={{vdd*(1-({level}))}}")
            else:
                lines += [f".ic v({path}_q)={{vdd*({level})}}", f".nodeset v({path}_qb)={{vdd*(1-({level}))}}"]
        self.ic += lines

    def quiet_wordlines(self, rows=13):
        """Highest level of the wordlines that the slice lumps into one load device a column."""
        self.control += ["let quiet_wordline_max_v = 0"]
        for row in range(rows):
            for line in ("wwl", "rwl"):
                self.control += [f"meas tran quiet_{line}{row} max v({line}{row})",
                                 f"let quiet_wordline_max_v = quiet_wordline_max_v + (quiet_{line}{row} gt quiet_wordline_max_v)"
                                 f"*(quiet_{line}{row} - quiet_wordline_max_v)"]
        self.control += [f"let quiet_wordlines = {2 * rows}", 'echo "quiet_wordline_max_v = $&quiet_wordline_max_v"',
                         'echo "quiet_wordlines = $&quiet_wordlines"']

    # checks

    def check_reads(self, columns=range(BITS), expected=None, numbers=None):
        """After each read's latch closes, compare dout with the expected bits."""
        checks = []
        for number, (kind, row, _, _) in enumerate(self.accesses):
            if kind != "r" or (numbers is not None and number not in numbers):
                continue
            when = self.edge(self.end_edge(number)) + self.period / 4
            for bit in columns:
                level = expected(row, bit) if expected else f"cb({row},{bit})"
                checks.append((f"rd{number}_{bit}", f"v(dout{bit})", when, level))
        return checks

    def check_cells(self, cells):
        when = self.stop_time() - self.period / 4
        return [(f"q_r{row}c{column}", f"v({self.cell(row, column)}_q)", when, level) for row, column, level in cells]

    def counting(self, checks):
        self.params += [f".csparam x_{name} = {{{level}}}" for name, _, _, level in checks]
        self.control += ["let bit_errors = 0"]
        for name, node, when, _ in checks:
            self.control.append(f"meas tran m_{name} find {node} at={when:.3f}n")
            self.control.append(f"let bit_errors = bit_errors + (abs(m_{name} - x_{name}*vdd_cs) gt 0.5*vdd_cs)")
        self.control += [f"let bits_checked = {len(checks)}", 'echo "bit_errors = $&bit_errors"', 'echo "bits_checked = $&bits_checked"']

    def grid_points(self):
        """Corners of a pwl source stepping 1 mV at every grid time, so that each is a breakpoint."""
        points, level = ["0 0"], 0
        for begin, end in sorted(self.grid):
            for index in range(round((end - begin) * 1000 / GRID_PS) + 1):
                level = 1 - level
                points.append(f"{begin + index * GRID_PS / 1000:.3f}n {level}m")
        return points

    def write(self, note, stop=None):
        stop = stop or self.stop_time()
        text = [self.title, f"* generated by benches/make_benches.py, do not edit: {note}",
                ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
        text += self.dut() + self.pin_lines() + ["", FUNCS] + self.params
        text += [f".param max_step={self.max_step}", ".csparam vdd_cs = {vdd}", ".csparam max_step_cs = {max_step}"] + self.ic
        # ngspice falls back from the plain operating point to gmin stepping here, and source
        # stepping gets there in about 60% of its time (doc/cpu_time.rst); with cells left unset it
        # did not converge, and ngspice took its transient fallback. The slice keeps gmin stepping,
        # because with the retention devices its source stepping failed at ss (doc/failures.rst).
        if self.target != "slice" and self.preloaded == 256:
            text += ["", ".option gminsteps=0"]
        # the plain Newton iteration never reaches the operating point of a deck whose sequencer is
        # preset idle, and its 100 failed iterations took 87 s in the checkerboard, so the stepping
        # starts at once
        if self.stepping_first:
            text += ["", ".option noopiter"]
        text += self.options
        if self.grid:
            text += ["", f"* time points every {GRID_PS} ps over each read's evaluation and each slow write wordline's edges, on a node of their own",
                     "vgrid grid 0 pwl(" + " ".join(self.grid_points()) + ")", "rgrid grid 0 1k"]
        saved = sorted(set(re.findall(r"(?:find|integ|trig|targ|avg|min|max) ([vi]\([^)]*\))", "\n".join(self.control))))
        text += ["", ".control", "save " + " ".join(saved), f"tran 50p {stop:.3f}n 0 $&max_step_cs", *self.control, ".endc", ".end", ""]
        (HERE / f"{self.name}.sp").write_text("\n".join(text))


def ones(level="1"):
    return [level] * BITS


def checkerboard():
    bench = Bench("checkerboard", "checkerboard: one quarter of the rows written over the inverse and read back", "fast", 5.0, trailing=0)
    bench.params = [".param pattern=0 quarter=0"]
    rows = [f"(4*quarter+{k})" for k in range(4)]
    for row in rows:
        bench.access("w", row, [f"cb({row},{bit})" for bit in range(BITS)])
    for row in rows:
        bench.access("r", row)
    every = [(row, column) for row in range(16) for column in range(BITS)]
    bench.preload([(row, column, f"abs(cb({row},{column})-inq({row}))") for row, column in every])
    bench.counting(bench.check_reads() + bench.check_cells([(row, column, f"cb({row},{column})") for row, column in every]))
    bench.write("pattern and quarter select the data and rows")


def far_cell(name, mode, period):
    # the slow mode's quiet cycles take a 1 ns step, and a grid of breakpoints over each discharging
    # read holds its timing, which a 100 ps maximum step alone left 3.5% off at ss, 0.9 V
    bench = Bench(name, f"far cell of row 15 and column 15, {mode} mode, back-to-back one-cycle requests", mode, period, "slice",
                  max_step="1n" if mode == "slow" else "100p", trailing=0 if mode == "fast" else 1)
    # with the mask's devices, KLU lost the time step at a falling clock edge at ss, 0.9 V (in the
    # clock buffer, 721 ns in), and at a 500 ps step it did so earlier; the sparse solver takes
    # the same time points through
    if mode == "slow":
        bench.options = ["", "* the sparse solver in place of KLU", ".option sparse"]
    bench.access("w", "15", ones("0"))
    bench.access("r", "14")
    bench.access("r", "15")
    bench.access("w", "15", ones("1"))
    bench.access("r", "15")
    bench.access("r", "13")

    # column 15 stores 1 above row 13, the value that leaks most onto a bitline that must stay high
    start = [(15, column, "1") for column in range(BITS)] + [(row, 15, "1") for row in range(13)] + [(13, 15, "0"), (14, 15, "1")]
    # the slow deck keeps both nodes of each cell held and the plain Newton iteration first: from
    # the faster operating point it lost its time step in the clock buffer at tt, 0.9 V
    bench.preload(start, both_held=mode == "slow")

    # load cells store 1, so their bits read 1
    checks = []
    for number, (kind, row, _, _) in enumerate(bench.accesses):
        if kind == "r":
            when = bench.edge(bench.end_edge(number)) + bench.period / 4
            for bit in range(BITS):
                if row == "15":
                    level = "0" if number == 2 else "1"
                else:
                    level = "1" if (bit < 15 or row == "14") else "0"
                checks.append((f"rd{number}_{bit}", f"v(dout{bit})", when, level))

    # column 15 figures for comparing time steps, judged by no row
    bench.control += ["let half = vdd_cs/2"]
    for number, (kind, row, _, _) in enumerate(bench.accesses):
        if kind != "r":
            continue
        opening = bench.edge(bench.evaluate_edge(number))
        if (number, row) in ((2, "15"), (5, "13")):
            closing = bench.edge(bench.end_edge(number))
            bench.control += [f"meas tran rd{number}_rbl15_min_v min v(rbl15) from={opening:.3f}n to={closing:.3f}n",
                              f'echo "rd{number}_rbl15_min_v = $&rd{number}_rbl15_min_v"']
        else:
            # the grid covers the discharging reads up to 1.5 ns past the slowest crossing, 3.5 ns at ss, 0.9 V
            if mode == "slow":
                bench.grid.append((opening - 0.5, opening + 5.0))
            window = f"td={opening - bench.period / 2:.3f}n"
            bench.control += [f"meas tran rd{number}_sout15 trig v(clk) val=$&half {window} rise=1 targ v(sout15) val=$&half {window} rise=1",
                              f"let rd{number}_sout15_ns = rd{number}_sout15*1e9", f'echo "rd{number}_sout15_ns = $&rd{number}_sout15_ns"']

    # clock to dout: from the edge that opens the latch to dout15 falling (rd2) and rising (rd4)
    for number, direction in ((2, "fall"), (4, "rise")):
        latch = bench.edge(bench.start(number) + 3 * CYCLES[mode] // 4)
        window = f"td={latch - bench.period / 2:.3f}n"
        bench.control += [f"meas tran rd{number}_dout15 trig v(clk) val=$&half {window} rise=1 targ v(dout15) val=$&half {window} {direction}=1",
                          f"let rd{number}_clk_to_dout_ns = rd{number}_dout15*1e9",
                          f'echo "rd{number}_clk_to_dout_ns = $&rd{number}_clk_to_dout_ns"']
    final = [(15, column, "1") for column in range(BITS)] + [(row, 15, "1") for row in range(13)] + [(13, 15, "0"), (14, 15, "1")]
    bench.quiet_wordlines()
    bench.counting(checks + bench.check_cells(final))
    for name, _, _, _ in checks:
        number, bit = name[2:].split("_")
        bench.control.append(f'echo "rd{number}_dout{bit}_v = $&m_{name}"')
    bench.write("the sequence covers both written values and both read orders on column 15")


def masked_write(name, mode, period):
    """Row 15 written twice with alternate bits masked, each write driving the inverse of the stored
    word, then read back; the cells are checked after each write."""
    bench = Bench(name, f"masked writes of row 15, alternate bits masked, {mode} mode", mode, period, "slice",
                  max_step="1n" if mode == "slow" else "100p")
    stored = [1 if bit % 4 < 2 else 0 for bit in range(BITS)]
    odd = [1 - bit for bit in ALTERNATE]
    after_first = [stored[bit] if bit % 2 else 1 - stored[bit] for bit in range(BITS)]
    after_second = [after_first[bit] if bit % 2 == 0 else 1 - after_first[bit] for bit in range(BITS)]
    bench.access("w", "15", [1 - bit for bit in stored], mask=ALTERNATE)
    bench.access("w", "15", [1 - bit for bit in after_first], mask=odd)
    bench.access("r", "15")

    # column 15 stores 1 in the lumped rows, as in the far-cell decks
    column = [(row, 15, "1") for row in range(15)]
    bench.preload([(15, bit, str(stored[bit])) for bit in range(BITS)] + column)

    # the cells once the first wordline has fallen, the read, and every cell at the end
    first = bench.edge(bench.start(1)) + bench.period / 2
    checks = [(f"w0_q{bit}", f"v({bench.cell(15, bit)}_q)", first, str(after_first[bit])) for bit in range(BITS)]
    checks += bench.check_reads(expected=lambda row, bit: str(after_second[bit]))
    checks += bench.check_cells([(15, bit, str(after_second[bit])) for bit in range(BITS)] + column)

    # the far cell is half selected holding 0 in the first write and written to 1 in the second
    opening, closing = bench.edge(bench.evaluate_edge(0)), bench.edge(bench.end_edge(0))
    bench.control += [f"meas tran far_half_select_q_max_v max v({bench.cell(15, 15)}_q) from={opening:.3f}n to={closing:.3f}n",
                      'echo "far_half_select_q_max_v = $&far_half_select_q_max_v"',
                      f"meas tran wwl15_max_v max v(wwl15) from={opening:.3f}n to={closing:.3f}n",
                      'echo "wwl15_max_v = $&wwl15_max_v"',
                      f"meas tran wwl15_level_v find v(wwl15) at={(opening + closing) / 2:.3f}n",
                      'echo "wwl15_level_v = $&wwl15_level_v"']
    # At ss, 0.9 V with the routed sequencer a 1 ns step over the second write's wordline rise
    # flipped the 15 other cells of column 15 in one step, though their wordlines stayed low, so
    # each write wordline's edges get the read's breakpoint grid too.
    if mode == "slow":
        bench.grid.append((bench.edge(bench.evaluate_edge(2)) - 0.5, bench.edge(bench.evaluate_edge(2)) + 5.0))
        for number in (0, 1):
            rise = bench.edge(bench.evaluate_edge(number))
            fall = rise + bench.period * CYCLES[mode] // 2
            bench.grid += [(rise - 0.5, rise + 5.0), (fall - 0.5, fall + 5.0)]
    bench.quiet_wordlines()
    bench.counting(checks)
    bench.write("both writes are masked writes, so both run with the wordline underdrive")


def read_delay():
    bench = Bench("read_delay", "read delay of the far cell, clock pin to sense output", "fast", 5.0, trailing=0)
    bench.access("r", "15")
    bench.preload([(row, column, "1" if row == 15 else "0") for row in range(16) for column in range(BITS)])
    evaluate = bench.edge(bench.start(0) + 1)
    window = f"td={evaluate - bench.period / 2:.3f}n"
    bench.control += [
        "let half = vdd_cs/2",
        f"meas tran delay trig v(clk) val=$&half {window} rise=1 targ v({bench.net('sout15')}) val=$&half {window} rise=1",
        f"meas tran gap trig v({bench.net('pch_b')}) val=$&half {window} rise=1 targ v({bench.net('rwl15')}) val=$&half {window} rise=1",
        "let delay_ns = delay*1e9", "let pch_to_rwl_ps = gap*1e12",
        'echo "delay_ns = $&delay_ns"', 'echo "pch_to_rwl_ps = $&pch_to_rwl_ps"',
    ]
    bench.counting(bench.check_reads(expected=lambda row, bit: "1"))
    bench.write("row 15 stores ones over zeros elsewhere, so no leakage helps the far cell")


def standby(settle=100.0):
    """settle: the quiet time in ns from the clock stop to the window, the deck's default of the
    parameter settle_ns."""
    bench = Bench("standby", "standby current: clock stopped low after a read of a checkerboard row", "fast", 5.0)
    bench.params = [".param pattern=0 quarter=0"]
    bench.access("r", "0")
    # every other cell stores 1, which leaks most while write data rests at 0
    # the window opens while leakage still settles some nodes, and the faster operating point of the
    # other decks moved idd_ua by 0.25% at ff, 1.32 V, 70 C, so this deck keeps its own
    bench.preload([(row, column, f"cb(0,{column})" if row == 0 else "1") for row in range(16) for column in range(BITS)],
                  both_held=True)
    stop = stopped_window(bench, settle)
    bench.counting(bench.check_reads(expected=lambda row, bit: f"cb(0,{bit})"))
    write_stopped(bench, stop, "clock stops low after the falling edge that follows the access-ending edge")


def standby_states(settle=100.0):
    """Standby after accesses that leave the data, mask and address registers and the pins in other
    states than the standby deck's, every cell storing 1. The parameter state picks the case:
    1, a write of 0xFFFF to row 1 and a read of row 0, din left at 0xFFFF and addr at 0;
    2, a read of row 0 alone, then addr 15 and din 0xFFFF on the pins;
    3, a write of row 1 with every bit masked and din 0, then a read of row 0, then din, bm, addr
    all ones and mode 1 on the pins, so that every data, mask and address register holds the
    complement of its input."""
    bench = Bench("standby_states", "standby current after accesses that leave other register and pin states, every cell storing 1", "fast", 5.0)
    bench.params = [".param state=1",
                    ".param first_we = {state == 2 ? 0 : 1}",
                    ".param first_din = {state == 1 ? 1 : 0}",
                    ".param first_bm = {state == 3 ? 0 : 1}",
                    ".param left_addr = {state == 1 ? 0 : 1}",
                    ".param left_mode = {state == 3 ? 1 : 0}"]
    bench.access("w", "1", ones("first_din"), mask=ones("first_bm"), request="first_we")
    bench.access("r", "0")
    bench.left = {f"din{bit}": "1" for bit in range(BITS)}
    bench.left.update({f"addr{bit}": "left_addr" for bit in range(4)})
    bench.left.update({f"bm{bit}": "1" for bit in range(BITS)})
    bench.left["mode"] = "left_mode"
    every = [(row, column, "1") for row in range(16) for column in range(BITS)]
    bench.preload(every, both_held=True)
    stop = stopped_window(bench, settle)
    bench.counting(bench.check_reads(expected=lambda row, bit: "1") + bench.check_cells(every))
    write_stopped(bench, stop, "state picks the accesses and the pins left; the clock stops as in the standby deck")


def stopped_window(bench, settle):
    """Stop the clock low after the falling edge that follows the last access-ending edge and
    average the supply current over a 50 ns window settle ns later; returns the window's end."""
    bench.stop_after = bench.end_edge(len(bench.accesses) - 1)
    stopped = bench.edge(bench.stop_after) + bench.period / 2
    window = 50.0

    # the window follows settle_ns, so a longer quiet time needs no other deck
    bench.params += [f".param settle_ns={settle:g}", ".csparam settle_cs = {settle_ns}"]
    bench.params += [f".csparam window_{name} = {{({stopped:.3f} + settle_ns + {offset:g})*1e-9}}"
                     for name, offset in (("from", 0), ("middle", window / 2), ("to", window))]
    bench.control += [
        "meas tran supply avg i(vdd) from=$&window_from to=$&window_to",
        "meas tran supply_first avg i(vdd) from=$&window_from to=$&window_middle",
        "meas tran supply_second avg i(vdd) from=$&window_middle to=$&window_to",
        "let idd_ua = -supply*1e6", "let idd_first_ua = -supply_first*1e6", "let idd_second_ua = -supply_second*1e6",
        "let settle_ns = settle_cs",
        'echo "idd_ua = $&idd_ua"', 'echo "idd_first_ua = $&idd_first_ua"', 'echo "idd_second_ua = $&idd_second_ua"',
        'echo "settle_ns = $&settle_ns"',
    ]

    # settled_ns: the last time after the clock stop at which the current lay more than 1% from the window's mean
    bench.control += [
        f"let outside = (abs(i(vdd) - supply) gt 0.01*abs(supply))*(time gt {stopped:.3f}e-9)",
        f"let last_outside = vecmax(outside*time) - {stopped:.3f}e-9",
        "let settled_ns = (last_outside + abs(last_outside))/2*1e9", 'echo "settled_ns = $&settled_ns"',
    ]
    return stopped + settle + window


def write_stopped(bench, stop, note):
    """Write the deck with its run ending at the window's end."""
    bench.write(note, stop=stop)
    path = HERE / f"{bench.name}.sp"
    path.write_text(path.read_text().replace(f"tran 50p {stop:.3f}n ", "tran 50p $&window_to ", 1))


def energy():
    bench = Bench("energy", "energy of a write and a read at 50 MHz, split by supply", "fast", 5.0, "split", idle=FLUSH_IDLE)
    bench.params = [".param pattern=0 quarter=0"]
    inverse = [f"(1-cb(5,{bit}))" for bit in range(BITS)]
    bench.access("w", "5", inverse)
    bench.access("r", "5")
    # a masked write of the even bits, after the idle cycle that is measured
    bench.access("w", "5", [f"cb(5,{bit})" for bit in range(BITS)], gap=4, mask=ALTERNATE)
    bench.access("r", "5", mode="slow", gap=4)

    # The periphery and logic supplies ramp up from 0 V, so the sequencer starts from its power-up
    # state and the flush may write a row. Row 5 is read only after its own write.
    # Every cell is preloaded, because an unset cell of the extracted array sits at its metastable
    # point in the operating point (1.2 mA at tt), and the transient then lost its time step.
    bench.power_up = True
    # the plain Newton iteration reaches this operating point, and the nodeset gained nothing at tt,
    # so both nodes stay held
    bench.preload([(row, column, f"cb({row},{column})") for row in range(16) for column in range(BITS)], idle_sequencer=False,
                  both_held=True)

    first, middle = bench.edge(bench.start(0)) - bench.period / 4, bench.edge(bench.start(1)) - bench.period / 4
    last = bench.edge(bench.end_edge(1)) + 3 * bench.period / 4
    lines = [f"meas tran flush_wwl_en_max_v max v(xperiph.wwl_en) from={RAMP_NS:.3f}n to={first:.3f}n",
             'echo "flush_wwl_en_max_v = $&flush_wwl_en_max_v"']

    # power-up state of the control registers, read half a nanosecond before the first clock edge
    # latch_open drives the sequencer port lat, which takes the periphery's net name lat_s
    before_edge = bench.edge(0) - 0.5
    outputs = {register: f"xperiph.xseq.{register}" for register in IDLE_REGISTERS}
    outputs["latch_open"] = "xperiph.lat_s"
    for register, net in outputs.items():
        lines += [f"meas tran powerup_{register}_v find v({net}) at={before_edge:.3f}n",
                  f'echo "powerup_{register}_v = $&powerup_{register}_v"']
    # one idle cycle, two edges after the read, when the recharged bitlines have settled, and the
    # second cycle of a slow read, whose edge the phase gate holds back
    idle = bench.end_edge(1) + 2
    gated = bench.start(3) + 1
    for cycle, edge in (("idle", idle), ("gated", gated)):
        begin, end = bench.edge(edge) - bench.period / 4, bench.edge(edge + 1) - bench.period / 4
        for supply in ("vdd", "vdd_logic", "vdd_array"):
            lines += [f"meas tran q_{cycle}_{supply} integ i({supply}) from={begin:.3f}n to={end:.3f}n",
                      f"let {cycle}_{supply}_fj = -q_{cycle}_{supply}*vdd_cs*1e15", f'echo "{cycle}_{supply}_fj = $&{cycle}_{supply}_fj"']

    # The read window runs one clock past the access to hold the bitline recharge, so the clock
    # of that cycle, one idle cycle's energy, is counted apart and both accesses cost four cycles.
    masked = (bench.edge(bench.start(2)) - bench.period / 4, bench.edge(bench.end_edge(2)) - bench.period / 4)
    for supply in ("vdd", "vdd_logic", "vdd_array"):
        for part, (begin, end) in {"write": (first, middle), "read": (middle, last), "masked": masked}.items():
            lines.append(f"meas tran q_{supply}_{part} integ i({supply}) from={begin:.3f}n to={end:.3f}n")
    for bit in range(BITS):
        lines.append(f"meas tran q_out{bit} integ i(vload{bit}) from={middle:.3f}n to={last:.3f}n")
    lines += [
        "let e_write = -(q_vdd_write + q_vdd_logic_write + q_vdd_array_write)*vdd_cs*1e12",
        "let idle_pj = (idle_vdd_fj + idle_vdd_logic_fj + idle_vdd_array_fj)*1e-3",
        "let e_read = -(q_vdd_read + q_vdd_logic_read + q_vdd_array_read)*vdd_cs*1e12 - idle_pj",
        "let access_pj = (e_write + e_read)/2",
        "let e_masked = -(q_vdd_masked + q_vdd_logic_masked + q_vdd_array_masked)*vdd_cs*1e12",
        "let logic_pj = -(q_vdd_logic_write + q_vdd_logic_read - q_idle_vdd_logic)*vdd_cs*1e12/2",
        "let array_pj = -(q_vdd_array_write + q_vdd_array_read - q_idle_vdd_array)*vdd_cs*1e12/2",
        "let charged = 0",
    ] + [f"let charged = charged + (q_out{bit} gt 0)*q_out{bit}" for bit in range(BITS)] + [
        "let output_pj = charged*vdd_cs*1e12/2",
        "let periphery_pj = access_pj - logic_pj - array_pj - output_pj",
        'echo "access_pj = $&access_pj"', 'echo "write_pj = $&e_write"', 'echo "read_pj = $&e_read"',
        'echo "logic_pj = $&logic_pj"', 'echo "array_pj = $&array_pj"', 'echo "output_pj = $&output_pj"',
        'echo "periphery_pj = $&periphery_pj"', 'echo "masked_write_pj = $&e_masked"',
    ]

    bench.control += lines
    bench.counting(bench.check_reads(expected=lambda row, bit: f"(1-cb(5,{bit}))", numbers=(0, 1)))

    # the slow read is cut short after its second cycle
    bench.stop_after = gated + 1
    bench.write("energies are per access, each share half of the write plus the read, and cycle energies are per supply",
                stop=bench.edge(gated + 1))


def slow_current():
    bench = Bench("slow_current", "supply current in the slow mode, one write and one read at 5 MHz", "slow", 25.0)
    bench.params = [".param pattern=0 quarter=0"]
    bench.access("w", "3", [f"(1-cb(3,{bit}))" for bit in range(BITS)])
    bench.access("r", "3")
    # a faster operating point saved 3 s of a run of about 490 s at tt, so this deck keeps its own
    bench.preload([(3, column, f"cb(3,{column})") for column in range(BITS)], both_held=True)
    begin, end = bench.edge(bench.start(0)) - FAST_PERIOD / 4, bench.edge(bench.end_edge(1)) - FAST_PERIOD / 4
    bench.control += [
        f"meas tran supply avg i(vdd) from={begin:.3f}n to={end:.3f}n",
        "let idd_ua = -supply*1e6", 'echo "idd_ua = $&idd_ua"',
    ]
    bench.counting(bench.check_reads(expected=lambda row, bit: f"(1-cb(3,{bit}))"))
    bench.write("the average runs over two back-to-back accesses, 16 clock cycles")


def low_voltage():
    bench = Bench("low_voltage", "row 15 written and read both ways at 1 MHz accesses, slow mode", "slow", 125.0, "slice",
                  max_step="1n")
    bench.access("w", "15", ones("0"))
    bench.access("r", "15")
    bench.access("w", "15", ones("1"))
    bench.access("r", "15")
    start = [(15, column, "1") for column in range(BITS)] + [(row, 15, "1") for row in range(15)]
    bench.preload(start)
    checks = []
    for number, (kind, row, _, _) in enumerate(bench.accesses):
        if kind == "r":
            when = bench.edge(bench.end_edge(number)) + bench.period / 4
            checks += [(f"rd{number}_{bit}", f"v(dout{bit})", when, "0" if number == 1 else "1") for bit in range(BITS)]
    bench.quiet_wordlines()
    bench.counting(checks + bench.check_cells(start))
    bench.write("1 MHz accesses are eight cycles of an 8 MHz clock")


def array_standby():
    """The array alone with its sense stages, every cell written with 1 through the ports, then
    the array supply current with the wordlines low and the precharge on."""
    rows = columns = 16
    data_on, write_pulse, rest = 1.0, (2.0, 4.0), 5.0
    settle, window = 100.0, 50.0
    measured = rest + settle
    stop = measured + window

    # port levels as (time ns, level) changes; wbl and wblb rest at the levels of write data 0
    levels = {}
    for row in range(rows):
        levels[f"wwl{row}"] = [(0, 0), (write_pulse[0], 1), (write_pulse[1], 0)]
        levels[f"rwl{row}"] = [(0, 0)]
    for column in range(columns):
        levels[f"wbl{column}"] = [(0, 0), (data_on, 1), (rest, 0)]
        levels[f"wblb{column}"] = [(0, 1), (data_on, 0), (rest, 1)]
    levels["pch_b"] = [(0, 0)]

    ports = " ".join(" ".join(f"{group}{index}" for index in range(16)) for group in ("wwl", "rwl", "wbl", "wblb", "rbl", "sout"))
    text = ["standby current of the array alone, every cell written with 1, wordlines low, precharge on",
            "* generated by benches/make_benches.py, do not edit: the sense stages have a supply of their own, so vdd feeds the array alone",
            ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            ".include ../spice/sram_array.sp", ".include ../spice/bitcell8t.sp", ".include ../spice/precharge.sp",
            ".include ../spice/sense.sp", "", "* array", f"xarray {ports} pch_b vdd vdd 0 sram_array",
            "", "* supplies", "vdd vdd 0 {vdd}", "vdd_sense vdd_sense 0 {vdd}", "vbench vbench 0 {vdd}",
            "", "* sense stages", *[f"xsa{column} rbl{column} sout{column} vdd_sense 0 sense" for column in range(columns)],
            "", "* ports through kit inverters, each into 16 cells or precharge devices"]
    for port, changes in levels.items():
        text += driven(port, [(time, f"{1 - level}") for time, level in changes], "sg13g2_inv_4")

    cells = [(row, column) for row in range(rows) for column in range(columns)]
    text += ["", ".param max_step=100p", ".csparam vdd_cs = {vdd}", ".csparam max_step_cs = {max_step}",
             "", ".control", "save i(vdd) " + " ".join(f"v(xarray.xr{row}c{column}_q)" for row, column in cells),
             f"tran 50p {stop:.3f}n 0 $&max_step_cs",
             f"meas tran supply avg i(vdd) from={measured:.3f}n to={stop:.3f}n",
             "let idd_ua = -supply*1e6", f"let settle_ns = {settle}",
             'echo "idd_ua = $&idd_ua"', 'echo "settle_ns = $&settle_ns"', "let bits_wrong = 0"]
    for row, column in cells:
        name = f"r{row}c{column}"
        text += [f"meas tran q_{name} find v(xarray.xr{row}c{column}_q) at={stop:.3f}n",
                 f"let bits_wrong = bits_wrong + (q_{name} lt 0.5*vdd_cs)"]
    text += [f"let bits_checked = {len(cells)}", 'echo "bits_wrong = $&bits_wrong"', 'echo "bits_checked = $&bits_checked"',
             ".endc", ".end", ""]
    (HERE / "array_standby.sp").write_text("\n".join(text))


def pwl(points):
    """A source value from (time ns, level expression) corners, or the level alone if it never changes."""
    if len(points) == 1:
        return f"{{{points[0][1]}}}"
    return "pwl(" + " ".join(f"{time * 1000:.0f}p {{{level}}}" for time, level in points) + ")"


class RetentionBench(Bench):
    """The whole macro with vdd and vddr on sources of their own. The pins' drivers follow vdd and
    ret's driver follows vddr; the clock and the accesses start offset ns into the run."""

    def __init__(self, name, title, mode, period_ns, offset=0.0, **options):
        super().__init__(name, title, mode, period_ns, **options)
        self.offset = offset
        self.rails = {"vdd": [(0, "vdd")], "vddr": [(0, "vdd")]}
        self.ret = [(0, 0)]

    def edge(self, index):
        return self.offset + super().edge(index)

    def dut(self, supply="vdd"):
        lines = super().dut(supply)
        lines[-1] = lines[-1].replace(" vdd vdd 0 veescaledsram", " vdd vddr 0 veescaledsram")
        return lines

    def pin_lines(self):
        vdd, vddr = pwl(self.rails["vdd"]), pwl(self.rails["vddr"])
        lines = ["", "* supplies", f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}", f"vddr vddr 0 {vddr}", f"vbench_ret vbench_ret 0 {vddr}",
                 "", "* clock and pins through kit inverters", self.clock() if self.accesses else "vclk clk_n 0 {vdd}",
                 "xdrv_clk clk clk_n vbench 0 sg13g2_inv_2"]

        # ret's inverter input steps between vdd's level and 0, while its supply follows vddr
        points, level = [], None
        for time, high in self.ret:
            value = "0" if high else "vdd"
            if level is not None:
                points += [(time, level), (time + EDGE_PS / 1000, value)]
            else:
                points.append((0, value))
            level = value
        lines += [f"vdrive_ret ret_n 0 {pwl(points)}", "xdrv_ret ret ret_n vbench_ret 0 sg13g2_inv_1"]

        for pin, changes in self.waveforms().items():
            lines += driven(pin, [(time, f"(1-({new}))") for time, new in changes], "sg13g2_inv_1")
        return lines + ["", "* pin loads"] + [f"cdout{bit} dout{bit} 0 10f" for bit in range(BITS)]


def retention_current():
    bench = RetentionBench("retention_current", "retention current: vdd at 0 V, the cells on vddr at vret, ret high", "fast", 5.0,
                           max_step="10n")
    bench.params = [f".param vret={RETENTION_SUPPLY} stored=1"]
    bench.rails = {"vdd": [(0, "0")], "vddr": [(0, "vret")]}
    bench.ret = [(0, 1)]

    # every cell stores 1, which leaks most: at ff, 70 C on the extracted array, 0.1260 uA against
    # 0.1256 uA with 0 stored (sim retention_current ff --at stored=0,1)
    # vdd is off, so the periphery has no state to preset: the operating point takes it to 0 V
    bench.preload([(row, column, "stored") for row in range(16) for column in range(BITS)], idle_sequencer=False, both_held=True)
    bench.ic = [line.replace("{vdd*(", "{vret*(") for line in bench.ic]

    settle, window = 200.0, 200.0
    begin, middle, end = settle, settle + window / 2, settle + window
    lines = []
    for source, figure in (("vddr", "idd"), ("vdd", "vdd"), ("vbench", "bench"), ("vbench_ret", "ret_bench")):
        lines += [f"meas tran {figure}_avg avg i({source}) from={begin:.3f}n to={end:.3f}n", f"let {figure}_ua = -{figure}_avg*1e6",
                  f'echo "{figure}_ua = $&{figure}_ua"']
    for half, (start, stop) in (("first", (begin, middle)), ("second", (middle, end))):
        lines += [f"meas tran idd_{half}_avg avg i(vddr) from={start:.3f}n to={stop:.3f}n", f"let idd_{half}_ua = -idd_{half}_avg*1e6",
                  f'echo "idd_{half}_ua = $&idd_{half}_ua"']

    # a cell holds while its q stays on the stored side of vret/2
    lines.append("let cells_holding = 0")
    for row in range(16):
        for column in range(BITS):
            name = f"r{row}c{column}"
            lines += [f"meas tran q_{name} find v({bench.cell(row, column)}_q) at={end:.3f}n",
                      f"let cells_holding = cells_holding + ((q_{name} gt 0.5*vret_cs) eq stored_cs)"]
    lines += ["let cells_checked = 256", 'echo "cells_holding = $&cells_holding"', 'echo "cells_checked = $&cells_checked"']
    bench.params += [".csparam vret_cs = {vret}", ".csparam stored_cs = {stored}"]
    bench.control += lines
    # the run goes one step past the window, so the last probe lies inside it
    bench.write("the supplies are steady, so the step is coarse", stop=end + 10.0)


def retention():
    bench = RetentionBench("retention", "retention: entry, hold at vret, exit, flush and rows 0 and 15 read back", "fast", 5.0,
                           idle=FLUSH_IDLE, max_step="1n")
    bench.params = [f".param pattern=0 quarter=0 vret={RETENTION_SUPPLY}", ".csparam vret_cs = {vret}"]

    # supply sequence, each ramp as slow as a supply switch and its pull-down give it
    ramp, hold, gap = 500.0, 500.0, 20.0
    ret_up = 5.0
    vdd_off = ret_up + gap
    vddr_down = vdd_off + ramp + gap
    hold_end = vddr_down + ramp + hold
    vdd_on = hold_end + ramp + gap
    bench.offset = vdd_on + ramp + gap
    bench.rails = {"vdd": [(0, "vdd"), (vdd_off, "vdd"), (vdd_off + ramp, "0"), (vdd_on, "0"), (vdd_on + ramp, "vdd")],
                   "vddr": [(0, "vdd"), (vddr_down, "vdd"), (vddr_down + ramp, "vret"), (hold_end, "vret"), (hold_end + ramp, "vdd")]}

    # flush, ret down, then the reads; the sequencer starts from whatever state vdd's ramp left
    bench.access("r", "0", gap=1)
    bench.access("r", "15")
    ret_down = bench.falling(FLUSH_IDLE - 1)
    bench.ret = [(0, 0), (ret_up, 1), (ret_down, 0)]

    every = [(row, column) for row in range(16) for column in range(BITS)]
    bench.preload([(row, column, f"cb({row},{column})") for row, column in every])

    # every storage node at the end of the hold against vret, the reads and every cell at the end against vdd
    held = [(f"hold_r{row}c{column}", f"v({bench.cell(row, column)}_q)", hold_end, f"cb({row},{column})") for row, column in every]
    later = bench.check_reads() + bench.check_cells([(row, column, f"cb({row},{column})") for row, column in every])
    bench.params += [f".csparam x_{name} = {{{level}}}" for name, _, _, level in held + later]
    lines = ["let bit_errors = 0", "let hold_one_min_v = vret_cs", "let hold_zero_max_v = -vret_cs"]
    for rail, checks in (("vret_cs", held), ("vdd_cs", later)):
        for name, node, when, _ in checks:
            lines += [f"meas tran m_{name} find {node} at={when:.3f}n",
                      f"let bit_errors = bit_errors + (abs(m_{name} - x_{name}*{rail}) gt 0.5*{rail})"]
            if checks is held:
                lines += [f"let level = x_{name}*m_{name} + (1 - x_{name})*vret_cs",
                          "let hold_one_min_v = (hold_one_min_v + level - abs(hold_one_min_v - level))/2",
                          f"let level = (1 - x_{name})*m_{name} - x_{name}*vret_cs",
                          "let hold_zero_max_v = (hold_zero_max_v + level + abs(hold_zero_max_v - level))/2"]
    lines += [f"let bits_checked = {len(held) + len(later)}", f"let hold_checked = {len(held)}",
              'echo "bit_errors = $&bit_errors"', 'echo "bits_checked = $&bits_checked"', 'echo "hold_checked = $&hold_checked"',
              'echo "hold_one_min_v = $&hold_one_min_v"', 'echo "hold_zero_max_v = $&hold_zero_max_v"']

    # highest wordline while ret is high, for information: ngspice resolves each ramp into one
    # state, so this cannot show that the clamps work
    lines.append("let wordline_max_v = 0")
    for row in range(16):
        for line in ("wwl", "rwl"):
            lines += [f"meas tran {line}{row}_max max v({bench.net(f'{line}{row}')}) from={ret_up + 1:.3f}n to={ret_down:.3f}n",
                      f"let wordline_max_v = (wordline_max_v + {line}{row}_max + abs(wordline_max_v - {line}{row}_max))/2"]
    lines += ["let wordlines_checked = 32", 'echo "wordline_max_v = $&wordline_max_v"', 'echo "wordlines_checked = $&wordlines_checked"']
    bench.control += lines
    bench.write("the storage nodes are checked at the end of the hold against vret, and every cell again at the end")


if __name__ == "__main__":
    checkerboard()
    far_cell("far_cell_fast", "fast", 5.0)
    far_cell("far_cell_slow", "slow", 25.0)
    masked_write("masked_write_fast", "fast", 5.0)
    masked_write("masked_write_slow", "slow", 25.0)
    read_delay()
    standby()
    standby_states()
    energy()
    slow_current()
    low_voltage()
    array_standby()
    retention_current()
    retention()
