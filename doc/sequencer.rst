Sequencer
=========

The sequencer turns one request into the timed controls of an access. It counts
clock cycles with a short phase chain, captures the request on the edge that
starts the access, and gates every output toward the array with the phase state,
so the decoder, the write bitlines and the wordline drivers rest between
accesses. The RTL is rtl/sequencer.sv. Yosys maps it onto the kit's standard
cells, and the result is written as the SPICE subcircuit ``sequencer``, which
every ngspice bench of the macro runs as transistors.

A request (we or re high) is taken on a rising clock edge at which the sequencer
is idle or in the last cycle of an access, and ret is low. That edge captures addr, din, bm, we
and mode, and the access then runs for four cycles in the fast mode (mode = 0)
and eight in the slow mode (mode = 1) whatever the pins do. A request on any
other edge is ignored, and so is every request while ret is high, so nothing
starts in retention while vdd is still up. When we and re are both high the access is a write. A write
whose bm is not all ones is a masked write: it writes only the columns whose bm
bit is 1 and runs with the wordline underdrive.

Ports
-----

Buses are split bit by bit in SPICE, least significant bit first, and the
subcircuit ends with vdd and vss.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - buffered clock of the macro
   * - mode
     - input
     - 1
     - 0 fast (4 cycles an access), 1 slow (8 cycles an access)
   * - we, re
     - input
     - 1 each
     - write and read request
   * - ret
     - input
     - 1
     - retention; while high no request starts an access
   * - addr
     - input
     - 4
     - word address
   * - din
     - input
     - 16
     - write data
   * - bm
     - input
     - 16
     - bit write enables, 1 writes the bit and 0 keeps the stored bit
   * - a
     - output
     - 4
     - captured address while an access runs, else 0
   * - d
     - output
     - 16
     - captured write data while a write runs, else 0
   * - en
     - output
     - 16
     - column write enables, the captured bm during a masked write, else all ones
   * - pch_b
     - output
     - 1
     - high turns the read bitline precharge off
   * - wwl_en, rwl_en
     - output
     - 1 each
     - write and read wordline enable
   * - underdrive
     - output
     - 1
     - high for the whole of a masked write, lowers the write wordline's high level
   * - lat
     - output
     - 1
     - output latch transparent while high, reads only

The periphery buffers pch_b and rwl_en, which set the read delay, with sg13g2_buf_4
cells, and wwl_en, underdrive and lat, which have a cycle or more to settle, with
sg13g2_buf_2 cells. It drives clk from its own clock buffer, so each output of the
sequencer sees one buffer input, the decoder inputs (a) or one write driver input
(d and en).

Access timing
-------------

E0 is the rising edge that starts an access and En the n-th rising edge after it.
E4 ends a fast access and E8 a slow one, and a new access can start on that same
edge.

.. list-table::
   :header-rows: 1

   * - Output
     - Fast mode
     - Slow mode
   * - a, d (d on writes only)
     - E0 to E4
     - E0 to E8
   * - en, underdrive (masked writes only)
     - E0 to E4
     - E0 to E8
   * - wwl_en (write), rwl_en (read)
     - E1 to E3
     - E2 to E6
   * - lat (read)
     - E3 to E4
     - E6 to E8
   * - pch_b
     - E1 to the falling edge after E4
     - E2 to the falling edge after E8

This gives the phases of the access sequence: precharge and address settling
before E1 (E2), evaluation for two (four) cycles, and a latch cycle (two) with
the wordlines low. Write data, en and underdrive are stable one cycle (two)
before the write wordline enable rises and after it falls, so the wordline
driver has settled on its underdriven level before the row is selected. lat
closes half a cycle before the precharge
turns on again, and the precharge stays on through every idle cycle.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Function
   * - stage_0, stage_01, stage_012
     - phase gate
     - thermometer of the stage: high in stage 0, stages 0 and 1, stages 0 to 2
   * - evaluate
     - phase gate
     - stages 1 and 2, drives wwl_en and rwl_en
   * - precharge_off
     - phase gate
     - stages 1 to 3
   * - latch_open
     - phase gate
     - stage 3 of a read, drives lat
   * - second_cycle
     - clk
     - second cycle of a stage in the slow mode
   * - precharge_hold
     - clk, falling edge
     - precharge_off delayed half a cycle, ORed into pch_b
   * - address, write, slow
     - capture gate
     - captured on the start edge
   * - data
     - data gate
     - captured on the start edge of a write
   * - masked
     - data gate
     - high when the write's bm was not all ones, selects underdrive
   * - mask
     - mask gate
     - bm, captured on the start edge of a masked write only

An access has four stages. A stage lasts one cycle in the fast mode, and in the
slow mode the phase gate (sg13g2_lgcp_1) passes every second clock, so each stage
lasts two. While idle, the phase gate passes every clock, so a request can start
an access on any edge. start loads ones into all three stage bits, and zeros
then enter from stage_0 at each step. The capture gate opens on start alone and
the data gate on start with we, so reads leave the 16 data registers unclocked.

The mask gate hangs off the data clock and opens when bm is not all ones, so the
16 mask registers are clocked only on the start edge of a masked write. The
masked flag sits on the data clock and is written on every write. Reads and
unmasked writes therefore clock no mask register, and an unmasked write adds
only the masked flag and the mask gate's clock input to the data clock. The mask
registers keep the last masked write's bits through every later read and
unmasked write, and the outputs ignore them there: underdrive is write, busy and
masked together, and each en bit is its mask bit ORed with the inverse of
underdrive. Between accesses every en bit is therefore high, and every write
driver rests with wbl low and wblb high.

The mask is held in flip-flops rather than latches. A latch on the mask clock
would stay transparent until the falling edge, where the host may already be
changing bm.

Every output that must not pulse is taken straight from a register, or combines
register bits that never change on the same edge. The address and data words
combine busy (stage_012 or precharge_off) with the captured registers, and can
move only on the start and end edges, where both wordline enables are low.

The capture and data registers sample their pins one clock-gate delay after the
clock edge (0.19 ns in the kit's slow Liberty, more below 1.08 V), so addr, din,
we and mode must hold that long past the start edge. Inputs that change on the
falling edge meet this with half a cycle to spare. The data and mask registers
sit one more gate below, behind the data and mask gates, which both hang off the
capture clock, so din and bm hold alike (0.75 ns for bm and 0.76 ns for din at
ss, 1.08 V in the datasheet's setup_hold runs). The tightest hold path inside
runs from second_cycle, on the ungated clock, through start into stage_0, which
the phase gate clocks one gate delay later. The flow buffers no clock net with
8 sinks or fewer, so that skew stays one gate.

Start-up
--------

The sequencer has no reset. With we and re low, no start occurs, the stage
bits empty within four steps, and every output is idle within eight clock cycles
from any state. Idle means en all ones and every other output low. The cocotb
test binary_states sets each of the 2,048 binary states of the eleven control
registers, with random address, data and mask registers, and finds the last
output idle after at most eight cycles.

In Icarus every register starts unknown. The reset test holds we and re low for
eight cycles, with bm moving, and then requires every output known and idle.
It passes on the
RTL because the phase gate, with an unknown enable, sends unknown pulses that
Icarus takes as clock edges. The kit's gate-level models do not take such pulses
as edges, so the synthesised netlist stays unknown from an unknown start and the
reset test is run on the RTL only.

A bench that preloads the array with .ic must also start the sequencer idle,
because a power-up state inside a write would finish that write. With the clock
low at the operating point it sets, in each of the registers stage_0, stage_01,
stage_012, evaluate, precharge_off, latch_open, second_cycle and precharge_hold,
the kit flip-flop's nodes net6 and net2 to vdd and net4 and net5 to 0, for example
``.ic v(xseq.xstage_0.net6)={vdd} v(xseq.xstage_0.net4)=0 v(xseq.xstage_0.net5)=0
v(xseq.xstage_0.net2)={vdd}`` under the path of the sequencer instance. That is
a low output held in both latches of sg13g2_dfrbpq_1.

Synthesis
---------

rtl/synth.sh runs Yosys on rtl/sequencer.sv with the kit's typical Liberty and
writes build/sequencer/sequencer.v, which the flow places and routes
(doc/sequencer_flow.rst). Scan,
delay-line and antenna cells, sg13g2_dfrbp, and the 8x and 16x drives are kept
out of the map. Every flip-flop is an sg13g2_dfrbpq_1 whose RESET_B is tied high
by one sg13g2_tiehi. Registers keep their RTL names as instance names (for
example xstage_012), and the other cells are numbered.

veescaledsram.sequencer_netlist writes the SPICE subcircuit from the flow's
final netlist, so the benches simulate the routed block with the cells that the
flow adds. It takes the pin order of each cell from the kit's own SPICE library,
appends vdd and vss, and stops on a cell the kit lacks, an unconnected pin, a
constant net or two port bits on one net. The synthesised netlist holds 47
flip-flops, 4 clock gates, 60 logic cells and the tie cell (112 cells, 1,946
transistors), against 71 cells before the mask. The mask adds the 17 flip-flops, the
mask gate, the 16 en gates (sg13g2_nand2b_1), the 16-input test of bm (four
sg13g2_nand4_1 and one sg13g2_or4_1) and the underdrive gate, and ret one gate
input.

Verification
------------

veescaledsram.sequencer_bench builds the RTL with the kit's Verilog models in
Icarus and runs the cocotb tests of veescaledsram.sequencer_cocotb. Each test
drives the pins on the falling edge and compares every output with
veescaledsram.sequencer_model just before both clock edges. The model is written
from the access sequence, as a cycle count and a phase table, not from the RTL.
On the same samples the tests check the ordering rules: no wordline enable while
the address or data moves, both enables never high together, rwl_en only with
pch_b high, pch_b high for the half cycle after lat, write data, en and
underdrive steady a cycle around the write wordline enable, underdrive never
with rwl_en, and no en bit low without underdrive. Tests that start from a
cleared sequencer also count the rising edges of the data and mask clocks, which
must equal the model's writes and masked writes.

.. list-table::
   :header-rows: 1

   * - Test
     - Stimulus
   * - reset_from_unknown
     - eight idle cycles from unknown registers, then accesses in both modes
   * - binary_states
     - each binary state of the control registers, eight idle cycles
   * - fast_back_to_back, slow_back_to_back
     - one-cycle requests every 4 or 8 cycles
   * - held_requests
     - we, re and both held high for 20 cycles, in both modes
   * - ignored_requests
     - a one-cycle request at every cycle inside an access
   * - mode_changes
     - mode alternating between accesses and moving inside them
   * - write_wins
     - we and re high together
   * - random_traffic
     - 3,000 cycles of random pins, seed 9, with bm all ones on half the cycles
       and all zeros on a quarter (seed 11)
   * - masked_writes
     - twelve masks, all ones and all zeros among them, each in masked,
       unmasked, read and masked accesses back to back, then held requests with
       a held mask, in both modes, bm moving on every edge that starts nothing
   * - mask_rests
     - a masked write, then reads and unmasked writes in both modes, after
       which the mask registers must still hold the masked write's bits
   * - retention_requests
     - ret raised while idle, then held and one-cycle requests of every kind in
       both modes, none of which may start an access; after ret falls, accesses
       start from the first edge (twelve accesses in all)

The bench prints failures (failed tests, 0 required) with the counts of tests,
accesses, output checks, mismatches, unknown outputs, rule checks, states and
the longest flush. A build failure, a crash or a test that did not run exits
non-zero.

The synthesised netlist is not run alone in ngspice. Every system bench of the
macro runs it as transistors at every corner of its rows, with the array and the
periphery as its load, so a separate transistor bench of the logic would show
nothing that those rows do not.

Results
-------

The cocotb bench passes all twelve tests on the RTL
(``python -m veescaledsram.sequencer_bench``, the command of the sequencer_bench
row): 730 accesses of which 173 are masked writes, 95,424 output checks and
42,908 rule checks with no mismatch, 2,048 binary states, and a longest flush of
eight cycles. Each planted fault was applied to a copy and run through the same
bench. The first two fail ten of the twelve tests (binary_states and
ignored_requests start no write), and the third fails retention_requests, the
only test that raises ret:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Failed tests
     - Mismatches
   * - tests/faults/sequencer_start_when_idle.patch
     - requests taken only while idle
     - 10 of 12
     - 19,964
   * - tests/faults/sequencer_underdrive_inverted.patch
     - underdrive selected by the inverse of the masked flag
     - 10 of 12
     - 9,392
   * - tests/faults/sequencer_ret_dropped.patch
     - ret left out of the start condition
     - 1 of 12
     - 907

``make sequencer`` routes the sequencer in a block of the macro's width with no
violation, a setup slack of 0.711 ns (slow corner) and a hold slack of 0.157 ns
(fast corner), as the sequencer_flow bench (``sh flow/run.sh``) reports. The
routed block holds 121 cells, the synthesised 112 with 5 clock buffers and 4
fanout buffers, and no hold cell (doc/sequencer_flow.rst).

The energy bench splits one fast write and one fast read by supply at tt, 1.2 V.
In the CI run named in the README, on the extracted array, the sequencer and the
clock buffer take 2.49 pJ of the 3.49 pJ an access, over the 2.0 pJ that the
architecture budgets for the logic. The
clock that runs every cycle and the phase chain's steps are the larger part, so
the idle cycle and the slow busy cycle are split below.

The energy bench also prints one idle cycle, on which the phase chain steps, and
the second cycle of a slow read, on which the phase gate holds the chain. In the
same run the logic supply takes 299.1 fJ on the idle cycle
and 192.1 fJ on the gated cycle, against under 0.6 fJ from vdd and 0.06 fJ from
the array. The logic supply feeds the clock buffer (sg13g2_buf_4) and the routed
sequencer's 47 flip-flops, 4 clock gates, 60 logic cells and 9 buffers.

.. list-table::
   :header-rows: 1

   * - Clocked on
     - Idle cycle
     - Gated slow cycle
   * - clock buffer and the clock inputs of the phase and capture gates
     - yes
     - yes
   * - second_cycle, and precharge_hold through an inverter
     - yes
     - yes
   * - six flip-flops of the phase chain, through the phase gate
     - yes
     - no
   * - capture and data flip-flops (6 and 16), through their gates
     - no
     - no
   * - the data and mask gates' clock inputs, on the capture clock
     - no
     - no
   * - masked flag, on the data clock
     - no
     - no
   * - mask flip-flops (16), through the mask gate
     - no
     - no

The 108 fJ between the two cycles is the chain with its gate output, about 18 fJ
a flip-flop. The 191 fJ of the gated cycle is the clock that runs on every cycle
(the buffer, the gate inputs and the two ungated flip-flops), which the supply
split cannot divide further. A four-cycle fast access therefore spends about
1.2 pJ on the clock and the chain alone, before its capture registers and logic
switch.

Before the flow's netlist, the mask's own cost was taken from a hand run of
ngspice on the synthesised netlist alone at tt, 1.2 V, 27 C, fast mode: the kit's clock buffer in front of
it, 5 fF on every output, bm all ones except on one masked write (bm = 0x5555),
and the same stimulus on the netlist before the mask. Each access is integrated
over its four cycles from the supply. An unmasked write took 55 to 60 fJ more
(the masked flag, the mask gate's clock input and the heavier data clock), a read
3 to 4 fJ more and an idle cycle 0.1 fJ more, so the mean of a write and a read
grows by about 30 fJ. The masked write took 858 fJ more than the same write
unmasked, and 1.21 pJ with the change of bm before it and the return of en and
bm after it.

Not run: mismatch, and the fast mode below 1.08 V, which the specification does
not ask for. The kit's OpenROAD flow on the sequencer is described in
doc/sequencer_flow.rst.
