Slomar datasheet
================

Slomar is a 900 MHz class-E transmit power amplifier macro in SKY130 for a
battery sensor chip that wakes, sends a short constant-envelope burst and
sleeps. It delivers at least 7 dBm into 50 ohm from a 0.9 to 1.1 V supply over
0 to 70 C with 1.8 V devices only, wakes from its bias enable to a steady
burst in about 100 ns and draws about 3.7 uA in sleep at ff_hot with its clock
running, 2.0 uA of it in the bleeder of the sequencer's supply. That figure
simulates the project's own synthesis of the sequencer, each cell from its
extracted layout; the routed sequencer's added port, hold and clock-tree
buffers are not in it, and the routed sequencer alone draws 1.711 uA by its
Liberty power at 1.95 V (Sleep).

The switch is a common-source nfet_01v8_lvt under a common-gate nfet_01v8. The
common-gate gate takes its dc level from the bias through a 2 kohm resistor
(Rg) and is coupled to the drain by a 1 pF MIM capacitor (Cc), with 2 pF (Cg)
to vss, so it follows about a third of the drain swing and the two devices
share a drain peak of about three times the supply. A class-E load with a
finite dc-feed inductance and a match to 50 ohm turns the antenna into the
drain's load. Its capacitors are MIM on the die and its three inductors are
board parts, reached through three rf pads and their bond wires. A
SystemVerilog sequencer brings up the bias, the driver and the carrier in turn
and takes them down in reverse order. Its cells run from vseq, about 1.1 to
1.4 V, which slomar_seq_supply takes from vdig through an nfet_01v8_lvt
follower, and its outputs reach kit buffers on vdig.

Block diagram
-------------

::

                   vdig (1.8 V)                                        vdd (0.9 to 1.1 V, board)
                      |                                                  |   1 nF
   clk  ---+          |                                                Lfeed 15 nH
   rst_n --+--> slomar_seq --bias_en--> slomar_bias --vcg--Rg--+          |
   wake ---+      |   |                                gate_cg  |     bond wire
   ready <--------+   +--drv_en--+                     |--Cc 1p-+------[drain pad]--Cser 4 pF--[series pad]--bond wire--Lser 13 nH--+-- rf_out
                      +--rf_en---+                     Cg 2p    |                                                                |   (antenna)
   rf_in ---------------------> slomar_driver --gate_cs--> CS/CG cascode  Cshunt 0.7 pF                   Cm 3.68 pF--[out pad]--bond wire--+
                                                        (8 fingers each)   |                                  |                             |
                                                                          vss                                vss                       Lesd 15 nH -- vss

The drawn core (slomar_core) holds the switch, the driver's last inverter, Cc,
Cg and Cshunt. slomar_load holds the rest of the load: Cser and Cm (MIM on the
die), the three rf pads (sky130_ef_io__analog_noesd_pad), their bond wires and
the board's inductors, simulated as lumped inductors of Q 30 at 900 MHz. The
pads, Cser, Cm and the top-level wiring are not drawn yet (see Integration).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 62

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 0.9 to 1.1 V
     - the board's drain supply, which reaches the drain pad through Lfeed; no pin on the die
   * - vdig
     - supply
     - 1.71 to 1.89 V
     - bias, driver, and the sequencer through its own supply vseq
   * - vss
     - ground
     -
     - exposed pad with many down bonds
   * - clk
     - input
     - vdig
     - 32 MHz clock, free-running
   * - rst_n
     - input
     - vdig
     - asynchronous reset, active low, released on clk
   * - wake
     - input
     - vdig
     - transmit request, level
   * - ready
     - output
     - vdig
     - high from one clk period after the carrier is let through until it is stopped
   * - rf_in
     - input
     - vdig
     - 900 MHz carrier, rail to rail, 50 % duty
   * - rf_out
     - output
     - about -1.1 to +1.1 V
     - 50 ohm antenna port on the board, where Lser, Lesd and the output pad's bond wire meet
   * - drain pad
     - rf
     - about 0 to 3.3 V
     - switch drain to Lfeed, through its bond wire
   * - series pad
     - rf
     - about -2 to +2 V
     - Cser to Lser, through its bond wire
   * - out pad
     - rf
     - about -1.1 to +1.1 V
     - Cm to rf_out, through its bond wire

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - In the testbenches
   * - vdd
     - 0.9 to 1.1 V
     - 1 nH, 0.1 ohm supply lead to the board's 1 nF
   * - vdig
     - 1.71 to 1.89 V
     - 1 nH, 0.1 ohm bond wire
   * - Temperature
     - 0 to 70 C
     - 0, 27 and 70 C
   * - Carrier on rf_in
     - vdig level
     - 50 ohm source, 100 ps edges
   * - clk
     - 32 MHz
     - 50 ohm source, 500 ps edges
   * - Antenna on rf_out
     - 50 ohm, no dc bias
     - 50 ohm; the burst testbench also at vswr 2:1 at eight phases
   * - rf pads
     - 0.52 pF each (0.42 to 0.62 pF)
     - 1 nH, 0.1 ohm bond wire each
   * - Carrier frequency and duty
     - 863 to 928 MHz, 45 to 55 %
     - 900 MHz and 50 %; the burst testbench also at 863 and 928 MHz and 45 and 55 %

The corners of the characterisation are tt (1.0 V, vdig 1.8 V, 27 C),
ss_hot and ss_cold (0.9 V, vdig 1.71 V, 70 C and 0 C, resistors and MIM
capacitors high) and ff_cold and ff_hot (1.1 V, vdig 1.89 V, 0 C and 70 C,
passives low).

Electrical characteristics
--------------------------

The figures below are those of the whole sign-off (``make test`` on a clean
clone, the run that also writes the README's results). Minimum and maximum are
taken over the five corners and name the corner. The amplifier's testbenches
simulate the core extracted from its layout (capacitance only) with the
schematic driver, bias and load, and the kit's enable buffers from their
extracted layout. Rows marked model come from the real-number model with its
parameters taken from block simulations at the same corner.

.. characteristics: generated by scripts/datasheet_tables.py, do not edit by hand

Generated from the figures that ``signoff run`` printed on revision cd079ed.

.. list-table::
   :header-rows: 1
   :widths: 30 13 10 13 6 14 14

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Unit
     - Specification
     - Netlist
   * - Output power into 50 ohm
     - 8.91 (ss_hot)
     - 10.16
     - 11.09 (ff_cold)
     - dBm
     - at least 7
     - extracted core, schematic driver, bias and load
   * - Drain efficiency
     - 53.91 (ss_hot)
     - 56.54
     - 59.48 (ff_cold)
     - %
     - at least 35
     - extracted core, schematic driver, bias and load
   * - Power-added efficiency, driver and bias counted
     - 42.25 (ss_hot)
     - 45.14
     - 47.85 (ff_cold)
     - %
     - at least 25
     - extracted core, schematic driver, bias and load
   * - Supply power while transmitting, vdd and vdig
     - 18.34 (ss_hot)
     - 22.89
     - 26.76 (ff_cold)
     - mW
     - at most 45 at tt
     - extracted core, schematic driver, bias and load
   * - Power taken from the carrier source
     - 0.03141 (ss_cold)
     - 0.03531
     - 0.03863 (ff_hot)
     - mW
     - 
     - extracted core, schematic driver, bias and load
   * - Wake-up, bias_en to output within 1 dB
     - 98.89 (tt)
     - 98.89
     - 101.1 (ss_hot)
     - ns
     - at most 200
     - extracted core, schematic driver, bias and load
   * - ready rising after the output has settled within 1 dB
     - 23.8 (ss_cold)
     - 26.03
     - 26.04 (ff_hot)
     - ns
     - at least 0
     - extracted core, schematic driver, bias and load
   * - Bias settling, bias_en to vcg within 1 %
     - 37.71 (ff_cold)
     - 47.67
     - 70.63 (ss_cold)
     - ns
     - at most 200
     - schematic bias
   * - Common-gate bias level vcg
     - 1.388 (ss_cold)
     - 1.398
     - 1.408 (ff_hot)
     - V
     - 
     - schematic bias
   * - Highest device voltage, whole macro
     - 1.774 (ss_hot)
     - 1.868
     - 1.968 (ff_cold)
     - V
     - at most 1.98
     - extracted core, schematic driver, bias and load
   * - Highest device voltage, whole macro with the sequencer's cells
     - 1.773 (ss_hot)
     - 1.867
     - 1.964 (ff_cold)
     - V
     - at most 1.98
     - extracted core, schematic driver, bias and load, extracted kit cells
   * - Sequencer supply vseq, lowest after reset
     - 1.094 (ss_cold)
     - 1.207
     - 1.321 (ff_hot)
     - V
     - at least 1.05
     - extracted core, schematic driver, bias and load, extracted kit cells
   * - Sequencer supply vseq, highest after reset
     - 1.243 (ss_cold)
     - 1.336
     - 1.443 (ff_hot)
     - V
     - 
     - extracted core, schematic driver, bias and load, extracted kit cells
   * - Highest device voltage, core alone
     - 1.758 (ss_hot)
     - 1.844
     - 1.933 (ff_cold)
     - V
     - at most 1.98
     - extracted core
   * - Highest device voltage, carrier stuck high
     - 
     - 1.967 (ff_cold)
     - 
     - V
     - at most 1.98
     - extracted core, schematic driver, bias and load
   * - Lowest drain voltage, the drain pad's junction to vss
     - 0.01072 (ss_cold)
     - 0.0296
     - 0.044 (ff_hot)
     - V
     - at least -0.3
     - extracted core, schematic driver, bias and load
   * - On-time limit less a normal gate_cs pulse
     - 0.07194 (ff_cold)
     - 0.2289
     - 0.4409 (ss_hot)
     - ns
     - at least 0.05
     - schematic driver
   * - Sleep current, vdd and vdig, clk running
     - 
     - 3.739 (ff_hot)
     - 
     - uA
     - at most 5 at ff_hot
     - extracted core, schematic driver, bias and load, extracted kit cells
   * - Of the sleep current, the bleeder of vseq
     - 
     - 2 (ff_hot)
     - 
     - uA
     - 
     - extracted core, schematic driver, bias and load, extracted kit cells
   * - Output power, real-number model
     - 9.064 (ss_hot)
     - 10.27
     - 11.16 (ff_cold)
     - dBm
     - at least 7
     - model
   * - Model against transistors, output power
     - 0.06399 (ff_cold)
     - 0.1357
     - 0.2064 (ss_hot)
     - dB
     - at most 0.5
     - model and extracted core, schematic driver, bias and load

.. list-table::
   :header-rows: 1
   :widths: 46 12 18 24

   * - Figure
     - Value
     - Specification
     - Source
   * - Failed checks of the sequencer's cocotb bench
     - 0
     - at most 0
     - RTL with the model, Icarus
   * - Outputs unknown during and after reset
     - 0
     - at most 0
     - Icarus
   * - Worst setup slack, slow and fast corners, 5 % derate (ns)
     - 0.8948
     - at least 0
     - routed block, OpenROAD
   * - Worst hold slack, slow and fast corners, 5 % derate (ns)
     - 0.1822
     - at least 0
     - routed block, OpenROAD
   * - Routing violations after detailed routing
     - 0
     - at most 0
     - routed block, OpenROAD
   * - Sequencer's sleep current, Liberty power at ff_100C_1v95 (uA)
     - 1.711
     - at most 5
     - routed block, OpenSTA

.. characteristics end

Antenna, bands and carrier duty
-------------------------------

An antenna is never exactly 50 ohm, and the sub-GHz bands on either side of
900 MHz and a carrier whose duty is not exactly 50 % move the drain's load and
pulse. The burst testbench runs one burst of the macro without its sequencer,
with the bias settled from the start, so it holds the first pulses after
rf_en, the steady burst and the ring-down after it in about 20 s of CPU. The
antenna is a resistor with a series inductor or capacitor that gives the
impedance at 900 MHz, at vswr 2:1 (a reflection of 1/3) at eight phases. The
device voltage is held at ff_cold, where the drain peaks highest, and the
output power at ss_hot, where it is lowest, each at both ends of the rf pads'
capacitance. Output power is also held at ss_cold with 45 and 55 % duty and
at both band edges with 55 %, where the synchroniser and the latch are
slowest to write. Output power into a mismatched antenna is the power that the
antenna takes.

.. burst: generated by scripts/datasheet_tables.py, do not edit by hand

Generated from the burst testbench's runs of ``signoff run`` on revision cd079ed.

.. list-table::
   :header-rows: 1
   :widths: 40 11 10 13 13 13

   * - Case
     - Corner
     - Pads (pF)
     - Highest device voltage, whole macro (V)
     - Highest device voltage, switch (V)
     - Output power (dBm)
   * - antenna 50 ohm
     - ff_cold
     - 0.42
     - 1.962
     - 1.881
     - 11.31
   * - antenna 50 ohm
     - ff_cold
     - 0.62
     - 1.962
     - 1.881
     - 11
   * - antenna 50 ohm
     - ff_hot
     - 0.42
     - 1.953
     - 1.875
     - 10.83
   * - antenna 50 ohm
     - ff_hot
     - 0.62
     - 1.952
     - 1.865
     - 10.54
   * - antenna 50 ohm
     - ss_hot
     - 0.42
     - 1.779
     - 1.696
     - 9.042
   * - antenna 50 ohm
     - ss_hot
     - 0.62
     - 1.775
     - 1.693
     - 8.737
   * - antenna 50 ohm, carrier duty 45 %
     - ff_cold
     - 0.42
     - 1.964
     - 1.877
     - 10.88
   * - antenna 50 ohm, carrier duty 45 %
     - ff_cold
     - 0.62
     - 1.965
     - 1.869
     - 10.58
   * - antenna 50 ohm, carrier duty 45 %
     - ss_cold
     - 0.42
     - 1.775
     - 1.695
     - 9.054
   * - antenna 50 ohm, carrier duty 45 %
     - ss_cold
     - 0.62
     - 1.778
     - 1.695
     - 8.753
   * - antenna 50 ohm, carrier duty 45 %
     - ss_hot
     - 0.42
     - 1.774
     - 1.69
     - 8.704
   * - antenna 50 ohm, carrier duty 45 %
     - ss_hot
     - 0.62
     - 1.777
     - 1.696
     - 8.425
   * - antenna 50 ohm, carrier duty 55 %
     - ff_cold
     - 0.42
     - 1.959
     - 1.885
     - 11.53
   * - antenna 50 ohm, carrier duty 55 %
     - ff_cold
     - 0.62
     - 1.958
     - 1.885
     - 11.21
   * - antenna 50 ohm, carrier duty 55 %
     - ss_cold
     - 0.42
     - 1.78
     - 1.706
     - 9.487
   * - antenna 50 ohm, carrier duty 55 %
     - ss_cold
     - 0.62
     - 1.78
     - 1.702
     - 9.163
   * - antenna 50 ohm, carrier duty 55 %
     - ss_hot
     - 0.42
     - 1.777
     - 1.703
     - 9.254
   * - antenna 50 ohm, carrier duty 55 %
     - ss_hot
     - 0.62
     - 1.777
     - 1.702
     - 8.944
   * - antenna 50 ohm, 863 MHz
     - ff_cold
     - 0.42
     - 1.962
     - 1.874
     - 11.25
   * - antenna 50 ohm, 863 MHz
     - ff_cold
     - 0.62
     - 1.963
     - 1.874
     - 10.96
   * - antenna 50 ohm, 863 MHz
     - ss_hot
     - 0.42
     - 1.772
     - 1.701
     - 9.14
   * - antenna 50 ohm, 863 MHz
     - ss_hot
     - 0.62
     - 1.773
     - 1.704
     - 8.906
   * - antenna 50 ohm, 928 MHz
     - ff_cold
     - 0.42
     - 1.964
     - 1.878
     - 11.29
   * - antenna 50 ohm, 928 MHz
     - ff_cold
     - 0.62
     - 1.961
     - 1.878
     - 10.95
   * - antenna 50 ohm, 928 MHz
     - ss_hot
     - 0.42
     - 1.768
     - 1.694
     - 8.879
   * - antenna 50 ohm, 928 MHz
     - ss_hot
     - 0.62
     - 1.77
     - 1.69
     - 8.5
   * - antenna 50 ohm, 863 MHz, carrier duty 55 %
     - ss_cold
     - 0.42
     - 1.778
     - 1.708
     - 9.584
   * - antenna 50 ohm, 863 MHz, carrier duty 55 %
     - ss_cold
     - 0.62
     - 1.777
     - 1.708
     - 9.338
   * - antenna 50 ohm, 928 MHz, carrier duty 55 %
     - ss_cold
     - 0.42
     - 1.774
     - 1.698
     - 9.355
   * - antenna 50 ohm, 928 MHz, carrier duty 55 %
     - ss_cold
     - 0.62
     - 1.773
     - 1.699
     - 8.946
   * - antenna 50 ohm, 928 MHz, carrier duty 55 %
     - ss_hot
     - 0.42
     - 1.775
     - 1.694
     - 9.095
   * - antenna 50 ohm, 928 MHz, carrier duty 55 %
     - ss_hot
     - 0.62
     - 1.778
     - 1.702
     - 8.7
   * - antenna vswr 2:1 at 0 deg (100.0 + j0.0 ohm)
     - ff_cold
     - 0.42
     - 1.962
     - 1.876
     - 10.49
   * - antenna vswr 2:1 at 0 deg (100.0 + j0.0 ohm)
     - ff_cold
     - 0.62
     - 1.963
     - 1.881
     - 10.46
   * - antenna vswr 2:1 at 45 deg (69.5 + j36.8 ohm)
     - ff_cold
     - 0.42
     - 1.961
     - 1.881
     - 9.73
   * - antenna vswr 2:1 at 45 deg (69.5 + j36.8 ohm)
     - ff_cold
     - 0.62
     - 1.962
     - 1.881
     - 9.531
   * - antenna vswr 2:1 at 90 deg (40.0 + j30.0 ohm)
     - ff_cold
     - 0.42
     - 1.962
     - 1.881
     - 9.522
   * - antenna vswr 2:1 at 90 deg (40.0 + j30.0 ohm)
     - ff_cold
     - 0.62
     - 1.962
     - 1.881
     - 9.14
   * - antenna vswr 2:1 at 135 deg (28.1 + j14.9 ohm)
     - ff_cold
     - 0.42
     - 1.961
     - 1.882
     - 9.98
   * - antenna vswr 2:1 at 135 deg (28.1 + j14.9 ohm)
     - ff_cold
     - 0.62
     - 1.962
     - 1.881
     - 9.409
   * - antenna vswr 2:1 at 180 deg (25.0 + j0.0 ohm)
     - ff_cold
     - 0.42
     - 1.963
     - 1.882
     - 10.97
   * - antenna vswr 2:1 at 180 deg (25.0 + j0.0 ohm)
     - ff_cold
     - 0.62
     - 1.962
     - 1.88
     - 10.3
   * - antenna vswr 2:1 at 225 deg (28.1 - j14.9 ohm)
     - ff_cold
     - 0.42
     - 1.962
     - 1.88
     - 11.94
   * - antenna vswr 2:1 at 225 deg (28.1 - j14.9 ohm)
     - ff_cold
     - 0.62
     - 1.961
     - 1.881
     - 11.44
   * - antenna vswr 2:1 at 270 deg (40.0 - j30.0 ohm)
     - ff_cold
     - 0.42
     - 1.962
     - 1.881
     - 12.16
   * - antenna vswr 2:1 at 270 deg (40.0 - j30.0 ohm)
     - ff_cold
     - 0.62
     - 1.962
     - 1.881
     - 12
   * - antenna vswr 2:1 at 315 deg (69.5 - j36.8 ohm)
     - ff_cold
     - 0.42
     - 1.962
     - 1.882
     - 11.5
   * - antenna vswr 2:1 at 315 deg (69.5 - j36.8 ohm)
     - ff_cold
     - 0.62
     - 1.962
     - 1.881
     - 11.51

.. burst end

The highest device voltage in every case is on the driver's vdig devices, as
at 50 ohm. The switch itself stays lower. Because Cser sits next to the drain
and the series pad's capacitance follows it, the load is capacitive at the
third harmonic (0.8 - j98 ohm at 2.7 GHz against 33.3 + j25.2 ohm at 900 MHz,
from an ac run of slomar_load at tt into 50 ohm), which keeps the drain peak
low where the antenna is low or inductive.

Curves
------

.. figure:: figures/tx_switch.png
   :width: 100%

   Switch waveforms in steady transmission at tt (tx testbench of the sign-off
   run named under the figure, extracted core).

.. figure:: figures/tx_envelope.png
   :width: 100%

   Output power in each carrier period from reset through wake-up, the burst
   and the sleep sequence at tt, from the same run.

.. figure:: figures/model_vdd_sweep.png
   :width: 100%

   Output power and PAE against vdd at 0, 27 and 70 C, typical process, from
   the real-number model with its parameters from block runs at each point
   (the record of the model over supply and temperature, revision named in
   the figure). The model is held to the transistors within 0.5 dB at the five
   corners.

Wake-up timing
--------------

Every step of the sequencer is one clk period (31.25 ns).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Result
   * - rst_n low
     - every enable low, the amplifier asleep
   * - wake rises
     - bias_en rises 2 to 3 clk edges later (synchroniser)
   * - bias_en + 2 periods (62.5 ns)
     - driver powered (drv_en)
   * - drv_en + 1 period
     - carrier let through (rf_en)
   * - rf_en + 1 period
     - ready rises, the output is within 1 dB
   * - wake falls
     - rf_en and ready fall at once, with no clk edge, then drv_en 3 to 4 periods later and bias_en one period after it
   * - wake falls during wake-up
     - the same order from the step reached
   * - wake low briefly, then high again
     - rf_en and ready fall at once, rf_en rises again on the third clk edge after wake returns at the earliest, and ready one period after it
   * - rst_n falls during a burst
     - every enable falls at once, the burst ends on a whole pulse

The clock must be 32 MHz. ready rises four periods (125 ns) after bias_en, and
the row ready_after_envelope holds the output's settling to before that
point at every corner (its margin is in the README's results), so a faster
clock eats into that margin.

A low of wake stops the burst however short it is, and the burst restarts
once, no sooner than two to three periods after wake returns, with ready one
period later as in a normal wake-up. If no clk edge came while wake was low,
bias_en and drv_en stay on and the restart comes at that earliest point.
Otherwise the sequencer turns and resumes from the step
reached (Wake-up sequencer, Short lows of wake). Each low of wake must last at
least 1 ns, because a shorter one can clear some of the sequencer's flops on
wake and not others. Every stop and restart adds a burst edge at the switch,
so wake should not be used to key the carrier.

The carrier waits for two flip-flops and a latch clocked by rf_in, so the
first pulse reaches the switch 3.7 ns (tt and ff) to 5.2 ns (ss) after the
sequencer's rf_en, three to five carrier periods (burst start testbench).
Every later pulse is whole. At the slow corners the first is 0.35 to 0.39 ns
long against 0.57 to 0.58 ns, because the latch is written late in the low
phase in which sync2 arrives (pending row driver_first_pulse). The carrier is blocked until vcg passes
bias-good's trip, which is 1.27 V (ss_hot) to 1.32 V (ss_cold and ff_cold)
with vcg rising as the bias drives it (the model bench's driver runs in the
sign-off run at revision 033a9c0), against a settled vcg of 1.39 to 1.41 V. The output is within 1 dB of its final envelope about
100 ns after bias_en, against the specification's 200 ns (row wake-up in the
table above).

Sleep
-----

With every enable low the bias clamp holds vcg at vss, the driver clamp holds
gate_cs at vss and the switch leaks only through a common-gate device with no
gate voltage. The sequencer gates its own clock, so only its first
synchroniser flop and the kit clock gate see clk, and the carrier input is
gated while the driver is off, so a carrier left running costs nothing.

The sleep current is measured at ff_hot, the specification's corner, with clk
running and with rf_in low, toggling at 900 MHz or parked at vdig/2: 3.739 uA,
all but 5 nA of it from vdig (sleep testbench, Electrical characteristics).
2.00 uA of it is the bleeder of the sequencer's supply (bleeder_ua of the same
runs), whose current rises steeply at ff because it holds vseq down there. The rest is drawn by the
sequencer's cells, the kit buffers on vdig, the driver and the bias.

The sequencer in the sleep testbench is the project's own synthesis of the RTL,
24 kit cells, each from its extracted layout, so the junctions and wiring
inside each cell are counted, the clock's switching current in the first
synchroniser flop and the clock gate included. The wires between the cells
are not in it. In sleep only clk's wire switches, and the chip's clock driver
charges it, not vdd or vdig. The routed block (Sequencer flow page) is the
flow's own synthesis of the same RTL, with larger and2, or2 and mux2 cells, and adds
six port buffers, seven hold delay cells and four clock-tree cells. These are
quiet in sleep, but their leakage is not in the figure. The routed block alone
draws 1.711 uA by its Liberty power at ff_100C_1v95, with its cells at 1.95 V
where vseq is about 1.44 V at ff_hot, and that figure is held to the 5 uA
limit on its own (row flow_sleep_current).

Device-voltage margins
----------------------

Every MOS of the tx_gates testbench (600, the sequencer's 378 among them) is
held below 1.98 V on \|Vds\|, \|Vdg\| and \|Vgs\| over the whole run,
wake-up and the sleep sequence included. Its sequencer is the project's own
synthesis of the RTL (24 cells). The routed block's netlist, which differs
from it as the Sleep section gives, is not simulated on transistors, so the
voltages on its cells are not measured. The highest voltage is on
the vdig devices of the driver at every corner, where vdig's top leaves little
to the limit for overshoot. The sequencer's cells run from vseq, because a
kick on the inner node of one of their pfet stacks is held by the p+ to
n-well junction only about 0.5 V above the cell's supply; on vdig that put
2.50 V across the off device below. Their highest voltage is now a gate at
rst_n's vdig level against an inner node of the first synchroniser flop. The
switch, with its drain at about three times vdd, stays lower (the core alone
in the table above). A carrier stuck high is ended by the on-time limiter
after one pulse.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 34 30

   * - Corner
     - Highest
     - Margin
     - Where
     - Sequencer's cells, vseq
   * - tt
     - 1.867 V
     - 113 mV
     - Vdg of xdriver.xlimit_c
     - 1.862 V, 1.21 to 1.34 V
   * - ss_hot
     - 1.773 V
     - 207 mV
     - Vdg of xdriver.xlimit_c
     - 1.773 V, 1.12 to 1.27 V
   * - ss_cold
     - 1.796 V
     - 184 mV
     - Vgs of xdriver.xclock2.xn
     - 1.779 V, 1.09 to 1.24 V
   * - ff_cold
     - 1.964 V
     - 16 mV
     - Vds of xdriver.xlow_p, as the burst fades
     - 1.949 V, 1.29 to 1.41 V
   * - ff_hot
     - 1.955 V
     - 25 mV
     - Vds of xdriver.xlow_p, as the burst fades
     - 1.940 V, 1.32 to 1.44 V

From the tx_gates testbench of the clean-clone sign-off run at revision
cd079ed (extracted core, the sequencer's cells from their extracted layout,
schematic driver, bias, load and sequencer supply), with vseq taken from the
end of reset. The testbenches that run the sequencer through d_cosim (tx,
stuck and burst) judge the other 222 MOS only. Under mismatch the worst of 20
samples of the tx testbench was 1.970 V (ff_cold), from the same run. The
switch itself peaks lower, and into an antenna at vswr 2:1 the whole macro
stays within 1.963 V, on the driver (Antenna, bands and carrier duty).

Real-number model
-----------------

model/slomar.sv is a timed real-number SystemVerilog model of the whole macro
with the same ports. It contains the sequencer's RTL and gives the output
envelope at rf_out, the currents from vdd and vdig and the wake-up envelope.
Its parameters come from block simulations at each corner, and its output
power is held to the transistors within 0.5 dB at every corner (row model
against transistors in the table above). The Real-number model page gives its
equations and parameters.

Layout
------

.. figure:: figures/slomar_core_layout.png
   :width: 100%

   The drawn core, 128.2 um by 47.9 um (6144 um2), from its Magic script. The
   Core layout page gives its floorplan, DRC and LVS.

.. figure:: figures/slomar_seq_layout.png
   :width: 50%

   The sequencer, routed by the stock OpenROAD flow on sky130_fd_sc_hd in a
   60 um by 60 um block. The Sequencer flow page gives its settings, slacks
   and sleep current.

The drawn core is clean in DRC and matches its schematic in LVS. The driver
(apart from its last inverter, which is in the core), the bias, the load and
the top-level wiring are not drawn yet, so the macro's area is not known.

Integration
-----------

The switch, the driver, the bias, the sequencer, Cser, Cm and the vdig
decoupling are on the die. The integrator supplies the three inductors and the
decoupling at Lfeed's supply end on the board, and the bond wires of the ten
pads below. Every die node that an inductor touches reaches it through its own
pad and bond wire, and only three do: the drain, the series pad and the output
pad. The testbenches hold all of these, with the values below.

Pads and bonds
~~~~~~~~~~~~~~

The macro has one ground, vss, which carries the switch's sources, the driver,
the bias, the sequencer, the decoupling and the match's shunt capacitor. It
leaves the die through six bond wires. The pads sit in one row along the
die's edge in the order below, and every testbench models each bond as 1 nH
with 0.1 ohm, coupled to its neighbours by 0.3 and to its second neighbours by
0.15 (circuit/slomar_package.spice). vdig sits at the end of the row, beside
two ground bonds, so neither rf bond couples into it, and a ground bond stands
on each side of every rf bond and carries its return current beside it. The
carrier, clk, wake and rst_n come from other blocks on the die and are taken
against vss, while vdd, vdig's supply and the antenna return to the board's
ground.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Place
     - Pad
     - Carries
   * - 1
     - vdig
     - the logic supply, from the board
   * - 2, 3
     - vss
     - ground
   * - 4
     - drain
     - the feed current from Lfeed
   * - 5
     - vss
     - ground, the drain's and the series arm's return
   * - 6
     - series
     - the series arm's carrier current to Lser, 22 to 28 mA
   * - 7
     - vss
     - ground, the series arm's and the output's return
   * - 8
     - out
     - the match's shunt capacitor to rf_out
   * - 9, 10
     - vss
     - ground

External parts
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 14 42

   * - Part
     - Value
     - Q at 900 MHz
     - Tolerance
     - Joins
   * - Lfeed
     - 15 nH
     - at least 30
     - 5 %
     - the board's vdd to the drain pad's bond wire
   * - Lser
     - 13 nH
     - at least 30
     - 5 %
     - the series pad's bond wire to rf_out
   * - Lesd
     - 15 nH
     - at least 30
     - 5 %
     - rf_out to ground, the output's dc return and esd path
   * - Supply decoupling
     - 1 nF
     - ESR at most 0.1 ohm, ESL at most 0.4 nH
     - 10 %
     - the board's vdd to ground, at Lfeed
   * - Bond wires
     - 1 nH, 0.1 ohm
     -
     -
     - one each on the drain, series and output pads, on vdig and on six vss pads, in the order of Pads and bonds

The testbenches take each part at its nominal value. The tolerances were not
simulated on their own. A 5 % change of Lser is 3.7 ohm of reactance at
900 MHz and one of Lfeed 4.2 ohm, which move the drain's load far less than
the vswr 2:1 antenna rows of the burst testbench do. The inductors are 0402
or 0603 wire-wound parts with these values, and their self-resonance must lie
above 2.7 GHz so that the load keeps its shape at the third harmonic.

RF pads
~~~~~~~

The three rf pads are sky130_ef_io__analog_noesd_pad cells in the I/O ring,
with no diode or clamp. Their capacitance, 0.52 pF, is extracted from the
kit's layout of the pad (``make pad-cap``), mostly to the ring's supply buses
under its strap to the core. The drain pad's capacitance is part of the
class-E shunt with Cshunt, so the rows of the burst testbench run at both ends
of 0.42 to 0.62 pF (about 20 % around the extraction). Each bond wire is taken
as 1 nH with 0.1 ohm.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Pad
     - Swing at ff_cold, 50 ohm (vswr 2:1)
     - Esd path
   * - drain
     - 0.01 to 3.10 V (-0.04 to 3.26 V)
     - the switch's n+ drain junction to vss (the 960 um common-gate device),
       and Lfeed to the board's supply once mounted. A diode to vdig or vdd
       would conduct at every drain peak. The junction stays reverse biased:
       the drain's and mid's lowest voltage against the die's vss is held above
       -0.3 V in the tx run at every corner and in every burst and stuck run
       (rows drain_junction_off, antenna_junction_off, band_junction_off,
       duty_junction_off, pad_junction_off, stuck_junction_off and
       stuck_junction_off_slow).
   * - series
     - -2.16 to 2.42 V (-2.70 to 3.14 V)
     - Lser and Lesd to ground on the board. The pad touches only Cser's plate
       and its own metal, so it has no junction to turn on.
   * - out
     - -1.27 to 1.35 V (-1.75 to 1.76 V)
     - its bond wire and Lesd to ground on the board. The pad touches only
       Cm's plate and its own metal.

The swings into 50 ohm are from the stuck testbench's five runs at ff_cold (the
carrier held high twice, which gives the largest drain peak into 50 ohm), and
those in brackets are the extremes over the burst testbench's sixteen antenna
runs at ff_cold, each against the die's vss and both from the clean-clone CI
run at revision 3ab411e. The burst ends by
fading over about a dozen carrier periods, so on the capacitive side of vswr
2:1 the drain no longer rings below vss after the last pulse. None of the pads
has been simulated against an esd pulse.

Bond wires and decoupling. vdig enters through its own bond wire at the end of
the pad row, and vss leaves through six (Pads and bonds). The decoupling on the
die is thin-oxide nfet gate capacitance, six direct units of about 16 pF and
seven more behind a 3 ohm res_generic_po that damps the loop of the vdig bond
and the ground bonds, 26,000 um2 of gate in all against 50,000 um2 for the
100 pF of MIM it replaces. With the bonds in place its impedance from vdig to
the die's vss is at most 2.03 ohm from 863 to 928 MHz at every corner (the MIM
gave 2.76, 2.55 and 2.40 ohm at 863, 900 and 928 MHz), and the loop resonates at
368 to 399 MHz with a peak of 6.8 ohm at most, against 80 ohm undamped (the
decoupling testbench, rows vdig_decap_impedance, vdig_loop_resonance and
vdig_loop_peak). The kit's models do not spread the thin oxide over the
corners and model no gate tunnelling, so the decoupling's capacitance is the
same at every corner and its gate leakage is counted in no sleep row (pending
list). vdd is a board supply only: it feeds Lfeed and needs the 1 nF at
Lfeed's supply end. vdig must never exceed 1.89 V at the board. Lesd shorts
any dc voltage on the antenna line, so the board must not bias rf_out.

Supply order. rst_n must be held low until vdig is within its range and clk
runs, and wake must be driven to a known level, low, before rst_n is
released, because an unknown wake at the release leaves the sequencer's
state unknown in its gate-level netlist. vdd may come up before or after vdig.
If vdig fails during a burst, bias-good stops the carrier as vcg falls (the
recorded run of a vdig collapse, in the records, gives the device voltages and
the short pulses that still pass).

Clock. clk must run for the wake-up and for the sleep sequence, but wake ends
a burst by itself. rf_en and ready fall within a few gate delays of wake (at
most about 1.75 ns at the slow library corner, Sequencer flow page), with or
without clk, and the driver's carrier synchroniser then closes the carrier
gate after a whole pulse. In the tx testbench at tt (the sign-off run at revision 033a9c0, extracted core,
schematic driver, bias and load) the last gate_cs pulse is 0.566 ns wide like
the others, and the drain peak after it is within 1 mV of the steady peak. If
clk stops before the sleep sequence has finished, the enables that are still
on stay on until clk runs again or rst_n is asserted.

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - clk stops
     - Left on
     - vdig current
   * - less than three clk edges after wake falls, after a complete wake-up
     - bias_en, drv_en
     - about 102 uA at tt with rf_in still and about 35 uA more with the carrier running, the bias up to 200 uA
   * - after drv_en falls, before bias_en falls
     - bias_en
     - about 101 uA at tt, up to 200 uA
   * - after bias_en falls
     - nothing
     - the sleep current

The bias draws 101 uA from vdig at tt once settled (the model bench at tt,
parameter bias_current_a) and is budgeted at up to 200 uA. With drv_en high,
rf_en low and rf_in held low or high, the driver draws 0.83 uA at tt, of which
0.81 uA is the load of bias-good (0.02 uA with vcg at 0), and 4.5 uA with the
ff models at 70 C and vdig 1.89 V. These driver figures come from an ngspice
transient of the driver testbench's stage alone with static inputs, which is
not one of the project's benches. If the carrier keeps running, the driver's
input stage and carrier flip-flops add about 35 uA at tt. That is the vdig
current of the same tx run from 430 to 470 ns, with rf_en low and drv_en high
(139.0 uA), less that from 495 to 505 ns, after the driver's header has turned
off (104.5 uA). gate_cs is held low throughout, so vdd draws only the switch's
leakage (0.4 uA in the same window).

Carrier input. rf_in takes a rail-to-rail square wave at vdig level from a
source of 50 ohm or less with edges near 100 ps. It can run before rf_en and
after it, because the driver synchronises the enable to the carrier.
