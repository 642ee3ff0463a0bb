Driver testbench
================

Design
------

The driver (``slomar_driver``) gates the 900 MHz carrier and drives the
common-source gate (gate_cs) through a tapered chain on the headered supply
vdrv. Every gate that toggles at the carrier rate is a transistor-level gate
of the driver's own, defined in the same file, with junction areas on every
device. The two kit inverters on the hold and bias-good paths are simulated from
the kit's SPICE netlist, because signoff takes the cells inside a listed block
from the kit; the enable buffers in the benches are simulated from the kit's
extracted layout.

* rf_en is ANDed with bias-good and synchronised to rf_in by two static
  pass-gate flip-flops, then passed by a latch that is transparent while
  rf_in is low. The latch output (gate_en) enables the carrier gate directly,
  so only whole pulses pass.
* The first clock gate is a NAND of the carrier and en_hold. While the driver
  is off, a running or mid-rail carrier clocks nothing.
* rf_in reaches the logic through a 1 kohm poly resistor. The slower edges
  keep the feedthrough of the carrier onto vdig nodes small.
* The flip-flops are cleared by the delayed enable. The clear puts master and
  slave in the states that a low input leaves, so they do not toggle with the
  carrier while cleared.
* In the carrier gate the carrier device is next to vss and the enable device
  above it, so the stack node follows the output. A tie holds the stack node
  between bursts.
* The on-time limiter charges limit_rc from vdrv through a res_high_po while
  drive is low, that is through each gate_cs pulse. When it trips, an 8 um
  nfet pulls chain1 low and holds it there until limit_rc is cleared, so a
  long pulse ends in the chain and the carrier gate never sees its enable and
  its carrier fall together. limit_rc is cleared to vss only once the carrier
  has been low for a minimum time (0.25 ns at ff_cold, 0.33 ns at ss_hot),
  so a carrier that rises again earlier finds it still charged. Its figures
  come from the limiter testbench (record On-time limiter with a minimum low
  time).
* Bias-good is an lvt stack sensing vcg by its gate only, on a high-resistance
  poly load (w=0.35, l=700), so its trip on vcg holds as vdig falls: 1.17 V
  with vcg falling at ff_cold and about 1.29 V with vcg rising at ss_cold (DC
  sweep of the stage with the sign-off corners' models). While bias_good is
  low, a long pfet fed from en_hold adds about 2 uA to the lvt diode node, so
  the stage trips higher with vcg rising than falling and good_x regenerates
  as it trips. The pfet is fed from en_hold, so it draws nothing in sleep.
* rf_en reaches the request gate through 20 kohm of poly, which slows the
  enable buffer's edge so that it kicks request_b less.
* The flip-flops' masters and the latch are written while the carrier is
  low. The clock lags the carrier by about 0.3 ns on its fall and 0.23 ns on
  its rise at ss_cold, so the shortest low phase of the carrier range (0.485
  ns at 928 MHz and 55 %) leaves them about 0.42 ns. The latch's store node
  carries 3 x 3 um of MIM, and the pfet half of its pass gate is 1.5 um wide,
  so that the store, store_b and the keeper all turn within a 0.40 ns low
  phase at ss_cold. The masters' pass gates have a 0.84 um pfet half for the
  same reason, and each flip-flop's q comes from a wide inverter, which holds
  it near vdig while it charges the next storage node. The nfet halves stay
  0.42 um, because the nfet half opens first and kicks a high node upward,
  and the load sets that kick. The latch output inverter (pfet 12 um, nfet 3
  um) holds gate_en against the carrier gate's kicks without a MIM absorber.
* The chain is the carrier gate (8 um devices), 19 um, 60 um, then the
  155 um last inverter of the core (pfet_01v8 w=120 nf=24, nfet_01v8 w=35
  nf=7). The first pfet is narrower than the taper to bring the duty near
  50 %.
* The header (pfet_01v8_hvt, 120 um) and the clamps on gate_cs and vdrv act on
  hold_b. A starved pull-up delays the fall of drv_en to hold_b. On the rise,
  hold_b falls over a few ns, so the header charges the 20 pF of vdrv
  decoupling without ringing vdig through its bond wire.

Testbench
---------

The testbench (bench/driver.sp) holds the die without its sequencer: the
driver, the bias block, the gate resistor, the core (its merged extraction,
which signoff supplies because signoff/slomar.toml names it ``extracted``),
slomar_load, slomar_decap, every bond wire of slomar_package and slomar_board,
with a 50 ohm antenna. vdig and the die's ground reach the board only through
their bond wires. vdd is fed through 1 nH and 0.1 ohm of supply lead. The
carrier, the enables and bias_en come from other blocks on the die, so their
sources return to the die's ground, and the enables pass through
sky130_fd_sc_hd__buf_2 cells on vdig. vcg comes from the bias block.

The enables follow the sequencer's steps (bias_en at 5.3 ns, drv_en two
cycles later, rf_en one cycle after that; on the way down rf_en, drv_en 20 ns
later and bias_en one cycle after it). The carrier runs from 10 ns, before
drv_en, is held high for 10 ns from 154.8 ns, is stopped for 10 ns, runs again
while rf_en and drv_en fall, stops at 255 ns and is held high again in sleep.
Every step of a source falls at least 40 ps from a carrier edge, because two
breakpoints a femtosecond apart stop the transient. The run lasts 375 ns.

It runs through signoff as the bench ``driver``. The deck prints the timing,
power and leakage figures, and ``python3 -m measure.tx --stress-only`` reads
its waveforms and prints stress_v over every MOS under the die instance: the
driver, the bias, the core and the enable path's parts inside the die. The
save list (build/bench/driver_save.spice) is made by ``make`` from the same
netlists. The on-time limiter's figures come from the limiter's own bench.

============== ===========================================================
Figure         Measurement
============== ===========================================================
duty_pct       time gate_cs spends above vdig/2, 20 whole periods from
               130 ns
rise_ps        10 to 90 % rise of gate_cs
fall_ps        90 to 10 % fall of gate_cs
power_mw       the driver's vdig power over the same 20 periods, through a
               0 V meter on its vdig pin (the core's last stage is fed from
               vdrv, so it is included; the bias block is not)
leakage_ua     the driver's vdig current in sleep, the larger of rf_in low
               (305 to 325 ns) and rf_in high (355 to 375 ns)
stress_v       largest abs(Vds), abs(Vgs) or abs(Vdg) over the whole run of
               every MOS of the die instance
============== ===========================================================

vdig collapse
-------------

bench/vdig_collapse.sp holds the same die and runs a burst in which vdig falls
from its corner value to 0 V in 1 us from 200.3 ns. The carrier, bias_en,
drv_en and rf_en are scaled with vdig on the die, as logic on that supply
would drive them. ``python3 -m measure.collapse`` takes the median width of
the gate_cs pulses from 130 to 200 ns as a normal pulse, and counts the pulses
after 200.3 ns that cross half of the present vdig (never less than 0.3 V) but
are narrower than 0.9 of a normal one (short_pulses), and those that rise above
0.3 V without reaching that level (partial_pulses). runt_pulses is their sum.
held_at_end flags a gate_cs still above the level when the run ends.

Results
-------

The figures below are from ``signoff sim signoff/slomar.toml driver --corner
CORNER --samples 0`` at revision f7967d4, with the merged extraction of the core
and the schematics of the driver, the bias and the load, at each corner's
supplies, temperature and resistor and capacitor parameters. The last column
is the driver's own worst device, from the same waveforms.

======= ======== ========= ========= ========== ============ ========== ===============================================
Corner  Duty (%) Rise (ps) Fall (ps) Power (mW) Leakage (uA) Stress (V) Driver's worst device
======= ======== ========= ========= ========== ============ ========== ===============================================
tt      50.7     125       90        3.94       0.036        1.863      --
ss_hot  50.9     151       112       3.50       0.096        1.776      vgs of xlimit_n, 1.776 V
ss_cold 51.9     152       101       3.43       0.072        1.774      vgs of xsync1.xmaster_pass.xn, 1.774 V
ff_cold 49.9     106       70        4.48       0.025        1.949      vdg of xsync2.xmaster_nand.xpa, 1.947 V
ff_hot  49.9     112       91        4.58       0.571        1.948      vdg of xsync2.xmaster_nand.xpa, 1.948 V
======= ======== ========= ========= ========== ============ ========== ===============================================

At ff_cold the worst device of the die instance is the bias block's xhold_p
(vds 1.949 V as bias_en falls), and the core's last stage reaches 1.936 V (vgs
of its nfet). The driver's worst device is the master nand of the second
flip-flop as the carrier restarts after being stopped, with vdig 10 to 30 mV
above its nominal value against the die's ground.

With this driver the tx bench at ff_cold gives 1.946 V on the driver and
1.933 V on the last stage (1.9497 V on the bias's xhold_p), and the burst bench's
26 cases at ff_cold give at most 1.949 V, on the limiter's xlimit_i2 at 55 %
carrier duty (``signoff sim signoff/slomar.toml tx`` and ``burst --corner
ff_cold --samples 0``, revision f7967d4).

The power is the driver's alone, and most of it charges the switch's gate and
the last stage's input. These two alone take about 2.9 mW at tt (about 0.75 pF
on gate_cs and 0.23 pF on drive at 1.8 V and 900 MHz), so the 3 mW budget is
not met, and the rise at ss (151 ps) stays over the 60 ps budget.

The vdig collapse bench gives one short pulse (0.213 ns, at vdig 1.43 V) at
ff_cold and 42 at ss_cold (revision f7967d4). At ff_cold bias-good blocks the
carrier near vdig 1.43 V, and the last pulse is cut because at that vdig the
flip-flops' clock-to-output delay pushes gate_en's fall past the next rise of
the carrier. At ss_cold the pulses narrow by more than a tenth from vdig 1.53 V
on, before bias-good acts. request falls near vdig 1.42 V, but gate_en stays
high, so the carrier passes ungated until vdig reaches 1.16 V, and gate_cs is
left near 0.57 V when vdig reaches 0.

vdig decoupling
---------------

vdig is decoupled on the die by thin-oxide nfet_01v8 gate capacitance (circuit/slomar_decap.spice), six direct units of w=1000 l=2 nf=200 and seven more behind a res_generic_po of 40 by 1.5 um that damps the loop of the vdig bond and the ground bonds. The gate area is 26,000 um2, about half the 50,000 um2 that 100 pF of MIM took. The decoupling testbench drives the die's vdig against its vss through the package's bond wires and reads the impedance that the driver sees.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - Worst
     - Limit
   * - Impedance from 863 to 928 MHz (ohm)
     - 1.87
     - 2.03 (ss_hot)
     - at most 2.4
   * - Loop resonance (MHz)
     - 381
     - 399 (ss_hot)
     - at most 500
   * - Impedance at the resonance (ohm)
     - 6.41
     - 6.75 (ff_cold)
     - at most 10

In the tx run at ff_cold vdig against the die's vss stays between 1.877 and 1.902 V through the burst, with its supply at 1.89 V, and within 1.877 and 1.902 V over the ten mismatch samples there. All figures are from the clean-clone CI run at revision 3ab411e (decoupling testbench and tx testbench, schematic decoupling with the extracted core).
