Sequencer flow
==============

The sequencer RTL (rtl/sequencer.sv) is taken through the stock OpenROAD flow
of the PDK (OpenROAD-flow-scripts, platform ihp-sg13g2) by flow/run.sh. The
script is run from the project root and calls the flow's own Makefile with
DESIGN_CONFIG set to flow/config.mk. Synthesis, floorplan, placement, clock
tree synthesis, global routing and detailed routing are run, and the work
folder is build/flow, or $SIGNOFF_DIR when the sign-off tool runs the bench.
Nothing of the flow is copied into the repository.

Note that the flow synthesises the RTL with its own Yosys script, so its
netlist is not the one that rtl/synth.sh writes for the transistor benches.
With the bit-write mask the flow's synthesis holds the same 47 flip-flops and 4
clock gates as rtl/synth.sh's netlist. Input and output buffers, tie cells and
the clock tree bring the routed block to 304 cells, against 183 before the mask.

Constraints
-----------

flow/constraint.sdc sets clk to 5 ns, the period of the fast mode. Every input
and output is driven by an sg13g2_buf_4 and loaded with 10 fF. A 5% derate
(0.95 early, 1.05 late) is set on cells and nets.

The port budgets count from the mean clock arrival at the registers, through
at_mean_arrival of the sign-off tool's sdc.tcl. Before the tree is built this
is the clock itself, and afterwards the register clock pin nearest the mean
serves as the reference pin at each corner.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay
     - Share of the period
   * - inputs, latest arrival
     - 2.5 ns
     - 50% (the testbenches drive the pins on the falling edge)
   * - inputs, earliest change
     - 0.5 ns
     - 10%
   * - outputs, required before the next edge
     - 1.0 ns
     - 20%
   * - outputs, hold
     - 0 ns
     -

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold with both Liberty corners loaded, not only the typical one
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.05 ns
     - repair stops with some margin left for the extracted parasitics
   * - CTS_CLUSTER_SIZE
     - 8
     - the Liberty fanout limit of 8 also binds the clock nets
   * - CTS_BUF_DISTANCE
     - 100 um
     - limits the fanout at the root of the tree
   * - MAKE_TRACKS
     - flow/make_tracks.tcl
     - the platform's tracks miss the cell grid, so Metal1 to Metal5 get pitches of 0.48 um in x and 0.42 um in y
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - a layer adjustment of 0.3 in place of 0.05
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the SDC is read again once the tree exists, so the port budgets follow it, and the repair runs after that
   * - FILL_CELLS, PRE_DETAIL_ROUTE_TCL
     - sg13g2_fill_1 and sg13g2_fill_2, flow/fill.tcl
     - filler without decap cells is placed before detailed routing, so the router sees it
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.60
     - a small block with 50 pins

The clock tree builder balances the registers on the ungated clock against
those behind the clock gates, and places six delay buffers (about 0.8 ns at the
slow corner) ahead of second_cycle and precharge_hold. That skew control is
wanted, because the hold path from second_cycle through start into stage_0
depends on it. It puts the registers about 1.25 ns after the clock pin at the
slow corner. With the port budgets counted from the clock pin instead, pch_b
(launched by precharge_hold on the falling edge) missed setup by 0.14 ns at the
slow corner after routing, and the repair could not mend it.

Timing and routing report
-------------------------

After detailed routing, flow/report.tcl is run by openroad once for each
Liberty corner, so that only one corner is loaded in a session. It extracts the
routed design with OpenRCX, using the PDK's maximum RC rules at the slow corner
(1.08 V, 125 C) and its minimum RC rules at the fast corner (1.32 V, -40 C).
The SDC is then read with the tree marked as built, the SPEF is read after it,
and clocks are propagated. The run fails if check_setup reports anything (an
unconstrained endpoint, for example), if no path is constrained, or if the two
corners time different numbers of endpoints.

The script prints the figures below. setup_slack_ns and hold_slack_ns are the
worst over both corners. route_violations is the count that the detailed
router left after its last iteration. Any failed step or unread figure makes
the script exit non-zero, and no figure is then printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns, hold_slack_ns
     - worst slack over the slow and fast corners
   * - route_violations
     - detailed-route violations
   * - setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
     - worst slack at each corner
   * - timing_endpoints
     - endpoints timed at each corner
   * - setup_violations, hold_violations
     - endpoints with negative slack, both corners together
   * - cells
     - placed cells, filler aside

Results
-------

Before the mask, one run of ``sh flow/run.sh`` from the project root, on two
cores, took 62 s of wall time and 63 s of CPU time. The figures below are those
of the sequencer_flow bench in the clean-clone CI run of commit 62eae7f
(doc/cpu_time.rst), with the figures before the mask beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Before the mask, slow and fast
   * - setup slack
     - 0.164 ns
     - 1.233 ns
     - 0.401 and 1.336 ns
   * - hold slack
     - 0.233 ns
     - 0.090 ns
     - 0.329 and 0.137 ns
   * - route violations
     - 0
     -
     - 0

The run timed 96 endpoints at each corner (58 before the mask) with no negative
slack. The mask's registers sit behind three clock gates (the capture, data and
mask gates), and the tree builder balances the other branches against them,
which brings the delay buffers of the tree from 12 to 27 and takes setup and
hold slack down as above. The GDS, the
PDK's DRC and LVS on the flow's layout, the finishing stage of the flow and the
typical corner were not run.
