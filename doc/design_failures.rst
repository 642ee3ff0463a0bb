Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and its fix. Figures are from the schematic.

Switch core and load
--------------------

Common-gate gate followed the drain
  With Rg, Cc and the common-gate gate alone on gate_cg, the gate followed about 85 % of the drain swing at tt. The mid node rose to 2.4 V and the common-source device saw more than 1.98 V, while output power was only 7.5 dBm at 35 % drain efficiency. When the switch is open the common-source device is off, so the common-gate device's gate capacitance goes to a source that floats up with it and holds the gate down hardly at all. A 2 pF MIM capacitor (Cg) from gate_cg to vss now sets the share with Cc (1 pF). The mid node peaks at 1.38 V at tt and 1.57 V at ff_cold, and the stage gives 10.4 dBm at 62.6 % drain efficiency at tt.

Bias settling slowed by Cg
  Cg adds 2 pF to the 2 kohm gate network, so bias.settle_ns at ss_cold went from 44 ns (with the 1 pF and 4 kohm load the bias was first sized for) to 70.8 ns. The specification's limit of 200 ns is met, and so is the wake-up row (97.8 ns), but the plan's 60 ns budget is not. No fix is made yet.

Carrier rising early at the end of a burst
  In the stuck bench the carrier is forced high 0.2 ns after a normal pulse has ended, in its low phase, and held there across the fall of rf_en. The switch then closes while the drain is still high and the limiter opens it again. With the first driver (limit 0.64 ns at ff_cold) the drain reached 3.92 V against a steady peak of 3.22 V and the common-gate device saw 2.09 V at ff_cold. With the second driver (limit 0.58 ns at ff_cold) it reaches 3.64 V and 1.93 V there, which meets the row. At slow process with vdd at 1.1 V the limit is 0.74 ns and the common-gate device sees 2.26 V, so the row stuck_device_voltage_slow is open.

Minimum low time
  A timer that arms the gating latch only after the carrier has been low for about 0.3 ns was tried against the early rise. Its RC and the gates after it were too slow at ss_cold, where the latch closed before the armed signal had risen, so every pulse was blocked and the output was lost. At ff_cold it blocked some normal pulses (9.4 dBm). It was taken out. A working version needs the arming path to settle well inside the 0.556 ns low phase at ss_cold with resistors high.

Output node below vss
  The first benches loaded the die node rf_out with 50 ohm directly, with no pad, protection or bond wire, and rf_out swung from -0.92 V (tt) and -1.02 V (ff_cold) to +1.37 V. A pad diode to vss would have conducted on every negative half-cycle. The pad now carries no diode. A 15 nH inductor from rf_out to vss in slomar_load is the ESD path and costs about 2 % of the output. The shunt capacitors were resized to 3.68 pF for the inductor, the 0.4 pF pad and the 1 nH bond wire, and the tx and stuck testbenches contain the pad, the bond wire and the 50 ohm board load, with the power read after the bond wire. ``signoff sim signoff/slomar.toml tx`` gives 10.45 dBm, 61.8 % and 51.1 % PAE at tt and 9.09 dBm, 58.1 % and 47.4 % at ss_hot (schematic).

Match comments behind the sizes
  The load's comments gave 35 ohm at the match and Lfeed at 2.5 times the load. With the 1.6 pF shunt capacitor of that time, 50 ohm became 41.5 - j18.8 ohm at rf_out, so Lfeed was 2.1 times the load. Every sizing comment in slomar_load is now worked out from the present sizes at 900 MHz with typical MIM capacitance.

Drain peak into a low or inductive antenna
  With the series inductor at the drain and the pads left out, the extracted core saw 2.173 V (common-gate Vds) at ff_cold into 25 ohm and 2.142 V into 40 + j30 ohm, in the first pulses after rf_en, where the drain reached about 4.1 V (tx testbench with the antenna changed, ``signoff sim`` at revision c44e2df). The load now holds its pads and bond wires and is re-centred with Cser next to the drain: the series pad's capacitance follows Cser, so the load is capacitive at the third harmonic and the drain peaks near 3.3 V in the same cases. The burst testbench gives at most 1.956 V into every antenna at vswr 2:1 at ff_cold, on the driver's latch, with the switch lower (``signoff sim signoff/slomar.toml burst --corner ff_cold`` at revision aa63155). No soft start of the burst was needed.

Ring-down after a burst into a capacitive antenna
  With Cshunt at 0.5 pF, the drain pad at the low end of its range (0.42 pF), the carrier at 928 MHz and 55 % duty and the antenna at 40 - j30 ohm, the first missing pulse after a burst took the drain to 3.91 V and the common-gate device to 2.004 V at ff_cold in an independent reviewer's decks on the schematic core (X1 in the design review). The same case on the extracted core in the burst testbench gave 1.897 V (revision acd56f8). Cshunt is now 0.7 pF, which gives 1.815 V there at a cost of about 0.1 dB at ss_hot.

Coupling-capacitor fault seen only with an antenna
  Once the load was re-centred and Cshunt raised to 0.7 pF, the planted fault fault_cc_open (Cc left out of schematic and layout) left the core at 1.927 V at ff_cold into 50 ohm, inside the core's own row, and the configuration of the drawn core reported it as not caught (CI run at revision f460b14). Without Cc the common-gate device still takes the drain swing, but the drain now peaks near 3 V into 50 ohm. Into an antenna at vswr 2:1 it reaches 2.15 to 2.66 V at ff_cold (burst testbench on a patched copy), so the fault now runs in the amplifier's configuration and must fail antenna_device_voltage.

Pad capacitance that the rows could not set
  The pads' capacitance was first a global parameter read inside slomar_load, and signoff refused the rows that set pad_cap, because the burst testbench itself never used {pad_cap} (``signoff sim signoff/slomar.toml burst``, revision 1d74a5c). pad_cap is now a parameter of slomar and slomar_load that every testbench passes down, and the runs at 0.42 and 0.62 pF give different figures.

Die's ground and package
------------------------

Match left off the output
  When the bond wires moved out of the load into a package cell of their own, the output pad's bond was joined to a new board node instead of rf_out, so the match's shunt capacitor hung on a bond wire with nothing beyond it. tx at ff_cold gave 7.99 dBm against 11.30 dBm before and 2.009 V on bias-good (``signoff sim signoff/slomar.toml tx --corner ff_cold``, working tree after revision 8668b3e). Runs with the bonds uncoupled and with the ground bonds at 1 pH gave the same, which pointed at the netlist. The package's output bond now ends at rf_out, and the same run gives 11.18 dBm and 1.962 V.

Supply lead with no capacitance
  With the ground bonds in place, one burst run (ff_cold, vswr 2:1 at 90 degrees, pads 0.62 pF) stopped with a timestep too small at a carrier edge, naming the node between the supply lead's inductor and its resistor, which touched nothing else. Each testbench's supply lead now carries 1 pF of trace there, and all 26 burst runs at ff_cold finish.

Enable edge 0.5 fs from a carrier edge
  The model bench's driver run stopped at 5 ns with a timestep too small on vdig once the decoupling was thin-oxide gate. Its rf_en step at 5 ns fell 0.5 fs from a carrier edge, because the period was written as 1.111111 ns. The step is now at 5.2 ns, and the five corners run (0.10 to 0.19 dB from the transistors). The driver's own testbenches met the same trap and now write the period as 1/f0 and keep every step at least 40 ps from a carrier edge.

Decoupling impedance at ss_hot
  The first thin-oxide decoupling (five direct units) gave 2.37 ohm at 863 MHz at ss_hot against the 2.4 ohm row, with no margin for the oxide's own spread. A sixth direct unit brings it to 2.03 ohm.

Damping resistor's heads left out
  The kit's res_generic_po model holds the poly body alone, so the first damping resistor (w=16, l=1) simulated 3.0 ohm while its two contact heads would add 2 to 11 ohm over the corners, found by the independent review of the ground. The resistor is now 40 um wide and 1.5 um long, and the deck adds its heads through the model's r term (1.3 ohm with the kit's spread of poly heads). The decoupling bench then gives at most 2.03 ohm in the band, and 2.19 ohm with the review's highest head estimate at ss_hot.

Gear integration at a clock edge
  With the burst ending by fading, every stuck run stopped at 443.4 ns with a timestep too small on the clock's source, where the stuck testbench integrated by gear (added against earlier timestep failures). Trapezoidal integration with the 20 ps largest step runs all twelve stuck cases.

Time points a few attoseconds before a carrier breakpoint
  A clean-clone CI run stopped tx at tt at 235.556 ns, mid-burst, with a timestep too small on the clock's source (revision e987df7). The last accepted time point lay 18 as before a breakpoint of the carrier's pulse source, and the steps that followed shrank to 2.5e-23 s, where the matrix no longer converges. Whether a run meets such a point depends on rounding, which moved with the order in which Magic wrote the extracted core's capacitors between two builds: the same deck then passed at tt, and a 20 fF load added on clk moved the stop to ss_hot and to one ff_cold mismatch sample. Every testbench that holds the carrier now takes breakpoints closer than 0.1 ps as one (minbreak) and allows 100 iterations a time point (itl4), and the tx testbench then runs its five corners and twenty mismatch samples.

Model bench's decks without the breakpoint options
  A clean-clone CI run stopped the model bench's whole-amplifier run at ss_cold at 131.9 ns with a timestep too small on seq_bias_en (revision f8c62af), so model_pout and model_agreement had no figure there; the same deck had finished in a build at revision b2209bd, whose circuits are the same, since such a stop turns on rounding (the entry above). The model bench's decks had been left out when the testbenches took minbreak and itl4. Its whole-amplifier and driver decks now have both, and the stopped run's own deck then finishes at ss_cold with 9.19 dBm from the transistors. The recorded runs' decks in bench/records still run without them.

Driver
------

Kit standard cells at the carrier rate
  The first driver used sky130_fd_sc_hd flip-flops, a latch and NAND gates clocked by rf_in. In the tx bench their internal stack nodes were kicked up to 0.45 V above vdig by the 900 MHz edges, which gave 2.25 V at tt and 2.31 V at ff_cold on one device. The kit's cell netlists give their transistors no junction areas, so those nodes have almost no capacitance and no junction diode to the well. The cells that toggle at the carrier rate were replaced by the project's own gates with junction areas, and a 1 kohm poly resistor slows the carrier edges at their inputs.

Stack nodes kicked below vss
  In the project's own NAND and carrier gates, the node between the two series nfets was kicked to 0.14 V below vss when the lower input fell while both devices were off, so the upper device saw 2.04 V at ff_cold. The flip-flops' keeper nodes were kicked in the same way by the pass gates' clock feedthrough. MIM loads of 20 to 55 fF on the stack nodes, the keeper nodes and the bias-good diode node bring the worst device in the whole amplifier to 1.965 V at ff_cold, most of it vdig's own 1.90 V peak. At tt the carrier gate's enable node was then bootstrapped to 2.0 V while its pull-up was half off, and MIM loads on that node and its stack node brought tt to 1.93 V. At ff_hot the carrier gate's stack node still reaches 2.01 V, so the device voltage row stays open there.

Decoupling wired gate to vss
  The nfet capacitors on vdrv were first connected with the gate on vss, so vdrv drooped 340 mV in each pulse and the rising edge slowed. The gate is now on vdrv and the droop is about 50 mV.

Limiter too short
  The first on-time limiter ended pulses after 0.37 ns, which cut normal pulses to 34 % duty. A larger resistor and capacitor set it near 0.65 ns at ff.

Driver sleep current
  The driver first drew 0.5 to 1.8 uA in sleep at ff_hot. The driver bench held vcg at 1.3 V, so bias-good drew current (a bench error), vdrv discharged slowly, and a standard-threshold header leaked 2.4 uA with vdrv at 0. vcg now falls in the bench, a larger nfet discharges vdrv, and the header is a pfet_01v8_hvt.

Hold delay too short
  The delayed turn-off of the header and the clamp first came out at about 3 ns. The resistor was tripled, which gives 7.9 to 8.7 ns.

Edges slower than the plan's budget
  gate_cs rises in 126 to 177 ps and falls in 94 to 115 ps, against a budget of 60 ps at ss_cold. The core's last inverter (pfet 60 um, nfet 24 um) is too small for the 400 um switch. The rows for output power and efficiency are met with these edges. The inverter is now pfet 120 um and nfet 35 um, which gives 107 ps rise and 77 ps fall at ss_cold for 3.3 mW from vdig at tt. The driver bench showed that 60 ps needs about 180 um of pfet and more than 3 mW, so the edges stay over the budget.

On-time limit timed from the carrier
  The limiter was timed from the carrier's rise and ended a pulse through the carrier gate's enable. gate_cs pulses are shorter than carrier pulses at ff (495 ps at ff_cold and 515 ps at ff_hot against 561 ps), so the limit cut every normal pulse there. Turning off both series nfets of the carrier gate at once also kicked its stack node to -0.12 V, and xgate.xne saw 2.011 V at ff_hot. The limit now starts at the rise of gate_cs, ends a long pulse by pulling chain1 low, and holds it low until the carrier falls. Its margin over a normal pulse is the driver bench's limit_margin_ns.

Early pulse ended late
  With the limit timed from gate_cs and cleared at once when the carrier fell, a carrier that rose 0.2 ns into its low phase closed the switch near the drain peak and held it for 0.55 ns. The stuck testbench then gave 2.198 V (Vds of the common-gate device, 4.11 V on the drain) at ff_cold, against 1.968 V with the carrier-timed limiter on the same load. The clear nfet is now 0.42 um wide, so a short low phase leaves limit_rc partly charged and such a pulse is cut sooner. With revision 9ea2691 the stuck testbench gives 1.958 V at ff_cold (``signoff sim signoff/slomar.toml stuck --corner ff_cold --at vdd=1.1``, schematic).

Storage loads too large at ss_cold
  With 3 by 3 um MIM loads on the first flip-flop's master and on the latch's storage node, request and sync2 could not charge them through the 0.42 um pass gates within the carrier's low phase at ss_cold. No pulse reached gate_cs and the tx testbench gave no output at ss_cold. Both loads are 2 by 2 um again. The latch's storage node then peaks about 60 mV above vdig at ff, while the two clock phases overlap.

Carrier clocked the driver in sleep
  After bias_en fell with the carrier still running, vdig drew 23.7 uA at tt and 27.1 uA at ff_hot, because the input inverters clocked the synchroniser and the latch every cycle. The first clock gate is now a NAND held by en_hold. The sleep testbench gives 1.20 uA at ff_hot with rf_in toggling and 1.21 uA with rf_in at vdig/2.

Overshoot on vdig nodes
  At ff the carrier gate's input kicked gate_en 65 mV above vdig, the carrier kicked carrier_b 75 mV above vdig once that gate's pull-up was made smaller, and fast enable edges kicked the inner node of the kit enable buffers to 1.952 V (extracted cell, ff_cold). The pull-up is 4 um, gate_en carries 4 by 4 um of MIM and carrier_b 3 by 3 um, and each enable reaches its buffer through 20 kohm and a 2 by 2 um MIM load.

Duty above 52 %
  The duty at gate_cs was 52.4 % at ff_cold and 55.1 % at ss_cold. With the match re-centred for the pad, the first whole pulses of a burst (0.59 ns at ff_cold) took the drain to 3.67 V and the common-gate device to 1.987 V. The first pfet of the chain is now 9 um instead of 12 um, which gives 50.0 % at ff_cold and 52.6 % at ss_cold and brings that device below the driver's own nodes.

Low-time timer too slow
  The limiter was given a second clear that empties limit_rc once the carrier has been low for a set time, so that normal pulses start from vss and a carrier that rises early still finds limit_rc charged. The first timer copied limit_rc's resistor and capacitor and fired about 0.36 ns after carrier_b rose at ff_cold. In the 0.5 ns low phase of a 55 % carrier it barely fired, limit_rc kept 0.21 V and every normal pulse was cut (0.598 ns at 54.1 %, margin 0.031 ns, revision 25e4d12). The charge left on limit_top also flowed back into limit_rc through the resistor once the clear stopped. The timer resistor is now 8 um long instead of 12.5 um and a second clear device empties limit_top, which gives 0.187 ns at ff_cold and 0.130 ns with a 55 % carrier (``signoff sim signoff/slomar.toml driver --corner ff_cold --samples 0`` at revision 8e9a0ae, schematic). Both runs are in the record On-time limiter with a minimum low time. None of the timer variants is in the product (On-time limiter with a minimum low time, Outcome).

Limiter clear kicked limit_top below vss
  With 1 um clear devices on limit_rc and limit_top, the fall of clear as the carrier rose kicked limit_top to -0.048 V while pulse_b was kicked 40 mV above vdig, and the tx testbench at ff_hot gave 1.966 V as Vdg of xlimit_p (revision 8e9a0ae, extracted core). Clear devices of 0.42 um alone let clear overshoot vdig, and xlow_i2.xn saw 1.959 V in the driver testbench at ff_cold (revision 54ce1c7). The clear devices are 0.42 um and clear carries a 2 by 2 um MIM, and the highest device voltage is on the latch again (revision fe2f2c5). The margin with a 55 % carrier at ff_cold fell from 0.130 ns to 0.059 ns, because the smaller devices leave limit_rc partly charged in the shorter low phase. None of the timer variants is in the product (On-time limiter with a minimum low time, Outcome).

Kit flip-flops overshoot on vdig
  With the synchroniser and latch built from the kit's sky130_fd_sc_hd__dfrtp_1 and dlrtn_2, simulated from their extracted layout, a keeper node rose 0.29 V above vdig: 2.187 V on the driver testbench and 2.188 V on tx at ff_cold. A version of static kit gates (nand2 and nand3) kicked its stack nodes to -0.29 V, 2.163 V. The synchroniser and latch stay the driver's own gates, whose stack nodes carry MIM loads.

Latch too slow at ss_cold
  A 3 by 3 um store capacitor behind the 0.42 um pass gate could not charge within the carrier's low phase at ss_cold, so gate_en never rose. The pass gate's pfet half is now 0.84 um.

Clock nets of a first driver layout
  A first layout of the driver placed every device in rows from the schematic and joined each net by a metal3 strap in a channel shared by two rows, with metal2 spines between channels. It was clean in signoff's drc and matched in lvs at 123.6 by 243.6 um, but its extraction put 63 fF on clock_b, 57 fF on clock and 46 fF on carrier, against 4 fF estimated for each. The clock gate's 1 um pfets then swung clock_b to 1.19 V only, the synchroniser's master never took the request, and the driver testbench at ff_cold sent no pulse (``signoff sim signoff/slomar_driver.toml driver --corner ff_cold`` on that layout, extracted). The layout was not taken in. The clock gates, the two flip-flops and the latch must sit together with clock wires of a few fF, or the clock gates be sized for the drawn loads.

Latch never written at the upper band edge with 55 % duty
  At ss_hot with the carrier at 928 MHz and high 55 % of each period, the low phase is about 0.39 ns between its edges. The latch's store was written, but its small inverter had not turned store_b when the carrier rose again, and the keeper then restored the old state, so gate_en never rose and the burst sent nothing (-98.5 dBm, burst testbench at ss_hot, both pad capacitances, revision e987df7 with the row edge_duty_pout added). The same store written into the wide inverter (2 and 1 um) turns in time: gate_en rises at 39.6 ns and the burst gives 9.10 and 8.70 dBm at 0.42 and 0.62 pF. A store capacitor of 2 by 2 um with the small inverter wrote the latch (gate_en at 37.4 ns at 0.42 pF) but gave only -10.9 dBm at 0.62 pF, and was not taken.

Latch and synchroniser not written at ss_cold
  At ss_cold the burst sent nothing with the carrier at 900 MHz and 55 % duty or at 863 and 928 MHz with 55 % (-100.1 to -99.9 dBm on the burst testbench at both pad capacitances), and 4 of 40 mismatch samples at 900 MHz and 50 % passed no gate_cs pulse in the first 15 ns of a burst (burst start testbench, ``signoff sim`` at revision 0f45d7a). The clock reaches the latch about 0.30 ns after the carrier falls and 0.23 ns after it rises, so the latch is open for about 0.44 ns of a 0.50 ns low phase. In that time the latch's 0.84 um pfet half, fed by the flip-flop's small output inverter, charged the store's 3 by 3 um MIM to only about 0.9 V, and sync2 sagged from 1.53 to 1.35 V. store_b had not turned when the clock rose, so the keeper pulled the store back to vss in every period. The duty and band rows held output power at ss_hot only. The latch's pfet half is now 1.5 um and each flip-flop's q comes from the wide inverter. The flip-flops' master was then the limit, at a 0.47 ns low phase, so its pass gate has a 0.84 um pfet half too. gate_en now rises at ss_cold with the carrier at 900 MHz and 64 % duty (a 0.40 ns low phase), though not at 66 %, the eight burst runs at ss_cold give 8.75 to 9.59 dBm, and each of the 40 mismatch samples passes 9 or 10 pulses at 900 MHz with 50 % and at 928 MHz with 55 % (``signoff sim`` of the burst and burst start testbenches at ss_cold, schematic driver with the core's extraction). The nfet halves and the store's MIM were kept, because a high node is kicked upward as the nfet half opens first: with the nfet halves widened too (0.75 um in the latch, 0.84 um in the flip-flops) the latch's inverter saw 1.951 V and the master's nand 1.955 V at ff_cold, against 1.938 and 1.944 V with the sizes taken (1.930 and 1.944 V before). A clock with a faster falling edge, from 2 um pull-ups in the clock gate and a 1 um pull-down in its inverter, opened the latch 0.11 ns earlier but kicked the flip-flops' slave nodes below vss, and the slave's pass nfet saw 1.966 V at ff_cold, so it was not taken (burst testbench at 45 and 55 % duty, ``signoff sim`` on working copies).

Reset cleared the flip-flops during the fade
  rst_n drops drv_en and rf_en together. The hold delay took the header off and cleared the flip-flops about 10 ns later, while enable_late still held the request for about 17 ns, so the master's pass gate was kicked as the clear forced it, and a reset mid-burst gave 2.000 V (vdg of xsync1's master pass pfet) at ff_cold with rst_n at the carrier's rise (record rst_n asserted mid-burst, revision 4c1acc6). The hold delay's resistor is now 300 um long. At ff_cold the request then falls 11.3 ns after the reset, when bias-good drops with the bias, and hold_b clears the flip-flops 12.5 ns after it, so the clear no longer meets a held request. The same record gives 1.967 to 1.968 V at the five reset phases. The margin between the two is only 1.2 ns at ff_cold, and a delay longer than the whole fade (l=500) is untried. The record's short-pulse misses are the fade's own narrowing pulses, whose drain peaks stay below the steady peak.

Fade gate kicked by the faster gate_en
  With the latch's wide inverter, gate_en rises faster and overshoots to 1.926 V at its first rise. The fade gate's stack node, left near 1.5 V while both its inputs were low, was then pulled to -0.077 V, and the gate_en device of the fade gate saw 2.002 V from drain to gate at ff_cold with 45 % duty, both pad capacitances (clean-clone CI run at revision 7a43762, row duty_device_voltage). gate_en now reaches the fade gate through 20 kohm of poly, which delays only the fade's start by about 0.1 ns. The same two burst runs give 1.965 and 1.965 V, set by the limiter's low-time timer as before (burst decks of that run with the resistor added).

Bias-good's trip too low as vdig falls
  A poly load of l=1200 let the carrier run until vdig 1.08 V, with 82 short or partial pulses in the vdig collapse testbench at ff_cold, because below about 1.3 V the flip-flops stop following their input. l=700 blocks near vdig 1.43 V.

Bias-good's feedback
  The hysteresis pfet first drew 1 uA from vdig in sleep. Gating it through a switch left a long pfet's drain floating, and ngspice drove it to -20 to -40 V. It is now one pfet fed from en_hold. Its gate kicked the diode node to -0.17 V as bias_good fell (2.06 V on the pfet), mended with a 5 by 5 um MIM on the diode node.

rf_en's edge on the request gate
  Moving rf_en next to the rail of the request gate moved the buffer's kick onto bias_good (1.972 V). rf_en now reaches the gate through 20 kohm of poly.

Drain below vss after the last pulse
  Into a capacitive antenna (vswr 2:1 at 270 degrees, pads 0.62 pF, ff_cold) the drain and mid went to -0.340 V on the die's ground in the ring-down after the last pulse (-0.391 V with 55 % duty), because the switch stayed open while the load's energy swung back through the drain. The driver now ends a burst by fading: the header turns off when rf_en falls, the latch stays open about 17 ns longer, and the pulses shrink as vdrv empties. The same cases give +0.016 to +0.041 V (``signoff sim signoff/slomar.toml burst --corner ff_cold`` at revision 4e50496).

Fade gates kicked past the aim
  The first fade circuit kicked the NAND's stack node below vss as gate_en rose (1.968 V), its fast pull-up on the header's gate kicked en_hold (1.957 V), and its soft pull-down's stack node went below vss as fade_b fell (1.955 V). gate_en now drives the NAND's device next to the rail, the pull-up is 0.5 um wide, and the stack is reordered with a 3 by 3 um MIM, which leaves the fade's devices within 1.95 V.

Stuck testbench's second hold after the burst
  The second hold began at 443 ns, but rf_en falls with wake at 380 ns, so gate_en had closed (384.3 ns at ff_cold) and the drain reached only 1.10 V. The hold now starts hold_low into the low phase of carrier period 207, across the fall of rf_en, and is swept over 0.222, 0.3, 0.4 and 0.5 ns.

Minimum-low-time timer spread over corners
  A timer of MIM and poly fired 0.22 ns into a low phase at ff_cold but 0.42 ns at ss_hot, so at 928 MHz and 55 % duty the clear never ran, limit_rc stayed tripped and every pulse was cut. The timer now charges a MOS gate capacitance with a faster sense and fires 0.25 ns (ff_cold) to 0.33 ns (ss_hot) into a low phase.

Limit long enough for the margin overstresses a stuck switch
  A limit that gave 0.19 ns of margin at ff_cold was 1.26 ns at ss_cold, and the mid-burst hold at vdd 1.1 V gave 2.23 V on the common-gate device. A carrier that rises again 0.222 ns into a low phase merges two pulses at ss_hot, which gives 2.03 to 2.05 V once the limit passes about 1.05 ns there. That case sets the limit, and the margin at ff_cold is 0.072 ns (record On-time limiter with a minimum low time).

Kicks on the limiter's new nodes
  low_wait reached 2.04 V, the timer's NAND stack node 2.10 V, the charge pfet's driver 2.005 V and limit_trip 1.98 V in tx. MIM loads, a slower timer precharge, gating the charge pfet from drive and a MIM on limit_trip brought them within 1.98 V. The timer's xlow_p still reaches 1.969 V at ff_cold, over the 1.95 V aim (pending).

Bias
----

res_high_po value
  The gate resistor and the reference resistor were first sized for 2 kohm/sq, which is the figure of res_xhigh_po. res_high_po is about 325 ohm/sq with 300 to 960 ohm of end resistance depending on width, so the first Rg came out at 1.4 kohm. Every resistor was sized again from a simulated value.

Boost timer capacitors
  The boost timer's capacitors were first connected at a drain instead of a gate, so the boost lasted about 1 ns. They are now pfet capacitors tied to vdig.

Dip at the end of the boost
  With nfet switches under the four boost copies, vcg dropped 35 to 45 mV when the boost ended, because the copies still pulled current while their headers turned off. Pass devices on the copy outputs cut this to a 5 mV bump.

Bias sleep current
  With standard-threshold pfet headers the bias drew 0.57 uA at ff_hot in sleep, over its 0.3 uA share. hvt headers bring it to 0.11 uA.

Enable kick above vdig
  The fast bias_en edge kicked the first inverter's output to 1.95 V at ff_cold. A small nfet capacitor on that node brings it to 1.92 V. An earlier figure of 2.08 V came from trapezoidal ringing with a 0.2 ns step and went away with gear.

Boost stack node kicked below vss
  When bias_en fell at ff_cold, the en_fast edge kicked the boost NAND's stack node to -0.059 V and xnand_na saw 1.956 V. A 2 by 2 um MIM load on that node keeps it near vss.

Sequencer and benches
---------------------

Instance named after a keyword
  The clock gate's instance was first named ``cell``, which is a SystemVerilog keyword, and read_slang stopped. It is now ``latch_gate``.

Power-management cells in the netlist
  abc mapped logic to sky130_fd_sc_hd__lpflow_inputiso1p_1, a cell with its own supply rules. The lpflow cells are now excluded in dfflibmap and abc.

Two ports on one net
  ready and rf_en came out on one net in the synthesised netlist, so the SPICE subcircuit had two ports aliased. A buf_1 now drives ready.

Unused tie output
  The unused LO pin of conb_1 stopped the netlist writer. It now takes pin directions from the Liberty and names unused outputs.

Bridge unknown band
  adc_bridge outputs an unknown level between in_low and in_high, and 0 to x to 1 counts as two rising edges in Verilog. Both thresholds are now vdig/2.

Time step too small in the tx bench
  With a 10 ps print step the tx run stopped at 51.875 ns with a time step too small at a dac_bridge output of the sequencer, and a small deck with the sequencer and three kit buffers failed in the same way. The cause was not found. With a 50 ps step, which ngspice also takes as the largest step, the run completes and the carrier edges still set the step during transmission.

Burst held on by a stopped clock
  Every enable of the first sequencer moved only on the gated clock. Its RTL (revision c44e2df) under the cocotb bench of revision a289ef7, on a copy under build/, failed 57 checks. In clock_stop_after_sleep clk stopped 1 ns after wake fell, and rf_en and ready stayed high for the whole 400 ns stop, so the amplifier would have transmitted until rst_n. Most of the other failed checks are the new rule that rf_en and ready fall with wake. rf_en and ready are now flops cleared by wake and the reset synchroniser, so they fall without the clock, and the bench gives no failure.

Second burst after a short low of wake
  With rf_en set again from wake_sync and drv_en alone, a low of wake that wake_meta had caught cleared rf_en, which was set on the next edge and cleared once more when the low reached the step register, a 31 ns burst before the real resume. resume_at_rf and wake_glitch_at_edge failed 8 checks (bench of revision a289ef7, on a copy under build/). rf_en is now set only with wake high in both synchroniser flops.

Burst restarted one edge after a glitch of wake
  rf_en and ready were cleared by wake and set again from wake_meta, wake_sync and drv_en alone. A low of wake between two clock edges never reached wake_meta, so it cleared both and the next edge set rf_en again, just after its clear had been released with D high. The burst was stopped and restarted within one cycle, and wake rising near a clock edge could leave rf_en or ready metastable. An Icarus testbench of the RTL of revision acd56f8 with a 2 ns low at 426.9 ns held rf_en low only until the next edge (453.1 ns) and ready until 484.4 ns, and a 25 ns low from 1 ns after an edge did the same. The wake clear now also holds a two-flop release chain (rf_arm_meta and rf_armed) that shifts in a one on the gated clock, and rf_en is set only with rf_armed high. rf_en and ready leave their clear with D low, only rf_arm_meta can go metastable, and rf_en returns on the third edge after wake (515.6 ns in the same testbench) with ready one edge later. The cocotb bench of revision ab6fd36 holds every wake-up to that edge, and on the RTL of revision acd56f8 (a copy under build/) it fails 6 checks in six cases.

Enables gated by wake alone
  With rf_en and ready taken as the step register's outputs ANDed with wake, both rose again with wake while clk was stopped, and ready rose together with rf_en before the load had rung up. Five cases failed 27 checks (the same bench and copy). Both are now flops, so they rise only on a clock edge.

Larger step in the sleep run
  To shorten the sleep testbench, a largest step of 200 ps was tried against the 50 ps of the tx testbench. With the carrier running at ff_hot it moved idd_ua from 1.2810 uA to 1.3101 uA (2.3 %) and saved only 12 % of the CPU time (``signoff sim`` of trial copies of bench/sleep.sp, 300 to 550 ns window, revision fbd36df), because the carrier's edges set the step anyway. The step stays at 50 ps, and the run is shortened by its window instead: the current of each clock period beats with the carrier over 8 clock periods (250 ns, 225 carrier periods), and one whole beat from 300 ns gives the figure of the old 500 ns window within 0.03 %.

Points of 30 kV at the antenna port
  In the burst testbench the antenna's port rf_load touched only inductors (Lser, Lesd, the output pad's bond wire and the antenna's own series inductor, 1 pH where the antenna has no reactance). ngspice then put single points of 600 V to 30 kV on rf_load at carrier breakpoints, with the antenna's current read as zero for a few points after, in 1 of the 36 burst runs of a CI run (ss_hot, 45 % duty, pads at 0.62 pF, revision 8ecc171) and in 3 of 11 runs of ``signoff sim`` at ss_hot with 45 % duty. They fell outside the window of output power there, but could fall inside it. The testbench now gives the port 0.1 pF of feed trace, and an unused antenna inductor is 0 H. The same 11 runs show no such point, and output power moved by at most 0.04 dB.

Limiter count taken from the trip node
  The driver bench's count of pulses cut by the on-time limiter first counted each rise of the limiter's trip node through half of vdig. At ff_cold with a 50 % carrier it counted every pulse (50 of 50), although gate_cs stayed as long as the carrier's own pulse (0.558 against 0.556 ns), because the trip rises just as the pulse ends by itself (``signoff sim signoff/slomar.toml driver --corner ff_cold --at duty=0.45,0.5,0.55``, revision 1d74a5c). measure.limiter now counts a pulse as cut when gate_cs ends more than 10 ps before the carrier's pulse before it would: none at 45 and 50 %, every pulse by 15 ps at 55 %.

Sequencer's cells over 1.98 V on vdig
  With the sequencer as its synthesised cells on transistors, each from its extracted layout, the tx_gates testbench gave 2.501 V at ff_cold (``signoff sim signoff/slomar.toml tx_gates --corner ff_cold``, revision 5ad8b2a), vds of the C pfet of its nor3_1. The tx, stuck and burst testbenches had run the sequencer through d_cosim, so none of its MOS had been measured. In a series pfet stack of these cells an inner node floats once the devices on both sides are off. The hvt pfets turn off early in a gate's rise, the rest of the edge kicks the node above the supply, and the p+ to n-well junction holds it about 0.5 to 0.6 V higher, so the off device below carries the supply and that drop. On a fixed supply in a testbench of the sequencer alone (outside the project's benches) the cells stay within 1.98 V up to 1.45 V at ff_cold (1.975 V) and 1.5 V at ff_hot (1.954 V), and work down to 1.05 V at ss_cold and 0.95 V at ss_hot, while 1.0 V at ss_cold leaves bias_en low. Three supplies for the cells were tried in that testbench and in dc sweeps. A native nfet_03v3_nvt follower under a replica of an hvt pfet diode gave 1.19 to 1.39 V at every corner, but it is a 3.3 V device, which the specification rules out, and its gate's 0.2 pF took about 700 ns to charge at tt. A divider of an lvt pfet diode over an hvt pfet diode gave 1.48 V at ff_cold and 1.57 V at ff_hot with no load and drew 2 to 3 uA. The sequencer now runs from vseq, an nfet_01v8_lvt follower in its own p-well with its gate on vdig, an hvt pfet diode as bleeder and 4 pF of MIM (slomar_seq_supply). tx_gates then gives 1.964 V at ff_cold, on the driver, with the sequencer's own devices at 1.949 V at most, and 1.796 V at ss_cold, where vseq stays above 1.094 V while the amplifier transmits. The bleeder adds about 2 uA to the sleep current at ff_hot (3.74 uA on the sleep testbench, ``signoff sim`` at ff_hot), and the flow now times its slow corner at the kit's lowest supply (ss_n40C_1v28).

Recorded runs
-------------

Figures printed twice read as a failed run
  The records script took a figure that a bench prints more than once, which ``signoff sim`` gives as a span (``vcg_v=1.5471..1.5471``), for an unreadable line. Every bias and driver run of the crossings was then kept as failed with its figures lost. A span is now read as its two ends. The greatest is held to upper bounds and the least to lower bounds, and the table shows both.

Synchroniser output kicked below vss
  In the rf_en sweep at ff_cold every step gives 2.001 to 2.017 V, as Vds of the pfet of the first output inverter of a synchroniser flop (xsync1 or xsync2, xout1.xp). Its output q_b carries only the second inverter's gate, so the fast slave_b edge couples through the inverter's own gate-drain capacitance and kicks q_b 0.12 V below vss and 0.04 V above vdig. The tx testbench at the same corner gives 1.968 V. These figures are from revision 04de383, before the driver's mends. A 2 x 2 um MIM on q_b now holds the kick down, and the same sweep steps at offsets 1011 ps and 1046 ps gave 1.955 V (``signoff sim bench/records/records.toml rf_en_sweep --corner ff_cold --at offset=T``, on the change committed as 92e0f03, extracted core).

Device voltage at slow process with vdd 1.1 V and vdig 1.89 V
  The crossings of slow process with the supplies at their tops and the passives low give 2.003 V (0 C) and 2.033 V (70 C) in the tx testbench, as Vds of the upper nfet of the driver's carrier gate (xgate.xne), and 2.006 V and 2.033 V in the driver's own testbench. The fast crossings (vdd 0.9 V, vdig 1.71 V, passives high) give 1.81 V and 1.80 V. These crossings lie inside the specification's ranges but outside the corners, so no row of the sign-off sees them. With the mended limiter the figure moved to 2.007 V at ss_cold_cross, as Vds of the limiter's output pfet (xlimit_i2.xp): limit_trip was kicked below vss through the overlap of the cut device when chain1 fell (revision 92e0f03). A strong inverter now drives limit_trip, and the same run gave 1.959 V (``signoff sim bench/records/records.toml tx --corner ss_cold_cross``, on the change committed as be3c431, extracted core).

Records' configuration behind the sign-off's
  The first rerun of the records on the mended driver failed every point: the records' configuration still simulated the kit buffers and inverters from their schematic netlist while the save list named the nets of their extracted layout, so measure.tx found no vector xdut.xbuf_bias.a_27_47#, and its driver bench had no post step, so it printed no device voltage. bench/records/records.toml now lists the same kit cells with parasitics = "c" and the same post step as signoff/slomar.toml.

Carrier not blocked while vdig collapses
  With vdig falling from 1.89 V to 0 in 1 us during a burst at ff_cold, gate_cs pulses become narrower than 0.9 of a steady one from 565 ns (vdig 1.39 V, vcg 1.15 V), and the last pulse starts at 769 ns (vdig 1.00 V, vcg 0.90 V). 111 short and 46 partial pulses reach the switch (``make run_vdig_collapse`` at revision a0762ce, extracted core). Bias-good was meant to block the carrier once vcg falls below about 1.1 V, but its load is a long pfet on vdig whose current falls with vdig, so its trip point on vcg falls too. The device voltage stays at 1.956 V, set before the fall, and the drain reaches 2.54 V after the last pulse. No fix is made yet; a trip that follows vcg and not vdig needs a reference that holds as vdig falls.

Bias-good variants against the vdig collapse
  Four variants of bias-good were run through the vdig collapse record at ff_cold (record Bias-good's trip as vdig collapses). A poly load in place of the long pfet holds the trip on vcg within 35 mV from vdig 1.89 V down to 1.30 V, and the carrier is then blocked at vcg 1.20 V and vdig 1.48 V, but the last pulse is cut to 0.091 ns (``make run_vdig_collapse JOBS=2``, netlist of revision d3600aa). The output of bias-good crosses mid-rail slowly as vcg falls, the synchroniser samples a slow request, and at that vdig its flip-flops resolve so late that gate_en falls inside a pulse. A shorter load blocks at vdig 1.58 V but still leaves one pulse of 0.86 of the median, and raises the trip at ss_cold so that ready_after_envelope falls to -15.6 ns (revision ebec6dd). A switched copy of the vcg device for hysteresis shares the trip diode and gives no snap, and the last pulse is cut to 0.155 ns (revision a937328). A Schmitt trigger after good_x gives far too much hysteresis with the weak poly load, and the carrier runs on to vcg 1.01 V with 112 short and 37 partial pulses (revision dae0103). The product keeps the long pfet. A fix needs a bias-good edge that is sharp at any rate of vcg, or a block that acts before vdig reaches about 1.6 V with a trip that does not spread with process.

Core layout
-----------

Extracted core slows the tx bench
  Magic extracts one device a finger, so the extracted core holds 303 MOS where the schematic has 22, and the amplifier's tx bench judges 479 MOS instead of 194. ``signoff sim signoff/slomar.toml tx --corner ff_hot --samples 0`` took 194 s of CPU on the extracted core (revision 21c3004) against 79 s on the schematic (revision 399ceec, ``--schematic``), over the plan's 2 minutes a run. A trial netlist with the parallel fingers merged was at first kept out, because the amplifier's configuration would have simulated it without checking it against the schematic. ``make layout`` now also extracts the flattened core with its fingers merged (4 MOS), and both configurations name that netlist with ``extracted``, so signoff matches it against the schematic and checks its capacitance before it simulates it. The same tx run takes 61 s of ngspice CPU (record Merged core against one MOS a finger).

Merged devices with the junctions of one finger
  ext2spice gives a merged device the diffusion areas and perimeters of one of its fingers, and m then multiplies them. An edge finger has about twice the area of an inner one, so the last-stage nfet's diffusion on gate_cs came out at 10.85 um2 against 6.5 um2 summed over its fingers, and the common-source switch's on vss at 66.0 um2 against 77.6 um2. The layout flow now writes the flattened core twice, merged and one device a finger, and scripts/merged_core.py gives each merged device the summed areas and perimeters of its fingers on each net. It also gives each device mult equal to m, since the kit's mismatch counts mult and not m.

Capacitor bottom plates returned through the tap ring
  The bottom plates of Cg and Cshunt reached vss only through the p-tap ring above the capacitors, whose metal1 is 0.29 um wide. In the tx testbench at ff_hot Cshunt carries 6.9 mA rms and each Cg unit 2.8 mA rms (scripts/strap_currents.py on the merged core), over the 6.1 mA/um rms of metal1 several times. Each bottom plate now joins a metal4 strap over the capacitors through its own via3 column, and the strap runs down both sides of the cell to the metal4 vss bus.

Latch-up spacing after the vss bus
  The first redraw of the straps widened the gate_cs bus to 2.3 um and the vss bus to 5.6 um, which moved the bottom row of the tap ring down by 1.4 um. The common-gate drains were then 15.15 um from the nearest p-tap, and Magic's full rules gave 185 LU.2 errors (N-diff within 15 um of a P-tap). With a 2.0 um gate bus and a 5.0 um vss bus the tap is 14.55 um from them, and DRC is clean.

Core currents in the sign-off's save list
  The save list of the tx testbench first also named the channel current of each device of the merged core (``@m.xdut.xcore.x0...[id]``). On signoff's own extraction, with one MOS a finger and other device names, those vectors were empty, and ngspice then wrote no waveform at all ("no writable vector found"), so two tx runs with wire resistance at ff_hot were void after 40 and 52 minutes. The sign-off's save list holds net voltages only again, and ``make straps`` runs its own copy of the tx testbench with a save list that adds the currents (build/bench/tx_straps_save.spice).

Resistance extraction over the bench's time limit
  signoff's extraction of the core with wire resistance keeps one MOS a finger and adds about 11,000 resistors. The tx testbench at ff_hot on it had not finished after the bench's 20 minutes (1186 s of CPU), and the run was void. The record of the core with wire resistance runs a copy of the sign-off's configuration whose tx bench has 240 minutes.

Output power lost to the extraction with wire resistance
  The tx testbench on signoff's extraction of the redrawn core with wire resistance gave 10.249 dBm at ff_hot and 8.098 dBm at ss_hot, 0.794 dB and 0.767 dB below the merged netlist of the same layout, against the 0.1 dB aimed at (record Core with wire resistance, revision 5eca1a1). Most of it is not in the straps. Magic joins each finger's source and drain to its contact column through a resistor of 34.3 ohm, which puts 0.78, 0.63 and 0.87 ohm on vss, mid and drain in the switch's path, while the kit's model already gives each 5 um finger about 12.6 ohm of its own (rsh times nrs, from a plain ngspice operating point of one finger with and without nrs and nrd). The straps, vias and contacts above the fingers hold 0.07, 0.01 and 0.24 ohm, and lumped resistors of those values in a copy of the merged run's deck cost 0.087 dB at ss_hot (8.778 dBm against 8.865 dBm). A metal5 strap over the drain with via4 along it was tried and left every drain resistor of the extraction unchanged, so it was not kept. The core's wire resistance is now given by two bounds (Core layout page, Wire resistance).

Straps' resistance understated by the shorted terminals
  The straps' figures above (0.07, 0.01 and 0.24 ohm) came from signoff's extraction with every resistor that touches a finger's terminal shorted. That network is reduced, and a column node there also joins the terminals of the neighbouring columns through 68.7 ohm resistors, so shorting them joined the columns to each other and left out part of the straps. On Magic's own network, with only each finger's path through its diffusion and contacts shorted, the same layout gave 0.266 ohm on vss, 0.084 ohm on mid and 0.755 ohm on drain. The lumped resistors of the merged core are taken from Magic's own network.

Via rows joined at their centre
  Magic's resistance extraction joins one contact area to the metals above and below it at its centre only. Every via row of the straps was one area up to 120 um long, so the drain's metal3 and metal4 reached the strap at the middle of the row, and the 0.755 ohm on drain was five times the strap's own resistance by hand (metal3 and metal4 fed from one end with the current taken off along it, about 0.14 ohm). Each via row longer than 4 um is now drawn in pieces of at most 4 um with 0.4 um gaps, and the network gives 0.148 ohm on drain and 0.103 ohm on vss, with DRC and LVS clean.

Save list of the extracted kit cells
  Once the kit buffers and inverters were simulated from their extracted layout, their inner nets lost the # of the kit's netlist (a_27_47 for a_27_47#), and measure.tx stopped on a vector that the save list named otherwise. The save lists are now made from the same extraction (``signoff extract``).

Sequencer flow
--------------

Hold slack of the routed sequencer
  With no hold margin, the stock flow repaired hold only to zero, and the routed block had 0.03 ns of hold slack at the fast corner with the 5 % derate (``make -C $FLOW_HOME`` with flow/config.mk and ``HOLD_SLACK_MARGIN=0``, revision 552a7a1). A first try with a 0.3 ns margin and the 0.25 ns clock uncertainty applied to hold as well inserted 23 repair buffers into a block of 17 cells. The hold uncertainty is now 0.1 ns, since jitter does not act on a hold check, and HOLD_SLACK_MARGIN is 0.15 ns. The flow then inserts 13 buffers and ends with 0.188 ns of hold slack.

Clock tree on the free-running clock
  The flow's default clock-tree synthesis buffered clk as well as the gated clock, and balanced wake_meta and the clock gate against the gated flops with delay buffers. Seven sky130_fd_sc_hd__clkbuf_8 on clk then switched at 32 MHz in sleep, and OpenSTA gave 32.28 uW for the routed block at ff_100C_1v95 with the clock gate's output quiet, 16.55 uA against 5 uA for the whole macro (``signoff sim signoff/slomar.toml flow --corner tt --samples 0``, revision 22e3eb0). The slacks and the routing gave no sign of it. CTS_ARGS now builds a tree of sky130_fd_sc_hd__clkbuf_1 on ``clock_gate.gated_clk`` alone with no insertion delay, so clk drives wake_meta and the clock gate directly. The same bench gives 1.633 uA, with 0.180 ns of hold slack and no routing violation (revision 521307c), and flow_sleep_current holds the figure to 5 uA.

Bound on wake hidden by its false path
  The first constraints on wake made its paths to ``all_registers -data_pins`` a false path. In OpenSTA that list also holds the clear pins, so the false path covered the clear pins of rf_en and ready and their 1 ns bound timed nothing (``report_checks -from [get_ports wake]`` gave no path on the synthesised netlist). The false path now names the D pins alone, and the bound is the worst setup check of the routed block (0.901 ns, ``make flow`` at revision 07fe82a).

Real-number model
-----------------

Switch taken with gate_cg held still
  The model bench first measured the switch's voltage against its current with gate_cg held at vcg less the coupled share of vdd, its level at the start of conduction. The common-gate device then saturated near 40 mA, the model's drain rose to 0.38 V by the end of conduction against 0.21 V in the whole amplifier, and the model gave 9.34 dBm against 10.25 dBm at tt, 0.90 dB apart (``signoff sim signoff/slomar.toml model --corner tt`` at revision 1cbd27c, extracted core). While the switch conducts, gate_cg still follows the drain through Cc, so it stands about 0.1 V higher at the end of conduction than at its start. The switch run now drives gate_cg from a source that follows the drain by the coupling share measured in the drain capacitance run, and the same bench gives 10.22 dBm against 10.25 dBm (revision 0c6c638).

Driver run measured before bias-good at slow process
  The model bench's driver run first took duty, edges and power over 36.7 to 58.9 ns. At ss_cold vcg rises more slowly, bias-good let the first pulse through only at about 38 ns, and the window held two periods with no pulse. The run gave a duty of 45.5 % against 50.8 % once the carrier was steady, and 1.70 mA from vdig against 1.95 mA, and the model stood 0.23 dB from the transistors at ss_cold against at most 0.12 dB elsewhere (``signoff sim signoff/slomar.toml model --corner ss_cold`` at revision 7d2a34a, extracted core). The window now ends 20 periods before the enables fall at 80 ns, and the bench stops when bias-good rises after 50 ns. The same run gives 0.04 dB at ss_cold (revision aa80afd).

Model bench's runs raced on a built file
  The model bench first made the macro without its sequencer (build/records/slomar_analog.spice) itself, with make, at the start of each corner's run. signoff runs the five corners side by side, so two runs wrote the same temporary file at once and the run at tt stopped with no figure, which failed model_agreement, model_pout and the fault on model_pout in a CI run (the sign-off run at revision 5cf3553). ``make all`` now builds that file before the sign-off, and the bench only reads it.

Series branch past the series pad
  With the pads, bond wires and board inductors in slomar_load, the model bench's load run still took the feed current at the load's vdd port, which now also carries the board's decoupling, and read -20.1 ohm of feed reactance at 900 MHz. Its fit of one series R, L and C to the rest of the load found no series L and C (17.7 and -142.7 ohm at 900 and 1800 MHz) and stopped the bench (the load deck of revision 1d74a5c with pad_cap added, at tt). The series pad's 0.54 pF resonates with its bond wire and Lser near 1.8 GHz, so the branch through the series capacitor is close to an open circuit at the second harmonic (496 + j1429 ohm at tt), which one series R, L and C cannot follow at both harmonics. The load run now reads the feed and output currents in the bond wires, and the model gives the series pad its own node with an R, L and C beyond it. ``signoff sim signoff/slomar.toml model`` then stays within 0.004 to 0.099 dB of the transistors over the five corners (revision ade9fc1).
