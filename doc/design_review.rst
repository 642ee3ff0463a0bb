Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the requirements and the plan. Each finding below gives the failing case, its severity, the fix taken into the design and the test or run that covers it. DR1 to DR11 come from that review, R1 to R4 from a second reading of the plan against the specification, D1 from the design work itself, and D1a to D1c from an independent review of D1, done by hand calculation and a small numpy model with no circuit simulator. A run marked "not run" has not been done, and its case is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A power-down clamp on gate_cg sees more than 1.98 V, because gate_cg must reach 2.3 to 2.6 V to split the drain swing at ff_cold.
     - high
     - The clamp acts on vcg, on the bias side of Rg. Only Rg, Cc, Cg and the common-gate gate touch gate_cg. vcg has 3.4 pF of decoupling.
     - tx.stress_v over every MOS, clamp included, at every corner (row device_voltage). The bias devices peak at 1.95 V at ff_cold, where vdig itself peaks at 1.90 V.
   * - DR2
     - An asynchronous rf_en cuts the first or last pulse, and the runt raises the drain 10 to 37 % above its steady peak. The tx bench stopped before the sleep sequence.
     - high
     - Two flip-flops clocked by rf_in and a latch transparent while rf_in is low gate the carrier. Lfeed is 2.5 times the load in reactance. tx runs through the sleep sequence.
     - tx.stress_v over the whole run. At ff_cold the first pulse peaks at 3.26 V against 3.22 V steady. The run with rf_en at four carrier phases is not run.
   * - DR3
     - A carrier that stops high keeps the switch closed, and the drain reaches 4 to 17 V when it opens.
     - high
     - An RC on-time limiter ends every pulse 0.58 ns after it starts at ff_cold (0.74 ns at ss_cold, 0.87 ns with resistors high).
     - Bench stuck, row stuck_device_voltage at ff_cold: 1.97 V. The carrier is held high once from a rising edge and once from 0.2 ns into its low phase, and the early rise is the worse case (3.64 V on the drain at ff_cold).
   * - DR4
     - The sleep bench ran the sequencer through d_cosim, which draws no current, while its flops clock at 32 MHz.
     - high
     - The sequencer gates its own clock. The sleep bench runs the synthesised sky130_fd_sc_hd netlist at transistor level with clk running, and idd_ua is vdd plus vdig.
     - sleep.idd_ua at ff_hot: 0.83 uA (0.004 uA of it from vdd).
   * - DR5
     - vdig falling before vdd during a burst drops vcg while rf_en still reads high, and the common-gate device sees about 2.1 V.
     - medium
     - Bias-good blocks the carrier until vcg is above about 1.1 V.
     - The run with vdig ramped from 1.89 V to 0 in 1 us mid-burst at ff_cold is not run.
   * - DR6
     - At 50 uA the bias cannot settle gate_cg to 1 % in the 90 ns before rf_en at ss_cold.
     - medium
     - A boost of five times the reference current for 45 ns after bias_en. The carrier waits for bias-good.
     - bias.settle_ns at every corner: 37.6 ns (tt) to 70.8 ns (ss_cold), against 200 ns. tx.wake_ns is 97.8 ns at every corner.
   * - DR7
     - Ron was budgeted at ss_cold only, while the lvt device's mobility halves from 0 to 70 C, so output power at ss_hot falls to about 7.5 dBm.
     - medium
     - Both switch devices are sized for ss_hot (common-source 400 um, common-gate 960 um).
     - tx.pout_dbm: 8.84 dBm at ss_hot and 9.14 dBm at ss_cold.
   * - DR8
     - A tx run with 250 to 400 BSIM4 instances over 370 ns could take over 3 CPU minutes.
     - medium
     - Eight fingers a device, the carrier started 70 ns before rf_en, a 50 ps largest step, and shared mismatch samples.
     - One tx run at tt takes 74 s on one core. A whole sign-off run took 379 s on 5 cores.
   * - DR9
     - With Q = 30 inductors the inductor loss is 17 to 24 % of the dc power, over a 15 % budget.
     - medium
     - Budget of 22 %. One series inductor carries both the class-E reactance and the match's series arm.
     - tx.drain_eff_pct at every corner: 60.4 to 64.3 %.
   * - DR10
     - An asynchronous rst_n during a burst drops every enable at once and cuts the last pulse.
     - medium
     - The latch ends the burst on a whole pulse. The header, the gate_cs clamp and the bias turn off about 10 ns after their enables fall.
     - The run at ff_cold with rst_n asserted mid-burst is not run. The reset case of the sequencer bench is not built.
   * - DR11
     - A driver on vdd cannot pass the carrier at ss_cold, since pfet_01v8's threshold is near 0.9 V at 0 C.
     - high
     - The driver, its header and its latch run from vdig, and gate_cs swings to vdig.
     - tx at ss_cold (row pout). bench/driver.sp at ss_cold: duty 52.3 %, edges 107 ps rise and 77 ps fall against a 60 ps budget, 2.8 mW (recorded in the driver bench record).
   * - R1
     - A reset during a burst removes the driver header, the gate_cs clamp and the bias at once, so the latched last pulse is cut.
     - high
     - The header, the clamp and the bias switch off about 10 ns after their enables fall.
     - The reset run at several carrier phases is not run.
   * - R2
     - A single latch can go metastable when rf_en falls as rf_in rises, and cut the last pulse.
     - high
     - rf_en passes two flip-flops clocked by rf_in, cleared by the delayed enable, ahead of the latch.
     - A fine sweep of rf_en across the capturing edge is not run.
   * - R3
     - A delay-line limiter lasts 1.1 to 1.3 ns at slow process, so a stuck carrier gives twice the normal feed current.
     - high
     - The limit is set by a res_high_po and a MIM capacitor, so it grows to 0.86 ns at ss_cold rather than with gate delay.
     - Row stuck_device_voltage_slow, bench stuck at ss_cold and ss_hot with vdd at 1.1 V: 2.26 V and 2.14 V, so the case holds and the row is open. The long pulse alone gives 1.83 V; the early rise of the carrier gives the rest. A minimum low time ahead of each pulse was tried and taken out (see the design failures).
   * - R4
     - The binding rows can pass on the schematic core, while layout capacitance moves the device voltage.
     - high
     - The core is to be drawn, extracted and simulated in a configuration of kind analog, and tx is to use the extracted core.
     - Not built: every figure so far is from the schematic.
   * - D1
     - With only Rg, Cc and the common-gate gate on gate_cg, the gate follows 85 % of the drain swing and the mid node reaches 2.4 V at tt.
     - high
     - A 2 pF MIM capacitor (Cg) from gate_cg to vss in the core, beside Cc. The top plates of Cc and Cg are on gate_cg.
     - tx.stress_v: the mid node peaks at 1.38 V at tt and 1.57 V at ff_cold.
   * - D1a
     - The Cc and Cg branch loads the drain with about 0.62 pF, 28 % of the drain node's capacitance. A model or load bench that takes the switch capacitance without the gate network is off by about 0.6 dB in output power, over the 0.5 dB agreement row.
     - medium
     - The model's block runs are to measure the drain capacitance with Cc, Cg, Rg and the common-gate gate in place and vcg at its bias.
     - model.pout_error_db, not built.
   * - D1b
     - The bias must now charge about 10.5 pC onto vcg and gate_cg at ss_cold with MIM high, which takes about 75 ns, over the plan's 60 ns budget.
     - low
     - None yet. The specification's 200 ns row and the wake-up row are met.
     - bias.settle_ns: 70.8 ns at ss_cold. tx.wake_ns: 97.8 ns.
   * - D1c
     - The plan still describes gate_cg as loaded by Rg, Cc and the common-gate gate only, so a bias bench written to it leaves out 2 pF and reports settling about a quarter short, and a flipped Cg in the layout would add bottom-plate capacitance to gate_cg.
     - low
     - Cg is in slomar_core with Cc, the bias bench loads vcg with Cg, and the netlists put the top plates on gate_cg so that LVS catches a flip.
     - bench/bias.sp, and LVS of the core when it is drawn.
