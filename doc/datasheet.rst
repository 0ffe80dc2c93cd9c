veescaledsram datasheet
=======================

veescaledsram is a synchronous 256-bit static RAM, 16 words of 16 bits, for the always-on domain
of a power-management chip on IHP SG13G2. It is built from sg13_lv MOS devices only and runs from
one supply in two modes: 50 MHz accesses on 1.08 to 1.32 V and 5 MHz accesses on 0.9 to 1.0 V,
from 0 to 70 C. Each word is one row of read-decoupled 8T cells, whose two-NMOS read buffer has
its own read wordline and bitline, so a read never disturbs the storage nodes. The mode pin only
sets how many clock cycles each phase of an access lasts.

Every figure below says where it comes from:

- **extracted**: a transistor run with the drawn array as its Magic extraction and the periphery
  as transistors from its schematic;
- **schematic**: a transistor run of schematics only, either a block or the **slice**, which is the
  periphery with row 15 and column 15 as cells and every other cell as the devices that load their
  lines, with line loads taken from the extraction;
- **model**: veescaledsram/model.py, with its parameters from block simulations at the same corner.

The runs are named in each table. CI is the clean-clone ``.ci/run`` named in the README and
doc/cpu_time.rst (the first of the runs recorded there unless a table says otherwise; the runs gave
the same figures except slow_current, whose deck changed its operating-point method after the
first), and
``sim BENCH CORNER`` is ``signoff sim signoff/veescaledsram.toml BENCH --corner CORNER`` with the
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

The junction temperature range is 0 to 70 C. The corners of the sign-off are tt (1.2 V, 27 C),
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
   * - dout0 to dout15
     - output
     - read data, latched, held until the next read
   * - vdd, vss
     - supply
     - one supply, 0.9 to 1.32 V

Access sequence
---------------

A request is taken on a rising clock edge (E0) at which the macro is idle or in the last cycle of
an access. That edge captures addr, din, we, re and mode, so these pins need setup and hold around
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
   * - input setup to E0 (we, re, mode, addr, din)
     - 0.36 ns (we, ss, 1.08 V)
     - 0.63 ns (we, ss, 0.9 V)
     - schematic, ``make datasheet`` (setup_hold)
   * - input hold after E0 (we, re, mode, addr, din)
     - 0.79 ns (din rising, ss, 1.08 V)
     - 1.46 ns (din rising, ss, 0.9 V)
     - schematic, ``make datasheet`` (setup_hold)
   * - read delay, edge opening evaluation (E1, E2) to sout of the far cell
     - 1.93 ns (ss, 1.08 V, 0 C)
     - 3.52 ns (ss, 0.9 V, 0 C)
     - extracted (read_delay) in the fast mode, schematic slice (far_cell_slow) in the slow mode, CI
   * - clock to dout, edge opening the latch (E3, E6) to dout15 at half the supply
     - 1.15 ns (ss, 1.08 V)
     - 2.13 ns (ss, 0.9 V)
     - schematic slice, far_cell_fast and far_cell_slow, CI
   * - read delay from the model
     - 1.94 ns (ss, 1.08 V, 0 C)
     - 3.67 ns (ss, 0.9 V, 0 C)
     - model (model bench in CI; ``make datasheet`` at 0.9 V)

Setup and hold are the least times around E0 for which the macro still takes the new value
(setup) and keeps the old one (hold). They were found by bisection to 10 ps on transistor runs of
the clock buffer and the sequencer with their loads, each pin driven through a kit inverter. A
negative figure means the pin may change after the edge (setup) or before it (hold). The capture
flip-flops sit behind the clock buffer and the kit's clock gate, so the address and data can
arrive after the edge and must hold for up to 0.79 ns in the fast mode and 1.46 ns in the slow
mode. A host that changes its pins on the falling edge after E0, as the benches do, holds them
2.5 ns (fast) or 12.5 ns (slow).

.. list-table::
   :header-rows: 1

   * - Pin and edge
     - Setup, tt, 1.2 V
     - Setup, ss, 1.08 V
     - Setup, ff, 1.32 V
     - Hold, tt, 1.2 V
     - Hold, ss, 1.08 V
     - Hold, ff, 1.32 V
   * - re
     - 0.15
     - 0.29
     - 0.10
     - -0.08
     - -0.12
     - -0.05
   * - we
     - 0.21
     - 0.36
     - 0.13
     - 0.23
     - 0.36
     - 0.16
   * - mode
     - -0.21
     - -0.32
     - -0.14
     - 0.16
     - 0.23
     - 0.11
   * - addr rising, falling
     - -0.16, -0.20
     - -0.23, -0.33
     - -0.11, -0.15
     - 0.21, 0.16
     - 0.33, 0.24
     - 0.16, 0.12
   * - din rising, falling
     - -0.42, -0.49
     - -0.65, -0.78
     - -0.30, -0.34
     - 0.50, 0.43
     - 0.79, 0.66
     - 0.35, 0.30

All figures in ns, from ``signoff sim signoff/veescaledsram.toml setup_hold --corner tt,ss,ff``
(schematic sequencer and clock buffer, fast mode).

.. list-table::
   :header-rows: 1

   * - Pin and edge, slow mode
     - Setup, ss, 0.9 V
     - Setup, ss, 1.0 V
     - Setup, ff, 0.9 V
     - Setup, ff, 1.0 V
     - Hold, ss, 0.9 V
     - Hold, ss, 1.0 V
     - Hold, ff, 0.9 V
     - Hold, ff, 1.0 V
   * - re
     - 0.52
     - 0.35
     - 0.22
     - 0.17
     - -0.16
     - -0.11
     - -0.07
     - -0.06
   * - we
     - 0.63
     - 0.44
     - 0.30
     - 0.23
     - 0.66
     - 0.45
     - 0.34
     - 0.27
   * - mode
     - -0.38
     - -0.28
     - -0.22
     - -0.17
     - 0.60
     - 0.42
     - 0.32
     - 0.26
   * - addr rising, falling
     - -0.38, -0.60
     - -0.28, -0.41
     - -0.22, -0.31
     - -0.17, -0.25
     - 0.60, 0.39
     - 0.42, 0.29
     - 0.32, 0.22
     - 0.26, 0.18
   * - din rising, falling
     - -1.15, -1.46
     - -0.81, -1.00
     - -0.61, -0.73
     - -0.48, -0.58
     - 1.46, 1.15
     - 1.01, 0.82
     - 0.74, 0.61
     - 0.58, 0.49

All figures in ns, from ``signoff sim signoff/veescaledsram.toml setup_hold --corner ss,ff --at
vdd=0.9,1.0`` (slow mode, one fast idle cycle before E0). The ss points ran at a 250 ps maximum
step with 20 ps breakpoints within 2.5 ns of E0 and a 2 ns search window; the ff points ran
before those settings, at a 1 ns step with breakpoints within 1.5 ns and a 1 ns window. At 1.0 V
and ss a 1 ns step lost the time step on a clock edge, which set the 250 ps.

Clock to dout and read delay at every corner of the rows (CI):

.. list-table::
   :header-rows: 1

   * - Point
     - Read delay, extracted (0 C, 70 C)
     - Read delay, slice
     - Clock to dout, falling and rising
   * - tt, 1.08 V
     - 1.52, 1.48
     - 1.51
     - 0.88, 0.88
   * - ss, 1.08 V
     - 1.93, 1.91
     - 1.93
     - 1.13, 1.15
   * - ff, 1.08 V
     - 1.18, 1.17
     - 1.17
     - 0.69, 0.69
   * - sf, 1.08 V
     - 1.50, 1.48
     - 1.50
     - 0.88, 0.88
   * - fs, 1.08 V
     - 1.52, 1.52
     - 1.50
     - 0.89, 0.90
   * - tt, 1.32 V
     -
     - 0.96
     - 0.57, 0.58
   * - ss, 1.32 V
     -
     - 1.14
     - 0.68, 0.69
   * - tt, 0.9 V (slow mode)
     -
     - 2.44
     - 1.45, 1.46
   * - ss, 0.9 V (slow mode)
     -
     - 3.52
     - 2.09, 2.13
   * - sf, 0.9 V (slow mode)
     -
     - 2.55
     - 1.50, 1.50
   * - fs, 0.9 V (slow mode)
     -
     - 2.35
     - 1.43, 1.44
   * - ff, 0.9 V (slow mode)
     -
     - 1.73
     - 1.04, 1.04
   * - ss, 1.0 V (slow mode)
     -
     - 2.39
     - 1.42, 1.44

All figures in ns. The slice points come from far_cell_fast and far_cell_slow at each corner's
temperature, the extracted ones from read_delay, and clock to dout from the slice. Evaluation lasts
two clock cycles (10 ns) in the fast mode and four (100 ns) in the slow mode, so the slowest read
delay leaves 8.1 ns and 96.5 ns of the evaluation phase unused.

.. image:: figures/read_delay_supply.png

The plot gives the model's read delay against supply at tt, ss and ff beside the far-cell benches
(slice) and read_delay (extracted array) of CI. Below 1.08 V the model runs the slow mode's
control timing. It reads 3.5 to 4.8% slower than the slice at 0.9 and 1.0 V, and within 1.2% of
it from 1.08 V up.

Energy and supply current
-------------------------

The energy bench runs one fast write and one fast read at tt, 1.2 V, 27 C, splits the supply into
the logic (clock buffer and sequencer), the array and the rest of the periphery, and also prints
an idle cycle and the second cycle of a slow read, on which the phase chain is held. The model
builds an access from four parts taken from the same deck at the same point: E_clock, the clock
that runs every cycle (the held slow cycle), E_step, one step of the phase chain (the idle cycle
less E_clock), and the write and read less their clocks and steps.

.. list-table::
   :header-rows: 1

   * - Figure, tt, 27 C
     - Transistors
     - Model
     - Difference
   * - energy per access, mean of a write and a read, 1.2 V
     - 3.51 pJ (extracted, CI)
     - 3.36 pJ
     - -4.3%
   * - energy per write, 1.2 V
     - 3.28 pJ (extracted, CI)
     - 
     - 
   * - energy per read, 1.2 V
     - 3.74 pJ (extracted, CI)
     - 
     - 
   * - idle clock cycle (phase chain stepping), 1.2 V
     - 299.4 fJ (extracted, CI)
     - 299.4 fJ (E_clock 190.4 + E_step 109.1)
     - the model's parts come from this cycle
   * - supply current, slow mode, 5 MHz accesses, 0.95 V
     - 13.30 uA (extracted, slow_current, second CI run)
     - 12.85 uA
     - -3.4%

The model's figures come from ``sim model_power tt`` at 1.2 V and at 0.95 V. The write and read
energies cover different windows of the deck (four clock cycles for the write, five for the read,
which takes in the bitline's recharge), so the bench's mean access is about 4% above a
back-to-back access, which is most of the model's difference. At 0.95 V the model's parts are
E_clock 116.5 fJ, E_step 72.8 fJ, E_write 1,217 fJ and E_read 1,208 fJ, and a slow access of
eight clock cycles and four steps draws 12.85 uA. Counting a clock and a chain step on all eight
cycles would give 14.38 uA, 8% above the bench.

At 1.2 V the logic takes 2.55 pJ of an access, the array 0.20 pJ and the rest of the periphery
0.76 pJ (extracted, CI). The clock and the phase chain spend about 1.2 pJ of a fast access. A slow
access runs eight clock cycles, so the clock takes a larger share of it, and the slow mode saves
its energy through the lower supply: 2.44 pJ an access at 0.95 V in the model (12.85 uA over
200 ns at 0.95 V, leakage included).

Standby current
---------------

Standby is the clock stopped low after an access, we and re low. The transistor figure is the
standby deck (whole macro, extracted array), which averages the supply current from 100 to 150 ns
after the clock stops. That window is settled at ff and 70 C, but at tt the current is still
falling (doc/failures.rst), so its tt figures are upper bounds. The model is 256 cells of the data
that leaks more plus the idle periphery, each an exponential in temperature fitted at 0 and 70 C
(``sim model_power`` at tt and ff).

.. list-table::
   :header-rows: 1

   * - Supply, temperature
     - Model, tt
     - Deck, tt (upper bound)
     - Model, ff
     - Deck, ff
   * - 0.9 V, 0 C
     - 9.8 nA
     - 19.1 nA
     - 64.6 nA
     -
   * - 0.9 V, 27 C
     - 27.8 nA
     - 34.9 nA
     - 186 nA
     -
   * - 0.9 V, 70 C
     - 147 nA
     - 158 nA
     - 1,005 nA
     - 1,003 nA
   * - 1.2 V, 0 C
     - 22.9 nA
     - 32.4 nA
     - 119 nA
     -
   * - 1.2 V, 27 C
     - 52.5 nA
     - 54.4 nA
     - 297 nA
     -
   * - 1.2 V, 70 C
     - 196 nA
     - 207 nA
     - 1,285 nA
     -
   * - 1.32 V, 0 C
     - 34.5 nA
     - 43.6 nA
     - 162 nA
     -
   * - 1.32 V, 27 C
     - 71.4 nA
     - 68.8 nA
     - 377 nA
     -
   * - 1.32 V, 70 C
     - 228 nA
     - 237 nA
     - 1,439 nA
     - 1,434 nA (CI, the row's point, limit 2 uA)

The tt and ff deck figures other than CI's come from ``sim standby`` at tt (0.9, 1.2 and 1.32 V at
0, 27 and 70 C) and at ff (0.9 V, 70 C). Where the deck is settled the model agrees within 0.4%.
A run of the whole macro from its standby states at tt, 0.9 V settled at 9.64 nA (0 C) and
145.4 nA (70 C), within 1% of the model. The single exponential overstates the simulated current
at 27 C by up to 24% at tt and 11% at ff. At 0.9 V and 70 C, the slow mode's hottest point, the
macro draws at most 1.0 uA (ff, deck and model).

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

The model takes a cell as failing when a margin falls below zero, with the margin normal at the
population's mean and sigma, so P_bit = Phi(-mean/sigma), and the 256-bit array fails when any
cell does. Both are kept in logarithms, because the margins sit 30 to 160 sigma from zero.

.. list-table::
   :header-rows: 1

   * - log10 failure probability, 0.9 V
     - tt
     - ss
     - ff
     - sf
     - fs
   * - hold or read, one bit
     - -732
     - -1,080
     - -474
     - -732
     - -372
   * - write, one bit (0 C)
     - -322
     - -330
     - -234
     - -212
     - -278
   * - write, 256-bit array (0 C)
     - -320
     - -327
     - -232
     - -210
     - -275

The highest figure of the sweep is at 0.8 V, sf, 0 C: a write margin of 242.8 mV, log10 P_bit
-50.2 and log10 P_array -47.7 (model, ``make datasheet``, seeds 1 and 2). These are Gaussian
extrapolations far beyond any sample: 500 instances fix sigma to a few percent, so the exponent
moves by tens from one corner or supply to the next, and the curves are not smooth. They say
that mismatch alone does not fail a cell, not how often one fails.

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

Stability and start-up
----------------------

The macro holds no feedback amplifier and no self-biased block (the sense stage is a skewed
inverter, and there is no reference or bias circuit), so no stability or start-up row applies.
