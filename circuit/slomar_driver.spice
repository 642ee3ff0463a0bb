* logic gates
* The carrier-rate gates are built here with junction areas on every device.
* Without drain area a stack node has no capacitance and the carrier edges
* kick it well past vdig.

.subckt slomar_driver_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt slomar_driver_inv_wide a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt slomar_driver_inv_strong a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt slomar_driver_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast limiter reset
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow input next to the rail
xstack_c stack vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ keeps input kicks off the stack node
.ends

.subckt slomar_driver_nor2 a b y vdd vss
xpb stack b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow input next to the rail
xpa y a stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstack_c stack vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ keeps input kicks off the stack node
.ends

* clock input gate, sizes of the small inverter
.subckt slomar_driver_nand2_small a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable next to the rail
xstack_c stack vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ keeps carrier kicks off the stack node
.ends

* passes a to y while on is high
* Equal halves, so the two clock phases inject nearly equal and opposite charge.
.subckt slomar_driver_pass a y on on_b vdd vss
xp y on_b a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y on a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* the same with a wider pfet half, for a node that must rise within the low phase at ss_cold
.subckt slomar_driver_pass_rise a y on on_b vdd vss
xp y on_b a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y on a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* keeper, drives y with the inverse of a while on is high
* A static inverter and a long pass gate, so no stack node is left floating
* and the pass gate sets the weakness.
.subckt slomar_driver_keeper a y on on_b vdd vss
xp a_b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn a_b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_p y on_b a_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, overdriven by the input pass gate
xpass_n y on a_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, overdriven by the input pass gate
xa_b_c a_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ clock feedthrough from the pass gate
.ends

* rising-edge flip-flop, q low while clear is high
* The clear forces master and slave into the states that a low d leaves, so
* neither toggles with the carrier while cleared.
.subckt slomar_driver_dff clk clk_b d clear clear_b q vdd vss
xmaster_pass d master clk_b clk vdd vss slomar_driver_pass_rise
xmaster_nand master clear_b master_b vdd vss slomar_driver_nand2
xmaster_keep master_b master clk clk_b vdd vss slomar_driver_keeper
xslave_pass master_b slave clk clk_b vdd vss slomar_driver_pass
xslave_nor slave clear slave_b vdd vss slomar_driver_nor2
xslave_keep slave_b slave clk_b clk vdd vss slomar_driver_keeper

* storage loads
* The MIM loads keep clock feedthrough on the storage nodes near 30 mV.
xmaster_c master vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smaller than the slave's, so request charges it within the low phase at ss_cold
xslave_c slave vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xq_c q vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xq_b_c q_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ holds the slave_b kick through xout1 off q_b

* output buffer
* Two inverters delay q so that the next stage has closed before q moves.
xout1 slave_b q_b vdd vss slomar_driver_inv
xout2 q_b q vdd vss slomar_driver_inv_wide $ holds q near vdig while it charges the next stage's storage node
.ends

* latch transparent while clk is low
.subckt slomar_driver_latch clk clk_b d q vdd vss
* The nfet half opens first and kicks a high store upward, so the load sets that kick
* and the wider pfet half charges the load within the low phase at ss_cold.
xpass_p store clk d vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ writes the store and turns the keeper within a 0.4 ns low phase at ss_cold
xpass_n store clk_b d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv store store_b vdd vss slomar_driver_inv_wide $ store_b must turn before the keeper closes, in the 0.39 ns low phase at 928 MHz with 55 % duty at ss_hot
xkeep store_b store clk clk_b vdd vss slomar_driver_keeper
xstore_c store vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xout_p q store_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 $ holds gate_en against the carrier gate's kicks
xout_n q store_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* carrier gate
* The carrier device sits next to vss, so the stack node moves with y and no
* device sees more than the supply. The tie holds the stack between bursts.
.subckt slomar_driver_carrier_gate carrier enable idle y vdd vss
xpc y carrier vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sets the fall side of the duty
xpe y enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds y against carrier kicks between bursts, half the old width so y kicks enable less
xne y enable stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two high, drives chain1
xnc stack carrier vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two high, drives chain1
xtie stack idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack_c stack vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds the stack when the burst ends
.ends

.subckt slomar_driver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss

* hold delay
* The falling edge of drv_en reaches the header and the clamp about 12 ns (ff_cold) to 24 ns (ss_cold) late
* through a starved pull-up, so a pulse held by the latch and the load's ring-down
* finish first. The rising edge acts at once, and hold_b then falls over a few
* ns so that the header charges vdrv without ringing vdig through its bond wire.
xhold_p hold_top drv_en vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only charges hold_rc
xhold_r hold_top hold_rc vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 12 ns at ff_cold with hold_c, so a reset that drops drv_en with rf_en clears the flip-flops after bias-good has ended the request
xhold_n hold_rc drv_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release on rising drv_en
xhold_c hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF
xhold_i1 hold_rc vss vss vdig vdig en_hold sky130_fd_sc_hd__inv_1
xhold_up hold_b en_hold vdig vdig sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header off and clamps on at once
xhold_down hold_b en_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ soft start, vdrv charges over a few ns

* bias good
* The poly load holds the trip on vcg as vdig falls. While bias_good is low the long
* pfet feeds the diode node, so good_x regenerates as it trips and the edge stays
* sharp however slowly vcg moves. The rising trip is the higher one.
xgood_r vdig good_x vss sky130_fd_pr__res_high_po w=0.35 l=700 $ trips near 1.29 V at ss_cold and 1.17 V at ff_cold, falling
xgood_fb good_s bias_good en_hold vdig sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 uA, 40 to 60 mV of hysteresis; fed from en_hold, so none in sleep
xgood_n1 good_x vcg good_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgood_n2 good_s good_s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode sets the trip
xgood_sc good_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the vcg and bias_good edges from pulling the diode node below vss
xgood_i good_x vss vss vdig vdig bias_good sky130_fd_sc_hd__inv_1
xenable_r rf_en enable_slow vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, slows the buffer's edge so it kicks request_b less
xgood_nand enable_late bias_good request_b vdig vss slomar_driver_nand2
xgood_nc request_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs the rf_en edge
xgood_inv request_b request vdig vss slomar_driver_inv
xgood_c request vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs clock feedthrough

* burst end
* When rf_en falls the header turns off at once, while enable_late holds the request for
* about 17 ns more. The pulses go on from vdrv as its decoupling empties, so the load's
* energy leaves over a dozen periods and the drain does not ring below vss into a
* capacitive antenna. The header turns on again once the latch has closed. A fall of
* bias_good still closes the latch after two carrier periods.
xlate_p late_top enable_slow vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only charges late_rc
xlate_r late_top late_rc vss sky130_fd_pr__res_high_po w=0.35 l=400 $ about 17 ns with late_c at ff_cold
xlate_n late_rc enable_slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release on rising rf_en
xlate_c late_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlate_i late_rc vss vss vdig vdig enable_late sky130_fd_sc_hd__inv_1
xfade_i enable_slow vss vss vdig vdig enable_b sky130_fd_sc_hd__inv_1
xfade_r gate_en gate_en_slow vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm; gate_en's first rise overshoots vdig and pulled the stack below vss
xfade_nand enable_b gate_en_slow fade_b vdig vss slomar_driver_nand2 $ gate_en next to the rail, so its edges do not kick the stack node below vss
xfade_c fade_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs the gate_en edge
xhead_up header_g en_hold vdig vdig sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header off at once
xhead_fade header_g fade_b vdig vdig sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow, so the header's gate edge kicks en_hold little
xhead_stop header_g fade_b head_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhead_stack_c head_stack vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ holds the stack node against the fade_b edge
xhead_down head_stack en_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ soft start next to the rail, so it holds the stack node when fade_b falls

* carrier input
* The poly resistor slows the carrier edges at the gate inputs, which keeps
* their feedthrough onto vdig nodes within the device voltage limit.
xinput_r rf_in carrier vss sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kohm

* synchroniser and gating latch
* The first clock gate is held by en_hold, so a carrier that runs while the
* driver is off clocks nothing. Both clock phases come from small gates, so
* their edges match and stay slow.
xclock1 carrier en_hold clock_b vdig vss slomar_driver_nand2_small
xclock2 clock_b clock vdig vss slomar_driver_inv
xsync1 clock clock_b request hold_b en_hold sync1 vdig vss slomar_driver_dff
xsync2 clock clock_b sync1 hold_b en_hold sync2 vdig vss slomar_driver_dff
xlatch clock clock_b sync2 gate_en vdig vss slomar_driver_latch
xlimit_en gate_en gate_en_b vdig vss slomar_driver_inv_wide
xlimit_ec gate_en_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs edge feedthrough

* carrier gate
xgate carrier gate_en gate_en_b carrier_b vdig vss slomar_driver_carrier_gate
xgate_c carrier_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ absorbs carrier feedthrough

* on-time limiter
* limit_rc charges from vdrv while drive is low, that is through each gate_cs pulse. Once
* it trips, the pull-down on chain1 overrides the chain's first pfet until limit_rc is
* cleared, so a pulse that the limiter has ended stays ended while the carrier is held
* high. limit_rc is cleared only while low_ok is high, from the minimum low time into a
* low phase until the carrier rises again, so every normal pulse starts from vss, and a
* carrier that rises again early finds limit_rc still charged and closes the switch only
* briefly.
xlimit_r vdrv limit_top vss sky130_fd_pr__res_high_po w=0.35 l=5.4 $ the stuck rows at ss set the limit
xlimit_p limit_rc drive limit_top vdrv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, so that its turn-on adds little to the limit at ss
xlimit_c vdig limit_rc vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate capacitance, whose corners spread less than a mim's
xlimit_clear limit_rc low_ok vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears within 40 ps at ss_hot
xlimit_dummy limit_rc low_ok_b limit_rc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cancels the clear's gate kick on limit_rc
xlimit_i1_p limit_x limit_rc vdig vdig sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit_i1_n limit_x limit_rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_i2_p limit_trip limit_x vdig vdig sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlimit_i2_n limit_trip limit_x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, holds limit_trip at vss when xlimit_cut's overlap kicks it as chain1 falls
xlimit_trip_c limit_trip vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs the limit_x edge when the clear empties limit_rc
xlimit_cut chain1 limit_trip vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ outruns the chain's first pfet

* minimum low time
* low_rc is precharged while the carrier is high and discharged through the poly resistor
* while it is low. low_ok rises 0.25 ns (ff_cold) to 0.33 ns (ss_hot) after carrier_b,
* later than a carrier that rises again 0.22 ns into its low phase (carrier_b high for
* 0.18 ns at ff_cold) and before the shortest normal low phase ends (928 MHz at 55 %,
* carrier_b high for 0.42 ns at ss_hot). The gate capacitance on low_rc has a thinner
* oxide at ff, which offsets part of the resistor's spread.
xlow_p low_rc carrier_b vdig vdig sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow precharge, or its edge kicks low_wait above vdig
xlow_n low_rc carrier_b low_bottom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlow_r low_bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=1.5
xlow_c vss low_rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_cm low_rc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ holds low_rc near vss against the carrier_b edge, where the gate capacitance is small
xlow_sense_p low_wait low_rc vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, to drive its load fast at ss_hot
xlow_sense_n low_wait low_rc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlow_wait_c low_wait vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs the low_rc edge
xlow_nand_pa low_ok_b low_wait vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_nand_pb low_ok_b carrier_b vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlow_nand_na low_ok_b low_wait low_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlow_nand_nb low_stack carrier_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carrier_b next to the rail, so low_ok falls as the carrier rises
xlow_stack_c low_stack vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ keeps the carrier_b edge off the stack node
xlow_ok_bc low_ok_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs the low_wait edge
xlow_ok_p low_ok low_ok_b vdig vdig sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_ok_n low_ok low_ok_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tapered chain on vdrv
xchain1_p chain1 carrier_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ narrower than the taper, to bring the duty at gate_cs near 50 %
xchain1_n chain1 carrier_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide to balance the duty
xchain2_p drive chain1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ taper 2.6 into the last inverter
xchain2_n drive chain1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ taper 2.6 into the last inverter

* header and decoupling
xheader vdrv header_g vdig vdig sky130_fd_pr__pfet_01v8_hvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=126 ps=132 $ hvt for sleep leakage, wide for the average current
xdecap1 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ about 3.3 pF each, 20 pF in all
xdecap2 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap3 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap4 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap5 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap6 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* off clamps
xclamp gate_cs hold_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds gate_cs against leakage only
xdrain vdrv hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties vdrv within 40 ns

* estimated wire loads
cwire_hold_rc hold_rc vss 1f
cwire_en_hold en_hold vss 4f
cwire_hold_b hold_b vss 5f
cwire_good_x good_x vss 1f
cwire_bias_good bias_good vss 1f
cwire_request request vss 2f
cwire_enable_slow enable_slow vss 1f
cwire_enable_late enable_late vss 1f
cwire_fade_b fade_b vss 1f
cwire_header_g header_g vss 5f
cwire_carrier carrier vss 4f
cwire_clock_b clock_b vss 4f
cwire_clock clock vss 4f
cwire_sync1 sync1 vss 2f
cwire_sync2 sync2 vss 2f
cwire_gate_en gate_en vss 3f
cwire_gate_en_b gate_en_b vss 2f
cwire_carrier_b carrier_b vss 3f
cwire_limit_rc limit_rc vss 1f
cwire_limit_x limit_x vss 1f
cwire_limit_trip limit_trip vss 2f
cwire_low_rc low_rc vss 1f
cwire_low_wait low_wait vss 1f
cwire_low_ok low_ok vss 2f
cwire_chain1 chain1 vss 3f
cwire_drive drive vss 5f

.ends
