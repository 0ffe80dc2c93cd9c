# veescaledsram

veescaledsram is a 256-bit static RAM macro (16 words of 16 bits) for the always-on domain of a
power-management chip on IHP SG13G2, built from sg13_lv MOS only for 0 to 70 C. It runs 50 MHz
accesses on 1.08 to 1.32 V and 5 MHz accesses on a scaled 0.9 to 1.0 V rail. Each word is one row
of read-decoupled 8T cells. A cell's two-NMOS read buffer has its own read wordline and bitline, so
a read never disturbs the storage nodes and read stability equals hold stability. The cells sit on
a rail of their own, vddr, which alone holds the data at 0.45 V in retention while vdd is off.

Every analog block is a SPICE subcircuit on the kit's devices. The sequencer is SystemVerilog,
synthesised onto the kit's standard cells and placed and routed by the kit's OpenROAD flow in a
block of the macro's width, and every bench runs the routed netlist, so the whole circuit is
simulated as transistors as it will be drawn.
The core array with its precharge row is drawn from the kit's PCells by a KLayout script, clean in
DRC and LVS, and every bench that holds the whole array simulates its extraction.

## Block diagram

```
            clk ──► clock buffer ──► sequencer ──► a0-3 ──► decoder ──► sel0-15
  mode we re addr din bm ───────────►  (rtl)   ──► wwl_en rwl_en ──► 16 wordline drivers ──► wwl0-15 rwl0-15
                                               ──► underdrive ─────────►  (underdrive step)
                                                              ret ──► (cut and clamp)
                                               ──► pch_b ─────────────────────┐
                                               ──► d0-15 en0-15 ──► 16 write drivers ──► wbl/wblb0-15
                                               ──► lat ──┐                    ▼
                                                         │        sram_array: 16 x 16 bitcell8t on vddr,
  dout0-15 ◄── 16 output latches ◄── sout0-15 ◄── 16 sense ◄── rbl0-15 ◄── precharge and half keeper
```

| Block | File | Function |
|---|---|---|
| bitcell8t | spice/bitcell8t.sp | 6T core, write access to wbl and wblb, two-NMOS read buffer to rbl |
| sram_array | spice/sram_array.sp, layout/sram_array.py | 16 by 16 cells, a precharge block in each column (netlist written by spice/make_array.py, layout drawn by the script) |
| sram_slice | spice/sram_slice.sp | row 15 and column 15 whole, every other cell as the devices that load its lines, storing 1, those of rows 0 to 12 lumped into one device a column, and wire loads from the extracted array (written by spice/make_array.py) |
| precharge | spice/precharge.sp | read bitline precharge PMOS and half keeper |
| decoder | spice/decoder.sp | static 4-to-16 decoder with two 2-to-4 predecoders |
| wordline_driver | spice/wordline_driver.sp | write wordline = sel and wwl_en, read wordline = sel and rwl_en and pch_b; ret cuts both pull-ups and clamps both wordlines to vss; underdrive drops the write wordline's high level by a ratioed step |
| write_driver | spice/write_driver.sp | inverter drivers of one column's write bitlines; the column's enable low drives both high |
| sense | spice/sense.sp | skewed inverter with a high trip point |
| output_latch | spice/output_latch.sp | non-inverting transparent latch with output buffer |
| sequencer | rtl/sequencer.sv | phase chain, capture flip-flops behind the kit's clock gate, the mask's registers behind a gate of their own, output gating |
| periphery | spice/periphery.sp | clock buffer, sequencer, phase buffers, decoder and the row and column circuits |
| veescaledsram | spice/veescaledsram.sp | periphery and sram_array |

The storage node q sits on the wbl side, din = 1 writes q = 1, the read buffer is gated by q, and the
output latch does not invert, so dout is the stored bit. doc/sequencer.rst describes the sequencer and
doc/read_path.rst the read path.

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk | input | 200 MHz in the fast mode, 40 MHz in the slow mode |
| mode | input | 0 fast (4 clocks an access), 1 slow (8 clocks an access) |
| we, re | input | write and read request, we wins when both are high |
| addr0-3 | input | word address |
| din0-15 | input | write data |
| bm0-15 | input | bit write enables, captured with din: 1 writes the bit, 0 keeps the stored bit |
| dout0-15 | output | latched read data, held until the next read |
| ret | input | retention, on vddr's level: 1 holds every wordline at vss; low in normal operation |
| vdd | supply | periphery, precharge row and clock buffer, 0.9 to 1.32 V |
| vddr | supply | the cells; at vdd's level whenever vdd is above 0.2 V, and V_ret in retention |
| vss | supply | ground |

## Operation

A request is sampled on every rising clock edge at which the macro is idle or in the last cycle of
an access. The starting edge captures addr, din, bm, we, re and mode, so these need setup and hold
around that edge only. The access then runs precharge, evaluation and latch phases of 1, 2 and 1
cycles in the fast mode, and 2, 4 and 2 cycles in the slow mode. A host that raises we or re for one
cycle every 4 (or 8) cycles gets back-to-back accesses. dout changes during the last cycle of a read
and holds until the next read.

A write with any bm low is a masked write and writes only the bits whose bm is 1. The enable of
each masked column is then low, and its write driver holds both write bitlines high, so the
column's cell in the written row is half selected. Every masked write runs with the wordline
underdrive: the selected write wordline rises only to a level about 50 mV below vdd at 0.9 V,
which keeps the half-selected cells and still writes the others (doc/wordline_underdrive.rst).
No pin selects the assist, and an unmasked write runs as before.

After power-up, we and re must be held low for eight clock cycles. Every output toward the array is
then inactive and the read bitlines are precharged.

The clock may stop only low, with we and re low, and only after the falling edge that follows the
rising edge ending the last access. That is five clock pulses after the start edge of a fast access
and nine after that of a slow one. Precharge turns on at that falling edge. A clock stopped earlier
leaves the read bitlines floating, and the skewed sense stages then draw current.

In retention only vddr stays up, at V_ret = 0.45 V. After the clock-stop rule, ret rises, vdd is
switched off and pulled below 0.2 V, and only then does vddr fall to V_ret. On exit vddr returns
to vdd's level before vdd passes 0.2 V, vdd comes up, the macro idles eight clock cycles with we
and re low, and ret falls. vdd may never be left floating above vddr. ret holds every wordline at
vss through a cut PMOS and a clamp NMOS in each wordline driver, so no row is written while the
periphery powers up in a random state. doc/datasheet.rst gives the sequence with its figures.

## Results

Each figure names the run that made it and the netlist it comes from: the extracted array (the
Magic extraction of the drawn sram_array, with the periphery as transistors from its schematic),
the slice (row 15 and column 15 as transistors with the extracted line loads), or a schematic
block, or the model (veescaledsram/model.py, doc/model.rst), whose parameters come from block
simulations at the same corner. CI is the clean-clone `.ci/run` of 27 December 2026 of commit
6c2ecd1, named in doc/cpu_time.rst. `sim BENCH CORNER` is `signoff sim
signoff/veescaledsram.toml BENCH --corner CORNER`. The datasheet, doc/datasheet.rst, gives both modes' timing, energy, standby current,
margins and failure probability, with the source of each figure.

| Row | Specification | Figure | Netlist | Run |
|---|---|---|---|---|
| Checkerboard and inverse, 50 MHz, 1.2 V | 0 bit errors | 0 of 320 checked bits in each of 8 runs | extracted array | CI |
| Far cell, fast mode, 1.08 and 1.32 V | 0 bit errors | 0 of 95 at every corner | slice | CI |
| Far cell, slow mode, 0.9 and 1.0 V | 0 bit errors | 0 of 95 at every corner | slice | CI |
| Read delay, clock pin to sout, 1.08 V | at most 4 ns (extracted array) | 2.00 ns worst (ss, 0 C); 1.58 ns at tt, 0 C; budget 2.5 ns met | extracted array | CI |
| Read delay from the model against the extracted array, 1.08 V | within 15% at every corner | 0.97% worst (ff: 1.247 against 1.236 ns); 0.37% at ss (2.008 against 2.001 ns) | model and extracted array | CI |
| Read delay, slow mode, 0.9 V | (datasheet) | 3.64 ns worst (ss, 0 C) | slice | CI |
| Clock to dout, from the edge opening the latch | (datasheet) | 1.17 ns worst fast (ss, 1.08 V), 2.17 ns worst slow (ss, 0.9 V) | slice | CI |
| Hold margin, 0.9 V, mean minus 4 sigma | at least 100 mV | 314 mV worst (ff, 70 C) | bitcell8t | CI, seeds 1 and 2 |
| Read margin (a read in progress), 0.9 V, mean minus 4 sigma | (datasheet) | equal to the hold margin in every instance, 314 mV worst (ff, 70 C) | bitcell8t | CI, seeds 1 and 2 |
| Write margin, 0.9 V, 0 C, mean minus 4 sigma | at least 100 mV | 339 mV worst (ff) | bitcell8t | CI, seeds 1 and 2 |
| Standby current, ff, 1.32 V, 70 C | at most 2 uA (extracted array) | 1.80 uA, every cell but the read row storing 1, din and addr left at 0 (the budget of 1.8 uA is missed by 0.003 uA here and by 0.14 uA in the worst state, signoff/pending) | extracted array | CI |
| Standby current with other register and pin states, ff, 1.32 V, 70 C, every cell storing 1 (project row) | at most 2 uA | 1.94 uA worst: each data, mask, address and mode register against its pin (1.87 uA after a write of 0xFFFF, din left at 0xFFFF; 1.92 uA after a read, addr 15 and din 0xFFFF) | extracted array | CI |
| Standby current of the array alone, ff, 1.32 V, 70 C | at most 2 uA | 0.380 uA, every cell written with 1 through the ports | extracted array | CI, signoff/sram_array.toml |
| Energy per access, 1.2 V, tt | at most 4 pJ | 3.49 pJ for a write that flips every bit of a checkerboard row (half the bits ones) and its read (write 3.44, read 3.55, the read's extra cycle counted apart); words with more ones cost more; budget 3.7 pJ met | extracted array | CI |
| Slow-mode current, 5 MHz, 0.95 V (stretch) | at most 15 uA | 13.77 uA (budget 15 uA met) | extracted array | CI |
| Row 15 both ways, 0.8 V, 1 MHz, ss, 0 C (stretch) | 0 bit errors | 0 of 63 checked bits | slice | CI |
| Highest wordline through vdd down and up with ret high and a driver active (project row) | at most 100 mV | 10.3 mV worst (ff); row 15 unchanged at every corner | row strip | CI |
| Retention current, vddr at 0.45 V, vdd at 0 V, 70 C (project row) | at most 0.15 uA | 0.115 uA worst (ff); 14.3 nA at tt | extracted array | CI |
| Hold margin at V_ret = 0.45 V, 0 and 70 C, both write bitlines and rbl at 0 V as in retention, mean minus 4 sigma (project row) | at least 100 mV | 124.6 mV worst (sf, 0 C); 148.0 mV at ff, 70 C | bitcell8t | CI, seeds 1 and 2 |
| Retention sequence of the whole macro at tt, checkerboard (project row) | 0 bit errors | 0 of 544 checked bits | extracted array | CI |
| Keeper against read current (project row) | at most 0.2 | 0.054 worst (sf, 0 C, 0.9 V); 0.063 worst of 25 mismatch samples | read column | CI |
| Keeper against leakage of 15 cells (project row) | at least 10 | 87 worst (ff, 70 C, 0.9 V); 62.4 worst of 25 mismatch samples | read column | CI |
| Read then held read under mismatch (project row) | 0 bit errors | 0 in 50 samples (sf and ff, 0.9 V) | read column | CI |
| Half-selected cell of a masked write with the underdrive, 0.9 V, mean minus 4 sigma (project row) | at least 100 mV | 116.2 mV worst (ff, 70 C); 94.2 mV worst at the full wordline (fs, 70 C) | bitcell8t and wordline_driver | CI, seeds 1 and 2 |
| Write margin with the underdrive, 0.9 V, 0 C, mean minus 4 sigma (project row) | at least 100 mV | 246.5 mV worst (sf) | bitcell8t and wordline_driver | CI, seeds 1 and 2 |
| Masked writes of row 15, alternate bits masked, 0.9 V slow mode at every corner, 1.08 V fast mode at ss and sf, 0 C (project rows) | 0 bit errors | 0 of 63 checked bits in each of 7 runs | slice | CI |
| Energy of a masked write, 1.2 V, tt | (datasheet) | 9.17 pJ | extracted array | CI |
| Sequencer testbench | 0 failures | 0 failures in 12 tests, whose 730 accesses hold 173 masked writes; requests with ret high start nothing | RTL in Icarus | CI |
| Sequencer flow, slow and fast Liberty, 5% derate | slack at least 0, no route violation | setup 0.71 ns, hold 0.157 ns, 0 violations, 121 cells in a block of 129.12 by 40.32 um | routed sequencer | CI |

signoff's table prints the rows of the whole macro as met on the schematic, because the periphery
in the same deck is a schematic; the sram_array in those runs is the extraction, as each run's
cells.spice shows.

The drawn array is 96.9 um by 59.6 um (5,772 um^2) with its precharge row. DRC finds no error, LVS
matches 2,080 devices and 100 ports, and the planted layout fault fails LVS (CI,
signoff/sram_array.toml). doc/layout.rst describes the floorplan, the ties and the extracted line
loads.

![drawn array](doc/figures/sram_array_layout.png)

![far-cell read](doc/figures/read_far_cell.png)

The second plot shows the read of the far cell (row 15, column 15, storing 1) in the read_delay
deck at tt, 1.08 V and 0 C with the array as a schematic with estimated wire loads, before it was
drawn, drawn by doc/figures/plot_read.py from a hand run of that deck with the waveforms written
out. pch_b rises on the clock edge that opens evaluation, the read wordline follows 221 ps later,
and sout15 crossed half the supply 1.37 ns after the clock pin. The macro as built, with the
extracted array, reads in 1.58 ns at that point (CI).

The energy bench splits one write and one read by supply (CI, extracted array): per access the
sequencer and clock buffer take 2.49 pJ, the array 0.21 pJ and the rest of the periphery 0.79 pJ.
The read's window runs one cycle past the access to take in the bitline's recharge, and the
clock of that cycle, one idle cycle's energy, is counted apart, so both accesses cost four cycles.
The logic share is above the 2.0 pJ that the architecture budgeted. An idle cycle takes 299 fJ
from the logic supply and a slow cycle with the phase chain held 192 fJ (doc/sequencer.rst). The
same deck runs a masked write of the even bits, which takes 9.17 pJ. Most of the difference comes
from the periphery supply, which holds the half-selected columns' bitlines high against their
cells while the wordline is high (doc/datasheet.rst).

doc/corners.rst gives each block at the corner crossings that no row runs.

Seven planted faults are caught in CI, each a patch under tests/faults that signoff applies to a
copy: the bitcell's pull-ups at the read buffer's width (write_margin fails), a sequencer that
takes requests only while idle (sequencer_bench fails), a sequencer that selects the underdrive
on unmasked writes and drops it on masked ones (sequencer_bench fails), a sequencer that starts
accesses while ret is high (sequencer_bench fails), a missing via from the precharge drains to
rbl in the drawn array (LVS fails), the half keeper typed 0.20u long in place of 2.00u
(keeper_read_ratio fails), and the gates of the wordline drivers' retention cuts tied to vss in
place of ret (wordline_strip fails: the active driver fights its clamp and the wordline reaches 121
to 174 mV at four corners, 96 mV at ss). The keeper fault also moves the model: at sf, 1.08 V the
model's net read current falls from 56.2 to 39.0 uA and its read delay rises from 1.510 to
1.583 ns (doc/design_review.rst, M3).

![read delay against supply](doc/figures/read_delay_supply.png)

The model's read delay against supply at tt, ss and ff, beside the far-cell benches and read_delay
of CI; doc/datasheet.rst gives the other plots.

Rows that are not met or not built yet are listed in signoff/pending with their reasons, and CI
prints that list.

## Build and sign-off

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by default), KLayout, Magic, Netgen and
`signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means every miss is on the pending list.

| Command | Does |
|---|---|
| `make sequencer` | synthesises the sequencer, places and routes it with the flow through to its GDS, and writes its SPICE from the flow's final netlist |
| `make test` | builds the Python environment and the sequencer netlist, runs the unit tests and checks that the typed-out netlists and benches are current |
| `make layout` | draws the array into build/layout/sram_array.gds |
| `make layout-rules` | measures the substrate-tie distance (LU.b) and the wide-metal spaces on that GDS |
| `make signoff` | builds everything and runs `signoff run` on signoff/veescaledsram.toml and signoff/sram_array.toml |
| `make netlists` | types out sram_array.sp, sram_slice.sp and the system benches again |
| `make datasheet` | runs the model's sweeps and the transistor points of the datasheet and draws its plots (outside CI, several hours of CPU) |

`.ci/run` installs what it uses, runs `make test`, draws the array and measures its rules, then
runs `signoff run` on both configurations in signoff/ at the same time, and prints signoff/pending.
doc/cpu_time.rst records the CPU time of every run.
