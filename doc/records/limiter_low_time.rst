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

Variant 5
---------

The limiter taken in, revision ``a30f5f3``. limit_rc is charged from vdrv
through a res_high_po and an lvt pfet that drive turns on, so it charges
through each gate_cs pulse and holds its charge when the pulse ends. Its
capacitance is the gate of a pfet, whose oxide spreads less over the corners
than a MIM. The slow clear is gone. A single 4 um clear, with a dummy that
cancels its gate kick, empties limit_rc while low_ok is high. low_ok is the
AND of carrier_b and a timer: low_rc is precharged while the carrier is high
and discharged through a res_high_po onto the gate of an nfet while it is low,
so low_ok rises 0.25 ns (ff_cold) to 0.33 ns (ss_hot) after carrier_b and
falls as soon as the carrier rises. Every normal pulse therefore starts from
vss. A carrier that rises again before the timer finds limit_rc still charged
and gets only the rest of the limit, and one that rises after it gets the
whole limit.

The limiter testbench (bench/limiter.sp, bench ``limiter``) holds the driver,
the extracted core, the load, the package with every bond wire and the die's
ground, the board and the vdig decoupling, with vcg from a 50 ohm source at
1.35 V and the enables through sky130_fd_sc_hd__buf_2. The carrier runs from
1 ns, rf_en rises at 12 ns, and the carrier is held high from its 42nd rising
edge until the run stops 4 ns later. pulse_ns is the last gate_cs pulse
before the hold, stuck_pulse_ns the held one, both against the die's ground,
and ``python3 -m measure.limiter`` counts the pulses from 25 ns to the hold
that are over 10 ps shorter than their carrier pulse. One run takes about 6 s
of CPU.

The stuck testbench's second hold was at 443 ns, which since rf_en falls with
wake came after the burst had ended (gate_en fell at 384.3 ns at ff_cold), so
it tested nothing. It now starts hold_low into the low phase of carrier period
207, across the fall of rf_en, and the stuck rows run hold_low at 0.222, 0.3,
0.4 and 0.5 ns. The testbench also takes a 20 ps step, since runs with the
minimum-low-time circuit ended with a timestep failure on vdd_bond at several
holds, and so did one run of the old driver with the moved hold.

The limit is set by the stuck rows at slow process, not by the margin. At
ss_hot with vdd at 1.1 V a carrier that rises again 0.222 ns into a low phase
leaves carrier_b high for only 0.15 ns, the switch does not open fully, and
the merged pulse lasts about the whole limit. The limit spreads by 1.55 from
ff_cold to ss_hot, so a limit long enough for the margin at ff_cold is too
long there.

================================================ =========== ========= ============
Change (limiter testbench figures at ff_cold)    Limit (ns)  Margin    Stuck rows
================================================ =========== ========= ============
limit charged from gate_cs through an inverter,  0.747       0.19 ns   2.23 V at
MIM or pfet gate capacitance (659630e)           (1.26 ss)              ss_cold
same, lvt charge pfet, resistor shortened        0.688       0.13 ns   2.005 V at
(ed80bf5)                                        (1.08 ss)             ff_cold
pfet-strong first trip inverter                  ratio 1.60  no gain   not run
nfet gate capacitance on limit_rc                ratio 1.59  no gain   not run
charge while low_ok is low, through the early    0.653       0.10 ns   2.06 V at
low phase                                        (1.02 ss)             ff_cold
drive-gated, early-rise block on chain1          0.691       0.136 ns  2.03 V at
                                                 (1.07 ss)             ss_hot
drive-gated, resistor 7.2 um                     0.682       0.126 ns  2.05 V at
                                                 (1.05 ss)             ss_hot
drive-gated, resistor 6.2 um (af0355e)           0.635       0.078 ns  tx 1.9815 V
                                                 (0.98 ss)             at ff_cold
drive-gated, resistor 5.4 um, mim on limit_trip  0.629       0.072 ns  see below
(a30f5f3)                                        (1.01 ss)
================================================ =========== ========= ============

The limit in brackets is the one at ss_hot. In the second row the inverter
that drove the charge pfet kicked its gate 48 mV above vdig and the pfet saw
2.005 V. With the charge continued through the early low phase, normal pulses
tripped the limiter in the low phase at ss_cold, which at 928 MHz and 55 %
was not undone before the next rise, and the charge pfet's gate kicked
limit_rc to 2.06 V at the end of a hold. The early-rise block needs drive
high, which the merged pulse at ss_hot never reaches. At 6.2 um every normal
pulse at ff_cold trips the limiter just after it ends, and the clear of the
tripped limit_rc kicked limit_trip to 1.98 V through the second inverter,
which the MIM on limit_trip now absorbs.

Figures of revision a30f5f3, each by ``signoff sim signoff/slomar.toml BENCH
--samples 0`` with the corners and parameters given (schematic driver, bias
and load, extracted core).

======================================= ========== ============= ===========
Limiter testbench, 863/900/928 MHz      ff_cold    ff_hot        cut pulses
======================================= ========== ============= ===========
45 % duty, margin (ns)                  0.106 to   0.171 to      0 and 0
                                        0.143      0.209
50 % duty, margin (ns)                  0.051 to   0.113 to      0 and 0
                                        0.089      0.155
55 % duty, margin (ns)                  0.022 to   0.059 to      ff_cold: 16
                                        0.043      0.101         and 17 at 863
                                                                 and 900 MHz
======================================= ========== ============= ===========

At 55 % duty and ff_cold the pulses at 863 and 900 MHz end 30 and 15 ps early
(16 and 17 of the pulses counted), and every other case cuts none. The held
pulse is 0.629 ns at ff_cold, 0.691 ns at ff_hot, 0.796 ns at tt, 0.967 ns at
ss_cold and 1.008 ns at ss_hot (row driver_limit_margin: 0.072, 0.138, 0.229,
0.387 and 0.441 ns). Under mismatch at ff_cold (a row of samples = 5 added to
a copy of the configuration, default seed) the margin is 0.062 to 0.082 ns.

The stuck rows give 1.968 V at ff_cold for every hold (Vds of xlow_p in steady
running at 229.0 ns; the switch itself reaches 1.918 V on the last inverter's
nfet, and the drain 3.10 V after the 0.3 ns hold). At vdd 1.1 V they give
1.808 V (0.222 ns) and 1.794 V (0.3 to 0.5 ns) at ss_cold and 1.899 V
(0.222 ns) and 1.793 V at ss_hot, each on the common-gate device. The tx
testbench gives 1.969 V at ff_cold (xlow_p) and 1.963 V at ff_hot (the
latch). The burst testbench at ss_hot with 928 MHz and 55 % duty together
gives 9.22, 9.01 and 8.79 dBm with the pads at 0.42, 0.52 and 0.62 pF, with
125 regular pulses of 0.593 to 0.606 ns.

Outcome
-------

The fourth variant (revision fe2f2c5) was not taken in: an independent review
found that its timer fired too late at ff_cold to clear a 55 % carrier's low
phase (finding W1) and that its full clear let a carrier that rises again
0.15 to 0.5 ns into a low phase close the switch for longer at ff (finding
W2). The fifth variant is taken in. It clears limit_rc fully in every normal
low phase, keeps the pulses at ss_hot with 928 MHz and 55 % duty regular and
meets every stuck row with the late holds, but its limit is bounded by the
early hold at ss_hot, so the margin at ff_cold is 0.072 ns against the
0.15 ns asked for, and two of the nine carrier cases at ff_cold still have
their pulses cut. The item stays open on the pending list.
