On-time limiter with a minimum low time
=======================================

The on-time limiter times a gate_cs pulse on limit_rc and ends it through
xlimit_cut when limit_rc trips xlimit_i1. Its only clear was the small nfet
xlimit_n, slow on purpose, so that a carrier that rises again early in its low
phase finds limit_rc partly charged and is cut soon. The same slow clear leaves
about 0.2 V on limit_rc after a normal low phase, which shortens the limit of
every normal pulse. At ff_cold the limit cleared a normal pulse by 0.091 ns,
and with a 53 % carrier duty by 0.047 ns.

The variants below keep the slow clear and add a second clear that acts
only once the carrier has been low for a set time. A timer on carrier_b
(the inverse of the carrier at the carrier gate) charges low_rc through a poly
resistor while the carrier is low and resets it as soon as the carrier rises.
When low_rc trips two inverters, the signal clear empties limit_rc. A low phase
shorter than the timer leaves limit_rc to the slow clear alone, as before.

Every run was made with ``signoff sim signoff/slomar.toml BENCH --corner C
--samples 0`` (with ``--at duty=D`` where a duty is given), on the schematic
driver, bias and load and the extracted core. The driver bench's carrier duty
is its parameter duty (0.5 unless given). The targets were a limit margin
(row driver_limit_margin) of at least 0.15 ns at ff_cold and ff_hot, no normal
pulse cut with a 53 % and a 55 % carrier duty at ff_cold, and every row of the
driver, stuck and tx benches met.

Reference
---------

The circuit of revision ``d5d1423``, the limiter with the slow clear alone,
with the driver bench of revision ``25e4d12``, which adds the duty parameter.

======================= ============ ============== ========== ========
Run                     duty at gate pulse_ns       stuck (ns) margin
======================= ============ ============== ========== ========
driver, ff_cold, 53 %   53.0 %       0.588          0.634      0.047
======================= ============ ============== ========== ========

The margin misses the row's own 0.05 ns with a 53 % carrier duty.

Variant 1
---------

Revision ``25e4d12``.

::

    xlow_i carrier_b carrier_d vdig vss slomar_driver_inv
    xlow_p low_top carrier_d vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ...
    xlow_r low_top low_rc vss sky130_fd_pr__res_high_po w=0.35 l=12.5
    xlow_n low_rc carrier_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ...
    xlow_c low_rc vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
    xlow_ct low_top vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
    xlow_i1 low_rc low_x vdig vss slomar_driver_inv
    xlow_i2 low_x clear vdig vss slomar_driver_inv
    xlimit_clear limit_rc clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ...

The timer copies limit_rc's resistor and capacitor, so that it tracks the
limit over process, and was meant to fire about 0.3 ns into the low phase.

======================= ============ ============== ========== ======== ==========
Run                     duty at gate pulse_ns       stuck (ns) margin   stress (V)
======================= ============ ============== ========== ======== ==========
driver, ff_cold         50.2 %       0.558          0.699      0.141    1.956
driver, ff_cold, 55 %   54.1 %       0.598          0.629      0.031    1.956
stuck, ff_cold                                                          1.959
======================= ============ ============== ========== ======== ==========

Missed. The margin is 0.141 ns at ff_cold against 0.15 ns, and with a 55 %
carrier duty every normal pulse is cut (0.598 ns, 54.1 % at gate_cs) and the
margin misses 0.05 ns. The timer was too slow: in the 0.5 ns low phase of a
55 % carrier, low_rc reached only 0.97 V before the carrier rose, so clear rose
to 0.05 V and limit_rc kept 0.21 V. limit_rc also rose by about 0.1 V before
gate_cs did, from the charge left on limit_top and its MIM, which flowed back
through the resistor once the clear stopped.

Variant 2
---------

Revision ``8e9a0ae``, variant 1 with a shorter timer resistor and a second
clear device on limit_top.

::

    xlow_r low_top low_rc vss sky130_fd_pr__res_high_po w=0.35 l=8
    xlimit_clear_top limit_top clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ...

======================= ============ ============== ========== ======== ==========
Run                     duty at gate pulse_ns       stuck (ns) margin   stress (V)
======================= ============ ============== ========== ======== ==========
driver, ff_cold         50.2 %       0.558          0.745      0.187    1.956
driver, ff_cold, 53 %   53.2 %       0.592          0.745      0.154    1.956
driver, ff_cold, 55 %   55.2 %       0.614          0.744      0.130    1.956
driver, ff_hot          50.0 %       0.555          0.792      0.237    1.957
driver, ss_cold         52.5 %       0.583          0.916      0.333    1.810
driver, ss_hot          51.1 %       0.570          0.853      0.282    1.779
driver, tt              51.0 %       0.568          0.793      0.224    1.867
stuck, ff_cold                                                          1.957
stuck, ss_cold, 1.1 V                                                   1.868
stuck, ss_hot, 1.1 V                                                    1.767
======================= ============ ============== ========== ======== ==========

The stuck runs were made with ``--at vdd=1.1`` at ss_cold and ss_hot. With a
full clear the normal pulse at ff_cold now starts with limit_rc at vss, and
the limit is 0.745 ns against 0.649 ns before. The early-rising carrier of the
stuck testbench still finds limit_rc partly charged, because a 0.2 ns low
phase ends before the timer fires, and the stuck device voltage stays at
1.957 V at ff_cold. At ss_cold with vdd 1.1 V the highest device voltage is
Vds of the core's device x4 during the hold at the end of the burst, 1.868 V
against 1.886 V in the sign-off run at be3c431 (extracted core). At the slow corners the timer
fires late in the low phase and the margins are within 10 ps of the slow clear
alone. The timer and the extra clear raise the driver's vdig power at tt from
3.32 mW to 3.42 mW.

The stuck testbench was also run at ff_cold with the hold at the end of the
burst 0.1, 0.2 and 0.3 ns later (``--at thold_end=443.1n,443.2n,443.3n``),
that is 0.3 to 0.5 ns into the low phase, where the timer may fire in part
before the carrier rises. The device voltage was 1.957, 1.957 and 1.958 V. The
same runs at vdd 1.1 V were stopped unfinished.

Met, with every row of the driver, stuck and tx testbenches, but the tx
testbench at ff_hot gave 1.966 V (Vdg of xlimit_p at 229.17 ns) against
1.957 V in the sign-off run at be3c431, which moves the device voltage away
from its 1.95 V aim. When the carrier rises, clear falls within about 50 ps
and the overlap of the two clear devices kicks limit_top to -0.048 V while
pulse_b, kicked by the gate_cs edge, is 40 mV above vdig.

======= ========== ============== ======= ========== ============ ================= ========== ========
tx run  pout (dBm) drain eff. (%) PAE (%) device (V) wake-up (ns) ready margin (ns) power (mW) revision
======= ========== ============== ======= ========== ============ ================= ========== ========
ff_cold 11.52      66.6           54.5    1.957      97.8         26.9              26.0       8e9a0ae
ff_hot  11.05      62.4           50.4    1.966      97.8         26.9              25.2       8e9a0ae
ss_hot  8.88       59.7           46.4    1.766      102.2        22.2              16.6       8e9a0ae
======= ========== ============== ======= ========== ============ ================= ========== ========

Variant 3
---------

Revision ``54ce1c7``, variant 2 with both clear devices at the kit's smallest
width, to cut the kick.

::

    xlimit_clear limit_rc clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ...
    xlimit_clear_top limit_top clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ...

======================= ============ ============== ========== ======== ==========
Run                     duty at gate pulse_ns       stuck (ns) margin   stress (V)
======================= ============ ============== ========== ======== ==========
driver, ff_cold         50.2 %       0.558          0.733      0.175    1.959
driver, ff_hot          50.0 %       0.555          0.775      0.220    1.957
======================= ============ ============== ========== ======== ==========

Missed on the device voltage aim. With its load cut, clear rose faster and
overshot vdig, and the highest device voltage in the driver testbench at
ff_cold moved from the latch (1.956 V) to Vds of xlow_i2.xn, 1.959 V at
86.9 ns. No further run was made.

Variant 4
---------

Revision ``fe2f2c5``, variant 3 with a MIM load on clear.

::

    xlow_clear_c clear vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

======================= ============ ============== ========== ======== ==========
Run                     duty at gate pulse_ns       stuck (ns) margin   stress (V)
======================= ============ ============== ========== ======== ==========
driver, ff_cold         50.2 %       0.558          0.727      0.169    1.956
driver, ff_cold, 53 %   53.2 %       0.592          0.710      0.119    1.956
driver, ff_cold, 55 %   55.2 %       0.614          0.672      0.059    1.956
driver, ff_hot          50.0 %       0.555          0.767      0.212    1.957
driver, ss_cold         52.5 %       0.583          0.917      0.334    1.810
driver, ss_hot          51.1 %       0.570          0.855      0.284    1.779
driver, tt              51.0 %       0.568          0.792      0.224    1.867
stuck, ff_cold                                                          1.956
stuck, ss_cold, 1.1 V                                                   1.873
stuck, ss_hot, 1.1 V                                                    1.768
======================= ============ ============== ========== ======== ==========

======= ========== ============== ======= ========== ============ ================= ==========
tx run  pout (dBm) drain eff. (%) PAE (%) device (V) wake-up (ns) ready margin (ns) power (mW)
======= ========== ============== ======= ========== ============ ================= ==========
ff_cold 11.52      66.6           54.4    1.956      97.8         26.9              26.0
ff_hot  11.05      62.4           50.4    1.957      97.8         26.9              25.2
ss_hot  8.88       59.7           46.4    1.767      102.2        22.2              16.6
======= ========== ============== ======= ========== ============ ================= ==========

Met. The highest device voltage is on the latch again (Vdg of xlatch.xinv.xp)
in the tx testbench at ff_cold and ff_hot. At ff_cold low_rc crosses its
threshold about 0.3 ns into the low phase, and clear rises as the carrier
rises and falls just after gate_cs rises, so the next pulse starts with
limit_rc at 0.04 V. The smaller clear devices leave more charge in the shorter
low phase of a 53 % or 55 % carrier than those of variant 2, so the margin
there is 0.119 and 0.059 ns, against 0.154 and 0.130 ns. The normal pulse is
still whole (0.592 and 0.614 ns, as with variant 2). The later holds of the
stuck testbench were run on variant 2 only. The timer and the clear raise the
driver's vdig power at tt from 3.32 mW to 3.42 mW. This variant is the one
kept in the circuit.

The driver testbench was run once with mismatch at ff_cold (``signoff sim
signoff/slomar.toml driver --corner ff_cold --samples 5 -j 2``, fixed seeds,
revision fe2f2c5). Over the four mismatch samples the margin was 0.154 to
0.176 ns, the stuck pulse 0.712 to 0.733 ns and the device voltage 1.955
to 1.958 V.

Outcome
-------

The fourth variant (revision fe2f2c5) met the 50 % target and kept every row
of the driver, stuck and tx testbenches that were run, but not the 0.15 ns
asked for with a 53 % and a 55 % carrier (0.119 and 0.059 ns). An independent
review of it, with driver-only decks of its own and a stand-in for the core's
last stage, found that at ff_cold with resistors and MIM low the timer fires
only after about 0.48 ns of low phase, so a 55 % carrier still has every
normal pulse cut by about 15 ps, and that with MIM nominal the timer does not
fire at all (finding W1). It also found that every normal low phase now ends
with a full clear, so a carrier that rises again 0.15 to 0.5 ns into a low
phase closes the switch for longer than before at ff (0.258 ns against none at
ff_cold, 0.308 ns against 0.178 ns at ff_hot, for a 0.2 ns low phase), which
the stuck testbench, run only at one low time, does not show (finding W2).
The variants were therefore not taken into the product, whose limiter is the
one of the reference above. The item stays open on the pending list.

