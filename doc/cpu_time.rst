CPU time
========

The whole macro holds about 4,300 transistors with the bench drivers, and the periphery with the
slice about 3,300. With gear integration, ``reltol=1e-3``, KLU and a 100 ps maximum step, a fast
clock cycle of the whole macro costs about 6 s of CPU and the operating point with preloaded cells
about 30 s. Device evaluation is the cost, and every clock edge sets its own time points, so a
coarser maximum step gains little in the fast mode. The slow-mode benches pay for their quiet
25 ns cycles, which a 100 ps step holds to 250 time points each.

Runs of a CI run
----------------

CI stops at 120 minutes, and a machine may have two cores in place of eight, so the whole of
``.ci/run`` is held to 220 CPU minutes, which a two-core machine finishes within its 120 minutes,
and to 30 minutes of wall time on eight cores, with 200 CPU minutes as the aim. The table lists every run that CI
makes, the planted faults included. The measured minutes come from the clean-clone CI run with an
empty HOME of commit 5730cc6, the last before the bit-write mask (the runs with the mask are
measured in the sections below), as the time from each run's first file to the
last file it wrote (one thread each, eight at a time, so close to its CPU time). The last column
gives the same for the run before the retention supply (the run of 223.5 CPU minutes below).

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Measured minutes a run
     - Measured in all
     - In all, run before the retention supply
   * - make all, make test, make layout and make layout-rules
     - 1
     - not timed apart
     - about 2
     - about 3
   * - hold_margin: the hold_snm row with the read square, and retention_hold_snm without it
     - 30
     - 0.57 to 0.65, and 0.25 to 0.33
     - 11.6
     - 7.3
   * - write_margin
     - 10
     - 0.55 to 0.60
     - 5.8
     - 5.7
   * - sequencer_bench and sequencer_flow
     - 2
     - 0.03 and 0.80
     - 0.8
     - 0.9
   * - read_path, twelve keeper points and the mismatch rows
     - 112
     - 0.12 to 0.18
     - 14.8
     - 14.6
   * - checkerboard, extracted array
     - 8
     - 5.9 to 6.3
     - 48.6
     - 47.2
   * - far_cell_fast, slice
     - 10
     - 2.1 to 2.8
     - 24.3
     - 32.7
   * - far_cell_slow, slice
     - 10
     - 4.2 to 5.1
     - 46.7
     - 60.5
   * - read_delay, extracted array
     - 10
     - 1.4 to 2.4
     - 18.9
     - 16.6
   * - standby and energy, extracted array
     - 2
     - 2.9 and 5.2
     - 8.1
     - 7.8
   * - slow_current, extracted array
     - 1
     - 5.9
     - 5.9
     - 6.1
   * - low_voltage, slice
     - 1
     - 4.8
     - 4.8
     - 6.3
   * - model: blocks and the reference read of the extracted array
     - 5
     - 1.7 to 2.3
     - 9.9
     - 9.6
   * - wordline_strip, row strip
     - 5
     - 0.12
     - 0.6
     - not built
   * - retention_current, extracted array
     - 5
     - 0.18 to 0.20
     - 1.0
     - not built
   * - retention, extracted array
     - 1
     - 5.4
     - 5.4
     - not built
   * - faults bitcell_wide_pullup, sequencer_start_when_idle, keeper_short and wordline_cut_on
     - 24
     - 0.55, 0.04, 0.13 and 0.13
     - about 7
     - about 7
   * - signoff/sram_array.toml: DRC, LVS, extraction, array_standby and the layout fault
     - 1
     - 2
     - 2
     - 2
   * - total, as ``.ci/run`` prints it
     -
     -
     - 210.8
     - 223.5

The clean-clone CI run of commit 5730cc6 with an empty HOME took 210.8 CPU minutes (209.8 user and
1.0 system, as ``.ci/run`` prints them) and 29.9 minutes of wall time on eight cores (.ci/run
prints whole minutes, 29), with every step passing and SIGNOFF PASS for both configurations. About
2 CPU minutes of other runs (the row strip at the corner crossings, doc/corners.rst) shared the
machine in its first minutes. The retention supply added about 13 CPU minutes (its four rows
12.8 and the new fault 0.6, with the driver devices of every system deck within the run-to-run
spread), and the lumped slice won back about 25 on far_cell_fast, far_cell_slow and low_voltage, so CI is 13 minutes below the run before
it, within the 240-minute limit and 10.8 minutes over the aim of 200. On two cores the run would
take about 106 minutes, under CI's 120.

The run before it, of commit 03f5db6, took 209.6 CPU minutes and 31 minutes of wall time with the
same figures. Its wall time missed 30 minutes because signoff starts its runs in the order of the
rows, and the retention row, the longest run that the project's rows add, came last: it started
24.0 minutes into the sign-off and ended at 28.7, 2.7 minutes after every other run. With the
retention row first among the project's rows it started at 20.6 minutes and ended at 26.0, before
slow_current (26.3). A first CI run of the same benches, made while margin sweeps of the datasheet
shared the machine, took 235.0 CPU minutes and 47 minutes and failed far_cell_slow at ss, 1.0 V
(doc/failures.rst, slice operating point), which the gmin stepping of the slice decks mended.

Earlier runs before the retention supply: the clean-clone run of the landed project that preceded
it took 253 CPU minutes and 36 minutes of wall time, and three runs of the same benches in the
session that built the model took 223.5 (32.8 minutes of wall time), 221.5 (38.9, with two
setup_hold runs sharing the machine) and 208.6 CPU minutes (30.3).

What each lever gave, measured against the runs before it (details in the sections below):

.. list-table::
   :header-rows: 1

   * - Lever
     - Runs it touched
     - Before
     - After
   * - one idle cycle in place of eight where the sequencer is preset idle
     - read_delay, far_cell_fast, checkerboard, standby, slow_current
     - 3.0, 5.0, 9.2, 4.3, 8.8 minutes a run
     - 1.9, 3.2, 6.6 (extracted), 2.9 (extracted), 6.4 minutes a run
   * - 1 ns maximum step in the quiet cycles of the slow mode
     - low_voltage
     - 33.3 minutes, outside CI
     - 5.7 to 7.0 minutes, in CI
   * - 1 ns maximum step with a 50 ps breakpoint grid over each read's discharge
     - far_cell_slow
     - 9.8 to 11.0 minutes a run at 100 ps, 105 in all (first CI run)
     - 6.4 to 7.6 minutes a run, 70 in all
   * - both configurations at once
     - signoff/sram_array.toml
     - 2 minutes after the other configuration
     - inside the other configuration's wall time
   * - slow_current and the fast-mode decks at a coarser step
     - slow_current, read_delay
     - tried, not kept: slow_current's current moved 5.1% at 1 ns, and a 250 ps step cut a
       read_delay run by under 10%
     -
   * - source stepping for the operating point of the decks that preload every cell
     - checkerboard, read_delay, standby, energy, far_cell_fast, far_cell_slow, low_voltage and
       the model's reference read
     - 45 s of operating point in a read_delay run at ss
     - 28 s; read_delay 18.5 to 16.6 minutes in all
   * - far_cell_slow's breakpoint grid on its two discharging reads only, to 5 ns past the edge
     - far_cell_slow
     - 6.4 to 7.6 minutes a run, 70.2 in all
     - 5.4 to 6.8 minutes a run, 60.5 in all

Bit-write mask: runs costed before they were built
--------------------------------------------------

The mask adds two rows of margins, two masked-write rows on the slice and one planted fault, and
it adds devices to every system deck: 16 mask registers with their clock gate and the enable gates
in the sequencer (about 550 transistors if built of the sequencer's flip-flops, 32 transistors
each), 8 devices in each write driver, the underdrive devices of the 16 wordline drivers and 16
more pin drivers, about 750 transistors on the 4,300 of the whole macro (17%). Each new run was
costed here before it was built, from the measured cost of the decks it resembles.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Expected minutes a run
     - Expected in all
     - Basis
   * - masked_write_slow: slice, two masked writes and a read at 5 MHz
     - 5
     - 3.0
     - 15
     - far_cell_slow takes 4.2 to 5.1 minutes for six slow accesses at the same step
   * - masked_write_fast: slice, the same at 50 MHz
     - 2
     - 1.5
     - 3
     - far_cell_fast takes 2.1 to 2.8 minutes for six fast accesses
   * - assist_margin: wordline driver population and one cell population of 500 with the
       half-selected and write sweeps, two seeds, five corners, two rows
     - 20
     - 0.6
     - 12
     - a hold_margin run with its read square (four sweeps) takes 0.57 to 0.65 minutes
   * - the fault sequencer_underdrive_inverted, sequencer_bench once
     - 1
     - 0.05
     - 0.05
     - sequencer_bench took 0.03 minutes
   * - the new devices in every system deck
     -
     -
     - 25 to 32
     - 17% of the about 170 minutes of system decks, whose cost follows their devices
   * - total added
     -
     -
     - 55 to 62
     -

CI measured 210.8 CPU minutes before the mask, so the mask as costed brings it to about 270, over
the ceiling of 220 CPU minutes that a two-core machine holds within CI's 120 minutes. The system
decks' share is the part to cut: storage smaller than a flip-flop for the mask, and the runs that
the project's own rows add, are the levers, each measured below before it is kept.

Bit-write mask: runs measured
-----------------------------

CI with the mask is far over its ceiling. Two clean-clone runs of ``.ci/run`` with an empty HOME
were made on this eight-core machine. CI1, of commit 62eae7f, took 376.4 CPU minutes (375.2 user
and 1.2 system) and 56.8 minutes of wall time, and failed far_cell_slow at ss, 0.9 V
(doc/failures.rst). About 20 CPU minutes of other runs shared the machine in its first 25
minutes. CI2, of commit f3cfc63, with the sparse solver in far_cell_slow and the write driver's
smaller predrivers, is given below, with the machine to itself. The minutes of each bench are
the time from each run's first file to its last, eight runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before the mask (CI of 5730cc6)
     - CI1
     - CI2
   * - checkerboard
     - 8
     - 48.6
     - 84.1
     - 75.5
   * - far_cell_slow
     - 10
     - 46.7
     - 75.1 (one run stopped)
     - 92.0 (sparse solver)
   * - far_cell_fast
     - 10
     - 24.3
     - 46.1
     - 38.8
   * - read_delay
     - 10
     - 18.9
     - 41.6
     - 39.4
   * - model
     - 5
     - 9.9
     - 17.1
     - 17.4
   * - standby, energy and slow_current
     - 3
     - 14.0
     - 21.6
     - 20.8
   * - low_voltage and retention
     - 2
     - 10.2
     - 15.7
     - 14.9
   * - masked_write_slow and masked_write_fast (new)
     - 7
     - not built
     - 24.5
     - 23.4
   * - assist_margin (new)
     - 20
     - not built
     - 16.8
     - 15.9
   * - hold_margin, write_margin, read_path, wordline_strip, retention_current, sequencer
     - 169
     - 34.6
     - 41.6
     - 40.9

CI2 was green: SIGNOFF PASS for both configurations, every row met and every planted fault caught
(five on the macro's configuration, one on the array's). It took 388.7 CPU minutes (387.6 user and
1.1 system, as ``.ci/run`` prints them) and 54.6 minutes of wall time (.ci/run prints 54), against
210.8 and 29.9 before the mask: 169 CPU minutes over the ceiling of 220 and 25 minutes over the
wall-time aim. The faults took 6.1 minutes of the sign-off's wall time, and the build and tests
about 3 minutes.

Every system deck costs 45 to 110% more in CI2 than before the mask, where its devices grew by
35% or less. The same far_cell_fast run.sp at tt, 1.08 V took 158 s in ngspice alone against 118 s
before the mask (matrix load 132 against 99 s, 12,048 against 8,732 equations, the same 9,600
Newton iterations), and 255 s in CI1 with seven other runs beside it. So the growth in CI is
the devices' own cost times a contention between the eight runs that has grown with them, and
a machine with two cores, running two at a time, is expected to see less of the second. The
mask's own rows cost 39 CPU minutes against 30 costed, and the system decks about 125 more
(far_cell_slow's sparse solver included) against the 25 to 32 costed.

Levers tried:

- the mask's registers, address, data and masked flag as kit latches (1,404 transistors in the
  sequencer against 1,936): the flow's timing failed (doc/failures.rst), so not kept;
- the write driver's predrivers at 0.60 um in place of 1.20 um: kept for energy, and they shrink
  the decks' devices only slightly;
- each assist_margin row skips the other row's sweeps: kept, 16 against about 25 minutes;
- the read path's mismatch samples as populations in one deck: not built, because a read_path run
  spends 5.6 of its 6.7 s in analysis, so joining runs would save little.

The remaining levers are the ones that the architecture gives the first part of release 3 (the
read path's samples, the checkerboard's operating points, idle cycles and the flow's cells),
and none of them would win the 170 CPU minutes that separate CI2 from the ceiling. CI stays
listed in signoff/pending until it fits.

Sequencer block: runs costed before they were built
---------------------------------------------------

The sequencer drawn by its flow becomes the netlist of every system deck, the flow runs once in
the serial build, and one planted fault is added. The landing CI run of commit 057039e, the last
of the bit-write mask, passed in 52.4 minutes of wall time (its CPU time is not on record); CI2
above, 388.7 CPU minutes and 54.6 minutes, is the base. Each new run was costed here before it
was built.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Expected minutes a run
     - Expected in all
     - Basis
   * - the flow to its final stage and GDS, in ``make sequencer``
     - 1
     - 2 to 4
     - 2 to 4
     - the flow to detailed route took 0.8 minutes as the sequencer_flow bench; the final stage
       adds fill and the GDS
   * - sequencer_flow, timing and route violations of the built block
     - 1
     - 0.5
     - 0.5
     - the two timing sessions of today's bench, without the flow
   * - the fault sequencer_ret_dropped, sequencer_bench once
     - 1
     - 0.05
     - 0.05
     - sequencer_bench took 0.03 minutes
   * - retention_hold_snm with both write bitlines and rbl at 0 V
     - 10
     - 0.3
     - 3
     - the same sweeps as today's row, with other bias levels
   * - the flow's clock tree, hold buffers and tie cell in every system deck
     -
     -
     - 5 to 15
     - with no port buffers and one tie cell, about 10 to 30 cells (100 to 300 transistors) on the
       1,936 of the sequencer and about 5,000 of the whole macro, 2 to 6% of the 330 minutes of
       system decks
   * - total added
     -
     -
     - 11 to 23
     -

CI must therefore lose about 180 to 190 CPU minutes to reach its ceiling of 220. The levers tried
and the runs they touched are given in the next section.

Operating point and run length of the system decks
---------------------------------------------------

Each lever below was measured on the deck that ``signoff sim`` writes for one point on the current
netlists (``signoff sim signoff/veescaledsram.toml BENCH --corner CORNER --at ... -j 1``),
the run.sp then run in ngspice alone with one thread and ``rusage all`` after the transient. The
deck before and the deck after ran at the same time, one each on two cores, while other work shared
the machine, and the seconds are user and system time from ``time``. The netlist of the sequencer
already differs from CI2's (it takes ret), so the figures are compared between the two decks of a
pair, and CI2's values are given where the bench prints them.

An operating point iteration of a whole-macro deck costs far more than a transient one. In the
checkerboard deck (tt, pattern 0, quarter 0, stopped 0.5 ns into the transient) an operating
point iteration took 0.44 s of matrix load against 0.04 s for a transient iteration. Two causes
were found. ngspice first tries the plain Newton iteration, which never converges on a deck whose
sequencer is preset idle, and spends 100 iterations on it before it starts stepping. And every
``.ic`` node adds to the cost of each operating point iteration: with qb no longer held, 288 held
nodes in place of 544, the same iterations took half the time.

.. list-table::
   :header-rows: 1

   * - Checkerboard deck to 0.5 ns
     - Newton iterations
     - Analysis seconds
     - Result
   * - as generated: plain Newton iteration, then source stepping
     - 338
     - 178.8
     - reference
   * - ``noopiter``: source stepping at once
     - 237
     - 91.6
     - the same operating point at every printed node
   * - ``noopiter``, q held with ``.ic`` and qb given as ``.nodeset``
     - 238
     - 42.8
     - every printed node (2,323 nodes) within 28 nV of the reference
   * - ``noopiter``, q held and qb left free
     - not finished
     - over 360
     - source stepping stopped by hand after 6 minutes
   * - ``noopiter srcsteps=4`` and ``srcsteps=10``: fixed source steps
     - failed
     - 24 and 75
     - source stepping and ngspice's transient fallback both failed

With q held, the cell's inverter sets qb, so the operating point is the same. The generated decks
now hold q alone and give qb as a starting guess, and a deck whose sequencer is preset idle sets
``noopiter``. checkerboard, read_delay and far_cell_fast now end half a cycle after the last
access's closing edge, a cycle earlier than before, because every read is checked a quarter cycle
after that edge and the cells are now checked at the same time.

.. list-table::
   :header-rows: 1

   * - Bench and point
     - Levers
     - CPU seconds before
     - After
     - Figures before
     - After
     - Kept
   * - read_delay, ss, 1.08 V, 0 C
     - ``noopiter`` alone (signoff sim before, the deck alone after)
     - 180.4
     - 151.6
     - delay_ns 1.98258, pch_to_rwl_ps 385.307, bit_errors 0
     - the same
     - yes
   * - read_delay, ss, 1.08 V, 0 C
     - ``noopiter``, qb as ``.nodeset``, run ends at 30 ns in place of 35 ns
     - 214.0
     - 135.0
     - delay_ns 1.98258, pch_to_rwl_ps 385.307, bit_errors 0 (CI2 1.935)
     - the same
     - yes
   * - checkerboard, tt, pattern 0, quarter 0
     - the same three, 170 ns in place of 175 ns
     - 621.5 (101 s of operating point)
     - 548.0 (41 s)
     - bit_errors 0 of 320
     - bit_errors 0 of 320, every read and cell level within 3 uV
     - yes
   * - far_cell_fast, ss, 1.08 V
     - the same three, 130 ns in place of 135 ns
     - 270.0
     - 256.4
     - bit_errors 0 of 95, rd1_sout15_ns 1.97483, rd4_sout15_ns 1.97512, rd2_rbl15_min_v 1.06887
     - the same to six digits, every level within 0.6 uV
     - yes
   * - standby, ff, 1.32 V, 70 C
     - ``noopiter`` and qb as ``.nodeset``
     - 290.1
     - 229.4
     - idd_ua 1.94284 (CI2 1.91813), bit_errors 0
     - idd_ua 1.93801 (-0.25%), settled_ns 47.9 to 47.4
     - no: the row's figure moved
   * - energy, tt, 1.2 V, 27 C
     - qb as ``.nodeset`` (its operating point converges without stepping)
     - 586.9
     - 589.1
     - access_pj 3.43918 (CI2 3.40811), bit_errors 0
     - every printed figure the same
     - no: nothing gained
   * - slow_current, tt, 0.95 V
     - ``noopiter`` and qb as ``.nodeset``
     - 493.4
     - 493.1
     - idd_ua 13.6080
     - idd_ua 13.6079
     - no: nothing gained
   * - retention_current, ff, 70 C
     - qb as ``.nodeset``
     - 13.8
     - 13.0
     - idd_ua 0.115342 (CI2 the same), cells_holding 256
     - the same
     - no: within the spread of a run
   * - far_cell_slow, ss, 0.9 V
     - ``noopiter`` and qb as ``.nodeset``
     - 607.5 (27.0 s of operating point)
     - 565.2 (13.9 s)
     - bit_errors 0 of 95, rd1_sout15_ns 3.63002, rd4_sout15_ns 3.62581, rd2_rbl15_min_v 0.891252
       (CI2 3.66315, 3.66217 and 0.891255)
     - the same to six digits
     - yes
   * - masked_write_slow, ss, 0.9 V
     - ``noopiter`` and qb as ``.nodeset``
     - 298.2 (17.5 s of operating point)
     - 254.4 (11.4 s)
     - bit_errors 0, far_half_select_q_max_v 0.0820239, wwl15_level_v 0.850276,
       quiet_wordline_max_v 4.369 mV
     - bit_errors 0, 0.0820237, 0.850276, 4.288 mV
     - yes
   * - masked_write_fast, sf, 1.08 V, 0 C
     - ``noopiter`` and qb as ``.nodeset``
     - 136.4 (13.7 s of operating point)
     - 143.7 (10.5 s)
     - bit_errors 0, far_half_select_q_max_v 0.129913, wwl15_level_v 1.02578
     - the same
     - yes
   * - low_voltage, ss, 0.8 V, 0 C
     - ``noopiter`` and qb as ``.nodeset``
     - 488.6 (23.2 s of operating point)
     - 510.3 (11.6 s)
     - bit_errors 0 of 63, quiet_wordline_max_v 0.307 mV
     - the same, every read and cell level within 1 fV
     - yes
   * - retention, tt
     - ``noopiter`` and qb as ``.nodeset``
     - 497.7 (104.8 s of operating point)
     - 438.1 (36.3 s)
     - bit_errors 0 of 544 (CI2 0), hold_one_min_v 0.449987, wordline_max_v 0.428 mV
     - the same
     - yes
   * - far_cell_slow, ss, 0.9 V
     - KLU in place of the sparse solver (signoff sim before, the deck alone after)
     - 475.0
     - 420.3
     - bit_errors 0, rd1_sout15_ns 3.63002, rd4_sout15_ns 3.62581
     - the same
     - no: see below

Where a lever leaves the transient as it was, the transient seconds of the two decks of a pair show
the spread of the shared machine. The masked_write_fast pair took
the same 5,955 Newton iterations and its transient 118 s before and 128 s after, and the
masked_write_slow pair 275 s and 237 s, so for the slice decks only the operating point's seconds
are the lever's. In masked_write_slow the new operating point moved the time points by a little
(11,154 Newton iterations against 11,080), and with them the sampled peak of the lumped wordlines,
which no row judges. standby keeps both nodes held and the plain Newton iteration, because its
window opens while leakage still settles some nodes and its idd_ua moved by 0.25%. energy and
slow_current keep them too, since they gained nothing, and so does retention_current, whose
operating point converges at once. The new checkerboard deck also gave bit_errors 0 of 320 at tt,
pattern 1, quarter 3 (``signoff sim``, 567 s).

KLU ran far_cell_slow at ss, 0.9 V through with the same figures in 11% less time, and the CI2
deck of the same point (its ``.option sparse`` removed, stopped at 800 ns) also passed the edge at
721 ns where the CI1 deck had lost its time step. The CI1 deck, rerun under KLU in ngspice alone
and stopped at 760 ns, still lost its time step at 721.277 ns in the clock buffer. No remedy was
tried on it, so the deck stays on the sparse solver.

Newton and truncation tolerances
--------------------------------

The transient's time points and Newton iterations were tried with looser tolerances on CI2's
far_cell_fast deck at ss, 1.08 V, four copies run by hand in ngspice alone at the same time on a
shared machine (CPU seconds from ``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - Options added
     - CPU seconds
     - rd1_sout15_ns
     - rd4_clk_to_dout_ns
     - Bits wrong
     - Kept
   * - none
     - 373.8
     - 2.00311
     - 1.12982
     - 0
     - reference
   * - ``vntol=1e-4``
     - 368.2
     - 2.00435
     - 1.12987
     - 0
     - no: 1.5% saved
   * - ``vntol=1e-4 abstol=1e-10``
     - 365.2
     - 2.00402
     - 1.12987
     - 0
     - no: 2.3% saved
   * - ``trtol=20``
     - 309.6
     - 2.04464
     - 1.17663
     - 0
     - no: the crossings moved by 2.1 and 4.1%

The Newton tolerances gain too little to be worth a change of every deck, and the truncation
tolerance that gains 17% moves the timing that the rows and the datasheet read.

Estimate of CI with the kept levers
-----------------------------------

Each bench's CI2 minutes are scaled by the ratio of its CPU seconds after to before at the point
above. For the slice decks whose run did not shorten, only the operating point's saving is counted,
for the reason given above, and the model, which was not run, is scaled as read_delay, whose deck
is its reference read.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CI2 minutes
     - Scale
     - Estimated minutes
   * - checkerboard
     - 8
     - 75.5
     - 0.882
     - 66.6
   * - far_cell_slow
     - 10
     - 92.0
     - 0.978 (13.1 s of 607.5)
     - 90.0
   * - far_cell_fast
     - 10
     - 38.8
     - 0.950
     - 36.8
   * - read_delay
     - 10
     - 39.4
     - 0.631
     - 24.9
   * - model (not run)
     - 5
     - 17.4
     - 0.631
     - 11.0
   * - masked_write_slow and masked_write_fast
     - 7
     - 23.4
     - 0.979 and 0.976
     - 22.9
   * - low_voltage and retention
     - 2
     - 14.9
     - 0.976 (11.6 s of 488.6) and 0.880
     - 13.9
   * - standby, energy and slow_current
     - 3
     - 20.8
     - 1
     - 20.8
   * - assist_margin
     - 20
     - 15.9
     - 1
     - 15.9
   * - hold_margin, write_margin, read_path, wordline_strip, retention_current, sequencer
     - 169
     - 40.9
     - 1
     - 40.9
   * - build, tests and the rest of the run
     -
     - 9.7
     - 1
     - 9.7
   * - total
     -
     - 388.7
     -
     - 353.4

The kept levers win about 35 CPU minutes, 9% of CI2, and leave CI about 133 minutes over the
ceiling of 220. Most of every system deck's time is its transient,
which none of these levers touches: in the checkerboard 498 of 539 analysis seconds go to 3,215
time points at about four Newton iterations each, and 88% of them to the devices' evaluation.

Sequencer block: runs measured
------------------------------

Two clean-clone runs of ``.ci/run`` with an empty HOME were made on this eight-core machine with
the routed sequencer in every bench. CI3, of commit 1b8af8b, took 404.9 CPU minutes and 59 minutes
of wall time and failed masked_write_slow at ss, 0.9 V and far_cell_slow at tt, 0.9 V
(doc/failures.rst); two setup_hold runs of the datasheet shared the machine for most of it. CI4, of
commit 6c4702b, was green: SIGNOFF PASS for both configurations, every row met and all seven
planted faults caught. It took 424.8 CPU minutes (423.4 user and 1.4 system, as ``.ci/run`` prints
them) and 61 minutes of wall time, with one masked_write_slow run of 5 minutes beside it at the
start. The minutes of each bench, from each run's first file to its last, eight runs at a time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CI2 (synthesised sequencer)
     - CI4 (routed sequencer)
   * - far_cell_slow
     - 10
     - 92.0
     - 108.4
   * - checkerboard
     - 8
     - 75.5
     - 79.7
   * - far_cell_fast
     - 10
     - 38.8
     - 40.2
   * - read_delay
     - 10
     - 39.4
     - 38.1
   * - masked_write_slow and masked_write_fast
     - 7
     - 23.4
     - 36.1
   * - standby, energy and slow_current
     - 3
     - 20.8
     - 26.2
   * - model
     - 5
     - 17.4
     - 14.0
   * - low_voltage and retention
     - 2
     - 14.9
     - 16.5
   * - assist_margin
     - 20
     - 15.9
     - 18.4
   * - hold_margin, write_margin, read_path, wordline_strip, retention_current, sequencer
     - 169
     - 40.9
     - 40.8

The levers of the sections above were outweighed. far_cell_slow returned to its slower operating
point, masked_write_slow gained its breakpoint grid over the write wordlines, and the system decks
hold the routed block's 121 cells in place of 112. The same far_cell_fast deck ran 158 s alone
against 255 s beside seven others in CI1, so the runs of CI cost about 1.6 times their CPU time
alone. On that basis the benches of CI4 would take about 260 CPU minutes run one or two at a
time, and a two-core machine would need about 135 minutes with the build, over CI's 120. CI stays
listed in signoff/pending.

Standby states: runs costed before they were built
--------------------------------------------------

The standby_states row runs a copy of the standby deck with one write access more and every cell
stored as 1, once for each of its three states, at ff, 1.32 V, 70 C only. It was costed here
before it was built.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Expected minutes a run
     - Expected in all
     - Basis
   * - standby_states, extracted array
     - 3
     - 5 to 7
     - 15 to 21
     - the standby deck ran 6 minutes alone at ff, 1.32 V, 70 C (``signoff sim ... standby
       --corner ff``); four cycles more of 200 MHz add about 25 s

Run by hand with ``signoff sim signoff/veescaledsram.toml standby_states --corner ff --at
state=1,2,3 -j 3``, three at a time, each run took 6 to 7 minutes from its first file to its last.

Standby states: runs measured
-----------------------------

CI5, the clean-clone ``.ci/run`` with an empty HOME of commit e567d29, the first with the
standby_states row and the periphery's long PMOS, ran with five runs of the datasheet and the
corner crossings beside it on the eight cores for most of its time. It took 536.6 CPU minutes
(534.0 user and 2.6 system) and 99 minutes of wall time, and failed on far_cell_slow alone: all
ten runs passed the bench's 20 minutes with about thirteen processes on eight cores. Every other
row was met, SIGNOFF PASS for sram_array, and all seven planted faults were caught. The three
standby_states runs took 26.2 minutes from their first files to their last under that load.
Runs of the datasheet beside it also passed their limits (model_power at tt, the settled standby
at tt), so CI and such runs are not to share the machine.

CI6, the clean-clone ``.ci/run`` with an empty HOME of commit 6c2ecd1, ran alone on the eight
cores: SIGNOFF PASS for both configurations, every row met and all seven planted faults caught. It took 562.7 CPU minutes (560.3 user and 2.4 system, as
``.ci/run`` prints them) and 79 minutes of wall time. The three standby_states runs took
19.1 minutes from their first files to their last, within the 15 to 21 costed above, and
far_cell_slow 165.8 minutes, its run at sf, 0.9 V 20.2 minutes, past the bench's earlier limit
of 20. Against CI4's 424.8 CPU minutes the run is +137.9 minutes.
The slice and array decks account for most of it: far_cell_slow took 165.8 minutes against CI4's
108.4, far_cell_fast 59.2 against 40.2 and checkerboard 90.4 against 79.7, while read_delay took
26.8 against 38.1 and the model 14.2 against 14.0. The rise is over a tenth of the listed figure.
Its cause is not traced: no run of the earlier commit was made on this machine, so the share of
the periphery's longer PMOS, if any, against the machine is not known.

Retention supply: runs costed before they were built
------------------------------------------------------

The retention supply adds four rows of the project's own and one planted fault, each on a small
deck, and 64 devices to the wordline drivers of every system deck (about 1.5% of the whole macro).
Each new run was costed here before it was built, from the measured cost of the decks it resembles.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Expected minutes a run
     - Expected in all
     - Basis
   * - wordline_strip: decoder, 16 wordline drivers and row 15 through vdd down and up
     - 5
     - 0.5
     - 2.5
     - about 400 devices, a few microseconds with nothing switching at a coarse step
   * - the fault on the ret gating, wordline_strip at every corner
     - 5
     - 0.5
     - 2.5
     - as wordline_strip
   * - retention_current: whole macro, vdd at 0 V, vddr at V_ret
     - 5
     - 1.5
     - 7.5
     - the operating point of a preloaded deck (about 30 s) and a quiet transient
   * - retention: whole macro at tt, entry, hold, exit, flush and two reads
     - 1
     - 5
     - 5
     - the operating point, two supply ramps and about 20 fast cycles at 6 to 9 s each
   * - retention_hold_snm: hold bench at V_ret, five corners, 0 and 70 C
     - 10
     - 0.5
     - 5
     - a hold_margin run without its read square
   * - the new driver devices in every system deck
     -
     -
     - about 3
     - 1.5% of the 190 minutes of system decks
   * - total added
     -
     -
     - about 25
     -

The clean-clone run of the landed project before the retention supply took 253 CPU minutes and
36 minutes of wall time, so about 40 minutes had to be won back before the total could come under
240, and 80 to reach the aim of 200.

In CI (the run named below) the new runs took less than costed: wordline_strip 0.6 minutes in
all, its fault about 0.6, retention_current 1.0, retention 5.4, and retention_hold_snm 5.8 in 20
runs, since signoff refuses a row of one sample and the row runs two seeds as hold_snm does. That
is 13.4 minutes against the 25 expected.

Levers tried for the retention supply
-------------------------------------

Each lever was measured on one run of the deck it touches, with the command of the form
``signoff sim signoff/veescaledsram.toml BENCH --corner CORNER --at ... -j 1``, two runs at once
on the same machine where a before and an after were compared, and CPU minutes from the shell's
``time``.

.. list-table::
   :header-rows: 1

   * - Lever
     - Run
     - Before
     - After
     - Kept
   * - the slice's load cells of rows 0 to 12 lumped into one kit device of m = 13 a column, gates
       on vss (900 load devices to 180)
     - far_cell_fast, ss, 1.08 V
     - 182.5 s
     - 130.7 s (-28%), the crossings within 0.02% and the same bits
     - yes; every slice deck prints quiet_wordline_max_v, the highest of the 26 lumped wordlines
       over the run, 0.51 to 1.04 mV in the CI run
   * - gmin stepping in place of source stepping for the slice decks, once source stepping
       failed at ss with the retention devices (doc/failures.rst)
     - far_cell_fast, ss, 1.08 V
     - 170.1 s (failed source stepping and ngspice's transient fallback)
     - 142.8 s, the same bits and crossings
     - yes
   * - a coarser maximum step for the checkerboard
     - checkerboard, tt, pattern 0, quarter 3
     - 6.1 minutes at 100 ps
     - 6.2 minutes at 250 ps and at 500 ps, the same bits
     - no: the clock and pin edges set the time points
   * - ``.nodeset`` in place of ``.ic`` for the preloaded cells and the idle sequencer
     - read_delay, ss, 1.08 V, 0 C
     - 79.1 s
     - 69.2 s, but the operating point lost the cells and the deck gave no figure
     - no
   * - a 5 ns maximum step in the row strip's quiet supply ramps
     - wordline_strip, ff
     - 0.68 minutes at 0.5 ns
     - 0.15 minutes, the same peak (7.82 mV) and bits
     - yes
   * - a 1 ns maximum step in the retention sequence
     - retention, tt (hand runs of the same run.sp)
     - 26.0 minutes at 100 ps
     - 5.4 minutes, the same bits and every level within 54 uV
     - yes

The new wordline driver devices added 0.4% to the energy deck's write (3.277 to 3.291 pJ) and
slowed no deck measurably. The lumped slice is the one lever that won time back: on the about 100
CPU minutes of far_cell_fast, far_cell_slow and low_voltage it saves about a quarter.

Earlier CI runs
---------------

Before the model was added, a clean-clone CI run took 216 CPU minutes and 29 minutes of wall time,
and a second one of the same decks 235 CPU minutes and 32 minutes. A first run before the
breakpoint grid of far_cell_slow took 253 CPU minutes and 35 minutes.

The first CI run on a clean clone took 43 minutes of wall time and 280 CPU minutes, and its
energy deck stopped under KLU (doc/failures.rst). The second, with the energy deck on the sparse
solver, took 39 minutes of wall time and 269 CPU minutes and ended SIGNOFF OPEN, with
model_read_delay the only open row. Every far_cell_slow run stayed under 15 CPU minutes.

Maximum step of the slow-mode decks
-----------------------------------

Every system deck takes its maximum time step from the parameter ``max_step``, 100 ps unless the
generator sets another, so a step can be tried on the committed deck with ``--at max_step=...``.
A slow-mode deck takes a coarser step only if, at every point where the deck runs, that step gives
no "timestep too small", the same bits and every analog figure within 1% of a 100 ps run at the
same point. 1 ns was tried first and 500 ps after it.

The runs used the decks of commit 3418982, in which the benches that preset the sequencer idle
start one cycle before the first access. Each run was one call of the form below, on one core,
with up to four runs at once beside other work on the machine. CPU minutes are the user and
system time of the call as the shell's ``time`` reports it.

.. code-block:: sh

   signoff sim signoff/veescaledsram.toml far_cell_slow --corner CORNER --at vdd=VDD --at max_step=STEP -j 1 --out build/benches_runs/NAME
   signoff sim signoff/veescaledsram.toml slow_current --corner tt --at vdd=0.95 --at max_step=STEP -j 1 --out build/benches_runs/NAME
   signoff sim signoff/veescaledsram.toml low_voltage_sweep --corner ss --at vdd=0.8 --at temp=0 --at max_step=STEP -j 1 --out build/benches_runs/NAME

STEP is 1e-10, 1e-9 or 5e-10, and far_cell_slow runs at 0.9 V and 1.0 V at each corner's
temperature. far_cell_fast and far_cell_slow print the figures below for comparing steps, and no
row judges them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Read
     - Measured
   * - rd1_sout15_ns, rd4_sout15_ns
     - rd1 (row 14) and rd4 (row 15 holding ones), both discharging rbl15
     - from v(clk) rising through vdd/2 at the edge that opens evaluation to sout15 rising through vdd/2
   * - rd2_rbl15_min_v, rd5_rbl15_min_v
     - rd2 (row 15 holding zeros) and rd5 (row 13), both holding rbl15 high
     - lowest v(rbl15) from the edge that opens evaluation to the edge that closes the latch
   * - rdN_doutB_v
     - every read N, every bit B
     - v(doutB) at the check time of the read

Times and bitline minima are compared as a percentage of the 100 ps figure. dout levels are
compared as a percentage of vdd, because a low level sits within microvolts of 0 V.

.. list-table::
   :header-rows: 1

   * - Point
     - Step
     - CPU minutes
     - Bits wrong
     - Timestep too small
     - rd1_sout15_ns
     - rd4_sout15_ns
     - rd2_rbl15_min_v
     - rd5_rbl15_min_v
     - Largest difference (%)
     - Largest dout change (% of vdd)
   * - ss, 0.9 V, 0 C
     - 100 ps
     - 13.2
     - 0
     - 0
     - 3.263
     - 3.260
     - 0.8876
     - 0.8878
     - reference
     - reference
   * - ss, 0.9 V, 0 C
     - 1 ns
     - 6.9
     - 0
     - 0
     - 3.331
     - 3.330
     - 0.8877
     - 0.8877
     - 2.14
     - 0.000
   * - ss, 0.9 V, 0 C
     - 500 ps
     - 7.3
     - 0
     - 0
     - 3.331
     - 3.330
     - 0.8877
     - 0.8877
     - 2.14
     - 0.000
   * - ss, 1.0 V, 0 C
     - 100 ps
     - 13.6
     - 0
     - 0
     - 2.228
     - 2.226
     - 0.9862
     - 0.9862
     - reference
     - reference
   * - ss, 1.0 V, 0 C
     - 1 ns
     - 6.1
     - 0
     - 0
     - 2.229
     - 2.232
     - 0.9862
     - 0.9862
     - 0.23
     - 0.000
   * - ss, 1.0 V, 0 C
     - 500 ps
     - 7.0
     - 0
     - 0
     - 2.228
     - 2.232
     - 0.9862
     - 0.9862
     - 0.23
     - 0.000
   * - sf, 0.9 V, 0 C
     - 100 ps
     - 12.0
     - 0
     - 0
     - 2.385
     - 2.384
     - 0.8875
     - 0.8875
     - reference
     - reference
   * - sf, 0.9 V, 0 C
     - 1 ns
     - 5.8
     - 0
     - 0
     - 2.399
     - 2.399
     - 0.8875
     - 0.8876
     - 0.64
     - 0.000
   * - sf, 0.9 V, 0 C
     - 500 ps
     - 7.0
     - 0
     - 0
     - 2.399
     - 2.399
     - 0.8875
     - 0.8876
     - 0.64
     - 0.000
   * - sf, 1.0 V, 0 C
     - 100 ps
     - 12.7
     - 0
     - 0
     - 1.684
     - 1.683
     - 0.9861
     - 0.9861
     - reference
     - reference
   * - sf, 1.0 V, 0 C
     - 1 ns
     - 5.4
     - 0
     - 0
     - 1.689
     - 1.686
     - 0.9860
     - 0.9861
     - 0.27
     - 0.000
   * - sf, 1.0 V, 0 C
     - 500 ps
     - 6.2
     - 0
     - 0
     - 1.689
     - 1.686
     - 0.9860
     - 0.9861
     - 0.29
     - 0.000
   * - tt, 0.9 V, 27 C
     - 100 ps
     - 11.3
     - 0
     - 0
     - 2.292
     - 2.290
     - 0.8872
     - 0.8873
     - reference
     - reference
   * - tt, 0.9 V, 27 C
     - 1 ns
     - 5.1
     - 0
     - 0
     - 2.276
     - 2.270
     - 0.8872
     - 0.8873
     - 0.86
     - 0.000
   * - tt, 0.9 V, 27 C
     - 500 ps
     - 6.0
     - 0
     - 0
     - 2.275
     - 2.270
     - 0.8872
     - 0.8873
     - 0.88
     - 0.000
   * - tt, 1.0 V, 27 C
     - 100 ps
     - 11.3
     - 0
     - 0
     - 1.654
     - 1.654
     - 0.9858
     - 0.9858
     - reference
     - reference
   * - tt, 1.0 V, 27 C
     - 1 ns
     - 4.8
     - 0
     - 0
     - 1.664
     - 1.659
     - 0.9858
     - 0.9859
     - 0.61
     - 0.000
   * - tt, 1.0 V, 27 C
     - 500 ps
     - 5.8
     - 0
     - 0
     - 1.669
     - 1.667
     - 0.9858
     - 0.9859
     - 0.90
     - 0.000
   * - ff, 0.9 V, 70 C
     - 100 ps
     - 11.1
     - 0
     - 0
     - 1.620
     - 1.620
     - 0.8857
     - 0.8857
     - reference
     - reference
   * - ff, 0.9 V, 70 C
     - 1 ns
     - 4.2
     - 0
     - 0
     - 1.628
     - 1.627
     - 0.8857
     - 0.8857
     - 0.51
     - 0.000
   * - ff, 0.9 V, 70 C
     - 500 ps
     - 5.5
     - 0
     - 0
     - 1.624
     - 1.624
     - 0.8857
     - 0.8857
     - 0.27
     - 0.000
   * - ff, 1.0 V, 70 C
     - 100 ps
     - 11.2
     - 0
     - 0
     - 1.266
     - 1.270
     - 0.9843
     - 0.9843
     - reference
     - reference
   * - ff, 1.0 V, 70 C
     - 1 ns
     - 4.6
     - 0
     - 0
     - 1.266
     - 1.266
     - 0.9843
     - 0.9843
     - 0.34
     - 0.000
   * - ff, 1.0 V, 70 C
     - 500 ps
     - 6.0
     - 0
     - 0
     - 1.266
     - 1.270
     - 0.9843
     - 0.9843
     - 0.01
     - 0.000
   * - fs, 0.9 V, 70 C
     - 100 ps
     - 11.5
     - 0
     - 0
     - 2.207
     - 2.206
     - 0.8864
     - 0.8864
     - reference
     - reference
   * - fs, 0.9 V, 70 C
     - 1 ns
     - 4.5
     - 0
     - 0
     - 2.233
     - 2.233
     - 0.8865
     - 0.8864
     - 1.20
     - 0.000
   * - fs, 0.9 V, 70 C
     - 500 ps
     - 5.9
     - 0
     - 0
     - 2.233
     - 2.232
     - 0.8865
     - 0.8864
     - 1.20
     - 0.000
   * - fs, 1.0 V, 70 C
     - 100 ps
     - 11.9
     - 0
     - 0
     - 1.660
     - 1.660
     - 0.9850
     - 0.9851
     - reference
     - reference
   * - fs, 1.0 V, 70 C
     - 1 ns
     - 4.6
     - 0
     - 0
     - 1.661
     - 1.660
     - 0.9850
     - 0.9851
     - 0.03
     - 0.000
   * - fs, 1.0 V, 70 C
     - 500 ps
     - 6.2
     - 0
     - 0
     - 1.661
     - 1.660
     - 0.9850
     - 0.9851
     - 0.03
     - 0.000

Neither coarser step holds for far_cell_slow. Both move the sout15 crossings by 2.1% at ss, 0.9 V
and by 1.2% at fs, 0.9 V. Bits, bitline minima and dout levels agree at every point, and the deck
took neither plain step (100 ps runs took 11 to 14 CPU minutes). The breakpoint grid below replaced it.

The crossing at ss, 0.9 V is not settled at 100 ps either. The deck that signoff sim wrote for
that point was run in ngspice alone and stopped at 300 ns, after the first read, with the
maximum steps below.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - rd1_sout15_ns
     - CPU minutes to 300 ns
   * - 25 ps, with a 10 ps print step
     - 3.152
     - 8.8
   * - 50 ps
     - 3.181
     - 5.0
   * - 100 ps
     - 3.263
     - 3.0
   * - 1 ns
     - 3.331
     - 1.6
   * - 1 ns, with a breakpoint every 100 ps from 257.5 ns to 263.5 ns
     - 3.153
     - 2.0

The 100 ps figure is 3.5% above the 25 ps one, while the 1 ns run with breakpoints over the
evaluation lands within 0.1% of it. The breakpoints were a pwl source of 60 corners on a node of
its own. read_delay shows the same trend on the extracted array at ss, 1.08 V and 0 C: delay_ns
is 1.935 at 100 ps, 1.913 at 50 ps, 1.880 at 25 ps and 1.865 at 10 ps
(``signoff sim signoff/veescaledsram.toml read_delay --corner ss --at vdd=1.08 --at temp=0 --at max_step=STEP``).

.. list-table::
   :header-rows: 1

   * - Point
     - Step
     - CPU minutes
     - Bits wrong
     - Timestep too small
     - idd_ua
     - Difference (%)
     - Largest dout change (% of vdd)
   * - tt, 0.95 V, 27 C
     - 100 ps
     - 6.4
     - 0
     - 0
     - 13.30
     - reference
     - reference
   * - tt, 0.95 V, 27 C
     - 1 ns
     - 3.3
     - 0
     - 0
     - 13.98
     - 5.11
     - 0.000
   * - tt, 0.95 V, 27 C
     - 500 ps
     - 3.5
     - 0
     - 0
     - 13.63
     - 2.44
     - 0.000

slow_current keeps 100 ps, because its judged figure idd_ua moves by 5.1% at 1 ns and by 2.4% at
500 ps.

.. list-table::
   :header-rows: 1

   * - Point
     - Step
     - CPU minutes
     - Bits wrong
     - Timestep too small
     - Largest dout or cell change (% of vdd)
   * - ss, 0.8 V, 0 C
     - 100 ps
     - 33.3
     - 0
     - 0
     - reference
   * - ss, 0.8 V, 0 C
     - 1 ns
     - 7.0
     - 0
     - 0
     - 0.000

low_voltage takes 1 ns. It reads the same 63 bits with no level moving by 0.001% of vdd, in 7.0 CPU
minutes in place of 33.3, so low_voltage.sp now sets ``max_step=1n``.

Breakpoint grid of far_cell_slow
--------------------------------

Since the 100 ps runs of far_cell_slow are not settled themselves, a coarser deck was judged
against a finer one. far_cell_slow now runs at a 1 ns maximum step, and a pwl source on a node of
its own, stepping 1 mV every 50 ps from 0.5 ns before to 8 ns after each read's evaluation edge,
sets a breakpoint at each of those times. The reference deck at each point had a 100 ps maximum
step and a 25 ps grid over the same windows. Both ran with the slice's extracted line loads, ten
reference and ten grid runs at once on eight cores, so the CPU minutes below are inflated by the
sharing. The commands were

.. code-block:: sh

   signoff sim signoff/veescaledsram.toml far_cell_slow --corner CORNER --at vdd=VDD -j 1 --out DIR

on the committed deck and on the reference deck, which a copy of make_benches.py with the grid at
25 ps and the step at 100 ps wrote outside the project.

.. list-table::
   :header-rows: 1

   * - Point
     - Deck
     - CPU minutes
     - Bits wrong
     - rd1_sout15_ns
     - rd4_sout15_ns
     - rd2_rbl15_min_v
     - rd5_rbl15_min_v
     - Largest difference (%)
     - Largest dout change (% of vdd)
   * - ss, 0.9 V, 0 C
     - 100 ps step, 25 ps grid
     - 14.8
     - 0
     - 3.524
     - 3.522
     - 0.8912
     - 0.8913
     - reference
     - reference
   * - ss, 0.9 V, 0 C
     - 1 ns step, 50 ps grid
     - 7.7
     - 0
     - 3.522
     - 3.522
     - 0.8912
     - 0.8913
     - 0.05
     - 0.000
   * - ss, 1.0 V, 0 C
     - 100 ps step, 25 ps grid
     - 14.8
     - 0
     - 2.383
     - 2.382
     - 0.9902
     - 0.9902
     - reference
     - reference
   * - ss, 1.0 V, 0 C
     - 1 ns step, 50 ps grid
     - 7.6
     - 0
     - 2.387
     - 2.387
     - 0.9902
     - 0.9902
     - 0.21
     - 0.000
   * - sf, 0.9 V, 0 C
     - 100 ps step, 25 ps grid
     - 14.5
     - 0
     - 2.547
     - 2.546
     - 0.8911
     - 0.8912
     - reference
     - reference
   * - sf, 0.9 V, 0 C
     - 1 ns step, 50 ps grid
     - 7.7
     - 0
     - 2.552
     - 2.551
     - 0.8911
     - 0.8912
     - 0.20
     - 0.000
   * - sf, 1.0 V, 0 C
     - 100 ps step, 25 ps grid
     - 14.5
     - 0
     - 1.810
     - 1.809
     - 0.9901
     - 0.9901
     - reference
     - reference
   * - sf, 1.0 V, 0 C
     - 1 ns step, 50 ps grid
     - 7.3
     - 0
     - 1.814
     - 1.814
     - 0.9901
     - 0.9901
     - 0.23
     - 0.000
   * - tt, 0.9 V, 27 C
     - 100 ps step, 25 ps grid
     - 14.7
     - 0
     - 2.438
     - 2.438
     - 0.8909
     - 0.8909
     - reference
     - reference
   * - tt, 0.9 V, 27 C
     - 1 ns step, 50 ps grid
     - 7.3
     - 0
     - 2.441
     - 2.440
     - 0.8909
     - 0.8909
     - 0.11
     - 0.000
   * - tt, 1.0 V, 27 C
     - 100 ps step, 25 ps grid
     - 14.7
     - 0
     - 1.783
     - 1.783
     - 0.9899
     - 0.9899
     - reference
     - reference
   * - tt, 1.0 V, 27 C
     - 1 ns step, 50 ps grid
     - 7.3
     - 0
     - 1.787
     - 1.787
     - 0.9899
     - 0.9899
     - 0.25
     - 0.000
   * - ff, 0.9 V, 70 C
     - 100 ps step, 25 ps grid
     - 14.5
     - 0
     - 1.725
     - 1.725
     - 0.8895
     - 0.8895
     - reference
     - reference
   * - ff, 0.9 V, 70 C
     - 1 ns step, 50 ps grid
     - 6.7
     - 0
     - 1.731
     - 1.731
     - 0.8895
     - 0.8895
     - 0.34
     - 0.000
   * - ff, 1.0 V, 70 C
     - 100 ps step, 25 ps grid
     - 14.6
     - 0
     - 1.350
     - 1.350
     - 0.9886
     - 0.9885
     - reference
     - reference
   * - ff, 1.0 V, 70 C
     - 1 ns step, 50 ps grid
     - 7.0
     - 0
     - 1.353
     - 1.352
     - 0.9886
     - 0.9885
     - 0.17
     - 0.000
   * - fs, 0.9 V, 70 C
     - 100 ps step, 25 ps grid
     - 14.7
     - 0
     - 2.348
     - 2.348
     - 0.8902
     - 0.8902
     - reference
     - reference
   * - fs, 0.9 V, 70 C
     - 1 ns step, 50 ps grid
     - 6.8
     - 0
     - 2.353
     - 2.352
     - 0.8902
     - 0.8902
     - 0.20
     - 0.000
   * - fs, 1.0 V, 70 C
     - 100 ps step, 25 ps grid
     - 14.8
     - 0
     - 1.767
     - 1.766
     - 0.9892
     - 0.9892
     - reference
     - reference
   * - fs, 1.0 V, 70 C
     - 1 ns step, 50 ps grid
     - 7.1
     - 0
     - 1.771
     - 1.770
     - 0.9892
     - 0.9892
     - 0.25
     - 0.000

At every point the grid deck gives the same bits, no "timestep too small", dout levels unchanged
and every crossing and bitline minimum within 0.34% of the reference. A 100 ps grid was tried first
and missed by 1.04% (sf, 1.0 V) and 1.14% (tt, 1.0 V), so the grid is 50 ps.

One idle cycle before the first access
--------------------------------------

The benches that preset the sequencer idle with ``.ic`` now request their first access on the
falling edge after the first rising edge, so they idle one cycle in place of eight. The energy
deck keeps the eight cycles of the flush. Each figure below comes from one run of the form above.
Runs after commit dde1a21 use the extracted array wherever the bench holds the array, and the
figures in parentheses come from the eight-cycle decks at the same points.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points run
     - CPU minutes a run
     - Figures
   * - read_delay
     - ss, 1.08 V, 0 C, schematic array
     - 1.9
     - delay_ns 1.57466 (1.57465 with eight cycles), bit_errors 0
   * - read_delay
     - the ten points of the row, extracted array
     - 1.7 to 2.1
     - delay_ns 1.171 (ff, 70 C) to 1.935 (ss, 0 C), bit_errors 0
   * - standby
     - ff, 1.32 V, 70 C, schematic and extracted array
     - 3.2 and 2.9
     - idd_ua 1.4338 (1.4338 with eight cycles) and 1.4313, bit_errors 0
   * - energy
     - tt, 1.2 V, 27 C, extracted array, eight cycles from a supply ramp
     - 4.9
     - access_pj 3.509, bit_errors 0
   * - far_cell_fast
     - the ten points of the row
     - 3.2 to 3.9
     - bit_errors 0
   * - checkerboard
     - tt, pattern 0 quarter 0 and pattern 1 quarter 3, extracted array
     - 6.6
     - bit_errors 0
   * - array_standby
     - ff, 1.32 V, 70 C, schematic and extracted array
     - 1.1
     - idd_ua 0.383 and 0.380, bits_wrong 0

Operating point of the preloaded decks
--------------------------------------

Every deck that preloads its cells with ``.ic`` starts from an operating point that the plain
Newton iteration does not reach, so ngspice fell back to dynamic gmin stepping. The read_delay
deck that CI wrote for ss, 1.08 V, 0 C was run in ngspice alone, with ``rusage all`` after the
transient, beside other work on the machine:

.. list-table::
   :header-rows: 1

   * - Setting
     - Analysis seconds
     - Of it, operating point
     - delay_ns
   * - as in CI: gmin stepping
     - 103.2
     - 45.0
     - 1.93453
   * - ``noopiter``: gmin stepping at once
     - 92.1
     - 30.8
     - 1.93453
   * - ``gminsteps=0``: source stepping
     - 85.9
     - 28.1
     - 1.93453
   * - ``gminsteps=0 vntol=1e-5 abstol=1e-10``
     - 87.6
     - 27.2
     - 1.93454
   * - ``gminsteps=0 trtol=14``
     - 84.6
     - 28.7
     - 1.93202
   * - ``uic``: no operating point
     - 62.1
     - 0
     - 1.93323

Parsing and subcircuit expansion took a further 12 to 14 s in every case. ``uic`` is not used: it
starts every node not set by ``.ic`` at 0 V, and in its first time point a cell storing 0 rose to
0.41 V, a cell storing 1 fell to 0.96 V, and wwl0 and rwl0 reached 0.28 V and 0.50 V, a disturbance
that no power-up makes. Looser tolerances and ``trtol`` gained too little to justify their error.

The generated decks that preload every cell now set ``gminsteps=0``. slow_current, which preloads
one row, keeps gmin stepping, because with source stepping its operating point converged only by
ngspice's transient fallback, as signoff noted in the CI run. The CI run named in the README is the
check at every point: against the run before the model, read_delay, far_cell_fast, energy and
checkerboard gave the same figures to four digits, far_cell_slow's crossings and bitline minima
stayed within 0.03% of the grid runs above, and standby moved from 1.4313 to 1.4344 uA (0.2%).

