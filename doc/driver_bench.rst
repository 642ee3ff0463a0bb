Driver testbench
================

Design
------

The driver (``slomar_driver``) gates the 900 MHz carrier and drives the
common-source gate (gate_cs) through a tapered chain on the headered supply
vdrv. Every gate that toggles at the carrier rate is a transistor-level gate
of the driver's own, defined in the same file, with junction areas on every
device. The two kit inverters on the hold and bias-good paths, like the
sequencer's enable buffers, are simulated from the kit's extracted layout.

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
* Bias-good is an lvt stack sensing vcg by its gate only.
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

The testbench (bench/driver.sp) contains the driver, a copy of the core's
last inverter and the 8 nfet_01v8_lvt instances (w=50 nf=10) with their drains
tied through 10 ohm to vdd. rf_in is fed through 50 ohm with 100 ps edges and
is held high for 10 ns from a rising edge at 150.2 ns. vdig and vdd are fed
through 1 nH and 0.1 ohm, each with 100 pF of MIM decoupling as at the top
level. drv_en and rf_en arrive through sky130_fd_sc_hd__buf_2 cells on a
separate supply that is not counted. vcg is held at 1.30 V and is cleared one
sequencer step after drv_en falls.

It runs through signoff as the bench ``driver``. The deck prints the timing
figures, and ``python3 -m measure.tx`` reads its waveforms and prints
stress_v over every MOS under the driver stage. The save list
(build/bench/driver_save.spice) is made by ``make`` from the same netlists.

=============== ==========================================================
Figure          Measurement
=============== ==========================================================
duty_pct        time gate_cs spends above vdig/2, 20 whole periods
rise_ps         10 to 90 % rise of gate_cs
fall_ps         90 to 10 % fall of gate_cs
power_mw        vdig power over 20 whole periods of transmission
pulse_ns        width at vdig/2 of a normal gate_cs pulse
stuck_pulse_ns  width at vdig/2 of the gate_cs pulse when rf_in is held
                high
limit_margin_ns stuck_pulse_ns less pulse_ns, the limiter's margin over a
                normal pulse (row driver_limit_margin, at least 0.05 ns)
stuck_peak_v    highest gate_cs during the rest of that window
leakage_ua      vdig current with drv_en low, the larger of rf_in low and
                rf_in high, each about 160 ns after the burst ends
stress_v        largest abs(Vds), abs(Vgs) or abs(Vdg) over the whole run of
                every MOS in the driver, the last inverter and the switch
=============== ==========================================================

Results
-------

The figures below are from the schematic, from the driver bench of the whole
sign-off run (``signoff run signoff/slomar.toml`` in ``.ci/run`` on a clean
clone) at revision be3c431, with each corner's supplies, temperature and
resistor and capacitor parameters (high at ss, low at ff).

======= ======== ========= ========= ========== ========== ========== =========== ============ ==========
Corner  Duty (%) Rise (ps) Fall (ps) Power (mW) Pulse (ns) Stuck (ns) Margin (ns) Leakage (uA) Stress (V)
======= ======== ========= ========= ========== ========== ========== =========== ============ ==========
tt      51.0     92        71        3.32       0.568      0.793      0.225       0.005        1.867
ss_hot  51.3     109       86        2.94       0.570      0.861      0.291       0.008        1.779
ss_cold 52.6     109       78        2.88       0.582      0.922      0.340       0.002        1.810
ff_cold 50.0     79        57        3.83       0.558      0.649      0.091       0.037        1.956
ff_hot  49.9     84        73        3.91       0.555      0.665      0.111       0.493        1.957
======= ======== ========= ========= ========== ========== ========== =========== ============ ==========

Margin is the limiter's margin over a normal pulse: the pulse that the limiter
ends when rf_in is held high, less a normal pulse. It is smallest at ff_cold,
where the resistors are low and the chain is fastest. At ff_cold the limiter
reaches its threshold just as a normal pulse ends, while the carrier has
already fallen and chain1 is already falling, so the pull-down on chain1
moves no edge. limit_rc keeps about 0.15 V from one pulse to the next there,
and the margin figure includes it. The independent review found that a
carrier duty of 53 % brings the cut of every normal pulse back at ff_cold
(in its own deck), so the margin is on the pending list against the 0.15 ns
that the review asks for.

Duty, the stuck pulse and the sleep leakage meet their budgets. The rise at
ss_cold (109 ps) is over the 60 ps budget, and the power at tt (3.32 mW) is
over the 3 mW budget, as before. The device voltage in the driver is highest
at ff, on the latch, whose storage node the clock phases kick about 60 mV
above vdig. It stays below 1.96 V at every corner. limit_trip is driven by a
strong inverter, so the overlap of the cut device no longer kicks it below
vss when chain1 falls.
