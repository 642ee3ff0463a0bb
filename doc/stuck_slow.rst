Stuck carrier at slow process
=============================

The row stuck_device_voltage_slow runs the stuck testbench at ss_cold and
ss_hot with vdd at 1.1 V. The carrier is held high for 10 ns twice: once from
a rising edge in mid-burst, and once from hold_low into the last low phase
before wake falls, across the fall of rf_en. The rows run hold_low at 0.222,
0.3, 0.4 and 0.5 ns, before and after the limiter's minimum low time. The
early second hold is the hard case. The carrier rises while the
drain is still near its peak, so the switch closes on a charged shunt
capacitor, and the on-time limiter then decides how much current Lfeed
gathers before the switch opens again. At slow process the limit is longest,
and vdd at 1.1 V gives the largest drain swing, so the next drain peak is the
highest of the run.

Every figure below is the highest abs(Vds), abs(Vdg) or abs(Vgs) of any MOS
over the run, from the schematic, by
``signoff sim signoff/slomar.toml stuck --corner C --samples 0 --at vdd=1.1``.

Attempts
--------

=== ====================================== =============== =====================================
No. What was tried                         Figure          Why it missed
=== ====================================== =============== =====================================
1   A timer that arms the gating latch     not measured    At ss_cold the armed signal rose
    only after the carrier has been low                    after the latch had closed, so every
    for about 0.3 ns                                       pulse was blocked and the output was
                                                           lost. At ff_cold it blocked some
                                                           normal pulses (9.4 dBm). The
                                                           carrier-timed limiter of that driver
                                                           gave 2.26 V at ss_cold.
2   The on-time limit started at the rise  not measured    Its limited pulse in the driver
    of gate_cs and ended on chain1 (rev.   at ss           testbench was 1.17 ns at ss_cold, far
    e64c520), sized to clear a normal                      longer than the 0.74 ns of the
    pulse by 0.12 ns at ff_cold                            carrier-timed limit, and the early
                                                           pulse gave 2.198 V at ff_cold, so it
                                                           was not run at slow process.
3   The same limit with a slow clear. A    2.015 V ss_cold The first version (rev. 943fe62,
    carrier that rises early finds         (rev. 943fe62)  clear nfet 0.42/0.15 um, MIM on
    limit_rc still partly charged, so the  1.896 V ss_cold limit_trip) cut the early pulse too
    early pulse is cut sooner.             1.800 V ss_hot  late. With the clear nfet 0.42/0.25 um
                                           (rev. 9ea2691)  and no load on limit_trip (rev.
                                                           9ea2691) the row is met.
=== ====================================== =============== =====================================

Analysis
--------

The early pulse is what sets the figure, and its length is what the limiter
can change. A limit timed from gate_cs and cleared at once when the carrier
falls treats the early pulse like any other, and at slow process with
resistors high it ran for about 1.2 ns. With the slow clear, the 0.2 ns low
phase ahead of the early pulse leaves limit_rc partly charged, so the limiter
trips sooner on that pulse only. A normal low phase clears most of it
(0.15 V remains at ff_cold), and the limit's margin over a normal pulse is
given at every corner in the driver testbench record.

With revision 9ea2691 the stuck testbench gives 1.896 V at ss_cold and
1.800 V at ss_hot with vdd at 1.1 V (Vds of the common-gate device, xcg0,
after the early pulse at ss_cold), and 1.958 V at ff_cold for the
row stuck_device_voltage. The switch still closes near the drain peak in
this case. Holding a turn-on while the drain or the mid node is high would
remove that, but the mid node has no port on the drawn core.

Later rises in the low phase
----------------------------

The slow clear cuts an early pulse by the charge that the short low phase
leaves on limit_rc, so a carrier that rises later in the low phase is cut
later. The second hold of the stuck testbench was therefore moved from 0.22 ns
into the low phase to 0.3, 0.4 and 0.5 ns (the parameter thold_end) at
ss_cold with vdd at 1.1 V, by
``signoff sim signoff/slomar.toml stuck --corner ss_cold --samples 0 --at vdd=1.1 --at thold_end=T``
at revision 92e0f03, with the
extracted core.

================================= ==============
Rise into the low phase            Device voltage
================================= ==============
0.3 ns (thold_end 443.0778 ns)     1.789 V
0.4 ns (thold_end 443.1778 ns)     1.789 V
0.5 ns (thold_end 443.2778 ns)     1.789 V
================================= ==============

At these offsets the drain has fallen further before the switch closes, and
the highest figure of the run is no longer set by the second hold. The 0.2 ns
case of the row stays the worst.

The second hold was placed at 443 ns until revision 8668b3e. Since rf_en falls
with wake, without the clock, rf_en fell at 381.7 ns and gate_en at 384.3 ns
(ff_cold), so that hold came after the burst and tested nothing. It now starts
in the low phase of carrier period 207 (380.56 ns plus hold_low).
