slomar model bench: driver with the extracted core as its load, bias-good trip, duty, edges and power
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/slomar_package.spice

.param period=1.111111n

* vdig and the die's ground through the package's bond wires, the decoupling as at the top level
* The series and output pads carry nothing here, so each end of their bonds is held by 1 Mohm.
vsupply_dig supply_dig 0 {vdig}
xpackage vdig vss drain series out supply_dig 0 feed series_board out_board slomar_package
rseries_die series vss 1meg
rout_die out vss 1meg
rseries_board series_board 0 1meg
rout_board out_board 0 1meg
xdecap vdig vss slomar_decap
vsupply_seq vseq vss {vdig}

* carrier through 50 ohm, on the die's ground
vcarrier rf_source vss pulse(0 {vdig} 0 100p 100p {period/2-100p} {period})
rrf rf_source rf_in 50

* enables through kit buffers, both on early and off together at 120 ns
venable_drv drv_seq vss pwl(0 0 2n 0 2.5n {vdig} 120.2n {vdig} 120.7n 0)
venable_rf rf_seq vss pwl(0 0 5.2n 0 5.7n {vdig} 120.2n {vdig} 120.7n 0) $ at 5 ns it fell 0.5 fs from a carrier edge, and the step collapsed
xbuf_drv drv_seq vss vss vseq vseq drv_en sky130_fd_sc_hd__buf_2
xbuf_rf rf_seq vss vss vseq vseq rf_en sky130_fd_sc_hd__buf_2

* vcg rising through the bias-good trip as the bias drives it
vbias bias_source vss exp(0 {vcg_level} 8n {tau_rise} 100n 1)
rbias bias_source vcg 50

xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver

* the extracted core as the load, its drain fed from vdd through its bond and 25 ohm and its gate network at vcg
xcore drain gate_cg gate_cs drive vdrv vss slomar_core
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5
rfeed vdd feed 25
vvdd vdd 0 {vdd}

* share of the time that gate_cs spends above the switch's half-conductance level, smooth for the step control
bduty duty_flag 0 v = 0.5*(1+tanh(40*(v(gate_cs,vss)-{gate_half})/{vdig}))

* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13

.save v(rf_in) v(rf_source) i(vcarrier) v(vdig) v(vss) v(supply_dig) v(gate_cs) v(vcg) v(drv_en) v(vdrv) v(duty_flag) i(vsupply_dig)
.save v(xdriver.bias_good) v(xdriver.hold_b)
* long enough for the hold delay at ss_cold, about twice its length at ff_cold
.tran 2p 175n 0 10p

.control
run
write driver.raw
* levels against the die's ground
let rail = v(vdig)[0]-v(vss)[0]
let vcg_die = v(vcg)-v(vss)
let gate_die = v(gate_cs)-v(vss)
let vdrv_die = v(vdrv)-v(vss)
let drv_en_die = v(drv_en)-v(vss)
let good_die = v(xdriver.bias_good)-v(vss)
let hold_die = v(xdriver.hold_b)-v(vss)
let half = rail/2
let low_level = 0.1*rail
let high_level = 0.9*rail
let vdrv_level = 0.9*rail

* vcg at the bias-good trip
meas tran good_s when good_die=$&half rise=1
meas tran good_trip_v find vcg_die at=$&good_s

* driver header after drv_en, and the hold after it falls
meas tran drv_on_s when drv_en_die=$&half rise=1
meas tran vdrv_s when vdrv_die=$&vdrv_level rise=1
meas tran drv_off_s when drv_en_die=$&half fall=1
meas tran hold_s when hold_die=$&half rise=1 td=115n
let driver_start_ns = 1e9*(vdrv_s-drv_on_s)
let driver_hold_ns = 1e9*(hold_s-drv_off_s)

* steady carrier, the last 20 whole periods before the enables fall
meas tran duty avg v(duty_flag) from=95.5556n to=117.7778n
meas tran rise_s trig gate_die val=$&low_level rise=1 td=100n targ gate_die val=$&high_level rise=1 td=100n
meas tran fall_s trig gate_die val=$&high_level fall=1 td=100n targ gate_die val=$&low_level fall=1 td=100n
meas tran supply_a avg i(vsupply_dig) from=95.5556n to=117.7778n
let drive_power = -(v(rf_in)-v(vss))*i(vcarrier)
meas tran rf_drive_w avg drive_power from=95.5556n to=117.7778n
meas tran gate_high_v max gate_die from=95.5556n to=117.7778n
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
