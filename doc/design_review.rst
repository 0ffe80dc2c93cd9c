Design review
=============

The plan was reviewed against the specification before design work. Each finding below was
worked as a concrete failing case, and the plan was fixed where the case held. The table keeps
the result and the test or run that covers each case now. Severity is that of the case against
the plan. A run named as pending is listed in signoff/pending and has not passed yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The Icarus reset test sees unknown capture registers and phase counter after eight idle
       clocks, because no start edge comes with the enables low.
     - serious
     - The phase state is a shift chain loaded by start, which flushes to idle from any state.
       Outputs to the array are gated by the phase state, the address by busy and the data by a
       write in progress.
     - sequencer_bench (reset test from unknown state, eight idle clocks, every output known and
       inactive)
   * - R2
     - Clocking every capture flip-flop every cycle costs about 3.2 pJ an access and 20 uA in the
       slow mode.
     - serious
     - Only the phase chain is clocked every cycle. Capture flip-flops are clocked once an
       access through the kit's clock gate, and din only on writes.
     - energy_per_access and slow_mode_current rows; the energy bench prints the logic, array
       and output shares
   * - R3
     - One checkerboard run over every row does not finish within 30 minutes.
     - serious
     - The checkerboard row runs eight decks (pattern by quarter of the rows), each preloading
       the other rows with ``.ic`` and checking every cell at the end. The maximum step is 100 ps.
     - checkerboard; CPU time of every bench in doc/cpu_time.rst
   * - R4
     - Kind models runs no DRC, LVS or extraction, so a drawn array with a rule fault would pass.
     - serious
     - The drawn array gets a configuration of kind analog, signoff/sram_array.toml, with a row on
       the array alone.
     - ``signoff run signoff/sram_array.toml``: DRC with no error, LVS match of 2,080 devices and
       99 ports, capacitance extraction, array_standby at ff, 1.32 V, 70 C on the extraction, and
       the planted fault precharge_rbl_via (a via left out of the precharge row) failing LVS
   * - R5
     - Precharge off and read wordline on are launched by the same edge, so the read stack can
       fight a precharge device that is still on.
     - minor
     - The read wordline is the NAND3 of sel, rwl_en and the buffered pch_b in the wordline
       driver.
     - read_delay prints pch_to_rwl_ps, from pch_b to the far read wordline, both at 50%
   * - R6
     - The keeper ratios were budgeted at corners that are not the worst.
     - minor
     - Keeper against read at most 1/5 at ss and sf, 0 and 70 C, 0.9 and 1.08 V. Keeper against
       the leakage of 15 cells at least 10 at ff and fs, 70 C, 0.9 and 1.32 V.
     - read_path bench with the project rows keeper_read_ratio and keeper_leak_ratio
   * - R7
     - A power-up state inside a write can finish that write over preloaded cells.
     - minor
     - Benches preload the array with ``.ic`` and start with eight idle cycles. The end check of
       every cell catches a stray write.
     - checkerboard and far_cell end checks of the stored values
   * - R8
     - A read bitline floats after a read once the clock stops, and settles at mid-rail with the
       sense stage conducting.
     - serious
     - Precharge is on from the falling edge after an access ends through every idle period.
     - standby: the last access reads a checkerboard row, the clock stops low and the current is
       averaged after 100 ns
   * - R9
     - With a registered busy flag an access takes five cycles and a one-cycle request is
       dropped.
     - medium
     - Requests are sampled on every edge at which the sequencer is idle or in the last cycle of
       an access.
     - sequencer_bench (back-to-back one-cycle requests); far_cell_fast and far_cell_slow
   * - R10
     - The far-cell sequence always put a write before the read that must stay high.
     - medium
     - The far-cell benches read a discharging cell of column 15 and then the far cell storing
       the other value, back to back, and the reverse.
     - far_cell_fast and far_cell_slow at every corner
   * - R11
     - The read polarity was fixed nowhere.
     - minor
     - q sits on the wbl side, d = 1 writes q = 1, the read buffer is gated by q, the latch does
       not invert.
     - checkerboard
   * - R12
     - With no clock buffer of its own the clock current of the macro is drawn from the bench
       supply.
     - minor
     - The clock pin drives a kit buffer on the logic supply, which veescaledsram ties to vdd.
     - energy and slow_current, which count the clock in vdd

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Write data rests at 0 between accesses, so a cell storing 1 faces the full supply across
       both write access devices and the upper read device. A standby bench with checkerboard
       data reads low against an array of ones.
     - serious
     - The standby bench preloads every cell with 1 except the row that its last access reads,
       which holds checkerboard data. One cell leaks 1.75 nA storing 1 and 0.73 nA storing 0 at
       ff, 1.32 V, 70 C.
     - standby at ff, 1.32 V, 70 C on the extracted array (1.43 uA, ``sim standby ff``);
       array_standby writes every cell with 1 through the ports before it measures
   * - S2
     - A host that stops the clock after the four pulses of a fast access leaves the macro in
       the latch phase with precharge off, so discharged read bitlines float.
     - serious
     - The clock may stop only after the falling edge that follows the rising edge ending the
       access (five pulses from the start edge fast, nine slow), which the README states.
     - standby stops the clock low exactly at that falling edge and averages the current 100 ns
       later
   * - S3
     - A phase chain gated once it has cleared never opens its gate after a power-up with the
       chain clear and the precharge state off, so precharge stays off until the first access.
     - serious
     - The phase chain is clocked on every cycle while idle and the precharge state on every
       falling edge, neither through a gate that idle can close. The slow mode alone gates the
       chain on every second cycle during an access.
     - sequencer_bench: every one of the 1,024 binary states of the control registers, the clear
       chain with precharge off among them, is idle with precharge on within eight clocks

Cases of the review of the whole-macro landing
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - Two clean-clone CI runs took 39 and 41 minutes and 269 CPU minutes on the schematic,
       before the extraction, the array's own configuration and the model were added, while CI
       stops at 120 minutes on a machine that may have two cores.
     - serious
     - Every CI run is budgeted in doc/cpu_time.rst. Benches that preset the sequencer idle
       start one cycle before the first access, low_voltage runs at a 1 ns maximum step,
       far_cell_slow at 1 ns with a 50 ps breakpoint grid over each read, and the two
       configurations run at the same time. Each step was tried at every point of its deck.
     - a clean-clone CI run with an empty HOME: 216 CPU minutes and 29 minutes of wall time,
       SIGNOFF PASS for sram_array and SIGNOFF OPEN for veescaledsram with only the model's row
       open; 16 minutes over the 200-minute aim, with each lever's gain in doc/cpu_time.rst (a
       later run of the same decks took 235 CPU minutes and 32 minutes)
   * - V2
     - The stretch row low_voltage had no bench in the configuration, because its deck ran only
       under a make target.
     - minor
     - The bench is named low_voltage and runs in CI at a 1 ns maximum step, tried against
       100 ps at its point.
     - low_voltage at ss, 0.8 V, 0 C: 0 of 63 bits wrong, no level moved by 0.001% of vdd, 7.0
       CPU minutes in place of 33.3 (doc/cpu_time.rst)
   * - V3
     - A transistor-level runner of the synthesised sequencer had no row, while every system
       bench runs the same netlist at every corner.
     - minor
     - The runner and its tests were removed.
     - far_cell_fast and far_cell_slow at every corner, which run the synthesised netlist with
       the rest of the macro
   * - V4
     - The logic takes most of an access's energy, over its budget, and one figure a cycle cannot
       tell the clock that runs every cycle from the phase chain's steps.
     - medium
     - The energy bench prints, split by supply, one idle cycle (the chain stepping) and the
       second cycle of a slow read (the chain's gate closed). doc/sequencer.rst gives where the
       clocked energy goes.
     - energy at tt on the extracted array, CI run: 298.9 fJ from the logic supply on an idle cycle and
       189.9 fJ on a gated slow cycle
   * - V5
     - The benches preload 512 storage nodes with ``.ic`` by their schematic names, which might
       not reach the nodes of the extraction.
     - serious
     - The cell's storage nodes are nets of sram_array (xr0c0_q and so on), which the
       extraction keeps, and an ``.ic`` on a missing node fails the run.
     - read_delay at tt on the extracted array reads row 15, preloaded by ``.ic`` and never
       written: 0 of 16 bits wrong at 0 C and at 70 C (``sim read_delay tt``)
   * - V6
     - No mismatch run covered the read path, where the keeper, the read stack and the sense trip
       must agree in every column.
     - serious
     - Three rows of the project's own run read_path with 25 fixed-seed mismatch samples at its
       worst points, every sample holding.
     - read_path: keeper to read current at most 0.063 (sf, 0.9 V, 0 C), keeper to leakage at
       least 62.4 (ff, 0.9 V, 70 C), 0 bits wrong in all 50 samples (``signoff sim
       signoff/veescaledsram.toml read_path``, 17.2 CPU minutes for its 62 runs)

Cases of the review of the layout and model plan
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - The model's energy counted the phase chain on every slow cycle, while the chain steps only
       on every second cycle of a slow access, so one clocked term a cycle overstates the
       slow-mode current.
     - serious
     - E_access splits the clock that runs every cycle (E_clock, from the energy deck's gated
       slow cycle) from the chain's steps (E_step, the idle cycle less E_clock), four steps an
       access in either mode and one an idle cycle.
     - model_power at tt, 0.95 V (``sim model_power tt --at vdd=0.95``): 12.85 uA from the model
       against 13.3 uA from slow_current (CI, extracted array), 3.4% under it; one clocked term
       on each of the 8 cycles gives 14.38 uA, 11.9% over the model and 8.1% over the bench
   * - M2
     - With a margin of 30 sigma, 1 - (1 - P_bit)^256 is exactly 0 in double precision for any
       P_bit under about 1e-16, so the array's failure probability would print as 0 and its log
       plot would be empty.
     - serious
     - model.py keeps the normal tail and the array's figure in logarithms, the latter as
       -expm1(256 log1p(-P_bit)), with the asymptotic series of the tail beyond 37 sigma.
     - tests/test_model_probability.py: P_bit = 1e-20 gives 2.56e-18 by both routes, and a
       30-sigma margin gives a finite array figure where the plain form is 0; the supply sweep
       of ``make datasheet`` gives a finite log10 P_array at every corner and supply, the highest -47.7
       (write, sf, 0.8 V, 0 C), drawn in doc/figures/failure_sweep.png
   * - M3
     - A read-buffer device at half width, the fault first planned, moves the read delay by about
       8%, since the control path is most of it, so the model and its extracted reference move
       together inside 15% and no row fails.
     - serious
     - The planted fault is the half keeper typed 0.20u long in place of 2.00u
       (tests/faults/keeper_short.patch), which fails keeper_read_ratio on read_path and moves
       the model's net read current.
     - the [[fault]] keeper_short in CI; with the patch applied, ``sim read_path ss,sf`` gave
       keeper_read_ratio 0.25 to 0.43 against its 0.2 limit at all eight points, and ``sim model
       sf`` gave I_keeper 19.5 uA in place of 2.3 uA and I_read less I_keeper 39.0 uA in place of
       56.2 uA, moving the model's read delay from 1.510 to 1.583 ns while the extracted read,
       whose keeper is drawn at 2.00u, stayed at 1.502 ns

Cases of the review of the retention supply
-------------------------------------------

The plan of the specification's later release was reviewed against the design as built before
the retention supply was drawn. The cases of its first part, the retention supply, and the runs
that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - W1
     - vdd left floating by an open switch while vddr falls to V_ret: vdd holds its level for
       milliseconds, ret at V_ret leaves the cut PMOS on and the clamp near its threshold, and an
       active driver raises its wordline while the write drivers still hold the bitlines.
     - serious
     - Supply order: vddr leaves vdd's level only once vdd is below 0.2 V and is back at it before
       vdd passes 0.2 V on exit, and vdd is never left floating above vddr (doc/datasheet.rst,
       Retention).
     - wordline_strip with ``violate=1`` (vdd held at 1.32 V while vddr and ret fall to 0.45 V,
       row 15's driver active), run once at ff (``sim wordline_strip ff --at violate=1``): the
       highest wordline reached 1,162 mV and all 16 bits of row 15 were overwritten, which is
       what the supply order prevents
   * - W3
     - A whole-macro retention run preloads the cells and presets the sequencer, and ngspice
       resolves a supply ramp into one state, so every wordline stays near 0 V with the clamps
       removed and the check cannot fail.
     - serious
     - The wordline row runs on the row strip with row 15's driver held active through vdd's fall
       and rise, and a planted fault in the ret gating must fail it.
     - wordline_strip and wordline_strip_cells at every corner (CI); the fault wordline_cut_on
       (both cut gates on vss) fails wordline_strip
   * - W4
     - CI was 208 to 253 CPU minutes before the retention supply, and the new devices and rows on
       whole-macro decks at five corners would take it near 300, about 150 minutes on a 2-core
       machine.
     - serious
     - The new rows run on small decks (the row strip, the hold bench at V_ret, the retention
       current at five corners, the whole-macro sequence at tt only), each costed before it was
       built, and the slice lumps the load cells of the rows that its decks never raise.
     - the clean-clone CI run of commit 5730cc6 (doc/cpu_time.rst): 210.8 CPU minutes and 29.9
       minutes of wall time, against 223.5 and 32.8 before the retention supply; the new rows and
       fault took 13.4 CPU minutes and the lumped slice saved about 25

Cases of the review of the bit-write mask
-----------------------------------------

The second part of the later release, the bit-write mask with the wordline underdrive, was
reviewed with the retention supply. Its cases and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - W2
     - A masked write without the assist: at 0.9 V, fs or ff and 70 C, the half-selected cell's
       square, mean minus four sigma, was expected near zero; a separate assist pin changed
       during an access would move the wordline within a write.
     - serious
     - No assist pin. Every write with any bm low runs with the underdrive, selected by a masked
       flag that the sequencer captures on E0 and holds for the access.
     - half_select_margin at every corner, with the full wordline printed beside it: 116.2 mV
       worst with the assist, 94.2 and 96.8 mV at the full wordline at fs and ff, 70 C, so the
       case held in part (under the limit, though not near zero);
       assisted_write_margin at every corner, 0 C; masked_write_slow at every corner and
       masked_write_fast at ss and sf (CI); the fault sequencer_underdrive_inverted (the
       underdrive on unmasked writes and off on masked ones) fails sequencer_bench
   * - W5
     - 16 capture flip-flops clocked on every write add 0.29 to 0.50 pJ a write, and with their
       gates leak about 0.3 uA at ff, 1.32 V, 70 C, taking standby from 1.43 to about 1.75 uA.
     - serious
     - The mask's registers are clocked only on masked writes behind their own clock gate, and
       one masked flag is captured on every write. Storage smaller than a flip-flop was tried and
       failed the flow's timing (doc/failures.rst).
     - energy and standby (CI): an unmasked access costs 3.408 pJ, 0.040 pJ more than before the mask
       (budget 0.05 pJ), a masked write 9.10 pJ; standby is 1.918 uA against the budget of 1.8 uA,
       missed and listed in signoff/pending (row 2 uA met)

Lesser cases: the captured enables rest high between accesses, so the write drivers rest with
wbl low and wblb high (sequencer_bench's reset test and its rest test of the mask); the masked writes run in decks of their own,
not in the decks of locked rows; the step tracks NMOS strength, 58 mV at fs, 70 C against 44 mV
at sf, 0 C at 0.9 V (``sim wordline_level``); the margins take the level's mean plus or minus four
sigma from a 200-driver mismatch run at their own corner, the end of the spread that is worse for
each.

Cases of the review of the whole macro drawn
--------------------------------------------

The plan of the whole macro drawn, with its views, was reviewed against the design as built.
Its cases and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - The sequencer that the flow would draw was not the one that every bench simulated: the
       flow synthesised again and routed 304 cells with port buffers, thirty tie cells and a
       balanced clock tree, while the benches ran rtl/synth.sh's netlist.
     - serious
     - One netlist. ``make sequencer`` places and routes rtl/synth.sh's netlist and writes the
       sequencer's SPICE from the flow's final netlist, which every bench, the model and the
       sequencer_flow rows use. The flow buffers no port, keeps one tie cell, and buffers a clock
       net only past the fanout limit. The mask gate moved off the data clock and output hold
       counts from the clock pin, so the block needs no hold cell.
     - the routed block holds 121 cells (112 synthesised, 5 clock and 4 fanout buffers); with it,
       read_delay 1.982 ns at ss, 0 C, energy 3.481 pJ at tt, standby 1.974 uA at ff, 70 C and
       slow-mode current 13.71 uA at tt, 0.95 V (``sim BENCH CORNER``, doc/sequencer_flow.rst);
       the first routed block, with 25 hold cells, gave standby 2.132 uA, over the row, so the
       case held (doc/failures.rst)
   * - D2
     - The flow's block, about 114 um square with a TopMetal ring and routes up to Metal5, could
       not sit under the macro's channel or beside its Metal4 stripes.
     - serious
     - flow/config.mk draws a die of the macro's width (129.12 um by 40.32 um) with no ring, Metal1
       rails, routing on Metal2 and Metal3, 63% utilisation, inputs on the bottom edge and outputs
       on the top edge under the circuits that they feed, through to the GDS.
     - sequencer_flow (``sh flow/run.sh``): setup slack 0.711 ns (slow), hold slack 0.157 ns
       (fast), 0 route violations, 92 endpoints at each corner
   * - D3
     - With vdd up and ret high the sequencer still ran a read, so the latch opened on a read
       held off by the clamps and dout lost its word.
     - serious
     - The sequencer starts no access while ret is high (the circuit's half; the Verilog model
       follows with the macro). The datasheet states that ret changes only while idle.
     - sequencer_bench's test retention_requests (RTL in Icarus), and the fault
       sequencer_ret_dropped, which drops ret from the start condition and fails it (1 of 12
       tests, 907 mismatches)
   * - D4
     - CI could not absorb release 3 as costed: 388.7 CPU minutes after the mask, against a
       ceiling of 220 for a two-core machine.
     - serious
     - Every new run costed before it was built; levers on the system decks' operating point and
       run length kept where the figures and bits agreed, and looser tolerances tried and dropped
       (doc/cpu_time.rst).
     - the clean-clone CI run of commit 6c4702b: 424.8 CPU minutes and 61 minutes of wall time,
       green; the ceiling is missed and listed in signoff/pending, so the case holds
   * - D5
     - V_ret was set with the hold bench's idle bias of operation, wblb and rbl at the supply. In
       retention the write drivers and the precharge row sit on vdd, which is off, so both write
       bitlines and rbl are at 0 V, and a node storing 1 on the wblb side leaks through its access
       device against a pull-up at 0.45 V, worst at fs, 70 C.
     - serious
     - The hold bench takes the retention bias, every line at 0 V, with ``retention_bias=1``, and
       the row retention_hold_snm selects it. The row hold_snm keeps the idle bias and its read
       square. V_ret stays at 0.45 V.
     - retention_hold_snm at every corner at 0 and 70 C, seeds 1 and 2 (``sim hold_margin
       tt,ss,ff,sf,fs --samples 2 --at vdd=0.45 --at temp=0,70 --at read_square=0 --at
       retention_bias=1``) gives 124.62 mV worst (sf, 0 C), against 124.61 mV with the idle bias,
       and 126.83 mV at fs, 70 C against 126.85 mV. No point moved by more than 0.06 mV. At
       0.40 V, sf gives 98.5 mV at 0 C and 99.8 mV at 70 C, as before, so the case did not hold.
       The unit tests of the hold bench check both biases (tests/test_model_retention.py).
   * - D6
     - Standby over 2 uA at ff, 1.32 V, 70 C once pins or registers hold ones (2.107 uA).
     - serious
     - Periphery PMOS off in standby lengthened; three phase buffers on buf_2.
     - standby_states, three states, 1.937 uA worst (CI)
