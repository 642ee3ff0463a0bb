Real-number model
=================

Design
------

``model/slomar.sv`` is a timed real-number SystemVerilog model of the whole
macro for Icarus (``iverilog -g2012``). It contains the sequencer's own RTL as
the instance ``sequencer``, so bias_en, drv_en and rf_en are those of the
design, and it follows them with the bias, the driver's gating of the carrier
and the load's envelope. The output power, the supply current and the ring-up
come from a solution of the switch network over one carrier period, made
inside the model at the present vdd. Every parameter is taken from block
simulations at one corner. Nothing is fitted to the whole amplifier.

The parameters are read from ``slomar_parameters.svh`` through the include
path. The committed file in ``model/`` holds the tt values and is written by
the model bench at tt (``make model-parameters``). A corner's bench run writes
its own file in its run folder and compiles the model with that folder ahead
of ``model/`` on the include path.

Ports
-----

========= ========= ===== ========================================================
Port      Direction Type  Meaning
========= ========= ===== ========================================================
vdd       input     real  drain supply, V
vdig      input     real  logic supply, V
vss       input     real  ground, V
clk       input     logic 32 MHz clock
rst_n     input     logic asynchronous reset, active low
wake      input     logic transmit request
ready     output    logic from the sequencer, one cycle after rf_en until it falls
rf_in     input     logic 900 MHz carrier
rf_out    output    real  peak amplitude of the 900 MHz fundamental at rf_out, V
========= ========= ===== ========================================================

Signals inside the model that a testbench can read:

======================= ===== ================================================
Signal                  Unit  Meaning
======================= ===== ================================================
sequencer.bias_en             bias enable from the RTL
sequencer.drv_en              driver enable from the RTL
sequencer.rf_en               carrier enable from the RTL
vcg                     V     bias level
idd                     A     current from vdd
idig                    A     current from vdig
pout_w                  W     power of the fundamental into 50 ohm
envelope                      share of the steady fundamental, 0 to 1
switching                     carrier pulses reach the switch
drain_peak_v            V     highest drain voltage in steady transmission
drain_efficiency              output power over the power from vdd
pae                           output less carrier power over all supply power
======================= ===== ================================================

Wake-up envelope
----------------

Every real quantity is advanced in steps of ``step_ns`` (0.1 ns), each step
by the exact decay of a first-order lag, x <- x_target + (x - x_target)
exp(-step / tau).

* vcg rises towards ``vcg_bias_v`` with ``bias_tau_rise_ns`` while it is below
  half that level, and with ``bias_tau_ns`` above it. The two time constants
  reproduce the bias run's time to half level and its time to 1 %.
* After bias_en falls, the bias holds for ``bias_hold_ns`` and the clamp then
  clears vcg with ``bias_tau_clear_ns``.
* idig carries ``bias_boost_current_a`` for ``bias_boost_ns`` after bias_en,
  then ``bias_current_a``, and ``driver_current_a`` (scaled by vdig over
  ``vdig_corner_v``) while pulses reach the switch.
* The driver's header is on ``driver_start_ns`` after drv_en rises and off
  ``driver_hold_ns`` after it falls. While it is off the carrier
  synchroniser is cleared.
* The request is rf_en while vcg is above ``good_trip_v`` (bias-good). It
  passes two flops clocked by rising rf_in and a latch open while rf_in is
  low, so pulses reach the switch two to three periods after rf_en and only
  whole.
* The carrier counts as present while rf_in rose within the last two of its
  periods.
* While pulses reach the switch, the envelope rises towards one with
  ``ring_up_ns``, and otherwise falls with ``ring_down_ns``. Both come from
  the switch network below: the ring-up is the time for the fundamental of
  the series current to reach 1 - 1/e of its steady value from rest, and the
  ring-down the time to fall to 1/e with the switch open.
* rf_out is the envelope times the steady amplitude, pout_w its square times
  the steady power and idd the envelope times the steady feed current.

Steady transmission
-------------------

The drain network has four states, the feed current i_f, the drain voltage
v_d, the output current i_o and the voltage v_p - v_o across the output
branch's inductance and resistance:

.. math::

   L_f \frac{di_f}{dt} &= v_{dd} - R_f i_f - v_d \\
   C_d \frac{dv_d}{dt} &= i_f - i_s - i_{sw}(v_d, v_g(t)) \\
   C_s \frac{d(v_d - v_p)}{dt} &= i_s \\
   C_p \frac{dv_p}{dt} &= i_s - i_o \\
   L_o \frac{di_o}{dt} &= v_p - v_o - R_o i_o \\
   C_o \frac{dv_o}{dt} &= i_o

The series capacitor C_s joins the drain to the series pad, whose node v_p
carries the pad's capacitance C_p. The output branch R_o, L_o and C_o runs
from the series pad to ground and stands for the pad's bond wire, Lser and all
that hangs on rf_out (Lesd, the output pad's bond wire with Cm, and the
antenna). The series pad and C_o have no dc path to ground in this network,
so only their difference is carried as a state.

Lfeed with the drain's bond wire and their loss (L_f, R_f) is read from the
feed impedance at the carrier frequency. C_s, C_p and the drain pad are read
from the load run, in which every die capacitor is ideal. The output branch
equals the load's impedance beyond the series pad at the carrier frequency,
and in reactance at its second harmonic. C_d is the drain capacitance of the
open switch with Cshunt, Cc, Cg, Rg and the common-gate gate in place, so the
gate network's share of the drain node (finding D1a of the design review) is
in the model, plus the drain pad and its wiring.

The series pad has its own node because it resonates with its bond wire and
Lser near 1.8 GHz. Seen from the drain, the branch through C_s is then close
to an open circuit at the second harmonic (496 + j1429 ohm at tt), which no
single series R, L and C can follow at both harmonics. The load that the
drain sees beyond its feed, from the load run and from the model's network
(model bench at tt, revision ade9fc1), is the following.

========= ================= =================
Frequency Load run (ohm)    Model (ohm)
========= ================= =================
900 MHz   51.43 + j9.92     51.43 + j9.92
1800 MHz  7.20 - j182.1     39.91 - j161.1
2700 MHz  0.22 - j72.36     2.72 - j72.43
========= ================= =================

The difference at the harmonics is the output branch's resistance, which is
taken there as at the carrier frequency.

The switch current is the current that the closed switch carries at full
gate drive, i_full(v), times the conductance share of the present gate level:

.. math::

   i_{sw} = s(v_g)\, i_{full}(v_d), \qquad
   s(v_g) = \frac{R_{cg} + 1/(K (v_{high} - V_t))}{R_{cg} + 1/(K (v_g - V_t))}

i_full is interpolated in the drain voltages that the core run measures at 10
to 80 mA, with gate_cg following the drain as it does in the amplifier, and
is odd in v_d. s is the common-gate resistance R_cg in series with a
common-source conductance K (v_g - V_t), fitted to the core's sweep of gate_cs
at 10 mA. v_g(t) is a trapezoid from 0 to ``gate_high_v`` with the driver
run's 10 to 90 % edges, crossing ``gate_half_v`` (half the full
conductance) upwards at the start of the period and downwards after
``duty`` of it.

Each of the 512 steps of a period is exact for the linear network with the
switch current held (a 6 by 6 matrix exponential that carries vdd and the
switch current as constant inputs), and the switch current is the mean of
its values before and after the step. Eighty periods from rest give the
ring-up. Newton's method on the period map, with a Jacobian from four
perturbed periods, then finds the steady state. From its period the model
takes the amplitude I_1 of the output current's fundamental, the mean feed
current and the drain's peak:

.. math::

   P_{out} = \frac{(I_1 H)^2}{2 \cdot 50\,\Omega}, \qquad
   \hat v_{rf\_out} = I_1 H, \qquad
   \eta_D = \frac{P_{out}}{v_{dd}\, \bar i_f}, \qquad
   PAE = \frac{P_{out} - P_{rf\_in}}{v_{dd}\, \bar i_f + v_{dig}(i_{drv} + i_{bias})}

H is the amplitude at the antenna per ampere of output current at the carrier
frequency, from the load run. rf_out is the board node that the antenna is
connected to. The model solves again whenever vdd moves by more than 1 mV,
and gives no output while vdd is below 0.1 V.

Parameters
----------

Units are in the names. The block that each comes from is simulated at the
corner by the model bench, from the decks in ``bench/model``.

======================= ============ ==============================================================
Parameter               Block run    Taken as
======================= ============ ==============================================================
vcg_bias_v              bias         vcg 295 ns after bias_en
bias_tau_rise_ns        bias         time from bias_en to half of vcg_bias_v, over ln 2
bias_tau_ns             bias         time from half level to within 1 %, over ln 50
bias_boost_ns           bias         bias_en to the end of the start-up boost (boost_b rising)
bias_current_a          bias         settled current from vdig
bias_boost_current_a    bias         mean current from vdig during the boost
bias_hold_ns            bias         bias_en fall to the clamp, from the clear's half and tenth
bias_tau_clear_ns       bias         clear from half to a tenth of vcg_bias_v, over ln 5
good_trip_v             driver       vcg when bias-good rises, vcg rising as the bias drives it
driver_start_ns         driver       drv_en to vdrv at 90 % of vdig
driver_hold_ns          driver       drv_en fall to the header's gate (hold_b) rising
driver_current_a        driver       mean current from vdig over 20 steady periods
rf_drive_w              driver       mean power from the carrier source into rf_in
duty                    driver       share of the period with gate_cs above gate_half_v
gate_rise_s             driver       gate_cs 10 to 90 % of vdig
gate_fall_s             driver       gate_cs 90 to 10 % of vdig
gate_high_v             driver       top of gate_cs
gate_half_v             core         gate_cs at half the full conductance, on the fitted s
switch_vt_v             core         V_t of the fit of s to the gate_cs sweep
switch_gain_s_per_v     core         K of the same fit
switch_rcg_ohm          core         R_cg of the same fit
switch_10ma_v to _80ma  core         drain voltage at 10 to 80 mA, gate_cs at vdig, gate_cg following
cdrain_f                core         charge into the drain over the rise of a 0 to pi vdd hump, over pi vdd
lfeed_h, rfeed_ohm      load         feed impedance at 900 MHz, through the drain's bond wire
cpad_drain_f            load         drain pad and wiring, from the rest of the drain's current
cseries_f               load         series capacitor, from the currents into the series pad
cpad_series_f           load         series pad and wiring, from the same currents
loutput_h, coutput_f    load         reactance beyond the series pad at 900 and 1800 MHz
routput_ohm             load         resistance beyond the series pad at 900 MHz
load_per_ampere         load         antenna amplitude per ampere of output current at 900 MHz
======================= ============ ==============================================================

The runs are the following.

* bias: slomar_bias loaded by Rg, Cc, Cg and the common-gate devices as in
  the bias testbench, enabled through the sequencer's buffer for 300 ns.
* core_drain: the extracted core with its last inverter holding gate_cs low,
  gate_cg through Rg to vcg at its settled level, and the drain forced
  through a hump that is zero for half the period and a half sine of peak
  pi vdd for the other half. The hump starts where it equals vdd, so gate_cg
  begins at its mean. The run also gives the share of the drain swing that
  gate_cg follows.
* core_switch: the extracted core with gate_cs at the level of vdrv, and
  gate_cg driven at vcg less the coupled share of vdd plus that share of the
  drain voltage, swept in gate_cs at 10 mA and in current at full drive.
* driver: slomar_driver with the extracted core as its load, the drain fed
  from vdd through 25 ohm, vcg rising with the bias's time constant, carrier
  through 50 ohm. Duty, edges and power are taken over the last 20 periods
  before the enables fall at 80 ns, and the run fails if bias-good rises after
  50 ns.
* load: slomar_load with 1 nH and 0.1 ohm of supply lead at vdd and the
  50 ohm antenna at rf_out, driven by 1 A of ac current into the drain at
  900, 1800 and 2700 MHz. The feed and output currents are read in the bond
  wires of the drain and of the series pad. The capacitances follow from
  them and from the voltages of the drain and the series pad, since
  C_s (v_d - v_p) - C_p v_p = i_o / (j omega) at the series pad, and the drain
  pad takes the rest of the drain's current.
* amplifier: the macro without its sequencer, the enables driven at the
  sequencer's spacing, 120 ns of transmission after rf_en, with output power
  read as the tx testbench reads it, over 36 whole periods at the end.

Model bench
-----------

The bench ``model`` (``scripts/model_bench.py``) runs the block decks, writes
the parameters, compiles and runs the model in Icarus around
``bench/model/slomar_tb.sv``, and runs the whole amplifier. It prints the
model's ``pout_dbm``, ``supply_mw`` and ``wake_ns``, the transistors'
``tx_pout_dbm`` and ``tx_supply_mw``, and ``pout_error_db``, the difference
in output power that the specification's row model_agreement holds to
0.5 dB. The row model_pout holds the model's own output power to the
specification's 7 dBm. A failed simulation, a failed measure or a missing
figure stops the bench with a non-zero exit, and so does a load whose die
capacitances differ by more than 1 % between the harmonics or whose branch
beyond the series pad has no positive series L and C. ``make model`` runs it
at tt (``MODEL_CORNER`` picks another corner). Its notes give every parameter
and the load beyond the feed at the three harmonics, from the load run and
from the model's network.

Each deck sets pad_cap to 0.52 pF. The bench replaces that default with the
value that signoff sets for the run (``--at pad_cap=0.62p``, for example).
ngspice keeps the last definition of a parameter, so the deck's own line
would otherwise hide the value in signoff's header.

wake_ns is the time from bias_en to the start of the run of 0.1 ns steps
whose envelope stays within 1 dB of its final amplitude, under the
sequencer with wake rising 40 ns after reset.

Agreement
---------

The model against the whole amplifier with the extracted core and the
schematic driver, bias and load, from ``signoff sim signoff/slomar.toml
model --corner C --samples 0`` at revision ade9fc1. The whole sign-off was
not run on this revision.

========= ============ ============ ========== ============ ============ =======
Corner    Transistors  Model        Difference Transistors  Model        Model
          pout (dBm)   pout (dBm)   (dB)       supply (mW)  supply (mW)  wake (ns)
========= ============ ============ ========== ============ ============ =======
tt        10.38        10.38        0.004      22.6         22.3         99.3
ss_hot    9.04         9.14         0.099      18.0         17.9         99.3
ss_cold   9.38         9.44         0.066      18.6         18.5         99.4
ff_cold   11.35        11.29        0.055      26.5         26.2         99.2
ff_hot    10.91        10.86        0.054      25.9         25.3         99.1
========= ============ ============ ========== ============ ============ =======

The transistors' output power is read 120 ns after rf_en. Over the 36
periods before that window it is 0.01 to 0.04 dB lower, so the whole
amplifier is still rising slightly when it is read. The model's supply power
is 0.1 to 0.7 mW below the transistors', and its drain efficiency 0.2 to
2.0 points above them (59.7 against 58.9 % at tt). Only output power is held
to the transistors. The model's drain peak is within 0.07 V of the
transistors' (2.31 against 2.36 V at tt).

At tt with the rf pads at both ends of their signed-off capacitance
(``--at pad_cap=0.42p`` and ``--at pad_cap=0.62p``, same revision) the model
gives 10.53 against 10.54 dBm and 10.23 against 10.22 dBm, 0.007 and
0.011 dB apart.

The model holds when the load is wrong too. With the series inductor's loss
resistor entered as 245 ohm in place of 2.45 ohm (the planted fault
fault_circuit_model), the same command on a copy of revision ade9fc1 with
the fault's patch applied gives the following, so the row model_pout fails
at every corner as it must.

========= ============ ============ ==========
Corner    Transistors  Model        Difference
          pout (dBm)   pout (dBm)   (dB)
========= ============ ============ ==========
tt        -5.73        -5.74        0.010
ss_hot    -7.45        -7.44        0.013
ss_cold   -7.26        -7.25        0.012
ff_cold   -4.30        -4.35        0.052
ff_hot    -4.47        -4.53        0.068
========= ============ ============ ==========

Records
-------

``make run_model_sweep`` makes the model bench's block runs and the model at
vdd 0.9 to 1.1 V and 0, 27 and 70 C at typical process
(``bench/records/model.toml``) and writes the record of output power, drain
efficiency and PAE. JOBS sets how many temperatures run side by side, each
on one core. ``make run_model_burst`` runs the model with its committed tt
parameters through one burst under the sequencer and writes the record of its
envelope from wake to sleep. Both records and the sweep's figure
(``make datasheet-figures``) were last made at revision bc4f3cc, with the
load's pads and bond wires. At 1.0 V and 27 C the sweep gives the model's
10.38 dBm of the tt row above.

Limits
------

* vss is taken as the reference of every level, and sleep current is not
  modelled.
* vcg and the bias-good trip do not follow vdig. A run at another vdig needs
  its own block runs.
* The load beyond the series pad is exact at the carrier frequency and in
  reactance at its second harmonic. Its resistance at the harmonics is taken
  as at the carrier. The board's vdd decoupling is seen only through the feed
  impedance at the carrier.
* A pulse cut short by the on-time limiter, a stuck carrier and a runt first
  or last pulse are outside the model. The carrier either passes whole
  pulses or none.
