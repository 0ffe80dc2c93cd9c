veescaledsram datasheet
=======================

veescaledsram is a synchronous 256-bit static RAM, 16 words of 16 bits, for the always-on domain
of a power-management chip on IHP SG13G2. It is built from sg13_lv MOS devices only and runs from
a supply vdd in two modes: 50 MHz accesses on 1.08 to 1.32 V and 5 MHz accesses on 0.9 to 1.0 V,
from 0 to 70 C. Each word is one row of read-decoupled 8T cells, whose two-NMOS read buffer has
its own read wordline and bitline, so a read never disturbs the storage nodes. The mode pin only
sets how many clock cycles each phase of an access lasts. The cells sit on a rail of their own,
vddr, which equals vdd in operation and alone holds the data at 0.45 V in retention.

Every figure below says where it comes from:

- **extracted**: a transistor run with the drawn array as its Magic extraction and the periphery
  as transistors from its schematic;
- **schematic**: a transistor run of schematics only, either a block or the **slice**, which is the
  periphery with row 15 and column 15 as cells and every other cell as the devices that load their
  lines, with line loads taken from the extraction;
- **model**: veescaledsram/model.py, with its parameters from block simulations at the same corner.

The runs are named in each table. CI is the clean-clone ``.ci/run`` of commit 6c2ecd1 named in the
README and doc/cpu_time.rst. ``sim BENCH CORNER`` is ``signoff sim signoff/veescaledsram.toml BENCH --corner CORNER`` with the
points given. ``make datasheet`` runs the sweeps and draws the plots.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Supply
     - Clock
     - Cycles an access
     - Access rate
   * - fast (mode = 0)
     - 1.08 to 1.32 V
     - 200 MHz
     - 4
     - 50 MHz
   * - slow (mode = 1)
     - 0.9 to 1.0 V
     - 40 MHz
     - 8
     - 5 MHz

vddr is at vdd's level in both modes, ret is low, and every current and energy below outside the
retention section is the sum of what vdd and vddr deliver. The junction temperature range is 0 to
70 C. The corners of the sign-off are tt (1.2 V, 27 C),
ss and sf (1.08 V, 0 C) and ff and fs (1.32 V, 70 C), with the slow-mode rows at 0.9 and 1.0 V
at each corner's temperature.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - clock, drives the macro's own clock buffer; every time is taken from its 50% crossing
   * - mode
     - input
     - 0 fast (4 clock cycles an access), 1 slow (8 clock cycles an access)
   * - we, re
     - input
     - write and read request; a write when both are high
   * - addr0 to addr3
     - input
     - word address
   * - din0 to din15
     - input
     - write data
   * - bm0 to bm15
     - input
     - bit write enables, captured with din: 1 writes the bit, 0 keeps the stored bit; a write with
       any bm low is a masked write
   * - dout0 to dout15
     - output
     - read data, latched, held until the next read
   * - ret
     - input
     - retention, on vddr's level: 1 holds every write and read wordline at vss whatever the
       periphery does, and the sequencer starts no access; low in normal operation
   * - vdd
     - supply
     - periphery, precharge row and clock buffer, 0.9 to 1.32 V
   * - vddr
     - supply
     - the cells and their NWell; at vdd's level whenever vdd is above 0.2 V, and the only supply up
       in retention
   * - vss
     - supply
     - ground

Access sequence
---------------

A request is taken on a rising clock edge (E0) at which the macro is idle or in the last cycle of
an access. That edge captures addr, din, bm, we, re and mode, so these pins need setup and hold around
E0 only, and a mode change takes effect at the next access. Requests on any other edge are
ignored, so a host that raises we or re for one cycle in every four (fast) or eight (slow) gets
back-to-back accesses at the full rate.

.. list-table::
   :header-rows: 1

   * - Phase
     - Fast mode
     - Slow mode
     - Action
   * - precharge
     - E0 to E1
     - E0 to E2
     - the decoder and write drivers settle on the captured address and data, read bitlines
       precharged
   * - evaluation
     - E1 to E3
     - E2 to E6
     - the addressed write or read wordline is high, precharge off
   * - latch
     - E3 to E4
     - E6 to E8
     - wordlines low, the output latch transparent on a read and closed on E4 (E8)

dout changes in the latch phase of a read and holds until the next read. A new access can start
on E4 (E8).

.. image:: figures/timing_fast.png

.. image:: figures/timing_slow.png


Masked writes
-------------

A write with any bm low writes only the bits whose bm is 1. Each column's write driver takes an
enable from the sequencer: on a masked write the enable of a masked column is low and the driver
holds both of its write bitlines at vdd, while the other columns are written as usual. Outside
masked writes every enable is high, so the write drivers rest with wbl low and wblb high. A
masked column's cell in the written row is half selected: its write wordline is high and both
bitlines are high, so the cell sees the read disturb of a 6T cell through its access devices.

Every masked write therefore runs with the wordline underdrive. The sequencer records on E0
whether a write is masked and raises underdrive for that access, and the selected write
wordline's driver then lifts the wordline only to a level a step below vdd, set by the ratio of
a weak pull-up leg and a long NMOS divider (doc/wordline_underdrive.rst). The step is largest
where NMOS is fast and PMOS slow, which is where the half-selected cell needs it, and smallest at
sf, where the written cells need the highest wordline. No pin selects the assist, and an
unmasked write drives the full wordline as before. The mask's sixteen registers are clocked only
on masked writes, behind a clock gate of their own.

.. list-table::
   :header-rows: 1

   * - Write wordline on a masked write, 0.9 V
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
     - sf, 0 C
     - fs, 70 C
   * - mean level
     - 0.848 V
     - 0.850 V
     - 0.850 V
     - 0.856 V
     - 0.843 V
   * - step below vdd
     - 52 mV
     - 50 mV
     - 50 mV
     - 44 mV
     - 58 mV
   * - sigma of the level, 200 drivers
     - 1.4 mV
     - 1.5 mV
     - 1.2 mV
     - 1.2 mV
     - 1.5 mV

The levels are from ``sim wordline_level`` at each corner with two mismatch samples (schematic
wordline_driver); the worse sample's sigma is given. At 1.08 V and 0 C the mean level is
1.022 V at ss and 1.026 V at sf. The divider draws 3.4 to 4.2 uA while the selected wordline is
high on a masked write, and nothing otherwise. The wordline reaches its level in 1.74 ns at ss,
1.08 V, 0 C (10% to 90% into 30 fF), against 0.26 ns on an unmasked write.

.. list-table::
   :header-rows: 1

   * - 0.9 V, mean minus four sigma
     - tt
     - ss
     - ff
     - sf
     - fs
   * - half-selected cell with the underdrive (own temperature)
     - 150.5 mV
     - 170.4 mV
     - 116.2 mV
     - 177.4 mV
     - 116.6 mV
   * - half-selected cell at the full wordline (own temperature)
     - 129.9 mV
     - 150.5 mV
     - 96.8 mV
     - 159.7 mV
     - 94.2 mV
   * - write with the underdrive, 0 C
     - 312.5 mV
     - 297.7 mV
     - 319.4 mV
     - 246.5 mV
     - 314.0 mV

The table gives the lower of two seeds (schematic bitcell8t and wordline_driver, assist_margin in
CI; the limit of the half-selected and assisted write rows is 100 mV). The half-selected cell is
taken at the wordline level's mean plus four sigma and the write at its mean minus four sigma,
from a 200-driver mismatch run at the same corner, so each margin sees the end of the driver's
spread that is worse for it. At the full wordline the half-selected cell misses 100 mV at ff and
fs, 70 C, which is why every masked write runs with the assist. The model gives the half-selected
cell's failure probability only as a bound at 0.9 V: every lobe lies 9.6 to 11.3 sigma out, so
P_bit is below 3.0e-9 with or without the assist (``sim model_margins fs --samples 2 --at
vdd=0.9 --at temp=70 --at read_square=0 --at write_square=0 --at half_select=1 --at
wwl_level=0.8484``, doc/model.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - masked writes of row 15, alternate bits masked, both data values, read back
     - 0 of 63 bits wrong at every corner, 0.9 V, slow mode, and at ss and sf, 1.08 V, 0 C, fast
       mode
     - schematic slice, masked_write_slow and masked_write_fast, CI
   * - write wordline level in those runs, middle of the first write
     - 0.842 V (fs) to 0.856 V (sf) at 0.9 V, 1.022 V (ss) and 1.026 V (sf) at 1.08 V
     - the same runs
   * - highest low node of the far cell while half selected (holding 0)
     - 0.133 V (ff, 0.9 V), 0.135 V (sf, 1.08 V)
     - the same runs
   * - energy of a masked write, even bits written, tt, 1.2 V
     - 9.17 pJ, against 3.44 pJ for an unmasked write
     - extracted, energy, CI
   * - energy of an unmasked access (mean of a write and a read), tt, 1.2 V
     - 3.494 pJ
     - extracted, energy, CI

A masked write draws 5.5 pJ from the periphery supply against 0.6 pJ for an unmasked write, and
3.7 pJ from the logic supply against 2.8 pJ. The periphery supply holds the half-selected
columns' bitlines high against their cells while the wordline is high, which a write never does,
and the logic clocks the mask's registers. In each run the wordline's highest point lies 25 to 40 mV above its level in
the middle of the pulse and falls at the end of the write, so the table gives the middle. The
setup and hold of bm are given under Timing.

Timing
------

Every time is taken from the clock pin's 50% crossing. The slow corner of each mode sets the
limits: ss at 1.08 V and 0 C in the fast mode, ss at 0.9 V and 0 C in the slow mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast mode, worst
     - Slow mode, worst
     - Source and run
   * - clock period
     - 5 ns
     - 25 ns
     - the mode's clock, as specified
   * - input setup to E0 (we, re, mode, addr, din, bm)
     - 0.36 ns (we, ss, 1.08 V)
     - 0.63 ns (we, ss, 0.9 V, earlier block; re 0.52 ns)
     - schematic, setup_hold (runs below)
   * - input hold after E0 (we, re, mode, addr, din, bm)
     - 0.76 ns (din rising, ss, 1.08 V)
     - 1.39 ns (din rising, ss, 0.9 V)
     - schematic, setup_hold (runs below)
   * - read delay, edge opening evaluation (E1, E2) to sout of the far cell
     - 2.00 ns (ss, 1.08 V, 0 C)
     - 3.64 ns (ss, 0.9 V, 0 C)
     - extracted (read_delay) in the fast mode, schematic slice (far_cell_slow) in the slow mode, CI
   * - clock to dout, edge opening the latch (E3, E6) to dout15 at half the supply
     - 1.17 ns (ss, 1.08 V)
     - 2.17 ns (ss, 0.9 V)
     - schematic slice, far_cell_fast and far_cell_slow, CI
   * - read delay from the model
     - 2.01 ns (ss, 1.08 V, 0 C)
     - 3.78 ns (ss, 0.9 V, 0 C)
     - model (model bench in CI at 1.08 V, the sweep of the plot below at 0.9 V)

Setup and hold are the least times around E0 for which the macro still takes the new value
(setup) and keeps the old one (hold). They were found by bisection to 10 ps on transistor runs of
the clock buffer and the sequencer with their loads, each pin driven through a kit inverter and
ret held low. The sequencer is the flow's netlist of the routed block (doc/sequencer_flow.rst)
without wire loads, so the runs count as schematic. The runs loaded all five phase outputs with
sg13g2_buf_4, where the periphery now puts sg13g2_buf_2 on wwl_en, underdrive and lat. The pins are
taken by the capture flip-flops, whose clocks and netlist are unchanged, and the runs were not made
again with the lighter loads. A negative figure means the pin may change
after the edge (setup) or before it (hold). The capture flip-flops sit behind the clock buffer and
the kit's clock gates, so the address, data and mask can arrive after the edge and must hold for
up to 0.76 ns in the fast mode and 1.39 ns in the slow mode. A host that changes its pins
on the falling edge after E0, as the benches do, holds them 2.5 ns (fast) or 12.5 ns (slow).

The mask bits are measured on the enable outputs (en) of a masked write that bm0 makes masked.
Their gate hangs off the capture clock beside the data gate, so they track din within 0.05 ns.
The last row moves the only low bm of a write, which also decides through the 16-input AND and
the mask gate's enable whether the write is masked, so it must settle before the edge.

.. list-table::
   :header-rows: 1

   * - Pin and edge
     - Setup, fast, ss, 1.08 V
     - Hold, fast, ss, 1.08 V
     - Setup, slow, ss, 0.9 V
     - Hold, slow, ss, 0.9 V
   * - re
     - 0.29
     - -0.12
     - 0.52
     - -0.16
   * - we
     - 0.36
     - 0.38
     - 0.63 (earlier block)
     - 0.66 (earlier block)
   * - mode
     - -0.36
     - 0.25
     - -0.38 (earlier block)
     - 0.60 (earlier block)
   * - addr rising, falling
     - -0.25, -0.34
     - 0.35, 0.26
     - -0.43, -0.66
     - 0.67, 0.44
   * - din rising, falling
     - -0.66, -0.75
     - 0.76, 0.67
     - -1.19, -1.39
     - 1.39, 1.19
   * - bm rising, falling
     - -0.70, -0.74
     - 0.75, 0.71
     - -1.24, -1.36
     - 1.36, 1.24
   * - bm, the only low bit, making the write masked
     - 0.02
     - 0.70
     - 0.05
     - 1.24

All figures in ns. The fast mode's come from ``signoff sim signoff/veescaledsram.toml setup_hold
--corner ss -j 1``. The slow mode's address, data and mask rows come from ``sim setup_hold ss --at
vdd=0.9 --at part=2``, which runs those searches alone, and re from ``sim setup_hold ss --at
vdd=0.9``, stopped after its re searches. The slow mode runs one fast idle cycle before E0, a
250 ps maximum step with 20 ps breakpoints within 2.5 ns of E0, and a 2 ns search window. The
figures marked earlier block come from the synthesised sequencer before it was placed and routed
and before the mask and ret, and were not run again.

.. list-table::
   :header-rows: 1

   * - Pin and edge, fast mode
     - Setup, tt, 1.2 V
     - Setup, ff, 1.32 V
     - Hold, tt, 1.2 V
     - Hold, ff, 1.32 V
   * - addr rising, falling
     - -0.17, -0.22
     - -0.12, -0.15
     - 0.23, 0.18
     - 0.16, 0.12
   * - din rising, falling
     - -0.42, -0.46
     - -0.29, -0.33
     - 0.47, 0.43
     - 0.33, 0.30
   * - bm rising, falling
     - -0.45, -0.46
     - -0.31, -0.33
     - 0.47, 0.45
     - 0.33, 0.32
   * - bm, the only low bit, making the write masked
     - 0.01
     - 0.00
     - 0.44
     - 0.32

All figures in ns, from ``sim setup_hold tt --at part=2`` and ``sim setup_hold ff --at part=2``.
The request pins were not run again at tt and ff, nor the slow mode at 1.0 V or at ff. Those
points ran on the earlier block, where ss was the slowest corner in every row, ff the fastest, and
1.0 V faster than 0.9 V.

Clock to dout and read delay at every corner of the rows (CI):

.. list-table::
   :header-rows: 1

   * - Point
     - Read delay, extracted (0 C, 70 C)
     - Read delay, slice
     - Clock to dout, falling and rising
   * - tt, 1.08 V
     - 1.58, 1.56
     - 1.57
     - 0.92, 0.93
   * - ss, 1.08 V
     - 2.00, 1.99
     - 1.99
     - 1.16, 1.17
   * - ff, 1.08 V
     - 1.24, 1.24
     - 1.24
     - 0.73, 0.73
   * - sf, 1.08 V
     - 1.57, 1.55
     - 1.56
     - 0.92, 0.92
   * - fs, 1.08 V
     - 1.58, 1.58
     - 1.57
     - 0.93, 0.94
   * - tt, 1.32 V
     -
     - 1.01
     - 0.60, 0.60
   * - ss, 1.32 V
     -
     - 1.18
     - 0.71, 0.72
   * - tt, 0.9 V (slow mode)
     -
     - 2.55
     - 1.52, 1.53
   * - ss, 0.9 V (slow mode)
     -
     - 3.64
     - 2.14, 2.17
   * - sf, 0.9 V (slow mode)
     -
     - 2.66
     - 1.55, 1.55
   * - fs, 0.9 V (slow mode)
     -
     - 2.46
     - 1.49, 1.50
   * - ff, 0.9 V (slow mode)
     -
     - 1.82
     - 1.09, 1.09
   * - ss, 1.0 V (slow mode)
     -
     - 2.47
     - 1.48, 1.50

All figures in ns. The slice points come from far_cell_fast and far_cell_slow at each corner's
temperature, the extracted ones from read_delay, and clock to dout from the slice. Evaluation lasts
two clock cycles (10 ns) in the fast mode and four (100 ns) in the slow mode, so the slowest read
delay leaves 8.0 ns and 96.4 ns of the evaluation phase unused. The retention cut in series with
each wordline driver's pull-up slowed the far read by 0.09 ns at ss, 1.08 V, 0 C and by 0.14 ns at
ss, 0.9 V (doc/failures.rst).

.. image:: figures/read_delay_supply.png

The plot gives the model's read delay against supply at tt, ss and ff beside the far-cell benches
(slice) and read_delay (extracted array), with far_cell_slow at tt, ss, ff and fs, 0.9 V and at
ss, 1.0 V, from ``sim far_cell_slow`` runs of this design that CI repeated to the last digit. Below 1.08 V the model runs the slow mode's control timing. It reads 3.3
to 4.2% slower than the slice at 0.9 and 1.0 V, and 0.3 to 1.2% slower from 1.08 V up. The
model's points come from ``signoff sim signoff/veescaledsram.toml model --corner tt,ss,ff --at
vdd=0.8,0.9,1.0,1.08,1.2,1.32 --at reference=0 -j 1`` on this design, drawn by
doc/figures/plot_read_delay.py with those bench points. At ss and 1.08 V the sweep gives 2.01 ns,
as the model bench in CI does.

Energy and supply current
-------------------------

The energy bench runs one fast write, which flips every bit of a checkerboard row (half the bits
ones), and the read of that row at tt, 1.2 V, 27 C. Words with more ones cost more. The bench
splits the supply into the logic (clock buffer and sequencer), the array and the rest of the
periphery, and also prints an idle cycle and the second cycle of a slow read, on which the phase
chain is held. The model builds an access from four parts taken from the same deck at the same
point: E_clock, the clock that runs every cycle (the held slow cycle), E_step, one step of the
phase chain (the idle cycle less E_clock), and the write and read less their clocks and steps.

.. list-table::
   :header-rows: 1

   * - Figure, tt, 27 C
     - Transistors
     - Model
     - Difference
   * - energy per access, mean of a write and a read, 1.2 V
     - 3.49 pJ (extracted, CI)
     - 3.439 pJ
     - -1.6% against CI; the model's parts come from the synthesised sequencer
   * - energy per write, 1.2 V
     - 3.44 pJ (extracted, CI)
     - 
     - 
   * - energy per read, 1.2 V
     - 3.55 pJ (extracted, CI)
     - 
     - 
   * - idle clock cycle (phase chain stepping), 1.2 V
     - 299.1 fJ (extracted, CI)
     - 299.7 fJ (E_clock 195.5 + E_step 104.2)
     - the model's parts come from this cycle
   * - supply current, slow mode, 5 MHz accesses, 0.95 V
     - 13.77 uA (extracted, slow_current, CI)
     - 13.42 uA
     - -2.6%; the model's parts come from the periphery before its long PMOS

The model's figures at 1.2 V come from ``sim model_power tt`` with the bit-write mask on the
synthesised sequencer, before the flow's netlist replaced it, and were not made again; its parts
are E_clock 195.5 fJ, E_step 104.2 fJ, E_write 2,196 fJ and E_read 2,285 fJ, and its own run of the
energy deck then gave 3.439 pJ an access. The model's 0.95 V figures come from ``sim model_power
tt --at vdd=0.95`` on the routed sequencer before the periphery's long PMOS, and the bench's from
slow_current in CI. The deck's read
window runs one clock cycle past the access to take in the bitline's recharge, and the clock of
that cycle, the idle cycle's energy, is taken off the read, so the write and the read each cost
four cycles as they do back to back. With the two windows of four cycles the model, built from
the same deck's parts, gives the deck's access energy. At 0.95 V the model's parts are
E_clock 119.1 fJ, E_step 77.5 fJ, E_write 1,328 fJ and E_read 1,231 fJ, and a slow access of
eight clock cycles and four steps draws 13.42 uA. Counting a clock and a chain step on all eight
cycles would give 15.06 uA, 9% above the bench.

At 1.2 V the logic takes 2.49 pJ of an access, the array 0.21 pJ and the rest of the periphery
0.79 pJ (extracted, CI). The clock and the phase chain spend about 1.2 pJ of a fast access. A slow
access runs eight clock cycles, so the clock takes a larger share of it, and the slow mode saves
its energy through the lower supply: 2.55 pJ an access at 0.95 V in the model (13.42 uA over
200 ns at 0.95 V, leakage included).

Standby current
---------------

Standby is the clock stopped low after an access, we and re low, with vddr at vdd. At ff,
1.32 V, 70 C the macro draws 1.803 uA in the standby deck's state and 1.937 uA in the worst
state run, against the specification's 2 uA (extracted array, CI). The architecture's budget of
1.8 uA is missed in the worst state (signoff/pending).

The current depends on what the cells, the registers and the pins hold. The standby deck reads a
checkerboard row and leaves din and addr at 0, so its data registers hold and see 0. The
standby_states row runs three more states with every cell storing 1, the value that leaks more:

.. list-table::
   :header-rows: 1

   * - Run
     - Last accesses
     - Pins left
     - ff, 1.32 V, 70 C
   * - standby
     - a read of row 0, every other cell storing 1
     - din 0, addr 0, bm 0xFFFF, mode 0
     - 1.803 uA
   * - standby_states, state 1
     - a write of 0xFFFF to row 1, a read of row 0
     - din 0xFFFF, addr 0, bm 0xFFFF, mode 0
     - 1.871 uA
   * - standby_states, state 2
     - a read of row 0
     - din 0xFFFF, addr 15, bm 0xFFFF, mode 0
     - 1.920 uA
   * - standby_states, state 3
     - a write to row 1 with every bit masked and din 0, a read of row 0
     - din 0xFFFF, addr 15, bm 0xFFFF, mode 1
     - 1.937 uA

State 3 is built as the worst. Each data, mask and address register and the mode register holds
the complement of its pin, where a sg13g2_dfrbpq_1 leaks up to 19.1 nA against 13.0 nA with D
and Q at 0 (an operating point run of the cell at ff, 1.32 V, 70 C), and bm at all ones leaves
the mask request's NAND gates with every pull-up off. Other combinations of pin levels and
register contents were not run. In state 3 the sequencer draws 1.09 uA, 0.80 uA of it in its 47
flip-flops, and the cells 0.25 uA from vddr (a copy of the state 3 deck with the sequencer's cells
on supplies of their own, run before the periphery's PMOS were lengthened; neither part has
changed since). The periphery's devices that are off in standby are long PMOS
for this reason: 0.15 um in the decoder, the write drivers and the output latches, 0.18 um in the
wordline drivers' output stages.

The standby deck averages the supply current from 100 to 150 ns after the clock stops, which is
settled at ff and 70 C. At tt the leakage-limited nodes take microseconds to settle
(doc/failures.rst). The model is 256 cells of the data that leaks more plus the idle periphery,
each an exponential in temperature fitted at 0 and 70 C.

.. list-table::
   :header-rows: 1

   * - Supply, temperature
     - Model, ff
     - Deck, ff
   * - 0.9 V, 0 C
     - 87.3 nA
     -
   * - 0.9 V, 27 C
     - 244 nA
     -
   * - 0.9 V, 70 C
     - 1,255 nA
     - 1,260 nA
   * - 1.32 V, 70 C
     -
     - 1,803 nA (CI, the row's point)

The model's points come from ``sim model_power ff --at vdd=0.9`` and the deck's from ``sim standby
ff --at vdd=0.9,1.32``, both on this design. At 0.9 V and 70 C, the slow mode's hottest point, the
model with the deck's data gives 1,249 nA, 0.9% under the deck. The model's runs at tt and at ff, 1.2 and 1.32 V, and the deck's
settled runs at tt (10 to 20 us of quiet time) exceeded their benches' time limits with other runs
sharing the machine and were not made on this design, so the table and the plot below hold only
these points.

.. image:: figures/leakage.png

Margins and bit-failure probability
-----------------------------------

The margins are the side of the largest square in each lobe of the butterfly curves of a
500-instance mismatch population (two fixed seeds), taken as mean minus four sigma. The read
square is the hold square swept with the read wordline high and the read bitline low, a read in
progress. It equals the hold square in every instance, since the read buffer sees q at a gate
only, as the 8T cell's analysis claims ("Robustness analysis in SRAM bit cells", section IV,
Table II).

.. list-table::
   :header-rows: 1

   * - 0.9 V, mean minus four sigma
     - tt
     - ss
     - ff
     - sf
     - fs
   * - hold (own temperature)
     - 352.5 mV
     - 376.9 mV
     - 313.9 mV
     - 354.9 mV
     - 315.5 mV
   * - read, a read in progress
     - 352.5 mV
     - 376.9 mV
     - 313.9 mV
     - 354.9 mV
     - 315.5 mV
   * - write, 0 C
     - 346.1 mV
     - 351.8 mV
     - 339.4 mV
     - 339.4 mV
     - 350.7 mV

The table gives the lower of the two seeds (schematic bitcell8t, hold_margin and write_margin in
CI; the limit of each row is 100 mV).

The model takes a cell as failing when either lobe of its butterfly closes (or either direction
of a write fails), with each lobe normal at its own mean and sigma over the population, and the
256-bit array fails when any cell does (doc/model.rst). A population of 500 instances fixes a
failure probability to within a decade only up to 5.93 sigma, so beyond that the model gives a
bound and no number. At 0.9 V, and at every supply from 0.3 V up, every lobe and write direction
at every corner lies beyond 5.93 sigma: P_bit is below 3.0e-9 and P_array below 7.8e-7, and that
is all the populations can say (model, ``make datasheet``, seeds 1 and 2). The hold P_bit becomes a
number only near 0.2 V, for example 5.1e-4 to 7.7e-4 at 0.2 V, sf, 0 C. The write at sf, 0.8 V,
0 C has a tail heavier than normal (its worst instance 4.9 to 5.7 sigma out), and there the model
gives neither a number nor a bound.

.. image:: figures/margin_sweep.png

.. image:: figures/failure_sweep.png

Area
----

The drawn array with its precharge row is 96.9 um by 59.6 um (5,772 um^2), 22.5 um^2 a bit, with
a cell pitch of 6.0 um by 3.5 um (doc/layout.rst). The periphery is not drawn yet, so the macro's
area is not given.

Power-up and clock stop
-----------------------

After power-up, we and re must be held low for eight clock cycles. Every output of the sequencer
toward the array is then inactive and the read bitlines are precharged. The sequencer has no reset
pin.

The clock may stop only low, with we and re low, and only after the falling edge that follows the
edge ending the last access: five clock pulses after the start edge of a fast access and nine after
that of a slow one. Precharge turns on at that falling edge. A clock stopped earlier leaves the read
bitlines floating, and the skewed sense stages then draw current (0.49 V and 5.5 uA a column were
seen at ff, 1.32 V, 70 C). The mode may change between accesses and takes effect at the next
starting edge.

Retention
---------

In retention only vddr stays up, at V_ret = 0.45 V, and it holds the cells alone: the periphery,
the precharge row and the clock buffer are on vdd, which is switched off. ret, an input on vddr's
level, acts at the last stage of every wordline driver: it cuts the driver's pull-up with a PMOS in
series and turns on a clamp NMOS from the wordline to vss, so every write and read wordline stays
at vss while vdd is down, ramping, or up with the periphery in any state. dout is not kept.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Rule
   * - 1
     - ret rises
     - after the clock-stop rule has been met (clock low, we and re low)
   * - 2
     - vdd is switched off and pulled below 0.2 V
     - vdd may not be left floating
   * - 3
     - vddr falls to V_ret
     - only once vdd is below 0.2 V
   * - 4
     - vddr returns to the level that vdd will have
     - before vdd passes 0.2 V
   * - 5
     - vdd comes up
     -
   * - 6
     - eight clock cycles with we and re low
     - the power-up flush of the sequencer
   * - 7
     - ret falls
     - the macro then takes accesses as after power-up

.. image:: figures/timing_retention.png

ret changes only while the macro is idle, after the clock-stop rule. While ret is high and vdd is
up, a request is ignored: the sequencer starts no access, so no wordline, precharge or latch
moves and dout keeps its value. A request on the first rising edge after ret falls starts an
access as usual (sequencer_bench, test retention_requests, on the RTL in Icarus).

Because vddr is at vdd's level whenever vdd is above 0.2 V, ret is a full-swing input for every
gate on vdd and no level shifter is needed. ret drives 256 um of gate (the cut and clamp devices
of 16 drivers), about 0.3 pF by estimate. The order of steps 2 to 4 is what makes the clamp work.
With vdd held at 1.32 V while vddr and ret fall to 0.45 V and a driver active, the cut PMOS stays
on and the clamp is near its threshold: in the row-strip deck at ff the wordline reached 1,286 mV
and all 16 bits of row 15 were overwritten (schematic, ``sim wordline_strip ff --at violate=1``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - V_ret
     - 0.45 V
     - the lowest vddr with a hold margin of at least 100 mV at every corner, 0 and 70 C, with
       both write bitlines and the read bitline at 0 V as in retention, rounded up to 50 mV
       (schematic, hold_margin, doc/model.rst)
   * - hold margin at V_ret, mean minus four sigma, every line at 0 V
     - 124.6 mV worst (sf, 0 C), 148.0 mV at ff, 70 C, limit 100 mV; 98.5 mV at sf, 0 C at 0.40 V
     - schematic bitcell8t, seeds 1 and 2, the points of retention_hold_snm (``sim hold_margin
       tt,ss,ff,sf,fs --samples 2 --at vdd=0.45 --at temp=0,70 --at read_square=0 --at
       retention_bias=1``); 0.40 V from the same with ``sf --at vdd=0.4``
   * - failure probability at V_ret
     - P_bit below 3.0e-9, P_array below 7.8e-7, at every corner, 0 and 70 C; every lobe lies
       14.7 to 21.8 sigma from zero, beyond what 500 instances can give as a number
     - model, ``make datasheet`` (model_margins at 0.45 V)
   * - highest wordline, vdd down and up with row 15's driver active
     - 10.3 mV worst (ff), 5.5 mV best (ss), limit 100 mV; row 15 unchanged at every corner
     - schematic row strip with extracted wire loads, CI (wordline_strip)
   * - whole macro through entry, a 500 ns hold at V_ret, exit, flush and two reads, tt
     - 0 of 544 bits wrong; lowest stored 1 at the end of the hold 0.44999 V
     - extracted, CI (retention)

The retention current is the current of vddr with vdd at 0 V and every cell storing 1, the value
that leaks more (0.12600 uA storing 1 against 0.12564 uA storing 0 at ff, 70 C and 0.6 V, ``sim
retention_current ff --at temp=70 --at vret=0.6 --at stored=0,1``). The bench is the whole macro
with the extracted array. The model is 256 cells at V_ret, taken from a column of 16 cells with
its write driver, precharge and sense stage on a vdd of 0 V, as a current whose log is a quadratic
in temperature through 0, 27 and 70 C. In both, the cells' leakage lifts the write bitline on
their high side by 19 to 25 mV, which lowers the leakage of their access devices (doc/model.rst).

.. list-table::
   :header-rows: 1

   * - Temperature
     - Bench, tt
     - Model, tt
     - Bench, ff
     - Model, ff
   * - 0 C
     - 0.86 nA
     - 0.87 nA
     - 6.1 nA
     - 6.1 nA
   * - 27 C
     - 2.22 nA
     - 2.23 nA
     - 20.3 nA
     - 20.3 nA
   * - 50 C
     - 5.98 nA
     - 5.70 nA
     - 53.0 nA
     - 52.9 nA
   * - 70 C
     - 14.3 nA
     - 14.3 nA
     - 115.3 nA
     - 115.4 nA

The 70 C bench figures come from CI (retention_current, limit 0.15 uA at every corner; ss 1.5 nA,
sf 20.0 nA and fs 22.0 nA) and were met again by ``sim retention_current tt,ff --at
temp=0,27,70``, which gave the 0 and 27 C ones, and the 50 C ones come from ``--at temp=50``. The
model's figures come from its retention deck at tt and ff (doc/model.rst). The model lies within
1.0% of the bench at 0, 27 and 70 C, and 4.8% below it at tt, 50 C, the one temperature that the fit
does not take. The retention current at ff, 70 C is 15.7 times below the macro's standby at
1.32 V (1.803 uA).

Stability and start-up
----------------------

The macro holds no feedback amplifier and no self-biased block (the sense stage is a skewed
inverter, and there is no reference or bias circuit), so no stability or start-up row applies.
