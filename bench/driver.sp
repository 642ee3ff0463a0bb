slomar driver bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/slomar_driver.spice

.param vdd=1.0 vdig=1.8
.param period=1.111111n

* supplies through bond wires, 100 pF of MIM on each as at the top level
vsupply_dig supply_dig 0 {vdig}
rbond_dig supply_dig bond_dig 0.1
lbond_dig bond_dig vdig 1n
xdecap_dig1 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig2 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig3 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig4 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig5 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dd1 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dd2 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dd3 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dd4 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dd5 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vsupply_dd supply_dd 0 {vdd}
rbond_dd supply_dd bond_dd 0.1
lbond_dd bond_dd vdd 1n
vsupply_seq vseq 0 {vdig}
vlevel rail_level 0 {vdig}

* carrier, its run window and the stuck-high windows
vcarrier carrier 0 pulse(0 {vdig} 0 100p 100p {period/2-100p} {period})
vrun run 0 pwl(0 0 30n 0 30.1n 1 250.8n 1 250.9n 0)
vstuck stuck 0 pwl(0 0 150.2n 0 150.3n {vdig} 160.2n {vdig} 160.3n 0 400n 0 400.1n {vdig})
brf rf_source 0 v = max(v(carrier)*v(run), v(stuck))
rrf rf_source rf_in 50

* enables from the sequencer through kit buffers
venable_drv drv_seq 0 pwl(0 0 20n 0 20.5n {vdig} 216.25n {vdig} 216.75n 0)
venable_rf rf_seq 0 pwl(0 0 82.5n 0 83n {vdig} 185n {vdig} 185.5n 0)
xbuf_drv drv_seq 0 0 vseq vseq drv_en sky130_fd_sc_hd__buf_2
xbuf_rf rf_seq 0 0 vseq vseq rf_en sky130_fd_sc_hd__buf_2

* common-gate bias at its low end, cleared one step after drv_en
vbias bias_source 0 pwl(0 0 10n 1.30 247.5n 1.30 248n 0)
rbias bias_source vcg 50

xdut rf_in rf_en drv_en vcg drive gate_cs vdrv vdig 0 slomar_driver

* last driver inverter of the core
xlast_p gate_cs drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xlast_n gate_cs drive 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* common-source switch, 8 instances
rload vdd switch_drain 10
xswitch1 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch2 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch3 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch4 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch5 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch6 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch7 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch8 switch_drain gate_cs 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66

* duty flag, smooth to keep the step control calm
bduty duty_flag 0 v = 0.5*(1+tanh(40*(v(gate_cs)-{vdig/2})/{vdig}))

.save v(rail_level) v(gate_cs) v(rf_in) v(drive) v(vdrv) v(vdig) v(vdd) v(switch_drain) v(rf_en) v(drv_en) v(vcg) v(duty_flag) i(vsupply_dig)
.save v(xdut.bias_good) v(xdut.carrier) v(xdut.carrier_b) v(xdut.chain1) v(xdut.clock) v(xdut.clock_b) v(xdut.en_hold) v(xdut.enable) v(xdut.enable_top) v(xdut.gate_en) v(xdut.gate_en_b) v(xdut.good_s) v(xdut.good_x) v(xdut.hold_b) v(xdut.hold_rc) v(xdut.hold_top) v(xdut.limit_rc) v(xdut.limit_top) v(xdut.limit_trip) v(xdut.limit_x) v(xdut.pulse_b) v(xdut.request) v(xdut.request_b) v(xdut.sync1) v(xdut.sync2) v(xdut.xgate.stack) v(xdut.xgood_nand.stack) v(xdut.xlatch.store) v(xdut.xlatch.store_b) v(xdut.xlatch.xkeep.a_b) v(xdut.xlimit_g.stack) v(xdut.xsync1.master) v(xdut.xsync1.master_b) v(xdut.xsync1.q_b) v(xdut.xsync1.slave) v(xdut.xsync1.slave_b) v(xdut.xsync1.xmaster_keep.a_b) v(xdut.xsync1.xmaster_nand.stack) v(xdut.xsync1.xslave_keep.a_b) v(xdut.xsync1.xslave_nor.stack) v(xdut.xsync2.master) v(xdut.xsync2.master_b) v(xdut.xsync2.q_b) v(xdut.xsync2.slave) v(xdut.xsync2.slave_b) v(xdut.xsync2.xmaster_keep.a_b) v(xdut.xsync2.xmaster_nand.stack) v(xdut.xsync2.xslave_keep.a_b) v(xdut.xsync2.xslave_nor.stack)
.tran 2p 500n 0 5p

.control
run
let rail = v(rail_level)[1]
let half = rail/2
let low_level = 0.1*rail
let high_level = 0.9*rail

* steady transmission, 20 whole periods
meas tran duty_avg avg v(duty_flag) from=120n to=142.2222n
meas tran rise_s trig v(gate_cs) val=$&low_level rise=1 td=120n targ v(gate_cs) val=$&high_level rise=1 td=120n
meas tran fall_s trig v(gate_cs) val=$&high_level fall=1 td=120n targ v(gate_cs) val=$&low_level fall=1 td=120n
meas tran supply_a avg i(vsupply_dig) from=120n to=142.2222n
let duty_pct = 100*duty_avg
let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let power_mw = -1e3*rail*supply_a

* carrier held high from 150.2 ns
meas tran stuck_s trig v(gate_cs) val=$&half rise=1 td=149.9n targ v(gate_cs) val=$&half fall=1 td=149.9n
meas tran stuck_peak_v max v(gate_cs) from=152n to=160n
let stuck_pulse_ns = 1e9*stuck_s
meas tran pulse_s trig v(gate_cs) val=$&half rise=1 td=130n targ v(gate_cs) val=$&half fall=1 td=130n
let pulse_ns = 1e9*pulse_s
let limit_margin_ns = stuck_pulse_ns - pulse_ns

* sleep with the carrier low, then held high
meas tran sleep_low_a avg i(vsupply_dig) from=380n to=400n
meas tran sleep_high_a avg i(vsupply_dig) from=480n to=500n
let leakage_low_ua = -1e6*sleep_low_a
let leakage_high_ua = -1e6*sleep_high_a
let leakage_ua = leakage_low_ua
if leakage_high_ua > leakage_low_ua
  let leakage_ua = leakage_high_ua
end

* device stress
* Largest |Vds|, |Vgs| or |Vdg| over the whole run, taken over the terminal
* nodes of every MOS in slomar_driver (own gates, flip-flops and latch, hold and
* bias-good devices, the two kit inverters, limiter, chain, header, decoupling
* and clamps) and of the stand-in inverter and switch. The sequencer buffers
* are left out.
let stress_all = vector(210)
let stress_all[0] = vecmax(abs(v(vdig)-v(xdut.hold_top)))
let stress_all[1] = vecmax(abs(v(drv_en)-v(vdig)))
let stress_all[2] = vecmax(abs(v(drv_en)-v(xdut.hold_top)))
let stress_all[3] = vecmax(abs(v(xdut.hold_rc)))
let stress_all[4] = vecmax(abs(v(drv_en)))
let stress_all[5] = vecmax(abs(v(drv_en)-v(xdut.hold_rc)))
let stress_all[6] = vecmax(abs(v(vdig)-v(xdut.en_hold)))
let stress_all[7] = vecmax(abs(v(vdig)-v(xdut.hold_rc)))
let stress_all[8] = vecmax(abs(v(xdut.en_hold)-v(xdut.hold_rc)))
let stress_all[9] = vecmax(abs(v(xdut.en_hold)))
let stress_all[10] = vecmax(abs(v(vdig)-v(xdut.hold_b)))
let stress_all[11] = vecmax(abs(v(xdut.en_hold)-v(xdut.hold_b)))
let stress_all[12] = vecmax(abs(v(xdut.hold_b)))
let stress_all[13] = vecmax(abs(v(vdig)-v(xdut.good_x)))
let stress_all[14] = vecmax(abs(v(vdig)))
let stress_all[15] = vecmax(abs(v(xdut.good_x)))
let stress_all[16] = vecmax(abs(v(xdut.good_s)-v(xdut.good_x)))
let stress_all[17] = vecmax(abs(v(vcg)-v(xdut.good_s)))
let stress_all[18] = vecmax(abs(v(vcg)-v(xdut.good_x)))
let stress_all[19] = vecmax(abs(v(xdut.good_s)))
let stress_all[20] = vecmax(abs(v(vdig)-v(xdut.bias_good)))
let stress_all[21] = vecmax(abs(v(xdut.bias_good)-v(xdut.good_x)))
let stress_all[22] = vecmax(abs(v(xdut.bias_good)))
let stress_all[23] = vecmax(abs(v(vdig)-v(xdut.request_b)))
let stress_all[24] = vecmax(abs(v(rf_en)-v(vdig)))
let stress_all[25] = vecmax(abs(v(rf_en)-v(xdut.request_b)))
let stress_all[26] = vecmax(abs(v(xdut.bias_good)-v(xdut.request_b)))
let stress_all[27] = vecmax(abs(v(xdut.request_b)-v(xdut.xgood_nand.stack)))
let stress_all[28] = vecmax(abs(v(rf_en)-v(xdut.xgood_nand.stack)))
let stress_all[29] = vecmax(abs(v(xdut.xgood_nand.stack)))
let stress_all[30] = vecmax(abs(v(xdut.bias_good)-v(xdut.xgood_nand.stack)))
let stress_all[31] = vecmax(abs(v(vdig)-v(xdut.request)))
let stress_all[32] = vecmax(abs(v(xdut.request)-v(xdut.request_b)))
let stress_all[33] = vecmax(abs(v(xdut.request)))
let stress_all[34] = vecmax(abs(v(xdut.request_b)))
let stress_all[35] = vecmax(abs(v(vdig)-v(xdut.clock_b)))
let stress_all[36] = vecmax(abs(v(vdig)-v(xdut.carrier)))
let stress_all[37] = vecmax(abs(v(xdut.carrier)-v(xdut.clock_b)))
let stress_all[38] = vecmax(abs(v(xdut.clock_b)))
let stress_all[39] = vecmax(abs(v(xdut.carrier)))
let stress_all[40] = vecmax(abs(v(vdig)-v(xdut.clock)))
let stress_all[41] = vecmax(abs(v(xdut.clock)-v(xdut.clock_b)))
let stress_all[42] = vecmax(abs(v(xdut.clock)))
let stress_all[43] = vecmax(abs(v(xdut.request)-v(xdut.xsync1.master)))
let stress_all[44] = vecmax(abs(v(xdut.clock)-v(xdut.request)))
let stress_all[45] = vecmax(abs(v(xdut.clock)-v(xdut.xsync1.master)))
let stress_all[46] = vecmax(abs(v(xdut.clock_b)-v(xdut.request)))
let stress_all[47] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync1.master)))
let stress_all[48] = vecmax(abs(v(vdig)-v(xdut.xsync1.master_b)))
let stress_all[49] = vecmax(abs(v(vdig)-v(xdut.xsync1.master)))
let stress_all[50] = vecmax(abs(v(xdut.xsync1.master)-v(xdut.xsync1.master_b)))
let stress_all[51] = vecmax(abs(v(xdut.en_hold)-v(xdut.xsync1.master_b)))
let stress_all[52] = vecmax(abs(v(xdut.xsync1.master_b)-v(xdut.xsync1.xmaster_nand.stack)))
let stress_all[53] = vecmax(abs(v(xdut.xsync1.master)-v(xdut.xsync1.xmaster_nand.stack)))
let stress_all[54] = vecmax(abs(v(xdut.xsync1.xmaster_nand.stack)))
let stress_all[55] = vecmax(abs(v(xdut.en_hold)-v(xdut.xsync1.xmaster_nand.stack)))
let stress_all[56] = vecmax(abs(v(vdig)-v(xdut.xsync1.xmaster_keep.a_b)))
let stress_all[57] = vecmax(abs(v(xdut.xsync1.master_b)-v(xdut.xsync1.xmaster_keep.a_b)))
let stress_all[58] = vecmax(abs(v(xdut.xsync1.xmaster_keep.a_b)))
let stress_all[59] = vecmax(abs(v(xdut.xsync1.master_b)))
let stress_all[60] = vecmax(abs(v(xdut.xsync1.master)-v(xdut.xsync1.xmaster_keep.a_b)))
let stress_all[61] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync1.xmaster_keep.a_b)))
let stress_all[62] = vecmax(abs(v(xdut.clock)-v(xdut.xsync1.xmaster_keep.a_b)))
let stress_all[63] = vecmax(abs(v(xdut.xsync1.master_b)-v(xdut.xsync1.slave)))
let stress_all[64] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync1.master_b)))
let stress_all[65] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync1.slave)))
let stress_all[66] = vecmax(abs(v(xdut.clock)-v(xdut.xsync1.master_b)))
let stress_all[67] = vecmax(abs(v(xdut.clock)-v(xdut.xsync1.slave)))
let stress_all[68] = vecmax(abs(v(vdig)-v(xdut.xsync1.xslave_nor.stack)))
let stress_all[69] = vecmax(abs(v(xdut.hold_b)-v(xdut.xsync1.xslave_nor.stack)))
let stress_all[70] = vecmax(abs(v(xdut.xsync1.slave_b)-v(xdut.xsync1.xslave_nor.stack)))
let stress_all[71] = vecmax(abs(v(xdut.xsync1.slave)-v(xdut.xsync1.xslave_nor.stack)))
let stress_all[72] = vecmax(abs(v(xdut.xsync1.slave)-v(xdut.xsync1.slave_b)))
let stress_all[73] = vecmax(abs(v(xdut.xsync1.slave_b)))
let stress_all[74] = vecmax(abs(v(xdut.xsync1.slave)))
let stress_all[75] = vecmax(abs(v(xdut.hold_b)-v(xdut.xsync1.slave_b)))
let stress_all[76] = vecmax(abs(v(vdig)-v(xdut.xsync1.xslave_keep.a_b)))
let stress_all[77] = vecmax(abs(v(vdig)-v(xdut.xsync1.slave_b)))
let stress_all[78] = vecmax(abs(v(xdut.xsync1.slave_b)-v(xdut.xsync1.xslave_keep.a_b)))
let stress_all[79] = vecmax(abs(v(xdut.xsync1.xslave_keep.a_b)))
let stress_all[80] = vecmax(abs(v(xdut.xsync1.slave)-v(xdut.xsync1.xslave_keep.a_b)))
let stress_all[81] = vecmax(abs(v(xdut.clock)-v(xdut.xsync1.xslave_keep.a_b)))
let stress_all[82] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync1.xslave_keep.a_b)))
let stress_all[83] = vecmax(abs(v(vdig)-v(xdut.xsync1.q_b)))
let stress_all[84] = vecmax(abs(v(xdut.xsync1.q_b)-v(xdut.xsync1.slave_b)))
let stress_all[85] = vecmax(abs(v(xdut.xsync1.q_b)))
let stress_all[86] = vecmax(abs(v(vdig)-v(xdut.sync1)))
let stress_all[87] = vecmax(abs(v(xdut.sync1)-v(xdut.xsync1.q_b)))
let stress_all[88] = vecmax(abs(v(xdut.sync1)))
let stress_all[89] = vecmax(abs(v(xdut.sync1)-v(xdut.xsync2.master)))
let stress_all[90] = vecmax(abs(v(xdut.clock)-v(xdut.sync1)))
let stress_all[91] = vecmax(abs(v(xdut.clock)-v(xdut.xsync2.master)))
let stress_all[92] = vecmax(abs(v(xdut.clock_b)-v(xdut.sync1)))
let stress_all[93] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync2.master)))
let stress_all[94] = vecmax(abs(v(vdig)-v(xdut.xsync2.master_b)))
let stress_all[95] = vecmax(abs(v(vdig)-v(xdut.xsync2.master)))
let stress_all[96] = vecmax(abs(v(xdut.xsync2.master)-v(xdut.xsync2.master_b)))
let stress_all[97] = vecmax(abs(v(xdut.en_hold)-v(xdut.xsync2.master_b)))
let stress_all[98] = vecmax(abs(v(xdut.xsync2.master_b)-v(xdut.xsync2.xmaster_nand.stack)))
let stress_all[99] = vecmax(abs(v(xdut.xsync2.master)-v(xdut.xsync2.xmaster_nand.stack)))
let stress_all[100] = vecmax(abs(v(xdut.xsync2.xmaster_nand.stack)))
let stress_all[101] = vecmax(abs(v(xdut.en_hold)-v(xdut.xsync2.xmaster_nand.stack)))
let stress_all[102] = vecmax(abs(v(vdig)-v(xdut.xsync2.xmaster_keep.a_b)))
let stress_all[103] = vecmax(abs(v(xdut.xsync2.master_b)-v(xdut.xsync2.xmaster_keep.a_b)))
let stress_all[104] = vecmax(abs(v(xdut.xsync2.xmaster_keep.a_b)))
let stress_all[105] = vecmax(abs(v(xdut.xsync2.master_b)))
let stress_all[106] = vecmax(abs(v(xdut.xsync2.master)-v(xdut.xsync2.xmaster_keep.a_b)))
let stress_all[107] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync2.xmaster_keep.a_b)))
let stress_all[108] = vecmax(abs(v(xdut.clock)-v(xdut.xsync2.xmaster_keep.a_b)))
let stress_all[109] = vecmax(abs(v(xdut.xsync2.master_b)-v(xdut.xsync2.slave)))
let stress_all[110] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync2.master_b)))
let stress_all[111] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync2.slave)))
let stress_all[112] = vecmax(abs(v(xdut.clock)-v(xdut.xsync2.master_b)))
let stress_all[113] = vecmax(abs(v(xdut.clock)-v(xdut.xsync2.slave)))
let stress_all[114] = vecmax(abs(v(vdig)-v(xdut.xsync2.xslave_nor.stack)))
let stress_all[115] = vecmax(abs(v(xdut.hold_b)-v(xdut.xsync2.xslave_nor.stack)))
let stress_all[116] = vecmax(abs(v(xdut.xsync2.slave_b)-v(xdut.xsync2.xslave_nor.stack)))
let stress_all[117] = vecmax(abs(v(xdut.xsync2.slave)-v(xdut.xsync2.xslave_nor.stack)))
let stress_all[118] = vecmax(abs(v(xdut.xsync2.slave)-v(xdut.xsync2.slave_b)))
let stress_all[119] = vecmax(abs(v(xdut.xsync2.slave_b)))
let stress_all[120] = vecmax(abs(v(xdut.xsync2.slave)))
let stress_all[121] = vecmax(abs(v(xdut.hold_b)-v(xdut.xsync2.slave_b)))
let stress_all[122] = vecmax(abs(v(vdig)-v(xdut.xsync2.xslave_keep.a_b)))
let stress_all[123] = vecmax(abs(v(vdig)-v(xdut.xsync2.slave_b)))
let stress_all[124] = vecmax(abs(v(xdut.xsync2.slave_b)-v(xdut.xsync2.xslave_keep.a_b)))
let stress_all[125] = vecmax(abs(v(xdut.xsync2.xslave_keep.a_b)))
let stress_all[126] = vecmax(abs(v(xdut.xsync2.slave)-v(xdut.xsync2.xslave_keep.a_b)))
let stress_all[127] = vecmax(abs(v(xdut.clock)-v(xdut.xsync2.xslave_keep.a_b)))
let stress_all[128] = vecmax(abs(v(xdut.clock_b)-v(xdut.xsync2.xslave_keep.a_b)))
let stress_all[129] = vecmax(abs(v(vdig)-v(xdut.xsync2.q_b)))
let stress_all[130] = vecmax(abs(v(xdut.xsync2.q_b)-v(xdut.xsync2.slave_b)))
let stress_all[131] = vecmax(abs(v(xdut.xsync2.q_b)))
let stress_all[132] = vecmax(abs(v(vdig)-v(xdut.sync2)))
let stress_all[133] = vecmax(abs(v(xdut.sync2)-v(xdut.xsync2.q_b)))
let stress_all[134] = vecmax(abs(v(xdut.sync2)))
let stress_all[135] = vecmax(abs(v(xdut.sync2)-v(xdut.xlatch.store)))
let stress_all[136] = vecmax(abs(v(xdut.clock)-v(xdut.sync2)))
let stress_all[137] = vecmax(abs(v(xdut.clock)-v(xdut.xlatch.store)))
let stress_all[138] = vecmax(abs(v(xdut.clock_b)-v(xdut.sync2)))
let stress_all[139] = vecmax(abs(v(xdut.clock_b)-v(xdut.xlatch.store)))
let stress_all[140] = vecmax(abs(v(vdig)-v(xdut.xlatch.store_b)))
let stress_all[141] = vecmax(abs(v(vdig)-v(xdut.xlatch.store)))
let stress_all[142] = vecmax(abs(v(xdut.xlatch.store)-v(xdut.xlatch.store_b)))
let stress_all[143] = vecmax(abs(v(xdut.xlatch.store_b)))
let stress_all[144] = vecmax(abs(v(xdut.xlatch.store)))
let stress_all[145] = vecmax(abs(v(vdig)-v(xdut.xlatch.xkeep.a_b)))
let stress_all[146] = vecmax(abs(v(xdut.xlatch.store_b)-v(xdut.xlatch.xkeep.a_b)))
let stress_all[147] = vecmax(abs(v(xdut.xlatch.xkeep.a_b)))
let stress_all[148] = vecmax(abs(v(xdut.xlatch.store)-v(xdut.xlatch.xkeep.a_b)))
let stress_all[149] = vecmax(abs(v(xdut.clock_b)-v(xdut.xlatch.xkeep.a_b)))
let stress_all[150] = vecmax(abs(v(xdut.clock)-v(xdut.xlatch.xkeep.a_b)))
let stress_all[151] = vecmax(abs(v(vdig)-v(xdut.gate_en)))
let stress_all[152] = vecmax(abs(v(xdut.gate_en)-v(xdut.xlatch.store_b)))
let stress_all[153] = vecmax(abs(v(xdut.gate_en)))
let stress_all[154] = vecmax(abs(v(vdig)-v(xdut.gate_en_b)))
let stress_all[155] = vecmax(abs(v(xdut.gate_en)-v(xdut.gate_en_b)))
let stress_all[156] = vecmax(abs(v(xdut.gate_en_b)))
let stress_all[157] = vecmax(abs(v(vdig)-v(xdut.pulse_b)))
let stress_all[158] = vecmax(abs(v(xdut.carrier)-v(xdut.pulse_b)))
let stress_all[159] = vecmax(abs(v(xdut.gate_en)-v(xdut.pulse_b)))
let stress_all[160] = vecmax(abs(v(xdut.pulse_b)-v(xdut.xlimit_g.stack)))
let stress_all[161] = vecmax(abs(v(xdut.gate_en)-v(xdut.xlimit_g.stack)))
let stress_all[162] = vecmax(abs(v(xdut.xlimit_g.stack)))
let stress_all[163] = vecmax(abs(v(xdut.carrier)-v(xdut.xlimit_g.stack)))
let stress_all[164] = vecmax(abs(v(xdut.gate_en_b)-v(xdut.xlimit_g.stack)))
let stress_all[165] = vecmax(abs(v(vdig)-v(xdut.limit_top)))
let stress_all[166] = vecmax(abs(v(xdut.limit_top)-v(xdut.pulse_b)))
let stress_all[167] = vecmax(abs(v(xdut.limit_rc)))
let stress_all[168] = vecmax(abs(v(xdut.pulse_b)))
let stress_all[169] = vecmax(abs(v(xdut.limit_rc)-v(xdut.pulse_b)))
let stress_all[170] = vecmax(abs(v(vdig)-v(xdut.limit_x)))
let stress_all[171] = vecmax(abs(v(vdig)-v(xdut.limit_rc)))
let stress_all[172] = vecmax(abs(v(xdut.limit_rc)-v(xdut.limit_x)))
let stress_all[173] = vecmax(abs(v(xdut.limit_x)))
let stress_all[174] = vecmax(abs(v(vdig)-v(xdut.limit_trip)))
let stress_all[175] = vecmax(abs(v(xdut.limit_trip)-v(xdut.limit_x)))
let stress_all[176] = vecmax(abs(v(xdut.limit_trip)))
let stress_all[177] = vecmax(abs(v(vdig)-v(xdut.enable_top)))
let stress_all[178] = vecmax(abs(v(xdut.enable_top)-v(xdut.gate_en_b)))
let stress_all[179] = vecmax(abs(v(xdut.enable)-v(xdut.enable_top)))
let stress_all[180] = vecmax(abs(v(xdut.enable_top)-v(xdut.limit_trip)))
let stress_all[181] = vecmax(abs(v(xdut.enable)-v(xdut.limit_trip)))
let stress_all[182] = vecmax(abs(v(xdut.enable)))
let stress_all[183] = vecmax(abs(v(xdut.enable)-v(xdut.gate_en_b)))
let stress_all[184] = vecmax(abs(v(vdig)-v(xdut.carrier_b)))
let stress_all[185] = vecmax(abs(v(xdut.carrier)-v(xdut.carrier_b)))
let stress_all[186] = vecmax(abs(v(vdig)-v(xdut.enable)))
let stress_all[187] = vecmax(abs(v(xdut.carrier_b)-v(xdut.enable)))
let stress_all[188] = vecmax(abs(v(xdut.carrier_b)-v(xdut.xgate.stack)))
let stress_all[189] = vecmax(abs(v(xdut.enable)-v(xdut.xgate.stack)))
let stress_all[190] = vecmax(abs(v(xdut.xgate.stack)))
let stress_all[191] = vecmax(abs(v(xdut.carrier)-v(xdut.xgate.stack)))
let stress_all[192] = vecmax(abs(v(xdut.gate_en_b)-v(xdut.xgate.stack)))
let stress_all[193] = vecmax(abs(v(vdrv)-v(xdut.chain1)))
let stress_all[194] = vecmax(abs(v(vdrv)-v(xdut.carrier_b)))
let stress_all[195] = vecmax(abs(v(xdut.carrier_b)-v(xdut.chain1)))
let stress_all[196] = vecmax(abs(v(xdut.chain1)))
let stress_all[197] = vecmax(abs(v(xdut.carrier_b)))
let stress_all[198] = vecmax(abs(v(drive)-v(vdrv)))
let stress_all[199] = vecmax(abs(v(drive)-v(xdut.chain1)))
let stress_all[200] = vecmax(abs(v(drive)))
let stress_all[201] = vecmax(abs(v(vdig)-v(vdrv)))
let stress_all[202] = vecmax(abs(v(vdrv)-v(xdut.hold_b)))
let stress_all[203] = vecmax(abs(v(vdrv)))
let stress_all[204] = vecmax(abs(v(gate_cs)))
let stress_all[205] = vecmax(abs(v(gate_cs)-v(xdut.hold_b)))
let stress_all[206] = vecmax(abs(v(gate_cs)-v(vdrv)))
let stress_all[207] = vecmax(abs(v(drive)-v(gate_cs)))
let stress_all[208] = vecmax(abs(v(switch_drain)))
let stress_all[209] = vecmax(abs(v(gate_cs)-v(switch_drain)))
let stress_v = vecmax(stress_all)

echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "stuck_pulse_ns = $&stuck_pulse_ns"
echo "pulse_ns = $&pulse_ns"
echo "limit_margin_ns = $&limit_margin_ns"
echo "stuck_peak_v = $&stuck_peak_v"
echo "leakage_low_ua = $&leakage_low_ua"
echo "leakage_high_ua = $&leakage_high_ua"
echo "leakage_ua = $&leakage_ua"
echo "stress_v = $&stress_v"
.endc
.end
