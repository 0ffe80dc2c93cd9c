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
     - veescaledsram/model_margins.py: the hold, read and write populations of the margin benches
   * - bit-failure probability
     - P_bit = Phi(-mean / sigma), P_array = 1 - (1 - P_bit)^256, both kept in logarithms
     - the same populations
   * - leakage
     - I_standby = 256 I_cell(data) + I_periphery, each I0 exp((T - T0) / T_s)
     - veescaledsram/model_power.py: one cell storing 0 and 1 and the idle periphery at 0 and
       70 C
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

With a mean of 30 sigma the cell's failure probability is near 1e-198, and 1 - (1 - P_bit)^256
rounds to exactly 0 in double precision for any P_bit under about 1e-16. The model keeps both
figures in logarithms: the log of the normal tail from erfc while it stays in range (to 37 sigma)
and from the asymptotic series of Mills' ratio beyond, and the array's figure as
-expm1(256 log1p(-P_bit)). tests/test_model_probability.py checks P_bit = 1e-20 against 2.56e-18.

Leakage
-------

Each part follows a single exponential in temperature fitted at 0 and 70 C. The fit overstates the
schematic decks' current at 27 C by up to 24% at tt and up to 11% at ff (``sim model_power`` at tt
and ff), because the log of the current bends upward with temperature, so the exponential through
its ends lies above it in between. model_power prints the error of the
fit at 27 C.

Agreement
---------

The bench ``model`` prints the model's read delay beside the read of the extracted array at the same
corner, and the row model_read_delay holds their difference to 15% at every corner at 1.08 V. In
CI the difference was 0.14% (tt), 0.53% (ss), 1.09% (ff), 0.55% (sf) and 0.40% (fs).
