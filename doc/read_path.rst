Read path
=========

Each column reads through a single-ended path. A PMOS precharges the read bitline
(rbl) while pch_b is low, a stored 1 then discharges rbl through the read buffer of
the selected cell, and a skewed inverter raises sout once rbl has fallen past its
trip point. A half keeper, a weak PMOS gated by sout, holds an undischarged rbl high
against cell leakage for the whole evaluation. The output latch passes sout to dout
while lat is high and holds it while lat is low, so dout is the stored bit.

The precharge and keeper sit in the array at the sense end of rbl. The sense stage
and output latch sit in the periphery.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - File
     - Ports
   * - precharge
     - spice/precharge.sp
     - pch_b rbl sout vdd vss
   * - sense
     - spice/sense.sp
     - rbl sout vdd vss
   * - output_latch
     - spice/output_latch.sp
     - sout lat dout vdd vss

The vss port of precharge is not connected inside the block. It is kept so that
the block has the same supply ports as the others.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Purpose
   * - precharge xpre
     - PMOS
     - 0.40 / 0.13
     - precharge, gate pch_b
   * - precharge xkeep
     - PMOS
     - 0.15 / 2.00
     - half keeper, gate sout
   * - sense xup
     - PMOS
     - 1.00 / 0.13
     - pull-up, sets the high trip point
   * - sense xdown
     - NMOS
     - 0.15 / 0.13
     - pull-down, returns sout low during precharge

The long keeper channel sets the two keeper ratios of finding R6 of the design
review. The sense trip point lies between 0.45 V (fs, 0.9 V) and 0.73 V (ff,
1.32 V), which is 50% to 59% of vdd at every point run.

The output latch makes the complement of lat with a local inverter. A
transmission gate passes sout to the storage node while lat is high, and a clocked
feedback inverter of minimum devices closes the loop only while lat is low, so
the input never fights the feedback. An inverter with a 1.25 / 0.15 um PMOS and a 0.50 / 0.13 um
NMOS drives dout. The pass, forward and output PMOS are 0.15 um long, which halves their leakage
in standby.

Testbench
---------

benches/read_path.sp holds one column of 16 bitcell8t instances on one rbl with
17.8 fF of rbl wire, the precharge block, the sense stage and the output latch
into 10 fF. The pch_b, rwl and lat inputs are driven by sg13g2_inv_1 cells on a
bench supply equal to vdd, and carry the gates of the other 15 columns. The wire
of rbl, pch_b (14.7 fF) and rwl (25.7 fF) is that of rbl15, pch_b and rwl15 in
the extracted array (doc/layout.rst). Cell 0
stores 1, cell 1 stores 0 and the other 14 store 1.

The transient reads cell 0 (rbl discharges), latches it, precharges for 2.5 ns as
between back-to-back fast-mode reads, and then reads cell 1 for 100 ns, the
slow-mode evaluation, at every supply. Operating points and a DC sweep of a
separate sense stage give the currents and the trip point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - sense_trip_v
     - rbl at which sout crosses vdd/2 (DC)
   * - keeper_read_ratio
     - current that the precharge block sources into rbl (pch_b high, sout at
       vss) over the read buffer current of a cell storing 1 with rwl high, both
       with rbl at sense_trip_v
   * - keeper_leak_ratio
     - the same keeper current over the leakage of 15 cells with rwl low, both
       with rbl at vdd - 0.1 V, taking whichever stored value leaks more
   * - rbl_fall_ns
     - rwl0 rising through vdd/2 to rbl falling through sense_trip_v
   * - rbl_to_sout_ns
     - rbl falling through sense_trip_v to sout rising through vdd/2
   * - restore_ns
     - pch_b falling through vdd/2 to rbl rising through 97% of vdd
   * - rbl_restored_pct
     - rbl in percent of vdd when pch_b next starts to rise
   * - rbl_hold_min_v
     - lowest rbl over the 100 ns read of a stored 0
   * - sense_idle_na
     - sense stage supply current with rbl precharged
   * - bit_errors
     - dout values that differ from the stored bit, taken after lat falls at the
       end of each read

The read ratio is taken at the trip point because the read succeeds once it
pulls rbl past the trip against a keeper that is still fully on there. The
leakage ratio is taken near vdd because the keeper is weakest at a small drop,
while rbl at vdd - 0.1 V is still far above the trip point. The sense stage is
metered on its own supply branch, and the bench prints the currents and the
analog levels beside each ratio and delay.

Results
-------

Schematic with the extracted array's line loads, from the twelve keeper points of
the CI run named in the README and one run at the typical point (``signoff sim
signoff/veescaledsram.toml read_path --corner tt --at vdd=1.2 --at temp=27
--samples 0``), each run using 7 s to 9 s of CPU time. The limits are a keeper
to read ratio of at most 0.2 at ss and sf, and a keeper to leakage ratio of at
least 10 at ff and fs. The fast-mode budgets at 1.08 V are 1.5 ns from rwl to
the sense trip, 0.3 ns for the sense stage and 2.5 ns of precharge.

.. list-table::
   :header-rows: 1

   * - Process
     - Temp (C)
     - vdd (V)
     - sense_trip_v
     - keeper_read_ratio
     - keeper_leak_ratio
     - rbl_fall_ns
     - rbl_to_sout_ns
     - restore_ns
   * - ss
     - 0
     - 0.90
     - 0.482
     - 0.0445
     - 2.29e+05
     - 0.847
     - 0.463
     - 1.936
   * - ss
     - 0
     - 1.08
     - 0.575
     - 0.0353
     - 2.36e+05
     - 0.443
     - 0.199
     - 1.118
   * - ss
     - 70
     - 0.90
     - 0.490
     - 0.0346
     - 5.44e+03
     - 0.766
     - 0.402
     - 1.846
   * - ss
     - 70
     - 1.08
     - 0.585
     - 0.0288
     - 6.53e+03
     - 0.435
     - 0.196
     - 1.153
   * - sf
     - 0
     - 0.90
     - 0.518
     - 0.0537
     - 8.71e+04
     - 0.609
     - 0.323
     - 1.246
   * - sf
     - 0
     - 1.08
     - 0.615
     - 0.0394
     - 8.88e+04
     - 0.348
     - 0.148
     - 0.810
   * - sf
     - 70
     - 0.90
     - 0.529
     - 0.0407
     - 1.74e+03
     - 0.553
     - 0.276
     - 1.213
   * - sf
     - 70
     - 1.08
     - 0.626
     - 0.0318
     - 1.94e+03
     - 0.342
     - 0.139
     - 0.830
   * - ff
     - 70
     - 0.90
     - 0.490
     - 0.0312
     - 87
     - 0.405
     - 0.165
     - 0.991
   * - ff
     - 70
     - 1.32
     - 0.729
     - 0.0233
     - 101
     - 0.187
     - 0.059
     - 0.528
   * - fs
     - 70
     - 0.90
     - 0.449
     - 0.0261
     - 168
     - 0.550
     - 0.233
     - 1.503
   * - fs
     - 70
     - 1.32
     - 0.681
     - 0.0224
     - 224
     - 0.227
     - 0.078
     - 0.698
   * - tt
     - 27
     - 1.20
     - 0.647
     - 0.0285
     - 4.62e+03
     - 0.268
     - 0.099
     - 0.732

At every point bit_errors is 0, rbl is back to at least 99.5% of vdd when the
next evaluation opens, and rbl_hold_min_v lies within 2 mV of vdd. The output
latch passes a 1 to dout 0.35 ns after lat rises at ss, 1.08 V, 0 C, with a
187 ps rising edge into 10 fF. The sense stage draws at most 2.5 nA with rbl
precharged (ff, 1.32 V, 70 C).

The mismatch rows run 25 fixed-seed samples at sf, 0.9 V, 0 C and at ff, 0.9 V,
70 C. The keeper to read ratio reaches at most 0.063 and the keeper to leakage
ratio at least 62.4, and no sample reads a wrong bit (CI run). The wire loads
are lumped capacitors taken from the extraction.
