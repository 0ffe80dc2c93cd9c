Sequencer block
===============

The sequencer is drawn by the kit's OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) as a block of the macro's width, placed under the channel
at the bottom of the macro. The flow places and routes the netlist that
rtl/synth.sh writes and synthesises nothing itself. Its final netlist, with
every cell that placement, clock buffering and timing repair add, is written out
as build/sequencer/sequencer.sp, which is the sequencer that every bench
simulates.

``make sequencer`` runs the three steps in order:

.. list-table::
   :header-rows: 1

   * - Step
     - Writes
   * - rtl/synth.sh (Yosys on the kit's cells, doc/sequencer.rst)
     - build/sequencer/sequencer.v
   * - the flow on flow/config.mk, through its final stage
     - build/flow, with results/ihp-sg13g2/sequencer/base/6_final.v, 6_final.odb and 6_final.gds
   * - veescaledsram.sequencer_netlist on 6_final.v
     - build/sequencer/sequencer.sp

The flow is rerun whenever the synthesised netlist or a file under flow/
changes. The netlist writer takes the subcircuit's port order from the
synthesised netlist, whose ports follow the RTL, and stops if the two blocks
differ in any port. Filler cells hold no devices and are left out of the
flow's netlist. A continuous assignment, a constant on a pin, an unconnected
pin or a cell that the kit's SPICE library lacks stops the conversion.

Block
-----

.. image:: figures/sequencer_block.png

doc/figures/plot_sequencer_block.py draws the picture from the flow's GDS.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 129.12 um by 40.32 um (5,206 um\ :sup:`2`), origin at the lower left
   * - core
     - 10 rows of 267 sites (128.16 um by 37.80 um) from x = 0.48 um and y = 1.26 um
   * - cells
     - 121, 3,041 um\ :sup:`2` (63% of the core)
   * - transistors
     - 1,982
   * - routing
     - Metal2 and Metal3, with Metal1 inside the cells and for pin access
   * - supply
     - the cells' Metal1 rails, VDD and VSS, with no ring and no stripes

The die is the macro's width, the row strip's 32.22 um and the array's
96.90 um, so the array's left edge is at x = 32.22 um in the block's
coordinates. Ten rows hold the synthesised cells at 61% of the core, and the
cells that the flow adds bring that to 63%. Routing at that density left no
violation.

.. list-table:: Cells of the routed block
   :header-rows: 1

   * - Kind
     - Cells
     - Transistors
     - Origin
   * - sg13g2_dfrbpq_1
     - 47
     - 1,504
     - synthesis
   * - sg13g2_lgcp_1
     - 4
     - 80
     - the RTL's clock gates
   * - logic gates
     - 60
     - 358
     - synthesis
   * - sg13g2_tiehi
     - 1
     - 4
     - synthesis, every RESET_B
   * - sg13g2_buf_1
     - 9
     - 36
     - five clock buffers, three on data_clock and two on mask_clock; four from fanout repair, on
       the gated write (to the 16 d gates) and on underdrive (to the 16 en gates)

The synthesised netlist holds 112 cells with 1,946 transistors. The flow adds
9 buffers with 36 transistors, no hold cell and no antenna diode. The previous configuration,
which synthesised on its own, buffered every port and balanced the clock tree,
routed 304 cells.

Pins
----

Every pin is a 0.20 um by 0.80 um rectangle of Metal2 at the die's edge,
centred on a Metal2 track (0.48 um pitch from x = 0). Inputs are on the bottom
edge (y = 0), which is the macro's bottom edge. Outputs are on the top edge
(y = 40.32 um) under the circuits that they feed. The row strip's outputs and
lat are at these x positions (um):

.. list-table::
   :header-rows: 1

   * - Top edge
     - x
     - Bottom edge
     - x
   * - a0
     - 2.88
     - clk
     - 2.88
   * - a1
     - 6.24
     - mode
     - 6.24
   * - a2
     - 9.60
     - we
     - 9.60
   * - a3
     - 12.96
     - re
     - 12.96
   * - pch_b
     - 16.32
     - ret
     - 16.32
   * - wwl_en
     - 19.68
     - addr0
     - 19.68
   * - rwl_en
     - 23.04
     - addr1
     - 23.04
   * - underdrive
     - 26.40
     - addr2
     - 26.40
   * - lat
     - 33.12
     - addr3
     - 29.76

a0 to a3 feed the predecoders under row 0 of the row strip. pch_b, wwl_en,
rwl_en and underdrive feed the phase buffers under the row strip. lat enters
the column strip at its left end and runs across it. The array's column i is
centred at x = 36.72 + 6.0 i um. Its d and en pins sit on the nearest Metal2
tracks 1.44 um left and right of that centre, and din and bm sit under them on
the bottom edge, so each bit runs straight up through the block.

.. list-table::
   :header-rows: 1

   * - Column
     - Centre
     - d and din
     - en and bm
   * - 0
     - 36.72
     - 35.52
     - 38.40
   * - 1
     - 42.72
     - 41.28
     - 44.16
   * - 2
     - 48.72
     - 47.52
     - 50.40
   * - 3
     - 54.72
     - 53.28
     - 56.16
   * - 4
     - 60.72
     - 59.52
     - 62.40
   * - 5
     - 66.72
     - 65.28
     - 68.16
   * - 6
     - 72.72
     - 71.52
     - 74.40
   * - 7
     - 78.72
     - 77.28
     - 80.16
   * - 8
     - 84.72
     - 83.52
     - 86.40
   * - 9
     - 90.72
     - 89.28
     - 92.16
   * - 10
     - 96.72
     - 95.52
     - 98.40
   * - 11
     - 102.72
     - 101.28
     - 104.16
   * - 12
     - 108.72
     - 107.52
     - 110.40
   * - 13
     - 114.72
     - 113.28
     - 116.16
   * - 14
     - 120.72
     - 119.52
     - 122.40
   * - 15
     - 126.72
     - 125.28
     - 128.16

flow/pins.tcl places the pins. A column pitch of 6.0 um is 12.5 tracks, so
even and odd columns round to different offsets.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_NETLIST_FILES
     - build/sequencer/sequencer.v
     - the flow places the netlist that the RTL tests and the benches are built from
   * - DIE_AREA, CORE_AREA
     - 0 0 129.12 40.32, 0.48 1.26 128.64 39.06
     - the macro's width, and a margin of one site at the sides and three Metal3 tracks above and below
   * - POST_FLOORPLAN_TCL
     - flow/rows.tcl
     - the floorplan snaps the core to whole rows from the die's origin, which would leave a full row of margin, so the rows are made again from y = 1.26 um; the tie net is marked so that no repair buffers it
   * - PDN_TCL
     - flow/pdn.tcl
     - Metal1 rails only, because the macro's Metal4 stripes supply the block
   * - IO_CONSTRAINTS
     - flow/pins.tcl
     - every pin at a fixed place on the edge that faces its neighbour
   * - DONT_BUFFER_PORTS
     - 1
     - the macro's own drivers and loads sit at the pins
   * - SKIP_REPAIR_TIE_FANOUT
     - 1
     - one sg13g2_tiehi holds all 47 RESET_B pins, as in the synthesised netlist
   * - PRE_CTS_TCL, SEQUENCER_CLOCK_BUFFER
     - flow/clock_tree.tcl, sg13g2_buf_1
     - clock buffering in place of the tree builder (below); sg13g2_buf_1 leaks 3.6 nA at ff, 1.32 V, 70 C against 6.7 nA for sg13g2_buf_2 (an operating point of each cell alone), and the slack held
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold with both Liberty corners loaded
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.05 ns
     - repair stops with some margin left for the extracted parasitics
   * - DONT_USE_CELLS
     - the platform's list, sg13g2_dlygate4sd2_1 and sg13g2_dlygate4sd3_1
     - hold repair uses sg13g2_dlygate4sd1_1, whose leakage in the typical Liberty is 187 pW against 400 pW for sg13g2_dlygate4sd3_1
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the SDC is read again once the clock nets are buffered, so the port budgets follow them, and the repair runs after that
   * - MIN_ROUTING_LAYER, MAX_ROUTING_LAYER
     - Metal2, Metal3
     - Metal4 and above are left to the macro's supply stripes and to the tracks drawn over the block
   * - MAKE_TRACKS
     - flow/make_tracks.tcl
     - the platform's tracks miss the cell grid, so the routing layers get pitches of 0.48 um in x and 0.42 um in y
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - a layer adjustment of 0.3 in place of 0.05
   * - FILL_CELLS, PRE_DETAIL_ROUTE_TCL
     - sg13g2_fill_1 and sg13g2_fill_2, flow/fill.tcl
     - filler without decap cells, whose leakage would add to standby, placed before detailed routing so that the router sees it
   * - PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES
     - empty
     - the rails join a supply only in the macro, so the final stage's IR-drop analysis has no source to start from

Clock nets
----------

clk reaches two clock gates and two flip-flops, and the gates' outputs reach 6
(phase_clock) and 8 (capture_clock) pins. capture_clock drives the data and
mask gates, whose outputs reach 17 (data_clock) and 16 (mask_clock) pins.
The kit's Liberty limits fanout to 8. The flow's tree builder put two levels of
buffers on each of these nets, even those under the limit, and 26 delay buffers
on the ungated branches to balance them against the data and mask registers.
flow/clock_tree.tcl replaces it. A net with more than 8 clock pins is
split into as few groups as the limit allows, taken in order of x, and each
group is driven by one sg13g2_buf_1 at its centre. data_clock gets three
buffers of five or six pins and mask_clock two buffers of eight. The other nets are not
buffered, so the ungated registers see clk through wire alone.

The registers are not balanced: the stage and address registers sit one clock
gate below clk, and the data and mask registers two gates and a buffer. The
mask gate hangs off capture_clock beside the data gate, not off data_clock, so
the mask registers clock with the data registers and bm needs no hold cell.
With the mask gate a level lower, the flow put a sg13g2_dlygate4sd1_1 on each
of the 16 bm paths. Output hold counts from the clock pin (below), so the
registers clocked before the mean arrival need no hold cells either; with the
output budget counted from the mean the flow added ten, on a, lat, write,
evaluate and precharge_off, in the read path.

Constraints
-----------

flow/constraint.sdc sets clk to 5 ns, the period of the fast mode. Every input
is driven by an sg13g2_buf_4 and every output loaded with 10 fF. A 5% derate
(0.95 early, 1.05 late) is set on cells and nets.

The port budgets count from the mean clock arrival at the registers, through
at_mean_arrival of the sign-off tool's sdc.tcl. Before the clock nets are
buffered this is the clock itself, and afterwards the register clock pin
nearest the mean serves as the reference pin at each corner.

Output hold is the exception. No register samples an output on clk: the
outputs drive the array's drivers and gates, and the logic moves each of them
a whole cycle away from the enables that it must not overlap, which the
sequencer testbench's rules and the transistor benches check. Their hold
budget therefore counts from the clock pin of the block, so that an output may
change any time after the edge reaches it.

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
   * - outputs, hold, from the clock pin
     - 0 ns
     - no register samples an output on clk

Timing and routing report
-------------------------

The sequencer_flow bench (flow/run.sh) reports on the block that
``make sequencer`` built and never runs the flow again. It fails if the flow's
final database, netlist, GDS or route metrics are missing, if any of them is
older than the synthesised netlist, or if build/sequencer/sequencer.sp was not
written from the flow's final netlist or is older than it. flow/report.tcl is
then run by openroad on 6_final.odb once for each Liberty corner, so that only
one corner is loaded in a session. It extracts the routed design with OpenRCX,
using the kit's maximum RC rules at the slow corner (1.08 V, 125 C) and its
minimum RC rules at the fast corner (1.32 V, -40 C). The SDC is read with the
clock nets marked as built, the SPEF is read after it, and clocks are
propagated. The run fails if check_setup reports anything, if no path is
constrained, or if the two corners time different numbers of endpoints.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns, hold_slack_ns
     - worst slack over the slow and fast corners
   * - route_violations
     - detailed-route violations left after the router's last iteration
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

One ``make sequencer`` with the synthesised netlist current took 43 s of wall
time and 54 s of CPU time on two cores, the final stage and its GDS included.
The figures are from ``sh flow/run.sh`` on that block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - setup slack
     - 0.711 ns
     - 1.250 ns
   * - hold slack
     - 0.352 ns
     - 0.157 ns
   * - route violations
     - 0
     -

The run timed 92 endpoints at each corner with no negative slack. The PDK's DRC
and LVS on the flow's layout and the typical corner were not run; the block's
DRC and LVS come with the macro's.

Effect on the macro
-------------------

The rows that the sequencer's netlist moves were run once with the routed block
in place of the synthesised netlist, through ``signoff sim
signoff/veescaledsram.toml BENCH --corner CORNER -j 1`` with the extracted array
and the rest of the periphery as a schematic. The synthesised netlist's figures
are those of the CI run of the bit-write mask. Both columns predate the
periphery's long PMOS; doc/datasheet.rst gives the macro's figures as it stands.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Synthesised netlist
     - Routed block
     - Budget (row)
   * - read delay, ss, 1.08 V, 0 C
     - read_delay --corner ss --at temp=0
     - 2.018 ns
     - 1.982 ns
     - 2.5 ns (4 ns)
   * - energy per access, tt, 1.2 V
     - energy --corner tt
     - 3.408 pJ
     - 3.481 pJ
     - 3.7 pJ (4 pJ)
   * - standby current, ff, 1.32 V, 70 C
     - standby --corner ff
     - 1.918 uA
     - 1.974 uA
     - 1.8 uA (2 uA)
   * - slow-mode current, tt, 0.95 V
     - slow_current --corner tt
     - 13.51 uA
     - 13.71 uA
     - 15 uA (stretch row 15 uA)

The read delay is 36 ps shorter with the routed block, which adds no cell to
the read path; the cause of the difference was not traced. Standby rose by 0.056 uA and the energy of an access by 0.073 pJ with the nine
buffers and the mask gate's new clock; the share of each was not measured. The standby budget of 1.8 uA was already missed by the synthesised
netlist and stays listed in signoff/pending. With the flow's first cut, before
the mask gate moved and output hold counted from the clock pin, 25 hold cells
gave 2.132 uA of standby, over the row, and 2.181 ns of read delay.
