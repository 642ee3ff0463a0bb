Driver testbench
================

Design
------

The driver (``slomar_driver``) gates the 900 MHz carrier and drives the
common-source gate (gate_cs) through a tapered chain on the headered supply
vdrv. The logic runs from vdig in sky130_fd_sc_hd cells.

* rf_en is ANDed with bias-good and synchronised to rf_in by two
  ``dfrtp_1`` flip-flops, then passed by a ``dlxtn_1`` latch that is
  transparent while rf_in is low. A ``nand3_2`` gates the carrier with the
  latch output and the limiter output, so only whole pulses pass.
* The on-time limiter charges a res_high_po and MIM node while a gated pulse
  lasts and resets it when the pulse ends. Its inverter ends the pulse about
  0.65 ns after it starts at ff. Because an RC rather than a gate delay sets
  the limit, a stuck carrier at ss gives a pulse of about 0.86 ns.
* Bias-good is an lvt stack sensing vcg by its gate only. It trips between
  1.04 V and 1.18 V over the corners.
* The chain is nand3_2, 8.5 um, 28 um, then the 84 um last inverter of the
  core (tapers of 3 to 3.4).
* The header (pfet_01v8_hvt, 120 um) and the clamps on gate_cs and vdrv act on
  hold_b. A starved pull-up delays the fall of drv_en by about 8 to 9 ns to
  hold_b, and the rise acts within 0.7 ns. The flip-flops are cleared by the
  same delayed enable, so after an asynchronous reset they are flushed by the
  running carrier before the clear arrives.
* vdrv is decoupled by 20 pF of nfet_01v8 gate capacitance.

The kit cell library (sky130_fd_sc_hd.spice) must be included by the deck that
instantiates the driver.

Testbench
---------

The testbench (bench/driver.sp) contains the driver, a stand-in of the core's
last inverter (pfet_01v8 w=60 nf=12, nfet_01v8 w=24 nf=6) and the 8
nfet_01v8_lvt instances (w=50 nf=10) with their drains tied through 10 ohm to
vdd. rf_in is fed through 50 ohm with 100 ps edges. Supplies are fed through
1 nH and 0.1 ohm. drv_en and rf_en arrive through sky130_fd_sc_hd__buf_2 cells
on a separate supply that is not counted. vcg is held at 1.30 V and is
cleared one sequencer step after drv_en falls.

============== ============================================================
Figure         Measurement
============== ============================================================
duty_pct       time gate_cs spends above vdig/2, 20 whole periods
rise_ps        10 to 90 % rise of gate_cs
fall_ps        90 to 10 % fall of gate_cs
power_mw       vdig power over 20 whole periods of transmission
stuck_pulse_ns width at vdig/2 of the gate_cs pulse when rf_in is held
               high for 10 ns mid-burst
stuck_peak_v   highest gate_cs during the rest of that window
leakage_ua     vdig current with drv_en low, the larger of rf_in low and
               rf_in high, each about 160 ns after the burst ends
============== ============================================================

Results
-------

The figures below are from the schematic, with bench/driver.sp run by hand
in ngspice 45 with the combined SKY130 library at the process section named.
The resistors were at their nominal parameters in these runs.

======= ======== ========= ========= ========== ================ ============
Corner  Duty (%) Rise (ps) Fall (ps) Power (mW) Stuck pulse (ns) Leakage (uA)
======= ======== ========= ========= ========== ================ ============
tt      51.2     145       103       2.35       0.73             0.001
ss_cold 51.9     177       108       2.02       0.86             0.001
ss_hot  50.9     170       115       2.05       0.84             0.003
ff_cold 50.6     126       94        2.66       0.64             0.002
ff_hot  50.7     127       102       2.71       0.67             0.028
======= ======== ========= ========= ========== ================ ============

After the stuck pulse, gate_cs stayed below 1 mV for the rest of the window at every corner.

Duty, power, the fast-corner stuck pulse and the sleep leakage meet their
budgets. The stuck pulse at ff_hot is 0.67 ns, just over the 0.65 ns limit.

The 60 ps edge budget at ss_cold is not met, because the core's last inverter sets
the edges. Driven by an ideal 20 ps step from an ideal 1.71 V supply, it gives
a 144 ps rise and an 89 ps fall on the 400 um switch at ss_cold. Meeting the
budget needs a last inverter about two to three times wider, with one more
stage in the chain.
