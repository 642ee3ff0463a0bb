slomar driver bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/slomar_driver.spice

.param vdd=1.0 vdig=1.8
.param period=1.111111n duty=0.5
.options num_threads=1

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
vcarrier carrier 0 pulse(0 {vdig} 0 100p 100p {duty*period-100p} {period})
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

* driver with the core's last inverter and the common-source switch, 8 instances
.subckt driver_stage rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vdd vss
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver
xlast_p gate_cs drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xlast_n gate_cs drive vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
rload vdd switch_drain 10
xswitch1 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch2 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch3 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch4 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch5 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch6 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch7 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
xswitch8 switch_drain gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=55 ps=66
.ends

xdut rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vdd 0 driver_stage

* duty flag, smooth to keep the step control calm
bduty duty_flag 0 v = 0.5*(1+tanh(40*(v(gate_cs)-{vdig/2})/{vdig}))

.include ../build/bench/driver_save.spice
.save v(rail_level) v(rf_in) v(vdd) v(duty_flag) i(vsupply_dig)
.tran 2p 500n 0 10p

.control
run
write driver.raw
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
.endc
.end
