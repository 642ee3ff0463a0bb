# Slomar: 900 MHz class-E transmit power amplifier for SKY130

Slomar is a single-ended 900 MHz class-E power amplifier macro in SKY130 for a battery sensor chip that wakes, sends a short constant-envelope burst and sleeps. It delivers about 10.2 dBm into 50 ohm at 1.0 V (8.9 dBm at worst) from a 0.9 to 1.1 V supply with 1.8 V devices only, keeps every device within 1.98 V into an antenna at VSWR 2:1 at any phase, at 863 and 928 MHz and with a carrier duty of 45 to 55 %, wakes from its bias enable to a steady burst in about 100 ns and draws about 3.7 uA in sleep with its clock running, 2.0 uA of it in the bleeder of the sequencer's own supply (figures from the sign-off run at revision cd079ed in Results, with the extracted core, pads, bond wires and board inductors). The sleep figure simulates the project's own synthesis of the sequencer, each cell from its extracted layout; the routed sequencer's added port, hold and clock-tree buffers are not in it, and the routed sequencer alone draws 1.711 uA by its Liberty power at 1.95 V (Datasheet, Sleep).

The switch is a common-source nfet_01v8_lvt under a common-gate nfet_01v8. The common-gate gate takes its dc level from the bias through a 2 kohm resistor and is coupled to the drain by a MIM capacitor, so it rises with the drain and the two devices share a drain swing of about three times the supply. A class-E load with a finite dc-feed inductance and a match to 50 ohm sits outside the core: its capacitors are MIM on the die and its three inductors are board parts, each reached through an rf pad and a bond wire. A small SystemVerilog sequencer brings up the bias, the driver and the carrier in turn and takes them down in reverse order.

```
                 vdig (1.8 V: bias, driver, vseq)                   vdd (0.9 to 1.1 V, board)
                    |                                                  |  1 nF
 clk  ---+          |                                                Lfeed 15 nH
 rst_n --+--> slomar_seq --bias_en--> slomar_bias --vcg--Rg--+         |
 wake ---+      |   |                               gate_cg   |     bond wire
 ready <--------+   +--drv_en--+                    |--Cc 1p--+-----[drain pad]--Cser 4 pF--[series pad]--bond wire--Lser 13 nH--+-- rf_out
                    +--rf_en---+                    Cg 2p     |                                                               |  (antenna)
 rf_in --------------------> slomar_driver --gate_cs--> CS/CG cascode  Cshunt 0.7 pF                Cm 3.68 pF--[out pad]--bond wire--+
 (50 ohm source)                                     (8 fingers each)   |                                |                            |
                                                                       vss                              vss                      Lesd 15 nH -- vss
```

![Switch waveforms at tt, from the sign-off tx run at revision 033a9c0 with the extracted core](doc/figures/tx_switch.png)

![Wake-up and burst envelope at tt, from the same run](doc/figures/tx_envelope.png)

## How it works

While the switch conducts, the drain sits near 0.2 V and the feed inductor stores current. When gate_cs falls the drain rises as a damped half-sine set by Cshunt, the drain pad, the switch's own capacitance and the series branch, and returns near zero before the next turn-on. The inductors are board parts: each die node that one touches reaches it through an rf pad (sky130_ef_io__analog_noesd_pad, 0.52 pF extracted) and a 1 nH bond wire, and only three such nodes exist. Cser sits on the die next to the drain, so the drain's bond wire carries only the feed current, and the series pad's capacitance after it makes the load capacitive at the third harmonic, which keeps the drain peak low into a low or inductive antenna. Lser on the board, the output pad's Cm and the shunt inductor Lesd (the output's dc return and ESD path) match the antenna, so the drain sees 33.3 + j25.2 ohm at 900 MHz into 50 ohm, the series branch 51.6 + j9.5 ohm beside the feed's 90.5 ohm (ac run of slomar_load at tt). The drain peaks near 2.4 V at tt and 2.7 V at ff_cold into 50 ohm (3.5 V into an antenna at VSWR 2:1), and the switch keeps its device voltage well inside 1.98 V into an antenna at VSWR 2:1 at any phase, at 863 and 928 MHz and with the carrier at 45 or 55 % duty.

The common-gate gate averages vcg (1.40 V) because the drain averages vdd and the gate network passes no dc. Cc (1 pF) against the 2 pF capacitor Cg from gate_cg to vss makes the gate follow about a third of the drain swing. When the switch is open, the common-source device is off and the mid node follows the common-gate gate less one threshold, so the drain swing divides between the two devices. Cg is needed because the common-gate device's own gate capacitance goes to its floating source in that phase and holds nothing down (see Design failures).

The driver runs from vdig through a header that drv_en turns on. rf_en is synchronised to the carrier by two flip-flops and a latch that is transparent while rf_in is low, so only whole pulses reach the switch. An RC on-time limiter charges through each gate_cs pulse and, if the carrier stays high, ends the pulse after 0.63 ns (ff_cold) to 1.01 ns (ss_hot) by pulling the chain's first node low. It is cleared only once the carrier has been low for a minimum time (0.25 to 0.33 ns), so every normal pulse gets the whole limit and a carrier that rises again earlier closes the switch only briefly. The first clock gate is held by the driver's enable, so a carrier that runs while the driver is off clocks nothing. Bias-good blocks the carrier until vcg passes its trip. It senses vcg on a high-resistance poly load, so its trip holds as vdig falls, and a small feedback pfet gives it 40 to 60 mV of hysteresis, so its edge stays sharp however slowly vcg moves (about 1.29 V with vcg rising at ss_cold, 1.17 V with vcg falling at ff_cold, from a dc sweep of the stage). A clamp holds gate_cs low while the driver is off. The header and the clamp switch off about 12 ns (ff_cold) or more after drv_en falls, and the bias about 10 ns after bias_en. A reset that drops every enable at once ends the burst when bias-good falls, and the flip-flops are cleared only after that.

A burst ends by fading. When rf_en falls, the driver turns its header off at once, while a delay on the falling edge holds the request for about 17 ns more. The chain keeps passing the carrier from vdrv as its 20 pF of decoupling empties, so gate_cs and the drain swing shrink over a dozen periods, and the latch then closes on a whole pulse and the header turns on again. The load's energy leaves through the switch, so the drain does not ring below vss into a capacitive antenna. A fall of bias_good, by contrast, closes the latch within two carrier periods at full swing.

The die has one ground, vss, which leaves it through six bond wires placed between the vdig, drain, series and output pads (Datasheet, Pads and bonds). Every testbench models each bond as 1 nH with 0.1 ohm, coupled to its neighbours along the edge, and takes the carrier, clk, wake, rst_n and the enables against the die's vss, since they come from other blocks on the die. The drain pad's only path to ground on the die is the switch's n+ drain junction, and the drain and mid nodes are held above -0.3 V against the die's vss in every tx, burst and stuck run (rows drain_junction_off, antenna_junction_off, band_junction_off, duty_junction_off, pad_junction_off, stuck_junction_off and stuck_junction_off_slow), so that junction stays reverse biased. vdig is decoupled on the die by thin-oxide gate capacitance, about 95 pF direct and about 110 pF through a 3 ohm damping resistor, 26,000 um2 of gate against 50,000 um2 for the 100 pF of MIM it replaces. With the vdig bond and the ground bonds in place its impedance stays at or below 2.03 ohm from 863 to 928 MHz, and the bond loop resonates near 370 to 400 MHz with a peak of 6.8 ohm at most (decoupling testbench, every corner).

The bias is a res_high_po-fed diode reference on vdig with a pfet pass device onto vcg, four switched copies that boost its current for about 45 ns after bias_en, 3.4 pF of decoupling and a clamp that pulls vcg to vss while it is off. The sequencer gates its own clock, so in sleep only its first synchroniser flop and the kit clock gate see clk.

The sequencer's cells run from their own supply, vseq, which slomar_seq_supply takes from vdig through an nfet_01v8_lvt follower with its gate on vdig, an hvt pfet diode as its bleeder and 4 pF of MIM. vseq is vdig less one lvt threshold, about 1.1 V at ss_cold to 1.4 V at ff. The kit's cells have series pfet stacks whose inner nodes float once both neighbours are off, and the rest of an input edge kicks such a node above the cell's supply until the p+ to n-well junction holds it about 0.5 V higher. On vdig that put up to 2.5 V across an off device, and on vseq the same kick stays within 1.98 V. clk, rst_n and wake reach the cells at vdig's levels, which their gates bear, and each output passes a kit buffer on vdig, which restores vdig's levels. The bleeder draws 2.0 uA at ff_hot in the sleep testbench, more than half of the sleep current.

## Signals

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 0.9 to 1.1 V | the board's drain supply, which reaches the drain pad through Lfeed; no pin on the die |
| vdig | supply | 1.71 to 1.89 V | bias, driver, and the sequencer through slomar_seq_supply |
| vss | ground | | the die's one ground, six bond wires |
| clk | input | vdig | 32 MHz clock |
| rst_n | input | vdig | asynchronous reset, active low, released synchronously |
| wake | input | vdig | transmit request, level |
| ready | output | vdig | high from one cycle after rf_en rises until rf_en falls |
| rf_in | input | vdig | 900 MHz carrier, rail to rail |
| rf_out | output | | 50 ohm antenna port |

## Sequencing

| Event | Step |
|---|---|
| wake rises | bias_en rises 2 to 3 clock edges later (synchroniser and reset release) |
| bias_en + 2 cycles (62.5 ns) | drv_en rises |
| drv_en + 1 cycle (31.25 ns) | rf_en rises |
| rf_en + 1 cycle (31.25 ns) | ready rises, once the load has rung up |
| wake falls | rf_en and ready fall at once without the clock, drv_en 3 to 4 cycles later and bias_en one cycle after it |
| clk stops after wake falls | rf_en and ready are already low, and the enables still on stay on until clk runs or rst_n falls |
| wake falls mid-sequence | the sleep order starts from the step reached |
| wake low briefly | rf_en and ready fall at once, and rf_en rises again on the third clock edge after wake returns at the earliest, ready one cycle later |
| rst_n falls | every enable falls at once; the bias holds on for about 10 ns and the driver for about 12 ns or more |

## Results

The tables below come from the whole sign-off (`make test`, which runs the three configurations) on a clean clone. The amplifier's benches simulate the extracted core (the drawn layout of slomar_core, flattened with its parallel fingers merged into 4 MOS, with its wiring capacitance and the straps' resistance as three lumped resistors) together with the schematic driver, bias, load and decoupling, the package's coupled bond wires and the board's parts, and the kit's enable buffers from their extracted layout. signoff labels such a mixed run "schematic" in its values, so the Netlist column of the first table says schematic although the core in it is extracted. The second table is the core alone, from its layout, and the third the driver's configuration, whose driver is not drawn yet. The corners are those of the specification: tt (1.0 V, 27 C), ss_hot and ss_cold (0.9 V, vdig 1.71 V, 70 C and 0 C, passives high) and ff_cold and ff_hot (1.1 V, vdig 1.89 V, passives low). A row marked pending is on the pending list with its reason and best figure, and rows of parts not built yet show as not run.

<!-- results: generated by scripts/readme_results.py, do not edit by hand -->

Generated from spec/values.csv of `signoff run` on revision cd079ed, one table a configuration.

**slomar** (`signoff run signoff/slomar.toml`)

| Row | Specification | tt | Worst (where) | Netlist | Status |
|---|---|---|---|---|---|
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS over the tx run, the sequencer's cells included, each from its extracted layout | at most 1.98 V | 1.867 V | 1.964 V (ff_cold) | schematic | met |
| lowest vseq against the die's ground over the tx_gates run from the end of reset; the sequencer's cells stop near 1.0 V at ss_cold | at least 1.05 V | 1.207 V | 1.094 V (ss_cold) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS with the carrier held high for 10 ns twice | at most 1.98 V |  | 1.968 V (ff_cold hold_low=0.4n) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS with the carrier held high twice, slow process at 1.1 V | at most 1.98 V |  | 1.892 V (ss_hot hold_low=0.222n vdd=1.1) | schematic | met |
| power-down supply current, vdd plus vdig, with rf_in toggling at 900 MHz through 50 ohm with 100 ps edges | at most 5 uA |  | 3.738 uA (ff_hot rf_swing=1) | schematic | met |
| power-down supply current, vdd plus vdig, with rf_in held at vdig/2 through 50 ohm | at most 5 uA |  | 3.739 uA (ff_hot rf_level=0.5) | schematic | met |
| gate_cs pulse with the carrier held high less a normal gate_cs pulse, limiter bench | at least 0.05 ns | 0.2289 ns | 0.07194 ns (ff_cold) | schematic | met |
| bias_en to ready rising, less bias_en to the output staying within 1 dB of its final envelope | at least 0 ns | 26.03 ns | 23.8 ns (ss_cold) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS through one burst, antenna at vswr 2:1 at eight phases | at most 1.98 V |  | 1.963 V (ff_cold antenna_phase=0 antenna_vswr=2 pad_cap=0.62p) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS through one burst at 863 and 928 MHz | at most 1.98 V |  | 1.964 V (ff_cold f0=928000000.0 pad_cap=0.42p) | schematic | met |
| output power into 50 ohm at 863 and 928 MHz | at least 7 dBm |  | 8.5 dBm (ss_hot f0=928000000.0 pad_cap=0.62p) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS through one burst, carrier high 45 and 55 % of each period | at most 1.98 V |  | 1.965 V (ff_cold duty=0.45 pad_cap=0.62p) | schematic | met |
| output power into 50 ohm, carrier high 45 and 55 % of each period | at least 7 dBm |  | 8.425 dBm (ss_hot duty=0.45 pad_cap=0.62p) | schematic | met |
| output power into 50 ohm with the carrier at 928 MHz and high 55 % of each period | at least 8 dBm |  | 8.7 dBm (ss_hot duty=0.55 f0=928000000.0 pad_cap=0.62p) | schematic | met |
| output power into 50 ohm at the slow cold corner, carrier high 45 and 55 % of each period | at least 7 dBm |  | 8.753 dBm (ss_cold duty=0.45 pad_cap=0.62p) | schematic | met |
| output power into 50 ohm at the slow cold corner at 863 and 928 MHz, carrier high 55 % of each period | at least 7 dBm |  | 8.946 dBm (ss_cold duty=0.55 f0=928000000.0 pad_cap=0.62p) | schematic | met |
| share of 40 fixed-seed mismatch samples, bias and driver included, whose driver passes no gate_cs pulse in the first 15 ns of a burst at 900 MHz and 50 % | at most 0 |  | 0 (ss_cold, mean of 40 samples) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS through one burst into 50 ohm, rf pads at both ends of their capacitance | at most 1.98 V |  | 1.962 V (ff_cold pad_cap=0.62p) | schematic | met |
| output power into 50 ohm, rf pads at both ends of their capacitance | at least 7 dBm |  | 8.737 dBm (ss_hot pad_cap=0.62p) | schematic | met |
| output power into 50 ohm at 0.9 V, slow corner, 70 C, with 1 dB kept above the specification's limit | at least 8 dBm |  | 8.91 dBm (ss_hot) | schematic | met |
| lowest drain voltage against the die's ground over the whole run; the drain pad's esd path is the switch's n+ drain junction to vss | at least -0.3 V | 0.0296 V | 0.01072 V (ss_cold) | schematic | met |
| highest impedance between vdig and the die's ground from 863 to 928 MHz, with the vdig bond and the ground bonds | at most 2.4 ohm | 1.867 ohm | 2.031 ohm (ss_hot) | schematic | met |
| resonance of the vdig decoupling with the vdig bond and the ground bonds | at most 500 MHz | 380.7 MHz | 398.6 MHz (ss_hot) | schematic | met |
| impedance between vdig and the die's ground at the loop's resonance, 80 ohm undamped with 100 pF of mim | at most 10 ohm | 6.409 ohm | 6.751 ohm (ff_cold) | schematic | met |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS of the driver, the bias, the decoupling and the core's last stage, tx | at most 1.95 V |  | 1.968 V (ff_cold) | schematic | missed, pending |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS of the driver, the bias, the decoupling and the core's last stage, carrier held high | at most 1.95 V |  | 1.967 V (ff_cold) | schematic | missed, pending |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS of the driver, the bias, the decoupling and the core's last stage, one burst into 50 ohm | at most 1.95 V |  | 1.962 V (ff_cold pad_cap=0.62p) | schematic | missed, pending |
| gate_cs pulses shorter than a normal one, or partial, as vdig falls from its top to 0 in 1 us during a burst | at most 0 |  | 12 (ss_cold) | schematic | missed, pending |
| driver power from vdig, last stage included, carrier running, driver bench | at most 3 mW | 4.366 mW | 4.366 mW (tt) | schematic | missed, pending |
| gate_cs rise, 10 to 90 % of vdig, driver bench | at most 60 ps |  | 153.8 ps (ss_cold) | schematic | missed, pending |
| lowest drain or mid voltage against the die's ground through one burst, antenna at vswr 2:1 at eight phases | at least -0.3 V |  | -0.04062 V (ff_cold antenna_phase=135 antenna_vswr=2 pad_cap=0.62p) | schematic | met |
| lowest drain or mid voltage against the die's ground through one burst at 863 and 928 MHz | at least -0.3 V |  | 0.006939 V (ss_hot f0=928000000.0 pad_cap=0.42p) | schematic | met |
| lowest drain or mid voltage against the die's ground through one burst, carrier high 45 and 55 % of each period | at least -0.3 V |  | 0.005165 V (ss_hot duty=0.55 pad_cap=0.42p) | schematic | met |
| lowest drain or mid voltage against the die's ground through one burst into 50 ohm, rf pads at both ends of their capacitance | at least -0.3 V |  | 0.008739 V (ff_cold pad_cap=0.62p) | schematic | met |
| lowest drain or mid voltage against the die's ground with the carrier held high twice, slow process at 1.1 V | at least -0.3 V |  | 0.01033 V (ss_cold vdd=1.1) | schematic | met |
| lowest drain or mid voltage against the die's ground with the carrier held high twice | at least -0.3 V |  | 0.009054 V (ff_cold) | schematic | met |
| output power of the real-number model into 50 ohm, its parameters from block runs at the corner | at least 7 dBm | 10.27 dBm | 9.064 dBm (ss_hot) | schematic | met |
| sequencer supply current in sleep, Liberty power of the routed block with its SPEF at ff_100C_1v95, clk at 32 MHz, inputs static, clock gate output quiet | at most 5 uA | 1.711 uA | 1.711 uA (tt) | extracted core | met |
| output power into 50 ohm, whole amplifier, typical corner | at least 7 dBm | 10.16 dBm | 10.16 dBm (tt) | schematic | met |
| output power into 50 ohm over 0.9 to 1.1 V and 0 to 70 C | at least 7 dBm | 10.16 dBm | 8.91 dBm (ss_hot) | schematic | met |
| output power at 0.9 V, slow corner, 70 C | at least 7 dBm |  | 8.91 dBm (ss_hot) | schematic | met |
| drain efficiency | at least 35 % | 56.54 % | 53.91 % (ss_hot) | schematic | met |
| power-added efficiency, counting driver and bias | at least 25 % | 45.14 % | 42.25 % (ss_hot) | schematic | met |
| power-added efficiency at the typical corner (stretch) | at least 35 % (stretch) | 45.14 % | 45.14 % (tt) | schematic | met (stretch, gates nothing) |
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS, wake-up and transmission included | at most 1.98 V | 1.868 V | 1.968 V (ff_cold) | schematic | met |
| bias enable to output staying within 1 dB of its final envelope, under the sequencer | at most 200 ns | 98.89 ns | 101.1 ns (ss_hot) | schematic | met |
| power-down supply current at 1.1 V, fast corner, 70 C | at most 5 uA |  | 3.739 uA (ff_hot) | schematic | met |
| supply power while transmitting at 1.0 V, typical, 27 C | at most 45 mW | 22.89 mW | 22.89 mW (tt) | schematic | met |
| bias enable to the common-gate bias within 1% of its final level, from a cleared state | at most 200 ns | 47.67 ns | 70.63 ns (ss_cold) | schematic | met |
| device_voltage_mismatch | at most 1.98 V |  | 1.97 V (ff_cold sample 1) | schematic | met |
| pout_mismatch | at least 7 dBm |  | 9.944 dBm (tt sample 2) | schematic | met |
| drain_efficiency_mismatch | at least 35 % |  | 55.36 % (tt sample 2) | schematic | met |
| pae_mismatch | at least 25 % |  | 43.92 % (tt sample 2) | schematic | met |
| \|model - transistors\| output power, model parameters from block simulations at the same corner | at most 0.5 dB | 0.1357 dB | 0.2064 dB (ss_hot) | schematic | met |
| self-checking cocotb bench around the model: failed checks | at most 0 | 0 | 0 (tt) | extracted core | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | 0 (tt) | extracted core | met |
| worst setup slack, slow and fast library corners, 5% derate | at least 0 ns | 0.8948 ns | 0.8948 ns (tt) | extracted core | met |
| worst hold slack, slow and fast library corners, 5% derate | at least 0 ns | 0.1822 ns | 0.1822 ns (tt) | extracted core | met |
| routing DRC violations after detailed routing | at most 0 | 0 | 0 (tt) | extracted core | met |

**slomar_core** (`signoff run signoff/slomar_core.toml`)

| Row | Specification | tt | Worst (where) | Netlist | Status |
|---|---|---|---|---|---|
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS of the extracted core, loaded by the class-E network and driven through its last stage | at most 1.98 V | 1.844 V | 1.933 V (ff_cold) | extracted core | met |

**slomar_driver** (`signoff run signoff/slomar_driver.toml`)

| Row | Specification | tt | Worst (where) | Netlist | Status |
|---|---|---|---|---|---|
| highest \|Vds\|, \|Vdg\| or \|Vgs\| on any MOS of the extracted driver and the core's last stage, carrier running, held high and stopped, enables rising and falling | at most 1.98 V | 1.871 V | 1.969 V (ff_cold) | schematic | met |

<!-- results end -->

The real-number model (Real-number model page) is held to the transistors by the row model_agreement, the sequencer's cocotb bench and reset test (Wake-up sequencer page) by sequencer_bench and sequencer_reset, and the sequencer's routed block (Sequencer flow page) by the flow rows and its own sleep-current row. The core's layout, its DRC and LVS and the core's own figures are described on the Core layout page, and the recorded runs outside the sign-off (rf_en phases and fine sweep, reset mid-burst, vdig collapse, crossings of the ranges) are in doc/records, each with the command and revision that made it.

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make tx` | draws the core and writes its merged extraction, builds the sequencer and the save lists, then runs the tx bench at tt and its 10 mismatch samples side by side and prints their figures (1 minute 42 s of wall time and 8.5 minutes of CPU in a fresh clone on 8 cores; `SIM_JOBS=N` caps the runs at once) |
| `make test` | the Python tests (pytest), then `signoff run` on signoff/slomar.toml, signoff/slomar_core.toml and signoff/slomar_driver.toml (the whole of .ci/run, which also draws the core and builds the sequencer, took 71 minutes of wall time in a clean clone on 8 cores at revision cd079ed) |
| `make layout` | runs layout/slomar_core.tcl in Magic and writes build/layout/slomar_core.mag and .gds, and the flattened extraction with parallel fingers merged and the straps' resistance lumped that the benches simulate (build/layout/slomar_core_merged.spice) |
| `make pad-cap` | extracts the rf pad (sky130_ef_io__analog_noesd_pad) in Magic and prints its capacitance, the benches' pad_cap |
| `make straps` | the straps' current table of the Core layout page, from a tx run at ff_hot (`STRAP_CORNER`) with the core's device currents saved |
| `make core` | the core's own bench at tt on the extracted core |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow, printing its slacks, routing violations and sleep current (about a minute) |
| `make flow-figure` | draws doc/figures/slomar_seq_layout.png from the last flow run's GDS |
| `make flow-corners` | the worst slack of each corner of the last flow run, from its routed block and extracted wiring |
| `make sequencer` | the sequencer's cocotb bench around the real-number model and its reset test in Icarus on the RTL and the synthesised netlist, printing failures and unknown_outputs (a few seconds) |
| `make records JOBS=6` | the recorded runs outside the sign-off, rewriting doc/records (about 20 minutes at JOBS=6); one at a time by name, such as `make run_antenna_combined JOBS=6` |
| `make run_core_netlists`, `make run_core_mismatch` and `make run_core_rc JOBS=2` | the core's records in doc/records: the merged netlist against signoff's own extraction at ff_hot and ss_hot, the same under mismatch at ff_cold, and the bounds of the core's wire resistance at ff_hot and ss_hot (about an hour) |
| `make readme` | writes the results table above and the Datasheet's characteristics from the same sign-off runs (RUNS, REVISION) |
| `make datasheet-figures` | draws the Datasheet's model sweep curve from its record, and the tx figures from TX_RUN with LABEL |
| `make model` | the real-number model's bench at tt (`MODEL_CORNER=ss_cold` for another corner): block runs, the model and the whole amplifier |
| `make model-parameters` | the same at tt, then copies the parameters it wrote to model/slomar_parameters.svh |
| `make run_model_sweep JOBS=2` and `make run_model_burst` | the model's records in doc/records, over vdd and temperature and through one burst |

The tools are those of the machine image: ngspice 45, Magic and Netgen, Icarus Verilog 13, Yosys with read_slang, Python 3 with the packages of requirements.txt (numpy, pytest, matplotlib, cocotb), and SKY130A under $PDK_ROOT (default /opt/pdk). `python3 scripts/plot_tx.py RUN --label TEXT` draws the two figures above from a tx run folder, and `$PYTHON_EXE scripts/plot_layout.py` draws the layout figure from the GDS.

## Integration

The integrator supplies three inductors of Q at least 30 at 900 MHz (Lfeed 15 nH, Lser 13 nH, Lesd 15 nH), 1 nF of decoupling at Lfeed's supply end, and the bond wires of the three rf pads (drain, series and out, each a sky130_ef_io__analog_noesd_pad with no diode, 0.52 pF extracted with `make pad-cap`). Every testbench that holds the load holds these too, since they are part of slomar_load, and the antenna (50 ohm, or the burst testbench's antenna at VSWR 2:1) sits on the board node rf_out. The drain pad swings to about 3.6 V, so its only ESD path on the die is the switch's n+ drain junction to vss, which the row drain_junction_off holds reverse biased; the series and output pads swing about 2 V and 1.3 V below vss and touch only MIM plates, with Lser and Lesd as their dc path to ground. The Datasheet's Integration section gives the parts' values, Q, tolerance and the pads each joins, the pads' swings, the bond wires and decoupling, the supply order and the carrier input.

## Files

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block: slomar_core, slomar_driver, slomar_bias, slomar_load (the die's part of the load), slomar_decap (vdig decoupling), slomar_seq_supply (the sequencer's supply vseq), the package's bond wires slomar_package, the board's parts slomar_board, and the top level slomar |
| layout/ | the Magic script that draws slomar_core, the one that writes its merged extraction, and its resistance extraction |
| rtl/ | the sequencer slomar_seq and its build rules |
| flow/ | the sequencer's OpenROAD flow: its script, config.mk, constraints, the sleep power script and the reader of its figures |
| model/ | the real-number SystemVerilog model of the macro and its tt parameters (Real-number model page) |
| bench/ | ngspice benches: tx, tx_gates (tx with the sequencer as its cells), burst, burst_start, sleep, bias, stuck, driver, limiter, vdig_collapse, decap and core (sign-off), the sequencer's d_cosim wrapper, the model bench's decks and Icarus testbenches in bench/model, and the recorded runs' decks in bench/records |
| measure/ | the measurement of the transients (output power, efficiency, PAE, device voltage, lowest drain voltage, wake-up time, burst edges, pulses cut by the on-time limiter, pulses at a burst's start) and the save lists |
| scripts/ | synthesis of the sequencer and its SPICE netlist, the merged core netlist, the rf pad's capacitance, the straps' currents, the model bench and its records, the recorded runs, the README's results table and the Datasheet's tables, figures |
| signoff/ | the three sign-off configurations (the amplifier, the drawn core and the driver), the copies of the locked limits and the pending list |
| tests/ | tests of the measurement and the scripts (inputs in tests/cases), the sequencer's cocotb bench (tests/cocotb) and reset test (tests/reset), and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design failures, core layout, real-number model, wake-up sequencer, sequencer flow, driver bench, stuck carrier at slow process, and the recorded runs (doc/records) |
