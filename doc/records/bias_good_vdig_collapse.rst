Bias-good's trip as vdig collapses
==================================

Bias-good blocks the carrier through rf_en's gate (xgood_nand), so a block passes the two synchroniser flip-flops and the gating latch and ends on a whole pulse when request moves cleanly. In the product its load is a long pfet on vdig (xgood_p, w=0.42 l=16), whose current falls with vdig, and its trip on vcg falls with it. With vdig falling from 1.89 V to 0 in 1 us during a burst at ff_cold, 111 short and 46 partial pulses reach the switch from vdig 1.39 V down to 1.00 V (the record vdig collapse and late vdig, ``make run_vdig_collapse`` at revision a0762ce). The four variants below change the bias-good section of the driver alone. Each one was run through the vdig collapse record at ff_cold. Attempts 2 and 3 were also run through the tx bench at the slow corners, where the trip with vcg rising sets the wake-up.

The pulses are counted as in the record, at half of vdig's top (0.945 V), and a short pulse is narrower than 0.9 of the median pulse of its run. Every figure is from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim``. Every variant is committed on its own, so each revision below holds exactly the netlist that was run.

Trip of the stage alone
-----------------------

The DC trip is the vcg at which good_x crosses half of vdig, with vcg swept up and vdig held. It comes from the deck below, run as ``ngspice -b`` with CORNER replaced by ff, tt or ss, TEMP by 0, 27 or 70, and RL by the poly length. It holds the product's stage (x0) and the poly load of the variants (x1).

::

   bias good trip against vdig
   .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
   .option num_threads=1
   .temp TEMP
   .param vd=1.89
   vdig vdig 0 {vd}
   vcg vcg 0 0
   xp0 x0 0 vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=16
   xn10 x0 vcg s0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
   xn20 s0 s0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
   xr1 vdig x1 0 sky130_fd_pr__res_high_po w=0.35 l=RL
   xn11 x1 vcg s1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
   xn21 s1 s1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
   .control
   foreach v 1.89 1.71 1.5 1.42 1.3
   alterparam vd=$v
   reset
   dc vcg 0.5 1.7 0.005
   wrdata trip_$v v(vdig) v(x0) v(x1)
   end
   .endc
   .end

============= ========== ================ ================ ================
corner        vdig (V)   long pfet (V)    poly l=600 (V)   poly l=400 (V)
============= ========== ================ ================ ================
ff, 0 C       1.89       1.14             1.195            1.25
ff, 0 C       1.50       1.04             1.17             1.22
ff, 0 C       1.30       0.965            1.16             1.215
ss, 0 C       1.89       1.225            1.315            1.37
ss, 70 C      1.89       1.125            1.235            1.30
tt, 27 C      1.89       1.145            1.225            --
============= ========== ================ ================ ================

The poly load holds the trip within 35 mV from vdig 1.89 V down to 1.30 V, where the long pfet loses 175 mV. The poly and the lvt devices spread apart across the corners, though, so a poly load that trips near 1.2 V at ff_cold also trips about 0.12 V higher at ss_cold, where vcg settles at 1.39 to 1.41 V.

Attempt 1, poly load
--------------------

The long pfet is replaced by a high-resistance poly load, whose current falls only in proportion to vdig.

::

   xgood_r vdig good_x vss sky130_fd_pr__res_high_po w=0.35 l=600

Made by ``make run_vdig_collapse JOBS=2`` with the netlist of revision d3600aa, run from d5d1423 with that netlist in the working tree.

============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========
case                          last (ns) vdig (V)   vcg (V)  device (V) pulses shortest (ns) short partial drain (V)
============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========
vdig falls during a burst     518.2     1.48       1.20     1.956     262    0.091         1     0       2.547
vdig rises with vdd up        1099.2    1.89       1.41     1.954     206    0.485         --    0       3.162
============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========

The carrier is now blocked at vcg 1.20 V (vdig 1.48 V), and the last pulse of the fall is the only short one, at 0.091 ns. In the rise the first pulse comes at 867.1 ns (vdig 1.60 V, vcg 1.22 V) and is whole. Missed: the record's runt count. Cause: as vcg falls slowly, good_x sits near the inverter's threshold and bias_good stays between 0.45 and 0.65 V for hundreds of nanoseconds. request then falls over 0.4 ns with carrier kicks on it, and the first flip-flop sampled it at mid-level on the carrier edge near 514.8 ns. The second flip-flop's master settled only late in the low phase before 517 ns, its output fell at 517.6 ns, late in the next low phase, and the latch passed it just as the carrier rose at 518.0 ns, so gate_en fell inside that pulse.

Attempt 2, shorter poly load
----------------------------

A shorter load raises the trip, so that the block acts at a higher vdig, where the flip-flops are faster.

::

   xgood_r vdig good_x vss sky130_fd_pr__res_high_po w=0.35 l=400

Made at revision ebec6dd by ``signoff sim bench/records/records.toml vdig_fall --corner ff_cold --samples 0 -j 1 --out build/att2/vdig_fall`` and ``signoff sim signoff/slomar.toml tx --corner ss_cold --samples 0``.

The fall gives 209 pulses, the last at 464.8 ns (vdig 1.58 V, vcg 1.26 V), no partial pulse, the device voltage at 1.956 V, and one short pulse of 0.476 ns (0.86 of the median 0.552 ns) at 459.3 ns, while bias_good moves slowly through mid-rail. The tx bench at ss_cold meets pout (9.17 dBm), drain efficiency (61.8 %), PAE (48.8 %), the device voltage (1.776 V) and the wake-up row (140 ns against at most 200 ns), but misses ready_after_envelope at -15.6 ns against at least 0 ns (22.2 ns at worst in the product). Missed: the record's short-pulse count and ready_after_envelope at ss_cold. Cause: the stage's DC trip at ss, 0 C is 1.37 V, 20 mV under the settled vcg, so the first pulse waits for the slow tail of vcg's settling. The wake-up takes about 40 ns more than in the product (about 100 ns), and the output settles after ready.

Attempt 3, poly load with a switched copy of the vcg device
-----------------------------------------------------------

The load of attempt 1 is kept, and a half-width copy of xgood_n1 is switched in by bias_good, so the pull-down is stronger while bias_good is high. This positive feedback is meant to make bias_good snap low once vcg falls through the trip, so that request falls in one clean edge, while the trip with vcg rising stays that of attempt 1.

::

   xgood_r vdig good_x vss sky130_fd_pr__res_high_po w=0.35 l=600
   xgood_n1 good_x vcg good_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
   xgood_n2 good_s good_s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
   xgood_n3 good_x vcg good_h vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
   xgood_hs good_h bias_good good_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

Made by ``make run_vdig_collapse JOBS=2`` at revision a937328.

============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========
case                          last (ns) vdig (V)   vcg (V)  device (V) pulses shortest (ns) short partial drain (V)
============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========
vdig falls during a burst     522.6     1.47       1.20     1.956     266    0.155         1     0       2.650
vdig rises with vdd up        1099.2    1.89       1.41     1.954     208    0.489         --    0       3.160
============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========

In the rise the first pulse comes at 869.3 ns (vdig 1.60 V, vcg 1.22 V) and is whole. ``signoff sim signoff/slomar.toml tx --corner ss_cold --samples 0`` and the same at ss_hot, at the same revision, meet every row: the wake-up is 102.2 ns at both and ready_after_envelope 22.2 ns, as in the product, so the trip of this load with vcg rising costs nothing at the slow corners. Missed: the record's runt count, with the last pulse of the fall cut to 0.155 ns. Cause: the copy shares the lvt diode xgood_n2 with xgood_n1, and the diode sets most of the stage's current, so switching in the copy changes the pull-down current little and gives no snap. bias_good still drifts from 0.67 to 0.35 V over 8 ns, request falls over about 1 ns from 518.3 ns, and the first flip-flop resolves late. The second one's master falls at 521.1 ns, just ahead of the carrier edge, its slave then rises over about 1 ns, and gate_en falls at 522.6 ns inside the last pulse.

Attempt 4, poly load and a Schmitt trigger
------------------------------------------

The load of attempt 1 is kept, the switched copy of attempt 3 is removed, and the kit inverter after good_x (xgood_i) is replaced by a six-device Schmitt trigger on vdig, whose own feedback makes bias_good switch in one edge at any rate of vcg.

::

   xgood_r vdig good_x vss sky130_fd_pr__res_high_po w=0.35 l=600
   xgood_p1 good_up good_x vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
   xgood_p2 bias_good good_x good_up vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
   xgood_pf good_up bias_good vss vdig sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
   xgood_n4 good_dn good_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
   xgood_n5 bias_good good_x good_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
   xgood_nf good_dn bias_good vdig vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

Made by ``make run_vdig_collapse JOBS=2`` at revision dae0103.

============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========
case                          last (ns) vdig (V)   vcg (V)  device (V) pulses shortest (ns) short partial drain (V)
============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========
vdig falls during a burst     688.8     1.15       1.01     1.956     415    0.001         112   37      1.824
vdig rises with vdd up        1099.2    1.89       1.41     1.954     167    0.542         --    0       3.161
============================= ========= ========== ======== ========= ====== ============= ===== ======= ==========

The first short pulse of the fall comes at 566.0 ns (vdig 1.39 V, vcg 1.15 V), against 564.9 ns in the product, and the first pulse of the rise moves to 914.8 ns (vdig 1.69 V). Missed: the record's runt and partial counts, no better than the product's. Cause: with bias_good high, xgood_nf holds good_dn toward vdig, so good_x must rise well above half of vdig before bias_good falls. The poly load raises good_x only slowly once vcg nears the trip, so the trip with vcg falling drops to about 1.0 V, and the carrier runs on into the vdig range where the pulses shrink.

Outcome
-------

No variant meets the record. The poly load of attempt 1 holds the trip as vdig falls and costs nothing at the slow corners (attempt 3), so the reference is no longer the limit. The block then acts near vdig 1.48 V at ff_cold, where a slow bias_good edge and the synchroniser's late resolution cut the last pulse. A higher trip moves the block to vdig 1.58 V but costs ready_after_envelope at ss_cold, and the feedback tried in attempts 3 and 4 gives either no snap or far too much hysteresis. The product keeps the long pfet load.
