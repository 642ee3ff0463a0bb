Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the requirements and the plan. Each finding below gives the failing case, its severity, the fix taken into the design and the test or run that covers it. DR1 to DR11 come from that review, R1 to R4 from a second reading of the plan against the specification, D1 from the design work itself, and D1a to D1c from an independent review of D1, done by hand calculation and a small numpy model with no circuit simulator. R5 to R10 come from a reading of the first landing's netlists and tx waveforms. V1 to V5 come from an independent review of the driver and bias change that mends R5 to R8. It read the specification and the changed circuits, and ran small decks of its own around the driver alone, with a stand-in for the core's last stage and an ideal vdig, at ff_cold, ff_hot and the slow corners. It did not simulate the core, the load, the bond wires or mismatch. W1 to W4 come from an independent review of a limiter variant that was then not taken in, which ran driver-only decks of its own with a stand-in for the core's last stage. S1 to S4 come from an independent review of the sequencer after ready was given its own register. R11 to R14 come from a reading of the design as it stood after its third landing, with tx runs of the whole amplifier into an antenna at vswr 2:1, at 868 and 928 MHz and at 45 and 55 % carrier duty. X1 to X4 come from an independent review of the change that mends R11 to R14, which read the specification and the changed circuits and ran its own ngspice decks on the schematic core at ff_cold and ss_hot and its own Icarus testbench of the sequencer. It did not simulate the extracted layout, the tx testbench or mismatch. It read the specification and the sequencer's RTL, and ran its own Icarus testbenches on the RTL and on a netlist mapped to the kit, and its own OpenROAD runs with OpenSTA power. It did not read the project's flow, benches or model, nor simulate transistors. K1 to K3 come from an independent review of the die's ground and N1 to N6 from an independent review of the rebuilt driver, each of which read the specification and the changed circuits and ran its own ngspice decks. R15 to R21 come from a reading of the package landing with burst decks that returned the die's ground through a bond, and G1 to G5 from a reading of the plan that followed it, worked by hand. L1 comes from burst runs at ss_cold with 53 to 55 % duty and under mismatch. Q1 comes from the tx_gates testbench. An independent review of its fix read the specification and the changed circuits, ran seven ngspice decks of its own on the sequencer and its buffers and found no fault. It did not run vdig's ripple while transmitting, mismatch or the deep n-well's junctions. The figures in rows R15 to G5 come from the clean-clone CI run at revision e987df7 unless a row names another run. A run marked "not run" has not been done, and its case is on the pending list. Unless a row says otherwise, a figure comes from the whole sign-off run at revision be3c431 (``signoff run signoff/slomar.toml`` in ``.ci/run`` on a clean clone), whose benches simulate the extracted core with the schematic driver, bias and load.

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
     - tx.stress_v over every MOS, clamp included, at every corner (row device_voltage): 1.957 V at worst (ff_hot), on the driver's latch.
   * - DR2
     - An asynchronous rf_en cuts the first or last pulse, and the runt raises the drain 10 to 37 % above its steady peak. The tx bench stopped before the sleep sequence.
     - high
     - Two flip-flops clocked by rf_in and a latch transparent while rf_in is low gate the carrier. Lfeed is 2.5 times the load in reactance. tx runs through the sleep sequence.
     - tx.stress_v over the whole run. The recorded run with rf_en at four carrier phases at ff_cold gives its first and last peaks against the steady peak (Recorded runs, rf_en at four carrier phases).
   * - DR3
     - A carrier that stops high keeps the switch closed, and the drain reaches 4 to 17 V when it opens.
     - high
     - An RC on-time limiter ends every pulse 0.58 ns after it starts at ff_cold (0.74 ns at ss_cold, 0.87 ns with resistors high).
     - Bench stuck, row stuck_device_voltage at ff_cold: 1.956 V. The carrier is held high once from a rising edge and once from 0.2 ns into its low phase.
   * - DR4
     - The sleep bench ran the sequencer through d_cosim, which draws no current, while its flops clock at 32 MHz.
     - high
     - The sequencer gates its own clock. The sleep bench runs the synthesised sky130_fd_sc_hd netlist at transistor level with clk running, and idd_ua is vdd plus vdig.
     - sleep.idd_ua at ff_hot: 1.287 uA (row sleep_current).
   * - DR5
     - vdig falling before vdd during a burst drops vcg while rf_en still reads high, and the common-gate device sees about 2.1 V.
     - medium
     - Bias-good blocks the carrier until vcg is above about 1.1 V.
     - The recorded run with vdig ramped from 1.89 V to 0 in 1 us mid-burst at ff_cold (Recorded runs, vdig collapse). Bias-good's trip falls with vdig, so short pulses pass down to vdig near 1 V; the device voltage stays within its limit. On the pending list.
   * - DR6
     - At 50 uA the bias cannot settle gate_cg to 1 % in the 90 ns before rf_en at ss_cold.
     - medium
     - A boost of five times the reference current for 45 ns after bias_en. The carrier waits for bias-good.
     - bias.settle_ns at every corner: 37.7 ns (ff_cold) to 70.6 ns (ss_cold), against 200 ns. tx.wake_ns is 97.8 to 102.2 ns.
   * - DR7
     - Ron was budgeted at ss_cold only, while the lvt device's mobility halves from 0 to 70 C, so output power at ss_hot falls to about 7.5 dBm.
     - medium
     - Both switch devices are sized for ss_hot (common-source 400 um, common-gate 960 um).
     - tx.pout_dbm: 8.88 dBm at ss_hot and 9.17 dBm at ss_cold.
   * - DR8
     - A tx run with 250 to 400 BSIM4 instances over 370 ns could take over 3 CPU minutes.
     - medium
     - Eight fingers a device, the carrier started 70 ns before rf_en, a 50 ps largest step, and shared mismatch samples. The drawn core is simulated from its flattened extraction with the parallel fingers merged (4 MOS against 303), and the sleep run averages one 250 ns beat of the carrier against the clock.
     - On the merged core one tx run takes 61 s of ngspice CPU at ff_hot and 68 s at ss_hot, against 178 s and 154 s with one MOS a finger (record Merged core against one MOS a finger, revision 286e977). No run of the amplifier's configuration takes more than 97 s of CPU, the longest being the sleep run with the carrier toggling (Core layout page, In the amplifier).
   * - DR9
     - With Q = 30 inductors the inductor loss is 17 to 24 % of the dc power, over a 15 % budget.
     - medium
     - Budget of 22 %. One series inductor carries both the class-E reactance and the match's series arm.
     - tx.drain_eff_pct at every corner: 59.7 to 66.6 %.
   * - DR10
     - An asynchronous rst_n during a burst drops every enable at once and cuts the last pulse.
     - medium
     - The latch ends the burst on a whole pulse. The header, the gate_cs clamp and the bias turn off about 10 ns after their enables fall.
     - The recorded run at ff_cold with rst_n asserted mid-burst at five carrier phases (Recorded runs, reset mid-burst). The sequencer bench asserts rst_n after each step and checks that every enable falls at once (Wake-up sequencer, Testbench).
   * - DR11
     - A driver on vdd cannot pass the carrier at ss_cold, since pfet_01v8's threshold is near 0.9 V at 0 C.
     - high
     - The driver, its header and its latch run from vdig, and gate_cs swings to vdig.
     - tx at ss_cold (row pout, 9.17 dBm). Driver bench at ss_cold: duty 52.6 %, edges 109 ps rise and 78 ps fall against a 60 ps budget, 2.88 mW (Driver testbench, Results).
   * - R1
     - A reset during a burst removes the driver header, the gate_cs clamp and the bias at once, so the latched last pulse is cut.
     - high
     - The header, the clamp and the bias switch off about 10 ns after their enables fall.
     - The recorded run with rst_n asserted mid-burst at five carrier phases at ff_cold (Recorded runs, reset mid-burst).
   * - R2
     - A single latch can go metastable when rf_en falls as rf_in rises, and cut the last pulse.
     - high
     - rf_en passes two flip-flops clocked by rf_in, cleared by the delayed enable, ahead of the latch.
     - The recorded fine sweep of rf_en in 5 ps steps over 100 ps across the capturing edge at ff_cold (Recorded runs, rf_en sweep).
   * - R3
     - A delay-line limiter lasts 1.1 to 1.3 ns at slow process, so a stuck carrier gives twice the normal feed current.
     - high
     - The limit is set by a res_high_po and a MIM capacitor, so it grows to 0.86 ns at ss_cold rather than with gate delay.
     - Row stuck_device_voltage_slow, bench stuck at ss_cold and ss_hot with vdd at 1.1 V: 1.886 V and 1.767 V, met after three recorded attempts (Stuck carrier at slow process). The limiter's slow clear cuts the early-rising pulse short.
   * - R4
     - The binding rows can pass on the schematic core, while layout capacitance moves the device voltage.
     - high
     - The core is drawn by a Magic script, clean in DRC and matched in LVS, and has its own configuration of kind analog. tx, stuck and sleep simulate the extracted core.
     - Row core_device_voltage on the extracted core: 1.848 V tt to 1.930 V ff_hot (``signoff run signoff/slomar_core.toml`` at be3c431), and every row of the amplifier with the extracted core in place. Planted faults fault_layout_via (fails LVS) and fault_cc_open (fails core_device_voltage).
   * - D1
     - With only Rg, Cc and the common-gate gate on gate_cg, the gate follows 85 % of the drain swing and the mid node reaches 2.4 V at tt.
     - high
     - A 2 pF MIM capacitor (Cg) from gate_cg to vss in the core, beside Cc. The top plates of Cc and Cg are on gate_cg.
     - tx.stress_v. On the extracted core the mid node peaks at 1.37 V at tt and 1.55 V at ff_hot (Core layout, revision 21c3004).
   * - D1a
     - The Cc and Cg branch loads the drain with about 0.62 pF, 28 % of the drain node's capacitance. A model or load bench that takes the switch capacitance without the gate network is off by about 0.6 dB in output power, over the 0.5 dB agreement row.
     - medium
     - The model's block runs measure the drain capacitance with Cc, Cg, Rg and the common-gate gate in place and vcg at its bias (2.57 pF at tt).
     - model.pout_error_db, 0.03 dB at tt and 0.12 dB at worst (ff_cold), from ``signoff sim signoff/slomar.toml model`` at each corner at revision aa80afd, the model against the extracted core with schematic blocks; the sign-off run at a35ef0b gives the same five figures (0.031 dB tt to 0.125 dB ff_cold).
   * - D1b
     - The bias must now charge about 10.5 pC onto vcg and gate_cg at ss_cold with MIM high, which takes about 75 ns, over the plan's 60 ns budget.
     - low
     - None yet. The specification's 200 ns row and the wake-up row are met.
     - bias.settle_ns: 70.6 ns at ss_cold. tx.wake_ns: 102.2 ns at worst.
   * - D1c
     - The plan still describes gate_cg as loaded by Rg, Cc and the common-gate gate only, so a bias bench written to it leaves out 2 pF and reports settling about a quarter short, and a flipped Cg in the layout would add bottom-plate capacitance to gate_cg.
     - low
     - Cg is in slomar_core with Cc, the bias bench loads vcg with Cg, and the netlists put the top plates on gate_cg so that LVS catches a flip.
     - bench/bias.sp, and LVS of the core when it is drawn.
   * - R5
     - The on-time limiter cut every normal pulse at the fast corners (gate_cs high 495 ps at ff_cold and 515 ps at ff_hot against the carrier's 561 ps). It ended the pulse through the carrier gate's enable, so both series nfets turned off together, the stack node was kicked to -0.12 V and xgate.xne saw 2.011 V at ff_hot.
     - high
     - The limit is timed from the rise of gate_cs, and a long pulse is ended by an 8 um nfet that pulls chain1 low and holds it until the carrier falls. The carrier gate is enabled by the latch output alone, so its series devices never turn off together. A strong inverter drives limit_trip, so the cut device's overlap does not kick it below vss.
     - Row driver_limit_margin (driver bench, at least 0.05 ns) at every corner: 0.225 ns tt, 0.291 ns ss_hot, 0.340 ns ss_cold, 0.091 ns ff_cold, 0.111 ns ff_hot (schematic driver). Row device_voltage: 1.957 V at ff_hot, now on the latch (xlatch.xinv.xp), no longer on the carrier gate (sign-off run at be3c431, extracted core).
   * - R6
     - Nearly every MOS on vdig peaked at 1.94 V at ff and the bias header at 1.975 V, from Miller overshoot during fast edges, leaving 40 mV to mismatch (1.989 V). The driver's and bias's inner nets had no wire load, and the kit enable buffers were simulated without junctions.
     - high
     - Estimated wire loads on the driver's and bias's inner nets. The kit buffers and inverters are simulated from the kit's extracted layout. Each enable reaches its kit buffer through about 20 kohm and a small MIM, the bias header turns on slowly with a MIM on its top node, MIM loads hold the stack, storage and q_b nodes of the driver's gates.
     - Row device_voltage: 1.867 V tt, 1.766 V ss_hot, 1.773 V ss_cold, 1.956 V ff_cold, 1.957 V ff_hot. Row device_voltage_mismatch, 10 samples at tt and at ff_cold: 1.959 V worst (ff_cold sample 2) (sign-off run at be3c431, extracted core). The 1.95 V aim is missed by 7 to 9 mV and is on the pending list.
   * - R7
     - rf_out swung to -0.92 V (tt) and -1.02 V (ff_cold) with 50 ohm on the die node and no pad, ESD device or bond wire, so a pad diode to vss would conduct every cycle.
     - medium
     - The rf_out pad carries no diode. A 15 nH inductor from rf_out to vss in slomar_load is the ESD path, and the match's shunt arm was resized to 3.68 pF for it. The tx and stuck testbenches contain a 0.4 pF pad (parameter pad_cap), a 1 nH bond wire and the 50 ohm load, and power is read at the load. The load with its pads (R13) has since taken this arrangement into slomar_load.
     - Benches tx and stuck with the pad in place: row pout 10.29 dBm tt and 8.88 dBm ss_hot (sign-off run at be3c431, extracted core). tx and stuck at ff_cold and ss_hot with pad_cap 0.3 and 0.5 pF (Datasheet, Integration).
   * - R8
     - The carrier input was not gated, so with the carrier running after bias_en fell vdig drew 23.7 uA at tt and 27.1 uA at ff_hot as the input inverters clocked the synchroniser and latch.
     - medium
     - The first clock gate is a NAND of the carrier and en_hold, so a carrier that runs while the driver is off clocks nothing.
     - Own rows sleep_current_carrier (rf_in toggling at 900 MHz) 1.280 uA and sleep_current_carrier_mid (rf_in at vdig/2) 1.287 uA at ff_hot (sign-off run at be3c431, extracted core).
   * - R9
     - Sizing comments disagreed with the sizes: 1.6 pF at rf_out gives 41.5 - j18.8 ohm, not 35 ohm, so Lfeed is 2.1 times the load, not 2.5. vcg's 3.4 pF is 52 ohm at 900 MHz, not 88, and Rg is about 2 kohm, not 4.
     - low
     - The comments of slomar_load and slomar_bias and the README are worked out again from the present sizes, with the pad in place (41.1 - j18.8 ohm at rf_out, Lfeed 2.1 times its real part).
     - Read against the netlists. No simulation covers a comment.
   * - R10
     - Figures in the documents came from different runs and some were stale (sleep 0.83 uA and ss_hot 8.84 dBm here against 1.23 uA and 9.07 dBm in the README).
     - medium
     - Every figure names the run that made it and whether it comes from the schematic or the extracted core. The README's results table is written by scripts/readme_results.py from the sign-off runs' spec/values.csv, between markers, and says so.
     - tests/test_readme_results.py (a missing or empty values file fails, a pending row is marked). The README's results table is generated from the sign-off run at be3c431.
   * - V1
     - Independent review of R5 to R8: limit_rc is not emptied in a normal low phase (about 0.2 V remains), so at ff_cold with resistors low the limiter trips 48 ps after a normal pulse ends in the review's deck. With a 53 % carrier duty every normal pulse is cut again.
     - high
     - Mended in part. limit_rc is cleared fully once the carrier has been low for a minimum time (0.25 ns at ff_cold, 0.33 ns at ss_hot), so no charge is left between normal pulses, and a carrier that rises again earlier gets only the rest of the limit. The limit is bounded by the stuck row at ss_hot, so the margin stays on the pending list with its figure.
     - Row driver_limit_margin on the limiter testbench: 0.072 ns at ff_cold, 0.138 ns at ff_hot (signoff sim, revision a30f5f3, schematic driver, extracted core). Its cut count over 45 to 55 % duty and 863 to 928 MHz: 0 at ff_hot, 0 at ff_cold except 55 % at 863 and 900 MHz. Stuck rows with the second hold 0.222 to 0.5 ns into a low phase: 1.968 V ff_cold, 1.808 V ss_cold and 1.899 V ss_hot at vdd 1.1 V. Record On-time limiter with a minimum low time, variants 1 to 5.
   * - V2
     - Independent review: at ff_cold with vdig at 1.89 V, several driver devices see 1.95 to 1.96 V (xlimit_i2 pfet 1.964 V with limit_trip kicked to -0.074 V, the latch's output and storage nodes 1.950 to 1.953 V) and the bias's xhold_p 1.958 V when bias_en falls, over the 1.95 V aim and below the 1.98 V limit.
     - medium
     - limit_trip is driven by a strong inverter, which holds it at vss. The latch's storage node is still kicked about 60 mV above vdig by the unbalanced clock phases; the 1.95 V aim is on the pending list with its figure.
     - Row device_voltage: 1.956 V ff_cold and 1.957 V ff_hot on xlatch.xinv.xp; the rf_en sweep and the crossings give their figures in the recorded runs.
   * - V3
     - Independent review: the slow clear cuts an early stuck pulse by the charge that the short low phase leaves, so a carrier that rises later in the low phase runs longer (0.59 ns at 0.3 ns into the low phase at ss_cold).
     - medium
     - None needed on the figures: the stuck testbench was run with the second hold 0.3, 0.4 and 0.5 ns into the low phase.
     - Bench stuck at ss_cold with vdd 1.1 V and the second hold 0.3, 0.4 and 0.5 ns into the low phase: 1.789 V each (revision 92e0f03, extracted core; Stuck carrier at slow process). Row stuck_device_voltage_slow at the 0.2 ns case: 1.886 V ss_cold, 1.767 V ss_hot (sign-off run at be3c431, extracted core).
   * - V4
     - Independent review: the clock gate follows drv_en and not bias_en, so if bias_en fell while drv_en stayed high the carrier would clock the driver again.
     - low
     - None. The sequencer always lowers drv_en one cycle before bias_en, and a reset lowers both at once.
     - The sleep rows with the carrier running run the sequencer through its sleep order. The sequencer bench checks that drv_en falls one cycle before bias_en in every sleep, from whichever step was reached (Wake-up sequencer, Testbench).
   * - V5
     - Independent review: while the carrier is stuck high after a cut, xlimit_cut fights the chain's first pfet and vdig draws 1.2 to 1.9 mA until the carrier falls.
     - low
     - None. It lasts only while the carrier input is faulty, and 10 ns after drv_en falls the header removes it.
     - Not run as its own case. The stuck testbench holds the carrier high for 10 ns twice and its device voltage row is met.
   * - S1
     - Independent review of the sequencer: in the routed block, clock-tree synthesis put seven sky130_fd_sc_hd__clkbuf_8 on the free-running clk to balance wake_meta and the clock gate against the gated tree. They switch at 32 MHz in sleep, 16.6 uA at the kit's ff_100C_1v95 Liberty against the 5 uA sleep row of the whole macro. The transistor-level sleep testbench simulates the synthesised netlist, which has no clock tree, so it could not see them.
     - high
     - The flow builds its tree on the gated clock net alone, with clkbuf_1 and no insertion-delay balancing (CTS_ARGS in flow/config.mk), so clk runs from its pin straight to wake_meta and the clock gate.
     - Own row flow_sleep_current (the flow bench's Liberty power of the routed block in sleep, at most 5 uA): 16.55 uA with the stock tree, 1.633 uA mended (Sequencer flow, revision 521307c, and the same in the sign-off run at a35ef0b, where fault_flow_clock_tree was caught at 16.55 uA). Planted fault fault_flow_clock_tree takes the tree settings out and must fail that row.
   * - S2
     - Independent review: ready rises 125 ns after bias_en, but only the 200 ns point of the envelope was checked, so nothing showed the output within 1 dB when ready rises, at any corner.
     - medium
     - The tx testbench saves ready and prints the time from ready's rise back to the start of the settled envelope. The clock is 32 MHz, as the specification gives it; a faster clock shortens the margin by the same steps.
     - Own row ready_after_envelope (tx.ready_margin_ns, at least 0) at every corner: 25.7 ns at tt and 22.2 ns at worst (ss_hot and ss_cold), from the sign-off run at revision a35ef0b, extracted core; the sequencer bench checks the model's output at ready's rise in every wake-up.
   * - S3
     - Independent review: the clock gate was held open for the whole reset, so while rst_n was held low every flop and the gated tree were clocked (27 uA at tt with the stock tree), and a chip that keeps the amplifier in reset while it sleeps would miss the sleep row.
     - medium
     - The gate opens for the reset synchroniser only once rst_n has been released (rst_n & !reset_sync_n in the enable). A pulse cut as rst_n changes reaches only flops held in reset or holding their value.
     - Sequencer bench: no gated clock edge from one cycle after rst_n falls until its release, in every reset of every case. On a copy with the old enable the check fails in every case.
   * - S4
     - Independent review: with wake unknown when rst_n is released, the RTL takes the sleep branch and keeps every output low, while the netlist goes unknown and stays so until the next reset.
     - low
     - None in the logic. wake must be driven to a known level before rst_n is released (Datasheet, Integration).
     - The reset test runs on the RTL and on the synthesised netlist with the kit's cell models, with wake low at the release.
   * - P1
     - The plan's review found the sleep rule sound for a wake that falls during the wake-up, but no bench ran it, nor a wake that rises again during the sleep, nor rst_n at each step.
     - medium
     - None needed. The step register shifts up while wake is high and down while it is low, so the sequence turns at the step reached.
     - Sequencer bench (Wake-up sequencer): wake falling after bias_en, after drv_en and after rf_en, wake rising again at each step of the sleep, and rst_n after each of the four steps, 12 cases and 564 checks, 0 failed (sign-off run at revision a35ef0b). Planted fault fault_sequencer_swap gives 123 failed checks.
   * - P2
     - The stock flow times and repairs one corner, and the kit has no Liberty inside vdig's range, so a block clean at the typical corner could miss hold at the fast corner or setup at the slow one.
     - medium
     - The flow runs with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95, the nearest kit corners outside 1.71 to 1.89 V and 0 to 70 C), a 5 % derate on cells and nets, and a hold margin of 0.15 ns.
     - Rows flow_setup_slack, flow_hold_slack and flow_violations: 22.43 ns, 0.180 ns and 0 (sign-off run at revision a35ef0b); ``make flow-corners`` gives each corner's worst slack (Sequencer flow).
   * - W1
     - Independent review of the limiter's minimum-low-time timer (a variant not taken into the product): at ff_cold with resistors and MIM low the timer fires only after about 0.48 ns of low phase, so with a 55 % carrier limit_rc still holds 0.21 V and every normal pulse is cut by about 15 ps; with MIM nominal it does not fire.
     - high
     - None. The variant was not taken in; V1 stays open.
     - The reviewer's own driver-only decks; the variant's records in On-time limiter with a minimum low time.
   * - W2
     - Independent review of the same variant: every normal low phase ends with a full clear, so a carrier that rises again 0.15 to 0.5 ns into a low phase closes the switch longer than before at ff (0.258 ns against none at ff_cold for a 0.2 ns low phase).
     - high
     - None. The variant was not taken in. A stuck case swept over the low time at ff_cold and ff_hot is asked for before any such change.
     - Stuck rows with the second hold at 0.222, 0.3, 0.4 and 0.5 ns into a low phase at ff_cold, and at ss_cold and ss_hot with vdd 1.1 V: 1.968, 1.808 and 1.899 V at revision a30f5f3 (record On-time limiter with a minimum low time).
   * - W3
     - Independent review of the same variant: between 0.45 and 0.50 ns of low phase the timer's output only reaches 0.19 to 1.14 V, so the clear depends steeply on mismatch, and it overlaps the start of gate_cs.
     - medium
     - None. The variant was not taken in.
     - Not run.
   * - W4
     - Independent review of the same variant: the driver's sleep current rises from 297 nA to 350 nA at ff, 70 C.
     - low
     - None. The variant was not taken in.
     - The reviewer's own transient deck.

   * - R11
     - Review of the landed design: a real antenna overstressed the switch. At ff_cold with the antenna at 25 ohm (vswr 2:1) the common-gate device of the extracted core saw 2.173 V (Vds, in the first pulses after rf_en), at 40 + j30 ohm 2.142 V, because the drain peaked near 4.1 V in the first pulses with the series inductor at the drain.
     - high
     - The load is re-centred with its pads and bond wires (R13). Cser sits next to the drain and the series pad's capacitance follows it, so the load is capacitive at the third harmonic and the drain peaks lower. No soft start of the burst was needed, so ready and the wake-up are unchanged.
     - Own rows on the burst testbench at both ends of the pads' capacitance: antenna_device_voltage (vswr 2:1 at eight phases, ff_cold) 1.957 V at worst, band_device_voltage 1.956 V and band_pout 8.48 dBm (863 and 928 MHz), duty_device_voltage 1.956 V and duty_pout 8.47 dBm (45 and 55 % carrier duty), each worst on the driver's vdig devices, in the sign-off run at revision 033a9c0. The two cases of the review now give 1.852 V (25 ohm) and 1.854 V (40 + j30 ohm) on the common-gate device in the independent reviewer's decks. The driver bench's cut_pulses at 45 and 55 % duty is the figure of the pending row limiter_margin_ff.
   * - R12
     - From the review of the landed design: all switch current left the drawn core through one 4.4 um metal2 source strap to one vss pin at its end, about 20 mA average against 12.3 mA (2.8 mA/um at 90 C in the kit's tech LEF), and the gate_cs feed was 0.6 um of metal1 carrying about 6 mA rms against 3.7 mA. The extraction is capacitance only, so the straps' resistance was in no figure.
     - medium
     - A metal3 and metal4 vss bus over the common-source row, fed by via2 and via3 along its length and labelled as the vss pin over its whole length; metal4 added to the drain strap; a 7.8 um gate_cs feed onto a 2.0 um gate bus; the bottom plates of Cg and Cshunt returned to the bus through metal4 straps in place of the tap ring's 0.29 um metal1.
     - Current-density table of the Core layout page (``make straps``, tx at ff_hot): every strap, column and via row is within the kit's limits, the closest being the columns of the last-stage nfet at 5.24 of 6.1 mA/um rms. Record Core with wire resistance (revision a4cd025), against the merged netlist with capacitance only: the straps as three lumped resistors (vss 0.103, mid 0.084, drain 0.148 ohm), which every bench now carries, cost 0.109 dB at ff_hot and 0.116 dB at ss_hot, over the 0.1 dB aimed at; signoff's extraction with wire resistance and nrd = nrs = 0, which counts each finger's own path once, costs 0.393 and 0.435 dB and keeps 8.580 dBm at ss_hot. Pending (core_wire_resistance).
   * - R13
     - Review of the landed design: SKY130 cannot make the 15 nH inductors at Q 30, so they are board parts, but the testbenches joined the drain, the series arm and the match to them with no pad or bond wire (a 0.4 pF pad and a 1 nH bond wire at the drain cost 1.1 dB at ff_cold on the schematic core).
     - medium
     - slomar_load holds the three rf pads (sky130_ef_io__analog_noesd_pad, 0.52 pF from its extracted layout, ``make pad-cap``), a 1 nH, 0.1 ohm bond wire on each and the board's inductors, so every testbench that holds the load holds them. Only the drain, the series pad and the output pad reach an inductor. Cser and Cm stay MIM on the die, Cshunt is 0.5 pF beside the drain pad (0.7 pF after X1), Lfeed is 15 nH and Lser 13 nH. vdd is a board node with 1 nF at Lfeed, and the die's vdd decoupling is gone. The drain's esd path is the switch's drain junction to vss.
     - Own rows pad_device_voltage (ff_cold) 1.955 V and pad_pout (ss_hot) 8.79 dBm at 0.42 and 0.62 pF, drain_junction_off (tx, lowest drain voltage at least -0.3 V) 0.010 V at worst (ss_hot), and pout_slow_hot_margin (tx at ss_hot, at least 8 dBm) 9.02 dBm, in the sign-off run at revision 033a9c0. Every locked row runs with the pads in place.
   * - R14
     - Review of the landed design: every enable moved only on the gated clock, so a clock that stopped after wake fell left rf_en and ready high and the amplifier transmitting until rst_n (case clock_stop_after_sleep fails on the old RTL, rf_en and ready high through a 400 ns stop).
     - low
     - rf_en and ready are flops cleared by wake itself and set only on a clock edge with wake high in both synchroniser flops, so a short low of wake cannot start a second burst. A stopped clock leaves at most bias_en and drv_en on (about 102 uA from vdig at tt), and the driver ends the burst on a whole pulse. The flow bounds wake to the clear pins at 1 ns.
     - Sequencer bench cases clock_stop_after_sleep, clock_stop_mid_sleep, wake_during_clock_stop, wake_glitch and wake_glitch_at_edge: 0 failed of 834 checks in 17 cases (``make sequencer`` at revision 07fe82a). What a stopped clock leaves on is in the Datasheet's wake-up timing.
   * - X1
     - Independent review of the change for R11 to R14: the ring-down after a burst still overstressed the common-gate device. At ff_cold with the drain pad at 0.42 pF, the carrier at 928 MHz and 55 % duty and the antenna at 40 - j30 ohm, the first missing pulse after rf_en fell took the drain to 3.91 V and the common-gate device's Vds to 2.004 V (2.022 V at 262.5 degrees, 1.982 V with the antenna's reactance realised at 900 MHz), in the reviewer's own decks on the schematic core with a 10 ps step. Cshunt was 0.5 pF then.
     - high
     - Cshunt is 0.7 pF (18 by 18 um). The reviewer's decks gave 1.943 V for the worst case with it and 8.38 dBm at ss_hot, 928 MHz, 45 % duty, pads at 0.62 pF.
     - Rows antenna_device_voltage, band_device_voltage and duty_device_voltage at both ends of the pads' capacitance. Record Antenna, band edge and carrier duty together: vswr 2:1 at 225 to 315 degrees with 863 and 928 MHz and 45 and 55 % duty at ff_cold and pads at 0.42 pF, every run within 1.957 V (the driver's latch), the deepest ring-down repeated with a 10 ps step (1.956 V). The same record finds output power only 7.52 dBm at ss_hot with 928 MHz and 55 % duty together and pads at 0.62 pF, from the limiter's slow clear (pending row limiter_margin_ff), at revision 7c6a6bc.
   * - X2
     - Independent review of the sequencer's asynchronous stop: a low of wake between two clock edges cleared rf_en and ready, and the next edge set rf_en again just after its clear was released with D high. In Icarus a 2 ns low at 426.9 ns held rf_en low only until 453.1 ns and ready until 484.4 ns, and a 25 ns low did the same. wake rising near a clock edge could leave rf_en or ready metastable, and every stop adds a burst-end transient at the switch.
     - medium
     - The wake clear also holds a two-flop release chain (rf_arm_meta, rf_armed) that shifts in a one on the gated clock, and rf_en is set only with rf_armed high. rf_en and ready leave their clear with D low, and metastability is confined to rf_arm_meta. A glitch stops the burst once, and it restarts on the third clock edge after wake returns at the earliest, with ready one edge later. The 1 ns wake bound of the flow covers the two new clear pins.
     - Sequencer bench cases wake_glitch, wake_glitch_long, wake_glitch_after_rf, wake_rise_before_edge, wake_rise_after_edge and clock_stop_before_sleep: 0 failed of 1105 checks in 22 cases (``make sequencer`` at revision ab6fd36); the RTL before the fix fails 6 of them. ``make flow`` at ab6fd36: 0.880 ns setup, 0.192 ns hold, no violation, 1.730 uA.
   * - X3
     - Independent review: a clock that stops after wake falls still leaves bias_en and drv_en on, so the macro draws 0.128 mA from vdig at ff_hot with the carrier stopped and 0.169 mA with it running, against the 5 uA of power-down.
     - low
     - None in the logic. The burst ends, which is what R14 asks. The Datasheet's wake-up timing says what a stopped clock leaves on and what it draws, and that clk must run until bias_en has fallen, four to five periods after wake falls, to reach power-down.
     - Sequencer bench cases clock_stop_after_sleep and clock_stop_mid_sleep check which enables stay on.
   * - X4
     - Independent review: the gate_cg stack from the common-gate gate bus up to metal5 carried the whole gate current (2.8 mA rms, no average) through 9 via1, 6 via2, 6 via3 and one via4 cut, 0.31 mA a via1 cut against the kit's 0.29 mA, and it was not in the strap table.
     - low
     - The stack is 2.8 by 2.14 um with two via4 cuts, and its cuts are a row of the strap table.
     - The Core layout page's strap table (scripts/strap_currents.py from the tx run at ff_hot): 48 via1, 30 via2, 30 via3 and 2 via4 cuts on gate_cg.
   * - K1
     - Independent review of the die's ground (it read the specification and the changed circuits and ran its own ngspice decks on the schematic core): the kit's res_generic_po model holds no contact heads, so the damping resistor (then w=16, l=1, 3.0 ohm) would carry 2 to 11 ohm more over the corners and the band impedance would pass the 2.4 ohm row at tt and ss_hot.
     - medium
     - The resistor is 40 um wide and 1.5 um long, and its heads are added through the model's r term (1.3 ohm with the kit's spread of poly heads).
     - Decoupling testbench at every corner: at most 2.03 ohm from 863 to 928 MHz, resonance 368 to 399 MHz, peak 6.8 ohm (``signoff sim signoff/slomar.toml decap`` at revision 4075f30's decoupling); 2.19 ohm at ss_hot with the review's highest head estimate.
   * - K2
     - Independent review of the die's ground: the kit's nfet_01v8 models leave the thin oxide's corner spread out, so the decoupling's capacitance is the same at every corner (a 3.4 % lower capacitance at ss_hot gives 2.08 ohm with 1 nH bonds in the reviewer's deck).
     - low
     - None. The row keeps 0.37 ohm to its 2.4 ohm limit at ss_hot.
     - Reviewer's decks only.
   * - K3
     - Independent review of the die's ground: the kit's models switch gate tunnelling off and make it fatal to switch on, so the sleep rows count nothing through 26,000 um2 of thin oxide at vdig.
     - low
     - None in the circuit. Written down in the Datasheet and on the pending list (decap_gate_leakage).
     - Not run.
   * - N1
     - Independent review of the rebuilt driver (it read the specification and the changed circuits and ran its own decks with the extracted core): a carrier that sticks high during the fade, once the header is off, leaves the limiter charged from a fading vdrv below its trip; gate_cs stays at 0.86 V for 84 ns with 32 mA in the switch at ff_hot, and on-times stretch to 2.6 to 2.7 ns at tt and ss_cold (common-gate Vds at most 1.77 V).
     - high
     - None yet. Charging the limiter from vdig, or latching its trip, is the review's suggestion.
     - Not run in the project's benches; open.
   * - N2
     - Independent review of the rebuilt driver: rst_n dropping drv_en and rf_en together clears the flip-flops while the fade still holds the request high, and the master's kick gives 1.988 V at ff_hot (1.978 V at ff_cold) on xsync1's pass gates.
     - high
     - The hold delay's resistor is 300 um long (12.5 ns at ff_cold), so the flip-flops are cleared 1.2 ns after bias-good has ended the request. A delay longer than the whole fade is untried.
     - Record rst_n asserted mid-burst at ff_cold: 2.000 V before the change (revision 4c1acc6), 1.967 to 1.968 V after it at all five reset phases. ff_hot, the reviewer's worst corner, is not run, since the records' configuration holds no ff_hot corner.
   * - N3
     - Independent review of the rebuilt driver: the same reset cuts the fade short, and into 50 ohm behind 2 pF the drain reaches -0.451 V at ff_cold.
     - high (rests on the reviewer's antenna model)
     - As N2.
     - Not run into 50 ohm behind 2 pF. The record into 50 ohm at ff_cold keeps the last drain peak at 0.66 to 0.77 of the steady one.
   * - N4
     - Independent review of the rebuilt driver: at ff_cold the limiter trips 72 to 124 ps before gate_cs falls on every pulse at 900 MHz with 50 % and 863 MHz with 55 % duty, so the limit, not the carrier, ends them.
     - medium
     - None. The limit is set by the stuck rows at ss_hot (Design failures, Limit long enough for the margin overstresses a stuck switch).
     - Limiter testbench: cut_pulses 16 and 17 at 863 and 900 MHz with 55 % duty at ff_cold, printed figure of the pending row limiter_margin_ff.
   * - N5
     - Independent review of the rebuilt driver: the limiter's timer nodes and the clock gate reach 1.953 to 1.972 V at ff, over the 1.95 V aim.
     - low
     - None yet.
     - Rows device_voltage_aim, device_voltage_aim_stuck and device_voltage_aim_burst, pending.
   * - N6
     - Independent review of the rebuilt driver: the first gate_cs pulse of a burst is short at tt, ss_hot and ss_cold (0.41 to 0.52 ns against 0.58 ns), because the latch's clock lags the carrier at the carrier gate, and at ss_cold the latch took 8 periods to write.
     - high
     - None yet.
     - Reviewer's decks; open.
   * - R15
     - Review of the package landing: the die's ground was ideal in every testbench. With vss returned through one 1 nH bond the burst at ff_cold reached 2.014 V on a synchroniser pass gate, and vdig rang to 1.929 V against the die's vss.
     - high
     - Every testbench returns the die's ground to the board through six bonds of 1 nH and 0.1 ohm, placed along the edge as vdig, vss, vss, drain, vss, series, vss, out, vss, vss and coupled by place. The switch's sources share the die's vss. The vdig decoupling is damped thin-oxide gate (R21).
     - Every row runs with the bonds. tx at ff_cold: 1.968 V (vds of the limiter's xlow_p) within the 1.98 V limit. The 1.95 V aim is missed by 18 mV and stays on the pending list (device_voltage_aim rows).
   * - R16
     - Review of the package landing: the drain and the mid node went to -0.419 V in the ring-down after a burst into a capacitive antenna, while drain_junction_off was judged on tx into 50 ohm only.
     - medium
     - The burst ends by fading. The header turns off when rf_en falls and the pulses go on from vdrv for about 17 ns, so the load's energy leaves over a dozen periods. The drain and mid junctions are judged on every burst and stuck run.
     - Rows antenna_junction_off, band_junction_off, duty_junction_off, pad_junction_off, stuck_junction_off and stuck_junction_off_slow: lowest -0.041 V (ff_cold, vswr 2:1), against -0.3 V.
   * - R17
     - Review of the package landing: the 'tool:' row core_wire_resistance rested on a wrong mechanism. The kit's combined models already hold each finger's path from its contact to its gate, so Magic's resistance extraction counts it twice.
     - medium
     - The merged core carries the straps as three lumped resistors from the resistance extraction with each finger's terminals shorted, written by make layout. The row gives both bounds.
     - Record Core with wire resistance (tx at ff_hot and ss_hot): 0.109 and 0.116 dB for the straps, 0.393 and 0.435 dB at the upper bound, which keeps 8.580 dBm at ss_hot. Pending row core_wire_resistance.
   * - R18
     - Review of the package landing: at ss_hot with 928 MHz and 55 % duty the limiter's slow clear gave irregular pulses, and duty_pout moved between runs of the same circuits.
     - low
     - The limiter's timer is cleared fully once the carrier has been low for a minimum time, so every normal pulse starts from vss. The README and the Datasheet are generated from the sign-off run.
     - Row edge_duty_pout (burst testbench at ss_hot, 928 MHz with 55 % duty at both pad capacitances, at least 8 dBm).
   * - R19
     - Review of the package landing: beyond vswr 2:1 the margin ends in the ring-down after the last pulse, 2.298 V on the common-gate device at vswr 3:1, 270 degrees, ff_cold.
     - medium
     - The fade at the burst's end (R16).
     - Not run. Rows at vswr 3:1 at eight phases are on the pending list (antenna_vswr_3).
   * - R20
     - Review of the package landing: the antenna, band and duty rows read the driver's peak in every case, so they show nothing of the switch.
     - low
     - The burst testbench prints the switch's own peak (switch_stress_v) beside the whole macro's, and the Datasheet's antenna table gives both.
     - Burst testbench: the switch peaks at 1.691 to 1.888 V over the 26 runs at ff_cold.
   * - R21
     - Review of the package landing: 100 pF of MIM on vdig against a 1 nH bond rang near 500 MHz with a Q near 30, and took 0.05 mm2.
     - medium
     - Thin-oxide gate capacitance, six direct and seven damped units of nfet_01v8 (w=1000 l=2 nf=200), with a res_generic_po branch in the damped half. 26,000 um2 of gate, about half the MIM's area.
     - Rows vdig_decap_impedance (2.03 ohm at worst from 863 to 928 MHz), vdig_loop_resonance (368 to 399 MHz) and vdig_loop_peak (6.75 ohm). vdig in tx at ff_cold stays between 1.877 and 1.902 V.
   * - G1
     - Review of the ground and driver plan: decoupling sized from the driver's charge per cycle (about 40 pF) resonates with the bonds near 670 MHz and amplifies the ground's bounce onto vdig in the band.
     - high
     - As R21. The decoupling keeps the impedance of 100 pF of MIM in the band, with its resonance below 400 MHz and damped.
     - As R21.
   * - G2
     - Review of the ground and driver plan: a carrier that rises again 0.35 to 0.55 ns into a low phase, after the minimum-low-time qualifier has passed, and then sticks, takes the whole limit, and the stuck testbench held only from 0.22 ns.
     - high
     - The stuck testbench also holds from 0.3, 0.4 and 0.5 ns into a low phase, and the stuck rows set the limit. The cut count is printed, and becomes a row only once the stuck rows are met with a limit that gives the margin.
     - Rows stuck_device_voltage (1.9675 V at ff_cold) and stuck_device_voltage_slow (1.892 V) over the four holds. Limiter testbench cut counts in the pending row limiter_margin_ff.
   * - G3
     - Review of the ground and driver plan: coupling only the bonds of one ground hides the series and output bonds' carrier current coupled into a neighbouring vdig bond.
     - medium
     - Every bond couples to its neighbours by 0.3 and to its second neighbours by 0.15, whatever its net. vdig sits at the end of the row, two places from the drain bond and with ground bonds between it and the series and output bonds.
     - Every testbench, through the package netlist.
   * - G4
     - Review of the ground and driver plan: 60 ps gate_cs edges at ss need about 4.3 mW at tt and give 43 ps edges at ff_cold, against the 3 mW budget and the 1.95 V aim.
     - medium
     - The budget and the aim rule the driver, and faster edges are recorded as attempts.
     - Rows driver_power_budget (4.36 mW at tt) and driver_edge_budget (153.6 ps at the slow corners), both pending with their attempts.
   * - G5
     - Review of the ground and driver plan: the new runs would take the sign-off past 15 minutes on 8 cores.
     - medium
     - The carrier cases run on the short limiter deck at ff_cold and ff_hot only.
     - CI wall time on a clean clone (README).
   * - L1
     - At ss_cold the latch missed 0.50 ns low phases, so 55 % duty sent nothing, and 4 of 40 mismatch samples at 50 % passed no pulse.
     - high
     - Wider latch and master pass pfets, wide flip-flop output.
     - duty_pout_cold, band_pout_cold, burst_start_mismatch.
   * - Q1
     - On vdig the sequencer's kit cells put 2.50 V across an off pfet at ff_cold, from inner stack nodes kicked above the supply.
     - high
     - Cells on vseq from an lvt follower, bleeder and MIM.
     - device_voltage_gates, seq_supply_floor.
