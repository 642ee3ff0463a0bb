# Slomar: 900 MHz class-E transmit power amplifier for SKY130

Slomar is a single-ended 900 MHz class-E power amplifier macro in SKY130 for a battery sensor chip that wakes, sends a short constant-envelope burst and sleeps. It delivers about 10.5 dBm into 50 ohm from a 0.9 to 1.1 V supply with 1.8 V devices only, wakes from its bias enable to a steady burst in under 100 ns and draws about 1.2 uA in sleep.

The switch is a common-source nfet_01v8_lvt under a common-gate nfet_01v8. The common-gate gate takes its dc level from the bias through a 2 kohm resistor and is coupled to the drain by a MIM capacitor, so it rises with the drain and the two devices share a drain swing of about three times the supply. A class-E load with a finite dc-feed inductance and a one-capacitor match to 50 ohm sits outside the core. A small SystemVerilog sequencer brings up the bias, the driver and the carrier in turn and takes them down in reverse order.

```
                 vdig (1.8 V: sequencer, bias, driver)          vdd (0.9 to 1.1 V)
                    |                                              |  100 pF
 clk  ---+          |                                              |
 rst_n --+--> slomar_seq --bias_en--> slomar_bias --vcg--Rg--+    Lfeed 15.5 nH
 wake ---+      |   |                               gate_cg   |    |
 ready <--------+   +--drv_en--+                    |--Cc 1p--+----+ drain -- Lser 16.5 nH -- Cser 4 pF --+-- rf_out
                    +--rf_en---+                    Cg 2p     |    |                                   Cm 1.6 pF
 rf_in --------------------> slomar_driver --gate_cs--> CS/CG cascode   Cshunt 1 pF                       |   (50 ohm)
 (50 ohm source)                                     (8 fingers each)   |                                  vss
                                                                       vss
```

![Switch waveforms at tt](doc/figures/tx_switch.png)

![Wake-up and burst envelope at tt](doc/figures/tx_envelope.png)

## How it works

While the switch conducts, the drain sits near 0.2 V and the feed inductor stores current. When gate_cs falls the drain rises as a damped half-sine set by Cshunt, the switch's own capacitance and the series branch, and returns near zero before the next turn-on. The series branch is tuned a little inductive of 900 MHz (the class-E excess reactance) and the shunt capacitor Cm at rf_out lowers 50 ohm to about 35 ohm at the drain. Lfeed is about 2.5 times that load in reactance, which keeps the drain peak near 3 times vdd rather than the 3.56 times of an ideal class-E stage with a choke, and keeps the first and last pulse of a burst within a few percent of the steady peak.

The common-gate gate averages vcg (1.40 V) because the drain averages vdd and the gate network passes no dc. Cc (1 pF) against the 2 pF capacitor Cg from gate_cg to vss makes the gate follow about a third of the drain swing. When the switch is open, the common-source device is off and the mid node follows the common-gate gate less one threshold, so the drain swing divides between the two devices. Cg is needed because the common-gate device's own gate capacitance goes to its floating source in that phase and holds nothing down (see doc/design_failures.rst).

The driver runs from vdig through a header that drv_en turns on. rf_en is synchronised to the carrier by two flip-flops and a latch that is transparent while rf_in is low, so only whole pulses reach the switch. An RC on-time limiter ends every pulse about 0.65 ns after it starts, bias-good blocks the carrier until vcg is above about 1.1 V, and a clamp holds gate_cs low while the driver is off. The header, the clamp and the bias switch off about 10 ns after their enables fall, so a pulse held by the latch finishes first when an asynchronous reset drops every enable at once.

The bias is a res_high_po-fed diode reference on vdig with a pfet pass device onto vcg, four switched copies that boost its current for about 45 ns after bias_en, 3.4 pF of decoupling and a clamp that pulls vcg to vss while it is off. The sequencer gates its own clock, so in sleep only its first synchroniser flop and the kit clock gate see clk.

## Signals

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 0.9 to 1.1 V | drain feed through Lfeed |
| vdig | supply | 1.71 to 1.89 V | sequencer, bias, driver |
| vss | ground | | |
| clk | input | vdig | 32 MHz clock |
| rst_n | input | vdig | asynchronous reset, active low, released synchronously |
| wake | input | vdig | transmit request, level |
| ready | output | vdig | high while rf_en is asserted |
| rf_in | input | vdig | 900 MHz carrier, rail to rail |
| rf_out | output | | 50 ohm antenna port |

## Sequencing

| Event | Step |
|---|---|
| wake rises | bias_en rises 2 to 3 clock edges later (synchroniser and reset release) |
| bias_en + 2 cycles (62.5 ns) | drv_en rises |
| drv_en + 1 cycle (31.25 ns) | rf_en rises, ready rises |
| wake falls | rf_en, drv_en and bias_en fall in that order, one cycle apart |
| wake falls mid-sequence | the sleep order starts from the step reached |
| rst_n falls | every enable falls at once; the driver and the bias hold on for about 10 ns |

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), from `signoff run signoff/slomar.toml` on this revision with the benches in bench/, at the corners of the specification: tt (1.0 V, 27 C), ss_hot and ss_cold (0.9 V, vdig 1.71 V, 70 C and 0 C, passives high) and ff_cold and ff_hot (1.1 V, vdig 1.89 V, passives low).

| Figure | Specification | tt | Worst corner | Status |
|---|---|---|---|---|
| Output power | at least 7 dBm | 10.52 dBm | 9.07 dBm (ss_hot) | met on the schematic |
| Drain efficiency | at least 35 % | 62.4 % | 59.5 % (ss_hot) | met on the schematic |
| PAE, driver and bias counted | at least 25 % (stretch 35 % at tt) | 51.7 % | 48.3 % (ss_hot) | met on the schematic |
| Supply power while transmitting | at most 45 mW at tt | 21.7 mW | | met on the schematic |
| Wake-up, bias_en to within 1 dB | at most 200 ns | 97.8 ns | 114.4 ns (ss_cold) | met on the schematic |
| Sleep current, vdd plus vdig | at most 5 uA at ff_hot | | 1.23 uA (ff_hot) | met on the schematic |
| Bias settling to 1 % | at most 200 ns | 37.6 ns | 70.8 ns (ss_cold) | met on the schematic |
| Highest device voltage | below 1.98 V | 1.93 V | 2.01 V (ff_hot) | missed at ff_hot, open |
| Highest device voltage, carrier stuck high | below 1.98 V (own row) | | 1.97 V (ff_cold) | met on the schematic |
| Same, slow process at 1.1 V | below 1.98 V (own row) | | 2.26 V (ss_cold) | missed, open |
| Mismatch, 10 samples at tt | as above | 10.36 dBm, 61.2 %, 50.5 % worst | | met on the schematic |
| Mismatch of device voltage, 10 samples at tt and ff_cold | below 1.98 V | | 1.99 V (ff_cold) | missed in 3 of 20, open |

A whole sign-off run took 4.5 minutes on 8 cores; one tx run takes about 75 s on one core.

The schematic core is not the sign-off figure: the specification wants the binding rows on the extracted core, which is not drawn yet. Open items are listed, with their reasons, in signoff/pending.

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make tx` | builds the sequencer and the save list, then runs the tx bench at tt and prints its figures |
| `make test` | the measurement's tests (pytest), then `signoff run signoff/slomar.toml` |

The tools are those of the machine image: ngspice 45, Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy and pytest (`pip install -r requirements.txt`), and SKY130A under $PDK_ROOT (default /opt/pdk). `python3 scripts/plot_tx.py RUN --label TEXT` draws the two figures above from a tx run folder and needs matplotlib.

## Files

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block: slomar_core, slomar_driver, slomar_bias, slomar_load, and the top level slomar |
| rtl/ | the sequencer slomar_seq and its build rules |
| bench/ | ngspice benches: tx, sleep, bias, stuck (sign-off), driver (run by hand), and the sequencer's d_cosim wrapper |
| measure/ | the measurement of the tx and stuck transients (output power, efficiency, PAE, device voltage, wake-up time) |
| scripts/ | synthesis of the sequencer and its SPICE netlist, figures |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement, with their inputs in tests/cases |
| doc/ | design review table, design failures, driver bench record |
