Wordline underdrive
===================

A masked write leaves the masked columns half selected. Their cells see the write
wordline high and both write bitlines at vdd, which is the read disturb of a 6T
cell through its access devices. At the full wordline the static square of such a
cell (mean minus four sigma) is 94 mV at fs, 0.9 V and 70 C, under its 100 mV
limit. On every masked write the wordline driver therefore drops the selected
write wordline's high level by a designed step. A lower gate weakens the access
devices, which raises the half-selected cell's margin and lowers the written
cells' write margin, so the step must fit a window between the two at every
corner.

The sequencer raises underdrive from the start edge to the end of a masked write.
With underdrive low the driver behaves as it did before the assist, and the write
wordline rises to vdd.

Circuit
-------

The write wordline inverter of spice/wordline_driver.sp has two pull-up legs. The
strong leg runs from vdd through the underdrive cut, the ret cut and the output
PMOS. The weak leg runs from vdd through a ret cut of its own and a long PMOS
gated by the same node as the output PMOS. A divider NMOS from the wordline to vss
is gated by underdrive.

With underdrive high the strong leg is cut, and the weak leg pulls the selected
wordline up against the divider. The level is set by the ratio of the two devices,
so it sinks furthest where NMOS is fast and PMOS slow (fs), which is where the
half-selected cell needs the most help, and least at sf, where the written cells
need the highest level. The divider carries current only while the selected
wordline is high during a masked write. An idle driver (underdrive low, or its row
not selected) has no DC path.

The underdrive cut sits between vdd and the ret cut, so that under ret the charge
on the node between the two cuts stays off the wordline. With the underdrive cut
placed below the ret cut, that charge lifted the row strip's wwl15 to 41 mV at ff
as the driver turned on, against 7.7 mV in this order. For the same reason the
weak leg has its own cut rather than sharing the node below the ret cut.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Gate
     - Purpose
   * - xpwu
     - PMOS
     - 10.00 / 0.13
     - underdrive
     - cuts the strong leg on a masked write
   * - xpwc
     - PMOS
     - 6.00 / 0.13
     - ret
     - retention cut of the strong leg
   * - xpwo
     - PMOS
     - 3.20 / 0.18
     - wn
     - output pull-up of the strong leg
   * - xpwkc
     - PMOS
     - 1.00 / 0.13
     - ret
     - retention cut of the weak leg
   * - xpwk
     - PMOS
     - 0.80 / 0.40
     - wn
     - weak pull-up
   * - xnwd
     - NMOS
     - 0.20 / 4.00
     - underdrive
     - divider against the weak leg

The underdrive cut is wide because it is in series with the strong leg on every
unmasked write. The weak PMOS and the divider are long to keep the level's mismatch
small, and the weak PMOS is wide enough to reach the level within 2 ns at ss,
1.08 V and 0 C.

Level bench
-----------

veescaledsram/wordline_level.py is the command bench wordline_level. It builds one
deck of 200 separate wordline_driver instances, each with its own mismatch draw,
with sel, wwl_en and underdrive at vdd and rwl_en, pch_b and ret at 0, and runs an
operating point. It then sets underdrive low and runs a second operating point for
the idle current. The level's sigma is about 1.4 mV, so the sampling error of
sigma from 200 drivers moves the four-sigma bounds by under 0.5 mV. The same
population, through ``population()``, gives the assist_margin bench its levels.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - wwl_level_mean_v
     - mean of the steady write wordline levels with underdrive high
   * - wwl_level_sigma_mv
     - their standard deviation
   * - wwl_level_high_v
     - mean plus four sigma, the smallest step, taken for the half-selected cell
   * - wwl_level_low_v
     - mean minus four sigma, the largest step, taken for the written cells
   * - wwl_step_mean_mv
     - vdd minus the mean level
   * - wwl_level_instances
     - drivers in the population
   * - wwl_underdrive_current_ua
     - supply current of one driver holding its wordline at the level
   * - wwl_idle_current_na
     - supply current of one driver with underdrive low, its wordline at vdd

The bench fails when ngspice fails or falls back to a transient operating point,
and when a table is missing, holds a line that is not numbers, or holds another
number of drivers.

Results
-------

Schematic, two mismatch samples (seeds 1 and 2), each run about 13 s of CPU time.
The levels are from ``signoff sim signoff/veescaledsram.toml wordline_level
--corner C --samples 2 --at vdd=V``, with ``--at temp=0`` for the rows at 0 C. The
range of the two samples is shown where they differ.

.. list-table::
   :header-rows: 1

   * - Process
     - Temp (C)
     - vdd (V)
     - Mean (V)
     - Sigma (mV)
     - High (V)
     - Low (V)
     - Current (uA)
     - Idle (nA)
   * - tt
     - 27
     - 0.90
     - 0.8479
     - 1.23 to 1.40
     - 0.8534
     - 0.8423
     - 3.91
     - 0.42
   * - ss
     - 0
     - 0.90
     - 0.8503
     - 1.29 to 1.48
     - 0.8562
     - 0.8444
     - 3.36
     - 0.06
   * - ff
     - 70
     - 0.90
     - 0.8502
     - 1.08 to 1.21
     - 0.8550
     - 0.8453
     - 4.17
     - 11.2
   * - sf
     - 0
     - 0.90
     - 0.8556
     - 1.09 to 1.24
     - 0.8606
     - 0.8506
     - 3.80
     - 0.39
   * - fs
     - 70
     - 0.90
     - 0.8425
     - 1.29 to 1.47
     - 0.8484
     - 0.8366
     - 3.77
     - 2.37
   * - tt
     - 0
     - 0.90
     - 0.8452
     - 1.32 to 1.50
     - 0.8512
     - 0.8392
     - 4.27
     - 0.22
   * - ff
     - 0
     - 0.90
     - 0.8421
     - 1.31 to 1.48
     - 0.8481
     - 0.8362
     - 5.28
     - 1.10
   * - fs
     - 0
     - 0.90
     - 0.8334
     - 1.58 to 1.81
     - 0.8407
     - 0.8262
     - 4.76
     - 0.19
   * - ss
     - 0
     - 1.08
     - 1.0221
     - 1.38 to 1.57
     - 1.0284
     - 1.0158
     - 5.44
     - 0.10
   * - sf
     - 0
     - 1.08
     - 1.0259
     - 1.25 to 1.42
     - 1.0316
     - 1.0202
     - 5.99
     - 0.64

Note that the step grows in the cold as well as at fs, because the divider NMOS
gains more current than the weak PMOS. The write margin, which is worst in the
cold, still keeps its window there (below).

The margins with these levels come from ``signoff sim signoff/veescaledsram.toml
assist_margin --corner tt,ss,ff,sf,fs --samples 2 --at vdd=0.9``, which takes the
half-selected cell at the high level of its corner and the written cells at the
low level at 0 C. Each figure is the worse of the two samples, and both limits are
100 mV.

.. list-table::
   :header-rows: 1

   * - Process
     - Half selected, assisted (mV)
     - Half selected, full wordline (mV)
     - Write margin, assisted, 0 C (mV)
   * - tt (27 C)
     - 150.54
     - 129.88
     - 312.54
   * - ss (0 C)
     - 170.37
     - 150.52
     - 297.66
   * - ff (70 C)
     - 116.15
     - 96.78
     - 319.37
   * - sf (0 C)
     - 177.39
     - 159.66
     - 246.54
   * - fs (70 C)
     - 116.55
     - 94.24
     - 313.97

The window is narrowest at the two ends of the process spread. At fs and 70 C the
half-selected margin reaches 100 mV at a level of 0.886 V, 38 mV above the high
level. At sf and 0 C the write margin falls to 100 mV at 0.819 V, 32 mV below the
low level, and it falls steeply there (from 204 mV at 0.84 V to 11 mV at 0.80 V).
Both points are interpolated from the worse of two samples of the same bench at
fixed levels, ``--at wwl_level=0.88,0.9`` at fs and 70 C and ``--at
wwl_level=0.8,0.82,0.84`` at sf and 0 C.

Timing and energy
-----------------

One driver into 30 fF, in a transient in which underdrive rises 3 ns before
wwl_en, as after a start edge. Rise time is 10% to 90% of the final level. The
output PMOS of 3.20 by 0.18 um add drain capacitance on the wordline, which the weak
leg alone charges on a masked write, so that rise is about 10% slower than with the
earlier 2.00 by 0.13 um (a hand deck of the schematic driver, both versions side by
side).

.. list-table::
   :header-rows: 1

   * - Point
     - Masked write (ns)
     - Unmasked write (ns)
     - Before the assist (ns)
   * - ss, 1.08 V, 0 C
     - 1.93
     - 0.253
     - 0.246
   * - sf, 1.08 V, 0 C
     - 1.57
     - 0.201
     - 0.177
   * - tt, 1.08 V, 27 C
     - 1.78
     - 0.221
     - 0.200

At tt, 0.9 V a 100 ns wordline pulse draws 0.39 pJ from vdd on a masked write, of
which the divider's 3.9 uA accounts for 0.35 pJ, and 0.04 pJ on an unmasked
write. With every input low, a driver leaks 7.1 nA at ff, 1.32 V and 70 C (a hand
deck of the schematic driver), since both output PMOS are 0.18 um long.
