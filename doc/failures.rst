Design failures
===============

Each entry gives what failed, its cause and the fix.

Write margin of the first cell at sf, 0 C
-----------------------------------------

With 0.13 um pull-ups the write margin at sf, 0.9 V and 0 C came out at 124 to 131 mV (mean minus
four sigma, hold_margin and write_margin benches, two seeds), with a sigma of 39 mV. The short PMOS
is strong and its threshold mismatch spreads the margin. The pull-ups were lengthened to 0.20 um,
which gave 339 mV with a sigma of 12.5 mV. Widening the write access to 0.30 um instead reached only
232 mV.

Margin benches too slow with a reset between the two sweeps
-----------------------------------------------------------

The first margin deck switched the forcing resistors with ``alterparam`` and ``reset``, which
re-parses all 4,000 devices, and took 52 to 57 s for the hold margin alone. The deck now changes
the resistors with ``alter`` and sweeps in 10 mV steps, which takes about 28 s. The same curves
came back within 30 uV.

Periphery without supply in the whole macro
-------------------------------------------

In the first read_delay run every node of the periphery sat near 0 V and no access started. ngspice
45 replaces a node named ``vdd`` by the value of ``.param vdd`` when the node stands beyond about the
hundredth node of a subcircuit call, and signoff always defines that parameter. The periphery has
140 ports with the supplies last, so its ``vdd`` and ``vdd_logic`` became a floating node named
after the number. A scratch deck showed the limit: 101 ports were kept and 102 were not. The
periphery now takes its supplies as its first three ports. The array and the slice have 99 ports
and keep the order of the architecture.

Operating point with preloaded cells at 0 C
-------------------------------------------

read_delay at tt and 0 C did not finish in 10 minutes. The operating point, with 512 storage nodes
held by ``.ic``, fell from dynamic gmin stepping to source stepping. The read-stack node between
two off transistors of each cell storing 0 floats, and at 0 C its leakage is too small to define it.
A shunt of 1 Tohm on every node (``rshunt=1e12`` in the configuration's options) gives these nodes
a path. The operating point then converges in about two minutes and the cells keep their data.
The shunt adds about 1 pA a node, under 5 nA for the whole macro.

Whole-macro runs four times over their CPU budget
-------------------------------------------------

The first read_delay run at 70 C did not finish in 10 minutes for 75 ns of simulated time. With
``reltol=1e-4`` the time step near each clock edge fell to about 10 ps, and the sparse solver spent
a third of every iteration factoring the matrix of 4,300 transistors. A 20 ns trial of the same deck
took 205 s with ``reltol=1e-3`` and 58 s with KLU added, and the operating point dropped from
158 s to 33 s. The configuration now runs gear integration with ``reltol=1e-3`` and KLU, and one
read_delay run takes about three minutes.

Sequencer setup miss on pch_b after clock tree synthesis
--------------------------------------------------------

With the input and output budgets counted from the clock pin, pch_b missed setup at the slow corner
by 0.14 ns after routing, and the flow's repair could not close it. Clock tree synthesis put about
0.8 ns of buffers ahead of the ungated second_cycle and precharge_hold flip-flops to balance them
against the flip-flops behind the clock gates, so every register clocks about 1.25 ns after the
pin. That balance is wanted, because the hold path from second_cycle through start to stage_0
depends on it. The budgets are now counted from the mean clock arrival at the registers, and the
timing repair runs again once the tree is built.

Energy deck stopped by KLU before the first clock edge
------------------------------------------------------

In the first CI run the energy deck, which splits the macro into periphery and array on three
supplies, stopped with "timestep too small" 2.3 ns into the transient, before the first clock
edge, with no node switching. The same deck ran through with the sparse solver, while the decks of
the whole macro and of the slice run with KLU. The energy deck now selects the sparse solver with
its own ``.option sparse``, which costs about 3.4 CPU minutes a run.

Synthesised sequencer unknown in Icarus from an unknown start
-------------------------------------------------------------

Simulated with the kit's Verilog models, the synthesised netlist stayed unknown after eight idle
clocks, because those flip-flop models do not take the unknown pulses of a clock gate as edges,
while the RTL flip-flops do. The reset test from unknown state therefore runs on the RTL, a second
test sets every one of the 1,024 binary states of the control registers (the states silicon can
power up in), and ngspice checks the function of the synthesised netlist.

Sequencer energy overstated by its first bench
----------------------------------------------

The first transistor run of the sequencer showed 2.87 pJ a fast access. The stimulus moved addr
and din on every cycle, which the master latches of the capture flip-flops follow while the clock
is low, and the clock buffer was counted with the logic. Energy is now taken over accesses with
steady pins and the buffer on a supply of its own. Moving the data clock gate behind the capture
gate then took the slow-mode logic current at tt, 0.95 V from 10.5 to 10.1 uA.

Sequencer bench stopped on a recovered operating point
------------------------------------------------------

At ss, 1.08 V the transistor bench of the sequencer was stopped by its own log check on "gmin
stepping failed", although source stepping then found the operating point. The check now fails
only when source stepping fails too. The same bench first lacked sg13g2_buf_4, because the netlist
that signoff supplies holds only the kit cells that the sequencer uses, so the bench now copies its
driver cells from the kit library.

Read-path bench lost its thresholds
-----------------------------------

The first read_path deck computed the sense trip voltage with ``let`` and used it in later
analyses, but ngspice drops such vectors when the next analysis starts, so the measures that used
it failed. The deck now keeps these values as ``set`` variables.

Read wordline coupled to the write wordline in the drawn array
--------------------------------------------------------------

The first drawing ran each row's rwl on Metal3 beside its wwl. The extraction gave 21.7 fF between
the two, more than either line saw to the supplies, so a write would have kicked the read wordline
of the same row. The read wordline's Metal3 now runs 2.6 um from the row's rail, reached from the
read buffer's gate by a Metal2 riser, and the coupling fell to 3.3 fF of rwl15's 25.7 fF.

First DRC runs of the drawn array
---------------------------------

The first DRC run of the full array flagged pSD.k at the substrate ties, whose own pSD is under the
minimum pSD area, and V1.c at the right-hand ends of the supply rails. Each tie now sits in a
0.54 um pSD square of the array's own, and the rails run 0.3 um past the last column.

Energy deck stopped on the extracted array by a metastable power-up
-------------------------------------------------------------------

Once the energy deck flushed the sequencer from its power-up state and simulated the extracted
array, it stopped with "timestep too small" at 0.70 ns, at the phase-chain register stage_012. The
operating point had left the cells that the deck did not preload at their metastable point, where
they drew 1.24 mA from the array supply, and the registers without ``.ic`` resolved from a
balanced state. The deck now preloads every cell and ramps vdd and the logic supply from 0 V in
1 ns, a real power-up from which the operating point converges. The eight flush cycles stay, and
the deck prints the level of each control register after the ramp.

Slow-mode crossings not settled at a 100 ps maximum step
--------------------------------------------------------

Trying coarser steps on far_cell_slow, the 1 ns and 500 ps runs moved the sout15 crossing at ss,
0.9 V by 2.1% against the 100 ps run, so the deck kept 100 ps. Runs of the same deck in ngspice
alone showed that the 100 ps figure is itself 3.5% above a 25 ps run, while a 1 ns step with a
breakpoint every 100 ps over the evaluation came within 0.1% of the 25 ps figure. read_delay on
the extracted array shows the same trend (1.935 ns at 100 ps, 1.865 ns at 10 ps, ss, 1.08 V, 0 C),
so the judged delays at 100 ps err on the slow side. far_cell_slow now takes a 1 ns step with a
50 ps breakpoint grid over each read's discharge, which stays within 0.34% of a 25 ps grid at every
point it runs (doc/cpu_time.rst). The fast-mode decks keep their 100 ps step.

Model read delay short by taking the wordline's midpoint
--------------------------------------------------------

With t_control taken from the clock pin to rwl15 at half the supply, the model's read delay came
out 3.2 to 4.4% short of the extracted read at the five corners at 1.08 V. The read current
follows rwl through its slow top (at tt rwl crosses 0.54 V at 1.09 ns and reaches 0.9 V only at
1.18 ns), so the bitline starts late against the midpoint. t_control now ends at the charge-equal
start of the far cell's read current, found in the same control run, and the model lands within
1.1% at every corner (doc/model.rst).

Model control run ended before the read current settled at ss
--------------------------------------------------------------

The first five-corner run of the model bench failed at ss, because the far cell's read current
was still moving by 1.3% when the control run ended: rwl overshoots to 1.093 V at ss, 1.08 V, 0 C
and settles late. The control run now ends a nanosecond after the falling clock edge.

Cell leakage inflated by the shunts of the bench's own sources
--------------------------------------------------------------

The project's ``rshunt=1e12`` adds about 1 pA to every node, and a one-cell leakage deck has three
nodes (supply, write bitlines and read bitline) that in the macro are shared by 16 or 256 cells.
The model's cell_zero at 0 C came out 29% high. model_power now takes those three shunts off each
cell's current, with rshunt read from the header.

Periphery leakage lost its latch states in the operating point
--------------------------------------------------------------

A plain operating point of the idle periphery with ``.nodeset`` left the output latches' states to
gmin stepping, which resolved some of them away from the levels they hold in standby. The model's
periphery deck now starts all 30 flip-flops and the latches from ``.ic`` states, settles 20 ns, and
requires the current to hold within 0.5% over the last 10 ns and 146 nodes to sit at their idle
levels.

Standby deck not settled away from ff and 70 C
----------------------------------------------

The standby deck averages the supply current from 100 to 150 ns after the clock stops. At ff,
70 C that window is settled to under 1%, but at tt and 0.9 V, 0 C a copy of the deck run to 480 ns
kept falling: 23.8 nA at 80 to 130 ns, 19.1 nA in the deck's window and 13.4 nA at 330 to 480 ns,
while the whole macro started from its standby states settled at 9.64 nA. The leakage-limited
nodes of the idle macro take microseconds to settle when leakage is small. The standby_current
row is judged at ff, 1.32 V, 70 C, where the deck holds, so it is unchanged. The datasheet gives
the tt figures of the deck as upper bounds beside the model (doc/datasheet.rst).

The fix is a longer quiet time. The deck's quiet time is now the parameter settle_ns (100 ns, the
locked row's, by default), and the datasheet's tt points were run with 10 to 20 us at a 5 ns step,
where the current settled to within 1% in 0.47 to 7.35 us (``sim standby tt --at settle_ns=...``).

Read slowed by the retention cut of the wordline driver
-------------------------------------------------------

The retention cut is a PMOS in series with each wordline driver's 2.00 um pull-up, gated by ret.
At 4.00 um it took read_delay at ss, 1.08 V, 0 C from 1.93 to 2.04 ns and the gap from pch_b to
the read wordline from 314 to 372 ps (extracted array, ``sim read_delay ss --at vdd=1.08 --at
temp=0``). The cut was widened to 6.00 um, which gave 2.02 ns and 355 ps. The pull-up itself was
kept at 2.00 um, so its leakage is unchanged.

Retention clamp too weak against a pull-up left on
--------------------------------------------------

A 1.00 um clamp NMOS was sized first. In an operating point of one driver stage with its cut held
fully on (schematic, every corner), the wordline reached 0.25 to 0.39 V with a 4.00 um cut and up to
0.48 V with the 6.00 um one, which would turn on the access devices. At 2.00 um the line stays at
0.17 V or below, and the planted fault that ties the cut's gate to vss reaches 179 mV at ff in the
row strip with row 15 intact.

Peak of a window outside the run
--------------------------------

An ngspice ``meas max`` whose window lies outside the simulated time returns 0 with no error, so a
peak taken that way can pass by not being measured. The row-strip deck takes the highest wordline
from the vectors themselves, with every point outside the window where ret is high set to -10 V,
and prints the count of time points in the window and of wordlines measured beside the figure.

Retention current measured on the run's last point
--------------------------------------------------

The first retention_current decks probed the storage nodes with ``find ... at=`` on the last time
point of the run, and at a 10 ns step every such probe failed with "out of interval", so the deck
gave no figure (``sim retention_current ff --at temp=70``). The run now ends one step past the
window.

Fine-step comparison runs past the benches' time limits
-------------------------------------------------------

To check the coarse steps of the retention and standby decks, both were run at a 100 ps maximum
step, and signoff stopped them at their limits of 20 and 10 minutes. The comparisons were finished
as hand runs of the same run.sp in ngspice: the retention deck gave the same bits with every
measured level within 54 uV of the 1 ns run (26.0 against 5.4 CPU minutes), and the standby deck at
tt, 1.2 V, 70 C gave 0.20209 uA at both 100 ps and 5 ns.

Slice operating point lost at ss with the retention devices
-----------------------------------------------------------

In the first CI run with the retention clamps and the lumped load cells of the slice, source
stepping failed at every ss point of far_cell_fast, far_cell_slow and low_voltage, and ngspice took
its transient fallback for the operating point. At ss, 1.0 V that fallback left a quiet wordline
at 1.02 V and 26 bits of far_cell_slow wrong. Either change alone converged by source stepping
(far_cell_fast at ss, 1.08 V with the old driver or with the full slice), so the failure is a
fragile convergence rather than a fault of the circuit. The slice decks now keep ngspice's gmin
stepping, which converged at ss, 1.08 V in 142.8 CPU seconds for the whole far_cell_fast run
against 170.1 with the failed source stepping and its fallback, with the same bits and crossings.

Failure probability of the hold square understated by a normal fit
------------------------------------------------------------------

The model first took P_bit as the normal tail of the hold square's mean and sigma. The square is
the smaller of two anticorrelated lobes, and over the 360 hold populations of the margin sweep its
skew lay between -0.23 and -1.11, with its worst instance up to 4.6 sigma out where 500 normal
draws reach about 3. At 0.2 V, sf, 0 C the normal fit gave 1.5e-4 to 1.8e-4 against 5.1e-4 to
7.7e-4 from the lobes (``sim model_margins sf --samples 2 --at vdd=0.2 --at temp=0``). The model
now adds the normal tails of the two lobes, and of the two write directions, each close to
normal, and gives a bound past 5.93 sigma.

Heavy write tail at sf, 0.8 V, 0 C
----------------------------------

One write direction at sf, 0.8 V, 0 C has a skew of -0.85 to -1.03 and its worst instance 4.9 to
5.7 sigma below its mean (seeds 2 and 1, ``make datasheet``). A normal tail there would be a guess,
so the model prints heavy_tail = 1 and neither a figure nor a bound at that point.

Periphery leakage deck without the retention pin
------------------------------------------------

When ret was added to the periphery, the model's periphery leakage deck (model_power) still called
the subcircuit with the old port list, so its ports no longer matched. This was found by reading
before any run, and the deck now holds ret low as the locked benches do.

Mask storage in latches failed the flow's clock-gating checks
--------------------------------------------------------------

The mask's sixteen registers were first to be kit latches, and the address, data and masked flag
with them, each transparent while the clock is low before a start edge and closed from that edge
on. That cut the sequencer from 1,936 to 1,404 transistors and passed the sequencer's testbench,
but the flow's timing failed: OpenSTA infers a clock-gating check on each latch enable (a nor of
clk and the request), which requires the request to settle before clk falls, and the constraints
let we, re and bm arrive at the falling edge. The slow corner gave -1.90 ns on the mask's enable
and -0.84 to -0.88 ns on the others, and a variant with the masked flag as a flip-flop still gave
-1.62 ns. Passing would have meant removing those checks, so the registers stay flip-flops. The
cost is the standby figure below its budget and the CPU time of every system deck (doc/cpu_time.rst).

Underdrive cut below the retention cut
--------------------------------------

The first underdrive cut of the write wordline driver sat between the retention cut and the output
PMOS. Under ret the node between the two cuts kept its charge, and when the driver turned on it
lifted the row strip's wwl15 to 28 mV at tt and 41 mV at ff. With the underdrive cut on the vdd
side of the retention cut, and a retention cut of its own for the weak leg, the peak is 5.5 and
7.7 mV (``sim wordline_strip tt,ff``).

Energy deck past its time limit
-------------------------------

With the masked write and the idle cycles before it, the energy deck, which runs the sparse solver,
ran past its 10-minute limit at tt, and signoff stopped it (``sim energy tt``). With the limit at
25 minutes the same run took 10.5 CPU minutes.

Unmasked access over its energy budget
--------------------------------------

The write driver's first enable gating used predrivers with 1.20 um series PMOS, which tripled the
gate load on each column's d and doubled it on db. An unmasked access then cost 3.4275 pJ at tt,
1.2 V against 3.3683 pJ before the mask, 59 fJ more against a budget of 50 fJ (``sim energy tt``,
extracted array). With the series PMOS at 0.60 um, the width of the inverters they replaced, the
access costs 3.4081 pJ, 40 fJ more, of which the sequencer's masked flag and mask gate take about
half.

far_cell_slow lost its time step at ss, 0.9 V with the mask's devices
-----------------------------------------------------------------------

In the first clean-clone CI run with the mask (commit 62eae7f), far_cell_slow at ss, 0.9 V stopped
with "Timestep too small" 721 ns into the run, 1.2 ns after a falling clock edge, at a node inside
the clock buffer, and gave no figure. The other nine points passed. The same run.sp failed the
same way in ngspice alone, at a 500 ps maximum step it failed earlier (196 ns, also after a
falling edge), and ``maxord=3`` did not help. ``reltol=5e-4`` and the sparse solver in place of
KLU both finished it with every bit right, in 5,823 and 4,707 time points. The deck now runs
the sparse solver, as the energy deck does for a loss of the time step under KLU, and keeps the
specification's tolerances.

Periphery leakage deck of the model unsettled with the mask
-----------------------------------------------------------

The model's periphery leakage deck (model_power) releases its .ic states and requires the supply
current to hold within 0.5% over the second half of a 20 ns transient. With the mask the current at
0 C moved from 53.3 to 41.1 nA over that half at tt, and from 206.5 to 196.4 nA at ff, so the bench
stopped with an error (``sim model_power tt,ff``). A 400 ns run of the same deck at tt, 0 C gave
33.1 nA at 50 ns, 30.3 nA at 100 ns and 28.2 nA at 400 ns, still falling.

A 200 ns run of the deck at tt, 0 C with every node written out showed one node moving in each of
the mask's 16 registers, net7 of the kit flip-flop, between the two PMOS of the master's clocked
feedback. It started at 1.43 V with vdd at 1.2 V and fell to 1.36 V at 20 ns and 1.29 V at 200 ns.
No other node moved by more than 0.1 mV. The deck started every flip-flop's master holding 0, but
the mask's registers take bm, which the deck holds high as the standby bench does, and their
masters are open while the clock is low. Each master flipped at once, the rise of its inner node
lifted net7 through the gate of the feedback PMOS, and with both PMOS off the node then leaked down
over microseconds.

The deck now starts each master at its own input, so the mask's masters hold 1. In the same 200 ns
run the current then stayed at 27.51 nA from 10 to 200 ns, and net7 at 1.132 V. ``sim model_power
tt`` runs to its end again, with the periphery at 27.51, 49.32 and 204.04 nA at 0, 27 and 70 C,
each steady to 0.001% over the second half. The periphery deck alone at ff, run by hand with the
bench's header at that corner, holds to 0.001% too (137.4 nA at 0 C, 1,318.9 nA at 70 C).

Sequencer block over the standby row with hold cells
----------------------------------------------------

The first routed block of the macro's width buffered its clock nets only past the fanout limit,
so its registers were not balanced, and hold repair added 25 sg13g2_dlygate4sd1_1: 16 on bm,
whose registers sat three clock gates below clk, and 9 on outputs of the registers clocked first,
whose hold budget counted from the mean arrival. With that block in every bench the standby deck
gave 2.132 uA at ff, 1.32 V, 70 C, over the row's 2 uA, and read_delay 2.181 ns at ss, 0 C.

The mask gate now hangs off the capture clock beside the data gate, and output hold counts from
the clock pin, since no register samples an output on clk (doc/sequencer_flow.rst). The block
then needs no hold cell, and with sg13g2_buf_1 as its clock buffer it gives 1.974 uA of standby
and 1.982 ns of read delay (``sim standby ff``, ``sim read_delay ss --at temp=0``).

Slow masked write flipped column 15 in one time step
----------------------------------------------------

In the first CI run with the routed sequencer, masked_write_slow at ss, 0.9 V found 15 bits
wrong: the 15 other cells of column 15 all held 0 at the end in place of 1. A hand run of the same
deck with the column's nodes written out showed all of them flip within one 1 ns time step, from
261.5 to 262.5 ns, while the second write's wordline on row 15 rose. Their own wordlines stayed
below 5 mV, and wbl15 at vdd with wblb15 low held each of them toward the value it stored, so no
current in the circuit could flip them. The step had grown to the deck's 1 ns maximum over the
wordline's edge, which the breakpoint grid covered only for the read, so the flip is taken as the
solver's, settling the bistable cells on their other side within that step. The deck from before
the operating point change failed the same way on the routed sequencer, and CI2's deck on the
synthesised sequencer had passed.

The slow masked-write deck now puts the read's 50 ps breakpoint grid over the rise and fall of
each write wordline too.

far_cell_slow's time step lost again at tt, 0.9 V
-------------------------------------------------

In the same CI run far_cell_slow at tt, 0.9 V stopped with "timestep too small" at 1.071 us in
the clock buffer (net1 of sg13g2_buf_4), on the sparse solver, with the faster operating point
(source stepping at once, qb as a starting guess). The deck with both nodes of each cell held and
the plain Newton iteration first ran the same point through with every bit right, on the same
netlist (``sim far_cell_slow tt --at vdd=0.9``), as it had run ss, 0.9 V. far_cell_slow keeps
that operating point.

Standby over the row once the pins or registers hold ones
---------------------------------------------------------

The standby deck holds din and addr at 0 and never writes, so its data registers hold and see 0,
the state in which a sg13g2_dfrbpq_1 leaks least (13.0 nA at ff, 1.32 V, 70 C, against up to
19.1 nA with D and Q apart). With every cell storing 1, standby after a write of 0xFFFF with din
left at 0xFFFF gave 2.041 uA, a read followed by addr 15 and din 0xFFFF 2.095 uA, and a fully
masked write followed by din, bm and addr all ones and mode 1 2.107 uA, against the row's 2 uA
(``sim standby_states ff --at state=1,2,3``). The sequencer drew about 1.09 uA of the last, its 47
flip-flops 0.80 uA, so the periphery left no room for the registers' states.

The flip-flops stay, since the capture registers must hold write data one cycle past the write
wordline, which latches open before the next start edge would break. The periphery's devices that
are off in standby were lengthened instead: the write drivers' PMOS, the decoder's and the output
latch's to 0.15 um, and each wordline driver's two output PMOS to 3.20 by 0.18 um, the drive of
2.00 by 0.13 um. wwl_en, lat and underdrive moved to sg13g2_buf_2. State 3 then gave 1.937 uA and
the standby deck 1.803 uA, with read_delay at ss, 1.08 V, 0 C 18 ps slower. A header PMOS on each
wordline driver's pull-ups, off while its row is not selected, saved about as much as the longer
output PMOS and little more on top of them, for a large gate switched on every access, so it was
left out.
