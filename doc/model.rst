Model
=====

veescaledsram/model.py predicts the macro's read delay, margins, bit-failure probability, leakage
and energy from a few parameters, each taken from a small block simulation at the same corner,
supply and temperature. The block simulations run through the header and netlists that signoff
gives a command bench, so a model figure at a corner uses that corner's models and, for the read
bitline, the extracted array. No parameter comes from another bench's output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
     - Parameters and the simulations that give them
   * - read delay
     - t_read = t_control + C_rbl (vdd - V_trip) / (I_read - I_keeper) + t_sense
     - veescaledsram/model_read.py: t_control from a transient of the clock buffer, sequencer,
       phase buffers, decoder and wordline drivers with the extracted wordline load; C_rbl as the
       extracted capacitors on rbl15 plus the device charge between vdd and V_trip; V_trip from
       a DC sweep of the sense stage with its load; I_read and I_keeper from one cell and one
       precharge block at rbl = V_trip; t_sense from the sense stage driven at the bitline's slope
   * - margins
     - mean and sigma of each square over a 500-instance mismatch population
     - veescaledsram/model_margins.py: the hold, read and write populations of the margin benches,
       and with half_select=1 the half-selected populations of assist_margin
   * - bit-failure probability
     - P_bit = Phi(-mean_1 / sigma_1) + Phi(-mean_2 / sigma_2) over the two lobes of a square or
       the two directions of a write, P_array = 1 - (1 - P_bit)^256, both kept in logarithms and
       given as a bound beyond 5.93 sigma
     - the same populations
   * - leakage
     - I_standby = 256 I_cell(data) + I_periphery, each I0 exp((T - T0) / T_s)
     - veescaledsram/model_power.py: one cell storing 0 and 1 and the idle periphery at 0 and
       70 C
   * - retention current
     - I_retention = 256 I_cell,ret(data), each with ln I a quadratic in T
     - veescaledsram/model_power.py: a column of 16 cells storing 0 and one storing 1 on
       vddr = V_ret, with the column's write driver, precharge and sense stage on vdd = 0 V, at
       0, 27 and 70 C
   * - energy
     - E_access = E_clock N_cycles + E_step N_steps + E_write or E_read
     - veescaledsram/model_power.py: the energy deck's gated slow cycle (E_clock), its idle cycle
       less E_clock (E_step), and its write and read less their clocks and steps

N_cycles is 4 in the fast mode and 8 in the slow one, while N_steps is 4 an access in either mode,
since the phase chain steps only on every second cycle of a slow access, and 1 an idle cycle.

Read delay
----------

The read current follows the read wordline through its rise, so the discharge of rbl does not
start at the wordline's midpoint. t_control runs from the clock pin to the instant from which the
full read current, switched on at once, would have drawn the same charge by the end of the control
run as the far cell did while its wordline rose. The wordline's midpoint is printed beside it as
t_wordline_ns. Taking the midpoint in its place made the model 3 to 4.4% short at the five corners
(model bench at each corner, 1.08 V, against the extracted read).

C_rbl has two parts. The extracted netlist gives the wire, every capacitor on rbl15 with coupling
capacitors counted whole (17.75 fF in the extraction of CI). The devices on the line (sixteen read-access drains, the
precharge and keeper drains and the sense stage input) give about 10 fF more, measured as the
charge drawn by the schematic column between vdd and V_trip (9.9 to 10.1 fF at the five corners,
model bench in CI) on two linear ramps, one twice as long as the
other, which cancels the steady currents. The charge over the whole swing is used because the
junctions and gates are nonlinear and rbl swings the whole way to the trip point, while an AC run
would give the slope at one level only.

Below 1.08 V the control run uses the slow mode's timing, with evaluation opening on E2 of a 25 ns
access, because that is the mode the macro runs there.

Failure probability
-------------------

A hold or read square fails when either lobe of its butterfly closes, and a write fails when
either direction does. The model takes each of these two parts as normal at its own mean and
sigma over the population and adds their tails, P_bit = Phi(-mean_1 / sigma_1) +
Phi(-mean_2 / sigma_2). The sum is an upper bound on the chance that either part fails, and it is
close, because the two lobes of a cell are anticorrelated and rarely close together. The square
itself, the smaller lobe as the rows take it, is not normal, so a normal fit of it understates its
tail. Over the 360 hold populations of the margin sweep (0.2 to 1.32 V, five corners, 0 and
70 C, two seeds) the square's skew lies between -0.23 and -1.11 and its worst instance 2.9 to 4.6
sigma below its mean, where 500 normal draws reach about 3 sigma. Each lobe has a skew between
-0.21 and 0.15 and its worst instance at 2.8 to 3.9 sigma. At 0.2 V, sf, 0 C, the lobes give a
P_bit of 5.1e-4 to 7.7e-4 (seeds 2 and 1), while a normal fit of the square, the model's earlier
form, gave 1.5e-4 to 1.8e-4 (``sim model_margins sf --samples 2 --at vdd=0.2 --at temp=0``). The
two write directions are close to normal too (skew -0.41 to 0.52, worst instance 2.5 to 3.9
sigma), except at sf, 0.8 V and 0 C.

A figure of P_bit rests on the mean and sigma of 500 instances. Their sampling error gives
z = mean / sigma a standard error of sqrt(1/n + z^2 / (2 (n - 1))), and log10 P_bit moves by
phi(z) / (Phi(-z) ln 10) for each unit of z, so its 95% interval widens with z: 0.3 decades either
side at 3 sigma, 0.7 at 5 and 1.4 at 7. The model gives P_bit as a number only while that interval
stays within one decade either side, which for 500 instances holds up to z = 5.93, a P_bit of
1.5e-9 for one part. A part beyond the limit adds the tail at 5.93 sigma in place of its own,
which at most doubles the figure of a part within it. Where both parts lie beyond, model_margins
prints the sum as a bound under the names NAME_log10_p_bit_below and NAME_log10_p_array_below:
P_bit below 3.0e-9 and P_array below 7.8e-7. The limit has no lower end, because the interval
narrows as z falls below zero. The population itself reaches only about 3 sigma, so between 3
and 5.93 sigma the figure rests on the lobes staying normal, which their skew and worst instances
support but cannot prove.

Both figures are kept in logarithms: the tail from erfc, or from the asymptotic series of Mills'
ratio beyond 37 sigma, and the array's figure as -expm1(256 log1p(-P_bit)), since
1 - (1 - P_bit)^256 rounds to 0 for any P_bit under about 1e-16. tests/test_model_probability.py
checks the limit, a number just inside it and a bound just beyond, and P_bit = 1e-20 against a
P_array of 2.56e-18.

A part whose worst instance lies more than 4.5 sigma below its mean has a heavier tail than
normal, since 500 normal draws reach that far in 0.2% of populations. There the model gives
neither a figure nor a bound, and model_margins prints NAME_heavy_tail = 1 in place of both. The
sweep meets this once, for the write at sf, 0.8 V and 0 C, where a write direction has a skew of
-0.85 to -1.03 and its worst instance 4.9 to 5.7 sigma below its mean (seeds 2 and 1).

In the margin sweep the hold P_bit is a number only at 0.2 V (sf and fs at 0 and 70 C, ss at
0 C) and at 0.25 V at sf. Everywhere else, V_ret included, every lobe and every write direction
lies beyond 5.93 sigma and only the bound is given.

Leakage
-------

Each part of the standby leakage follows a single exponential in temperature fitted at 0 and
70 C. The fit overstates the schematic decks' current at 27 C by up to 24% at tt and up to 11% at
ff (``sim model_power`` at tt and ff), because the log of the current bends upward with
temperature, so the exponential through its ends lies above it in between. model_power prints the
error of the fit at 27 C. The retention current takes a quadratic in place of the exponential
(Retention current, below).

Agreement
---------

The bench ``model`` prints the model's read delay beside the read of the extracted array at the same
corner, and the row model_read_delay holds their difference to 15% at every corner at 1.08 V. In
CI the difference was 0.88% (tt), 0.37% (ss), 0.97% (ff), 0.26% (sf) and 0.61% (fs).

Retention supply
----------------

In retention vdd is off and vddr holds the cells alone. The write drivers and the precharge row
sit on vdd, so both write bitlines and the read bitline are at 0 V, and ret holds both wordlines at
vss. V_ret, the level to which vddr falls, is the lowest supply at which the hold margin of a cell
so biased (mean minus four sigma of a 500-instance population, as the row hold_snm takes it) is at
least 100 mV at every corner at 0 and 70 C, rounded up to 50 mV. The hold bench takes this bias
with ``--at retention_bias=1``, which needs ``--at read_square=0`` because no read happens in
retention. Without it the bench keeps the idle bias of operation (wbl low, wblb and rbl at vdd).

V_ret was first found with the idle bias and the hold bench alone (``sim hold_margin CORNER
--samples 2 --at vdd=V --at temp=0,70 --at read_square=0``, schematic bitcell8t, seeds 1 and 2) at
0.35, 0.4 and 0.45 V, and the margin sweep of the model (model_margins on the same populations)
covers every 50 mV step from 0.75 V down to 0.2 V. The margin falls with the supply at every
corner and falls below 100 mV first at sf, with 98.5 mV at 0 C and 99.8 mV at 70 C at 0.4 V. At
0.35 V it is also short at fs (79.2 mV, 70 C) and only just met at ff (100.3 mV, 70 C). V_ret is
therefore 0.45 V. With the retention bias the margins at 0.45 V moved by at most 0.06 mV at every
corner at 0 and 70 C, and those at sf, 0.4 V stayed at 98.5 mV (0 C) and 99.8 mV (70 C), so
V_ret stands. The table gives the runs with the retention bias (``sim hold_margin
tt,ss,ff,sf,fs --samples 2 --at vdd=0.45 --at temp=0,70 --at read_square=0 --at
retention_bias=1``, the points of the row retention_hold_snm, and ``sim hold_margin sf --samples
2 --at vdd=0.4 --at temp=0,70 --at read_square=0 --at retention_bias=1``).

.. list-table:: Hold margin at 0.45 V with the retention bias, seed 1 / seed 2
   :header-rows: 1

   * - Corner
     - Temperature
     - Mean (mV)
     - Sigma (mV)
     - Mean - 4 sigma (mV)
   * - tt
     - 0 C
     - 180.07 / 180.16
     - 5.319 / 5.318
     - 158.79 / 158.89
   * - tt
     - 70 C
     - 172.78 / 172.93
     - 5.341 / 5.329
     - 151.42 / 151.61
   * - ss
     - 0 C
     - 181.07 / 181.44
     - 5.463 / 5.472
     - 159.22 / 159.55
   * - ss
     - 70 C
     - 175.48 / 175.78
     - 5.356 / 5.344
     - 154.06 / 154.41
   * - ff
     - 0 C
     - 177.83 / 178.13
     - 5.527 / 5.539
     - 155.72 / 155.97
   * - ff
     - 70 C
     - 169.60 / 169.81
     - 5.410 / 5.435
     - 147.96 / 148.07
   * - sf
     - 0 C
     - 158.36 / 159.46
     - 8.434 / 8.665
     - 124.62 / 124.80
   * - sf
     - 70 C
     - 156.61 / 157.58
     - 7.747 / 7.923
     - 125.62 / 125.89
   * - fs
     - 0 C
     - 163.06 / 162.53
     - 8.002 / 8.042
     - 131.05 / 130.36
   * - fs
     - 70 C
     - 157.70 / 157.13
     - 7.550 / 7.574
     - 127.50 / 126.83

The worst point is sf at 0 C, 24.6 mV above the limit. The margin at 0.4 V misses by less than
the error of the bench's 10 mV sweep step. A hand run of the sf, 0 C, seed 1 deck at 0.45 V with a
2.5 mV step raised the margin by 1.6 mV (single instances by up to 2.5 mV), so the bench's step
reads low. The row retention_hold_snm holds the margin at 0.45 V with the retention bias to
100 mV at the five corners, 0 and 70 C, with two seeds. Its 20 runs skip the read squares, which
retention does not need, and take about 15 s each.

The failure probability at V_ret follows from the same populations (``sim model_margins CORNER
--samples 2 --at vdd=0.45 --at temp=0,70 --at read_square=0 --at write_square=0``, part of the
sweep, with the idle bias). Every lobe there lies 14.7 to 21.8 sigma from zero, far beyond the limit of 5.93 sigma,
so the model gives P_bit below 3.0e-9 and P_array below 7.8e-7 at every corner at 0 and 70 C, and
no closer figure.

Retention current
-----------------

In retention vdd is at 0 V and ret holds every wordline at vss. The bitlines are not driven. The
cells' leakage through their access devices flows into the write bitline on their high side, and
the write driver, with its supply and gates at 0 V, takes it to vss and vdd only once the line has
risen by about 20 mV. That level lowers the leakage of the access devices that feed it. The
current from vddr is the leakage of the 256 cells:

    I_retention = 256 I_cell,ret(data), ln I_cell,ret = ln I0 + a (T - T0) + b (T - T0)^2

model_power runs a column of 16 cells storing 0 and a column storing 1, each on vddr = V_ret with
its write driver, precharge and sense stage on a vdd of 0 V and their inputs at 0 V, as the
powered-down sequencer leaves them. It takes a sixteenth of each column's vddr current at 0, 27,
50 and 70 C, fits the quadratic through 0, 27 and 70 C, and prints 256 times the leakier cell
(retention_worst_*), 128 of each (retention_checkerboard_*), the level of the high bitline
(retention_line_*) and the fit's error at 50 C. The model counts the cells only, so the devices of
the wordline drivers on ret are not part of it.

The first model held every line of a single cell at exactly 0 V and lay 6 to 30% above the bench.
Two hand copies of the bench's deck at tt, 70 C traced the difference, one printing the lines'
levels and one with every wordline and bitline forced to 0 V. The bench's wbl sat at 23.57 mV,
while wblb, rbl and the wordlines were within 0.2 uV of 0 V. With the lines forced to 0 V the bench
gave 16.90 nA, the first model's figure, against 14.27 nA with them free. The column deck puts wbl
at the same 23.57 mV. The rest of the difference came from the single exponential, fitted at 0 and
70 C, which lay 11 to 15% above the column deck at 27 C at tt, because the log of the current bends
upward with temperature. The quadratic fit meets the deck at 0, 27 and 70 C and lies 4.5 to 5.0%
below it at 50 C at tt and within 0.4% at ff.

.. list-table:: Retention current at V_ret = 0.45 V, every cell storing 1
   :header-rows: 1

   * - Corner, temperature
     - Bench
     - Model
     - Difference
     - High bitline (model)
   * - tt, 0 C
     - 0.862 nA
     - 0.871 nA
     - +1.0%
     - 18.7 mV
   * - tt, 27 C
     - 2.218 nA
     - 2.229 nA
     - +0.5%
     - 20.6 mV
   * - tt, 50 C
     - 5.983 nA
     - 5.696 nA
     - -4.8%
     -
   * - tt, 70 C
     - 14.27 nA
     - 14.28 nA
     - +0.1%
     - 23.6 mV
   * - ff, 0 C
     - 6.062 nA
     - 6.099 nA
     - +0.6%
     - 19.2 mV
   * - ff, 27 C
     - 20.26 nA
     - 20.31 nA
     - +0.2%
     - 21.3 mV
   * - ff, 50 C
     - 52.97 nA
     - 52.86 nA
     - -0.2%
     -
   * - ff, 70 C
     - 115.3 nA
     - 115.4 nA
     - +0.1%
     - 24.5 mV

The bench figures come from ``sim retention_current tt,ff --at temp=0,27,70`` and ``--at
temp=50`` (extracted array). The model's come from the retention deck of veescaledsram/model_power.py
run by hand with the header of ``sim model_power tt`` and the same header at ff (schematic cells,
write driver, precharge and sense stage). The stored value hardly matters: a cell storing 1 leaks
16% more than one storing 0 at tt, 0 C, and 0.2% more at ff, 70 C. The configuration's 1 Tohm
shunt adds 0.45 pA through the high storage node of each cell, as it does in every deck of the
macro. At ff and 70 C the 256 cells draw 0.115 uA, inside the retention budget of 0.15 uA.

Half-selected cell
------------------

A masked write leaves every masked cell of the row half selected. Its write wordline is high and
its write driver holds both write bitlines at vdd, so the access device on the low storage node
pulls that node up, as a read does in a 6T cell. The half-selected margin is the static square of
this bias (write wordline high, read wordline at 0 V, wbl, wblb and rbl at vdd), the smaller lobe
as for the hold margin. The wordline underdrive lowers the write wordline's high level on every
masked write. This weakens the access devices, which widens the half-selected square and narrows
the written cells' write margin.

The bench assist_margin takes the assisted level from a mismatch population of 200 wordline
drivers at the same corner (veescaledsram/wordline_level.py). The half-selected square is taken at
the level's mean plus four sigma, the smallest step, and the assisted write margin at the mean
minus four sigma, the largest step. Both levels are applied by alter to one population of 500
cells, which also gives the half-selected square at the full wordline (half_select_full_*) for
comparison. ``--at wwl_level=VOLTS`` replaces both levels with one wordline voltage and skips the
driver population, for design sweeps.

Without the assist the half-selected square at 0.9 V is at least 100 mV (mean minus four sigma)
except at the fast NMOS corners at 70 C, with 94.2 mV at fs and 96.8 mV at ff. It grows by about
21 mV for each 50 mV that the wordline drops. The assisted write margin falls slowly down to a
knee and then by 200 mV or more within the next 100 mV, and sf at 0 C has the highest knee. With
one level for both margins (``sim assist_margin CORNER --samples 2 --at vdd=0.9 --at temp=T --at
wwl_level=0.85,0.8,0.75,0.7,0.65,0.6,0.55``, at each corner's own temperature and at 0 C for tt,
ff and fs), both are at least 100 mV at the levels below.

.. list-table:: Wordline levels at which both margins are at least 100 mV, 0.9 V, 50 mV steps
   :header-rows: 1

   * - Corner
     - Temperature
     - Levels
     - Assisted write margin at the next level down
   * - tt
     - 27 C
     - 0.80 to 0.85 V
     - 81.4 mV at 0.75 V
   * - tt
     - 0 C
     - 0.80 to 0.85 V
     - 6.6 mV at 0.75 V
   * - ss
     - 0 C
     - 0.80 to 0.85 V
     - -110.2 mV at 0.75 V
   * - ff
     - 70 C
     - 0.75 to 0.85 V
     - 99.4 mV at 0.70 V
   * - ff
     - 0 C
     - 0.75 to 0.85 V
     - -33.6 mV at 0.70 V
   * - sf
     - 0 C
     - 0.85 V
     - 11.1 mV at 0.80 V
   * - fs
     - 70 C
     - 0.70 to 0.85 V
     - -47.1 mV at 0.65 V
   * - fs
     - 0 C
     - 0.75 to 0.85 V
     - 7.2 mV at 0.70 V

The half-selected square is at least 115.6 mV at 0.85 V at every corner, so the level's upper
bound lies between 0.85 and 0.9 V at fs and ff at 70 C. The write at sf and 0 C sets the lower
bound near 0.82 V.

.. list-table:: Margins at 0.9 V with the wordline driver's own level, seed 1 / seed 2 (mV, mean - 4 sigma)
   :header-rows: 1

   * - Corner
     - Temperature
     - Level mean (V)
     - Half-selected, assisted
     - Half-selected, full wordline
     - Assisted write
   * - tt
     - 27 C
     - 0.848
     - 150.66 / 150.54
     - 130.33 / 129.88
     - 324.26 / 322.57
   * - tt
     - 0 C
     - 0.845
     - 158.38 / 158.37
     - 136.94 / 136.58
     - 313.95 / 312.54
   * - ss
     - 0 C
     - 0.850
     - 170.37 / 170.43
     - 150.82 / 150.52
     - 297.66 / 297.78
   * - ff
     - 70 C
     - 0.850
     - 116.50 / 116.15
     - 97.39 / 96.78
     - 320.04 / 317.99
   * - ff
     - 0 C
     - 0.842
     - 142.77 / 142.65
     - 120.26 / 119.81
     - 321.38 / 319.37
   * - sf
     - 0 C
     - 0.856
     - 177.39 / 177.45
     - 159.89 / 159.66
     - 247.99 / 246.54
   * - fs
     - 70 C
     - 0.843
     - 116.78 / 116.55
     - 94.80 / 94.24
     - 321.00 / 317.78
   * - fs
     - 0 C
     - 0.833
     - 140.90 / 140.86
     - 115.11 / 114.66
     - 316.70 / 313.97

These come from ``sim assist_margin tt,ss,ff,sf,fs --samples 2 --at vdd=0.9``, which runs the
rows half_select_margin at each corner's temperature and assisted_write_margin at 0 C (schematic
bitcell8t and wordline_driver). The driver's level has a sigma of 1.1 to 1.8 mV, so the two
levels of a corner lie 8.6 to 14.4 mV apart.

model_margins with ``--at half_select=1`` adds both half-selected populations (half_select and
half_select_full) with the levels that assist_margin uses. A half-selected cell fails when either
lobe closes, so P_bit is the sum of both lobes' tails as for the hold square, and P_array counts
all 256 cells, since any cell is half selected when a write to its row masks its column. At fs,
70 C and 0.9 V every lobe lies beyond the limit, 11.0 to 11.3 sigma from zero with the assist and
9.6 to 9.8 sigma without, so only the bound is given, P_bit below 3.0e-9 and P_array below 7.8e-7
(``sim model_margins fs --samples 2 --at vdd=0.9 --at temp=70 --at read_square=0 --at
write_square=0 --at half_select=1 --at wwl_level=0.8484``, the assisted level of seed 1). The row's
100 mV at mean minus four sigma is therefore the binding figure. The square itself is skewed
(-0.40 to -0.58), and its worst instance lies 5.1 sigma below its mean in seed 1, while the worst
instance of either lobe lies within 4.4 sigma.
