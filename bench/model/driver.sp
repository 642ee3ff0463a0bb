slomar model bench: driver with the extracted core as its load, bias-good trip, duty, edges and power
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param period=1.111111n

* supplies through bond wires, 100 pF of MIM on vdig as at the top level
vsupply_dig supply_dig 0 {vdig}
rbond_dig supply_dig bond_dig 0.1
lbond_dig bond_dig vdig 1n
xdecap_dig1 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig2 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig3 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig4 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_dig5 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vsupply_seq vseq 0 {vdig}

* carrier through 50 ohm
vcarrier rf_source 0 pulse(0 {vdig} 0 100p 100p {period/2-100p} {period})
rrf rf_source rf_in 50

* enables through kit buffers, both on early and off together at 80 ns
venable_drv drv_seq 0 pwl(0 0 2n 0 2.5n {vdig} 80n {vdig} 80.5n 0)
venable_rf rf_seq 0 pwl(0 0 5n 0 5.5n {vdig} 80n {vdig} 80.5n 0)
xbuf_drv drv_seq 0 0 vseq vseq drv_en sky130_fd_sc_hd__buf_2
xbuf_rf rf_seq 0 0 vseq vseq rf_en sky130_fd_sc_hd__buf_2

* vcg rising through the bias-good trip as the bias drives it
vbias bias_source 0 exp(0 {vcg_level} 8n {tau_rise} 100n 1)
rbias bias_source vcg 50

xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig 0 slomar_driver

* the extracted core as the load, its drain fed from vdd through 25 ohm and its gate network at vcg
xcore drain gate_cg gate_cs drive vdrv 0 slomar_core
xrg vcg gate_cg 0 sky130_fd_pr__res_high_po w=1 l=5
rfeed vdd drain 25
vvdd vdd 0 {vdd}

* share of the time that gate_cs spends above the switch's half-conductance level, smooth for the step control
bduty duty_flag 0 v = 0.5*(1+tanh(40*(v(gate_cs)-{gate_half})/{vdig}))

.save v(rf_in) v(rf_source) i(vcarrier) v(vdig) v(gate_cs) v(vcg) v(drv_en) v(vdrv) v(duty_flag) i(vsupply_dig)
.save v(xdriver.bias_good) v(xdriver.hold_b)
.tran 2p 95n 0 10p

.control
run
write driver.raw
let rail = v(vdig)[0]
let half = rail/2
let low_level = 0.1*rail
let high_level = 0.9*rail
let vdrv_level = 0.9*rail

* vcg at the bias-good trip
meas tran good_s when v(xdriver.bias_good)=$&half rise=1
meas tran good_trip_v find v(vcg) at=$&good_s

* driver header after drv_en, and the hold after it falls
meas tran drv_on_s when v(drv_en)=$&half rise=1
meas tran vdrv_s when v(vdrv)=$&vdrv_level rise=1
meas tran drv_off_s when v(drv_en)=$&half fall=1
meas tran hold_s when v(xdriver.hold_b)=$&half rise=1 td=75n
let driver_start_ns = 1e9*(vdrv_s-drv_on_s)
let driver_hold_ns = 1e9*(hold_s-drv_off_s)

* steady carrier, the last 20 whole periods before the enables fall
meas tran duty avg v(duty_flag) from=55.5556n to=77.7778n
meas tran rise_s trig v(gate_cs) val=$&low_level rise=1 td=60n targ v(gate_cs) val=$&high_level rise=1 td=60n
meas tran fall_s trig v(gate_cs) val=$&high_level fall=1 td=60n targ v(gate_cs) val=$&low_level fall=1 td=60n
meas tran supply_a avg i(vsupply_dig) from=55.5556n to=77.7778n
let drive_power = -v(rf_in)*i(vcarrier)
meas tran rf_drive_w avg drive_power from=55.5556n to=77.7778n
meas tran gate_high_v max v(gate_cs) from=55.5556n to=77.7778n
let driver_current_a = -supply_a
let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let good_ns = 1e9*good_s
echo "good_ns = $&good_ns"
echo "good_trip_v = $&good_trip_v"
echo "driver_start_ns = $&driver_start_ns"
echo "driver_hold_ns = $&driver_hold_ns"
echo "duty = $&duty"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "driver_current_a = $&driver_current_a"
echo "rf_drive_w = $&rf_drive_w"
echo "gate_high_v = $&gate_high_v"
.endc
.end
