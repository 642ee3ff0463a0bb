Integration
===========

Slomar is placed as a hard macro with two supplies, one ground, four logic
pins, the carrier input and the antenna output. The output match, the ESD
path of rf_out and the supply decoupling are inside the macro. The pad, the
bond wires and the board are not, and the match is centred on the values
given below for them.

Pins
----

======= ========= ================= ===================================================
Pin     Direction Level             Connection
======= ========= ================= ===================================================
vdd     supply    0.9 to 1.1 V      drain feed, own bond wire, 100 pF on the die
vdig    supply    1.71 to 1.89 V    sequencer, bias and driver, own bond wire, 100 pF on the die
vss     ground                      exposed pad with many down bonds
clk     input     vdig              32 MHz clock, free-running
rst_n   input     vdig              asynchronous reset, active low, released on clk
wake    input     vdig              transmit request, level
ready   output    vdig              high while the carrier is let through
rf_in   input     vdig              900 MHz carrier, rail to rail, 50 % duty
rf_out  output    -1.14 to +1.30 V  pad, bond wire and the 50 ohm antenna line
======= ========= ================= ===================================================

Output pad
----------

rf_out swings about 1 V below vss in every carrier period. With the pad, its
inductor and the bond wire in the tx testbench, the die node reaches -0.99 V
at tt and -1.14 V at ff_cold, and +1.30 V at the top. A pad diode to vss
would conduct on each negative half-cycle, clip the output and inject
substrate current, so the rf_out pad must be an analog pad with no diode or
clamp to vss or to a supply.

The ESD path is a 15 nH inductor from rf_out to vss, inside slomar_load (lesd,
with its Q of 30 as 2.83 ohm in series). It holds rf_out at vss for dc and for
the slow part of a discharge and presents 84.8 ohm at 900 MHz, which the
match's shunt capacitors absorb. It costs about 2 % of the output power. Note
that it shorts any dc voltage put on the antenna line, so the board must not
bias rf_out. The inductor has not been simulated against an ESD pulse model,
and its current rating and the width of its vss connection must be set in the
layout.

The match assumes the following outside the macro. A pad of other capacitance
or a longer bond wire moves the drain load, and with it the drain peak and
the device voltage, so changes must be simulated in bench/tx.sp and
bench/stuck.sp.

============================ =====================================
Element                      Value in the testbenches
============================ =====================================
pad capacitance to substrate 0.4 pF (estimate), 0.3 to 0.5 pF run
bond wire of rf_out          1 nH with 0.1 ohm
board                        50 ohm to vss, no dc bias
============================ =====================================

With these the board's 50 ohm becomes 41.1 - j18.8 ohm at rf_out, and the
drain sees 44.3 + j30.2 ohm through the series branch (900 MHz, typical MIM).
Output power is taken at the 50 ohm load, after the bond wire.

The pad's capacitance is an estimate until the pad is chosen, so the tx and
stuck testbenches take it as the parameter pad_cap and were also run at
0.3 pF and 0.5 pF. Over that range output power moves by 0.1 dBm and the
device voltage by less than 1 mV, because at ff_cold its highest value is on
the driver's carrier gate, not on the switch.

==================== ====== ============ ================ ====== ==============
Testbench and corner Pad    Output power Drain efficiency PAE    Device voltage
==================== ====== ============ ================ ====== ==============
tx, ff_cold          0.3 pF 11.18 dBm    64.6 %           53.7 % 1.968 V
tx, ff_cold          0.5 pF 11.28 dBm    64.1 %           53.5 % 1.968 V
tx, ss_hot           0.3 pF 9.06 dBm     58.4 %           47.5 % 1.797 V
tx, ss_hot           0.5 pF 9.13 dBm     57.8 %           47.3 % 1.797 V
stuck, ff_cold       0.3 pF                                      1.968 V
stuck, ff_cold       0.5 pF                                      1.968 V
==================== ====== ============ ================ ====== ==============

Supplies
--------

vdd and vdig each enter through their own bond wire, taken as 1 nH with
0.1 ohm. Each has 100 pF of MIM decoupling on the die, which puts the bond
wire resonance near 500 MHz, well below the carrier. No further decoupling is
needed on the die. The board must decouple both supplies at the package.

vdig must never exceed 1.89 V, ringing included. The devices on vdig are
1.8 V devices held below 1.98 V, and the driver's own overshoot already uses
most of the 90 mV between vdig's top and that limit. The benches take vss as
the reference for every node. The switch current must not bounce the die's
vss against the board, which is why vss needs many down bonds.

Supply power while transmitting, from the tx testbench:

=============== =========== ===========
Corner          vdd, vdig   Power
=============== =========== ===========
tt, 27 C        1.0, 1.8 V  21.6 mW
ss_hot, 70 C    0.9, 1.71 V 17.0 mW
=============== =========== ===========

Carrier input
-------------

rf_in takes a rail-to-rail square wave at vdig level, 900 MHz and 50 % duty,
from a source of 50 ohm or less with edges near 100 ps, which is how the
testbenches drive it. It enters the driver through a 1 kohm poly resistor, so
the source sees the gates of the driver's input stage behind that resistor and
20 fF of wiring. The carrier can run before rf_en is asserted and after it
falls, because the driver synchronises the enable to the carrier and passes
only whole pulses. An on-time limiter ends a pulse about 0.6 ns after it
starts at the fast corner, so a carrier that stops high is harmless.

In this revision the carrier input is not gated while the driver is off. A
carrier left running in sleep draws tens of uA from vdig (finding R8 of the
design review), far above the sleep current row, so rf_in must be held low
between bursts.

Sequencing
----------

The sequencer runs from clk and steps the blocks in a fixed order. Every step
is one clk period (31.25 ns).

============================== ==============================================
Event                          Result
============================== ==============================================
rst_n low                      every enable low, the amplifier asleep
wake rises                     bias_en rises 2 to 3 clk edges later
bias_en + 2 periods (62.5 ns)  driver powered (drv_en)
drv_en + 1 period              carrier let through (rf_en), ready rises
wake falls                     rf_en, drv_en and bias_en fall, one period apart
wake falls during wake-up      the same order from the step reached
rst_n falls during a burst     every enable falls at once, the burst ends on a whole pulse
============================== ==============================================

The output is within 1 dB of its final envelope 98.9 ns after bias_en at tt
and 103.3 ns at ss_hot, against the specification's 200 ns. A request must
keep wake high for the whole burst, and ready tells the system when the
carrier is let through.

At power-up, rst_n must be held low until vdig is within its range and clk
runs, and wake must stay low until then. vdd may come up before or after
vdig. The records run_vdig_collapse (vdig falling during a burst and vdig
rising with vdd up) and run_reset_mid_burst in doc/records give the device
voltages in those cases.

Figures
-------

The figures on this page are from the schematic, from
``signoff sim signoff/slomar.toml tx --corner tt`` and ``--corner ss_hot``
at revision 38b67f7 (the recorded-run files were not yet committed), with the
pad, its inductor and the bond wire in the testbench. The pad range comes
from ``signoff sim signoff/slomar.toml tx --corner ff_cold --at
pad_cap=0.3e-12,0.5e-12`` (and the same with ``--corner ss_hot`` and with the
stuck testbench at ff_cold) at revision d0e076f. The rf_out swing is read
from the waveforms of ``signoff sim signoff/slomar.toml tx --corner
tt,ff_cold`` at revision 28249d7.
These figures predate the driver's later mends and the extracted core; the
sign-off figures of both are in the README's results.

========================= ============ =========== ===========
Figure                    Limit        tt, 1.0 V   ss_hot, 0.9 V
========================= ============ =========== ===========
Output power at the load  at least 7   10.45 dBm   9.09 dBm
Drain efficiency          at least 35  61.8 %      58.1 %
PAE, driver and bias      at least 25  51.1 %      47.4 %
Wake-up, bias_en to 1 dB  at most 200  98.9 ns     103.3 ns
Highest device voltage    below 1.98   1.928 V     1.797 V
========================= ============ =========== ===========
