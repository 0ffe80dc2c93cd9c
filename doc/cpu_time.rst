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
``.ci/run`` is aimed at 200 CPU minutes (under 30 minutes of wall time on eight cores, under 120
on two). The table lists every run that CI makes, the planted faults included. The measured
minutes come from the clean-clone CI run with an empty HOME named in the README, as the time from
each run's first file to the last file it wrote (one thread each, eight at a time, so close to its
CPU time). The last column gives the same for the run before the model was added (the run of
216 CPU minutes below).

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Measured minutes a run
     - Measured in all
     - In all, run before the model
   * - make all, make test, make layout and make layout-rules
     - 1
     - not timed apart
     - about 3
     - about 3
   * - hold_margin, with the read square
     - 10
     - 0.60 to 0.84
     - 7.3
     - 3.5
   * - write_margin
     - 10
     - 0.53 to 0.71
     - 5.7
     - 5.5
   * - sequencer_bench and sequencer_flow
     - 2
     - 0.04 and 0.84
     - 0.9
     - 0.7
   * - read_path, twelve keeper points and the mismatch rows
     - 112
     - 0.12 to 0.17
     - 14.6
     - 13.7
   * - checkerboard, extracted array
     - 8
     - 5.7 to 6.1
     - 47.2
     - 48.1
   * - far_cell_fast, slice
     - 10
     - 2.9 to 3.7
     - 32.7
     - 31.7
   * - far_cell_slow, slice
     - 10
     - 5.4 to 6.8
     - 60.5
     - 70.2
   * - read_delay, extracted array
     - 10
     - 1.3 to 2.1
     - 16.6
     - 18.5
   * - standby and energy, extracted array
     - 2
     - 2.8 and 5.0
     - 7.8
     - 7.6
   * - slow_current, extracted array
     - 1
     - 6.1
     - 6.1
     - 5.3
   * - low_voltage, slice
     - 1
     - 6.3
     - 6.3
     - 5.7
   * - model: blocks and the reference read of the extracted array
     - 5
     - 1.8 to 2.3
     - 9.6
     - not built
   * - faults bitcell_wide_pullup, sequencer_start_when_idle and keeper_short
     - 19
     - 0.55, 0.04 and 0.13
     - about 7
     - about 5
   * - signoff/sram_array.toml: DRC, LVS, extraction, array_standby and the layout fault
     - 1
     - 2
     - 2
     - 2
   * - total, as ``.ci/run`` prints it
     -
     -
     - 223.5
     - 216

The clean-clone CI run with an empty HOME took 223.5 CPU minutes (222.6 user and 0.9 system, as
``.ci/run`` prints them) and 32.8 minutes of wall time on eight cores, with every step passing and
SIGNOFF PASS for both configurations. That misses the 200-minute aim by 23.5 minutes and the
30-minute wall time by 2.8 minutes. On two cores it would take about 112 minutes, under CI's 120
but with little room. The model bench added 9.6 CPU minutes, the read square of the hold bench
3.8 and the keeper fault about 1. The two levers taken with the model saved about 12: source
stepping for the operating point of the preloaded decks, and the breakpoint grid of far_cell_slow
held to its two discharging reads. No single run took over 15 CPU minutes. Two earlier runs of the
same decks differed by 9% on this machine, so a run-to-run spread of that size applies to every
figure here. A second clean-clone run, on the commit that widened the slow mode's setup and hold
search (a bench that CI does not run), took 221.5 CPU minutes and 38.9 minutes of wall time with
two setup_hold runs sharing the machine, and ended SIGNOFF PASS for both configurations again.
A third, on the commit that added the datasheet, had the machine to itself: 208.6 CPU minutes
(207.8 user and 0.9 system) and 30.3 minutes of wall time, SIGNOFF PASS for both configurations,
with the same figures as the second. The three runs of the same benches thus spread from 208.6 to
223.5 CPU minutes, all above the 200-minute aim, and the best wall time is 0.3 minutes over 30.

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

