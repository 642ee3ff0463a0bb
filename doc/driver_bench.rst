Driver testbench
================

Design
------

The driver (``slomar_driver``) gates the 900 MHz carrier and drives the
common-source gate (gate_cs) through a tapered chain on the headered supply
vdrv. Every gate that toggles at the carrier rate is a transistor-level gate
of the driver's own, defined in the same file, with junction areas on every
device. Only the two kit inverters on the hold and bias-good paths remain.

* rf_en is ANDed with bias-good and synchronised to rf_in by two static
  pass-gate flip-flops, then passed by a latch that is transparent while
  rf_in is low. The carrier gate passes rf_in only while the latch output and
  the limiter allow it, so only whole pulses pass.
* rf_in reaches the logic through a 1 kohm poly resistor. The slower edges
  keep the feedthrough of the carrier onto vdig nodes small.
* The flip-flops are cleared by the delayed enable. The clear puts master and
  slave in the states that a low input leaves, so they do not toggle with the
  carrier while cleared.
* In the carrier gate the carrier device is next to vss and the enable device
  above it, so the stack node follows the output. A tie holds the stack node
  between bursts. Storage nodes and slow control nodes carry 9 fF MIM loads to
  absorb clock feedthrough.
* The on-time limiter charges a res_high_po and MIM node while a gated pulse
  lasts and resets it when the pulse ends. Two inverters sharpen the ramp and
  pull the carrier gate's enable low, which ends the pulse. At the fast
  corners the limit lies within 0.1 ns of a normal pulse, so the limiter also
  trips just after each normal pulse has ended.
* Bias-good is an lvt stack sensing vcg by its gate only. It trips between
  1.04 V and 1.18 V over the corners.
* The chain is the carrier gate (8 um devices), 22 um, 60 um, then the
  155 um last inverter of the core (pfet_01v8 w=120 nf=24, nfet_01v8 w=35
  nf=7).
* The header (pfet_01v8_hvt, 120 um) and the clamps on gate_cs and vdrv act on
  hold_b. A starved pull-up delays the fall of drv_en by about 8 to 9 ns to
  hold_b. On the rise, hold_b falls over a few ns, so the header charges the
  20 pF of vdrv decoupling without ringing vdig through its bond wire.

The kit cell library (sky130_fd_sc_hd.spice) must be included by the deck that
instantiates the driver.

Testbench
---------

The testbench (bench/driver.sp) contains the driver, a stand-in of the core's
last inverter and the 8 nfet_01v8_lvt instances (w=50 nf=10) with their drains
tied through 10 ohm to vdd. rf_in is fed through 50 ohm with 100 ps edges.
vdig and vdd are fed through 1 nH and 0.1 ohm, each with 100 pF of MIM
decoupling as at the top level. drv_en and rf_en arrive through
sky130_fd_sc_hd__buf_2 cells on a separate supply that is not counted. vcg is
held at 1.30 V and is cleared one sequencer step after drv_en falls.

=============== ==========================================================
Figure          Measurement
=============== ==========================================================
duty_pct        time gate_cs spends above vdig/2, 20 whole periods
rise_ps         10 to 90 % rise of gate_cs
fall_ps         90 to 10 % fall of gate_cs
power_mw        vdig power over 20 whole periods of transmission
pulse_ns        width at vdig/2 of a normal gate_cs pulse
stuck_pulse_ns  width at vdig/2 of the gate_cs pulse when rf_in is held
                high for 10 ns mid-burst
limit_margin_ns stuck_pulse_ns less pulse_ns, positive when normal pulses
                are not cut
stuck_peak_v    highest gate_cs during the rest of that window
leakage_ua      vdig current with drv_en low, the larger of rf_in low and
                rf_in high, each about 160 ns after the burst ends
stress_v        largest abs(Vds), abs(Vgs) or abs(Vdg) over the whole run of
                every MOS in the driver and in the stand-in
=============== ==========================================================

Results
-------

The figures below are from the schematic, with bench/driver.sp run in
ngspice 45 with the combined SKY130 library at the process section named.
Resistors and MIM capacitors are at their nominal parameters except in the
rows marked high, which use the kit's high resistor and capacitor parameters
(res_high_po 370 ohm/sq, MIM 2.23 fF/um^2). vdd is 0.9 V at ss, 1.0 V at tt
and 1.1 V at ff, and the rows marked vdd 1.1 V use 1.1 V at ss.

================== ======== ========= ========= ========== ========== ========== ============ ==========
Corner             Duty (%) Rise (ps) Fall (ps) Power (mW) Pulse (ns) Stuck (ns) Leakage (uA) Stress (V)
================== ======== ========= ========= ========== ========== ========== ============ ==========
tt                 51.8     89        69        3.31       0.575      0.647      0.008        2.02
ss_cold            52.3     107       77        2.76       0.581      0.739      0.002        1.92
ss_hot             51.6     106       84        2.80       0.573      0.745      0.009        1.90
ff_cold            49.6     76        55        3.76       0.551      0.578      0.015        2.03
ff_hot             51.1     81        71        3.85       0.567      0.617      0.423        2.08
ss_cold, high      52.7     107       77        2.74       0.585      0.869      0.000        1.86
ss_hot, high       51.9     106       84        2.79       0.576      0.877      0.007        1.86
ss_cold, vdd 1.1 V 52.3     109       77        2.78       0.581      0.739      0.002        1.92
ss_hot, vdd 1.1 V  51.6     107       85        2.82       0.574      0.745      0.009        1.90
================== ======== ========= ========= ========== ========== ========== ============ ==========

After the stuck pulse, gate_cs stayed below 2.2 mV for the rest of the window
in every run. The limit margin is positive in every run, so no normal pulse is
cut, and the stuck pulse stays below 0.65 ns at ff_cold and ff_hot.

Duty, the stuck pulse and the sleep leakage meet their budgets. Three budgets
are not met.

* Edges. The rise at ss_cold is 107 ps against 60 ps. In a separate run of
  the chain alone on an ideal supply, a last inverter with 180 um of pfet
  gave a 65 ps rise at ss_cold and took 3.6 mW at tt, so 60 ps costs more than
  the power budget.
* Power. The driver takes 3.3 mW from vdig at tt against 3 mW. Shrinking the
  last inverter from 120 um to 110 um of pfet saved less than 0.01 mW, because
  most of the power above the switch gate charge is in the carrier-rate
  logic, the slowed carrier edges and the limiter's trip after each pulse.
* Device voltage. stress_v is 2.03 V at ff_cold and 2.08 V at ff_hot against
  1.94 V (1.98 V less 40 mV). The largest values are on stack nodes of the
  flip-flop clear gates and the bias-good NAND while the clear is applied
  during the sleep sequence, and on the carrier gate stack node when a stuck
  pulse ends. At tt the figure is 2.02 V with vdig at 1.8 V.

The table was made before MIM loads were added to the stack nodes of the
NAND, NOR, carrier and limiter gates, to the keepers' inner nodes, to the
flip-flops' storage nodes (now 3 by 3 um) and to the bias-good diode node.
bench/driver.sp has not been run again since. With those loads the
whole-amplifier tx bench gives a highest device voltage of 1.965 V at ff_cold
(signoff sim of bench tx, schematic), and its output power at ff_cold did not
change (11.2 dBm).
