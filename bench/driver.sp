slomar driver bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice
.include ../circuit/slomar_decap.spice

.param vdd=1.0 vdig=1.8
.param pad_cap=0.52p
.param f0=900e6 duty=0.5
* gmin ten times the default: the transient otherwise stalls in its first step at ss_cold
.options num_threads=1 gmin=1e-11
* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13

* the die without its sequencer, in its package on the board
.subckt driver_stage rf_in bias_en rf_en drv_en vdd vdig_board board rf_out vdig vdig_driver vss pad_cap=0.52p
xbias bias_en vcg vdig vss slomar_bias
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig_driver vss slomar_driver
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5
xcore drain gate_cg gate_cs drive vdrv vss slomar_core
xload drain series out vss slomar_load pad_cap={pad_cap}
xpackage vdig vss drain series out vdig_board board feed series_board rf_out slomar_package
xboard vdd feed series_board rf_out board slomar_board
xdecap vdig vss slomar_decap
cwire_rf_in rf_in vss 20f
cwire_vcg vcg vss 10f
cwire_bias_en bias_en vss 10f
cwire_drv_en drv_en vss 10f
cwire_rf_en rf_en vss 10f
.ends

* supplies
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}
vlevel rail_level 0 {vdig}

xdut rf_in bias_en rf_en drv_en vdd vdig_supply 0 rf_load vdig vdig_driver vss driver_stage pad_cap={pad_cap}

* the driver's own supply current, the core's last stage included through vdrv
vmeter vdig vdig_driver 0
rload rf_load 0 50

* carrier: running from 10 ns, held high from 154.8 to 164.8 ns, stopped to 175 ns,
* running again to 255 ns and held high in sleep from 327.5 ns
* It comes from another block on the die, so it returns to the die's ground. Every
* step of the other sources falls at least 40 ps from a carrier edge, because
* breakpoints a femtosecond apart stop the transient.
vcarrier carrier vss pulse(0 {vdig} 0 100p 100p {duty/f0-100p} {1/f0})
vrun run 0 pwl(0 0 9.7n 0 9.8n 1 164.75n 1 164.8n 0 175.2n 0 175.25n 1 255.2n 1 255.25n 0)
vstuck stuck vss pwl(0 0 154.8n 0 154.85n {vdig} 164.8n {vdig} 164.85n 0 327.5n 0 327.55n {vdig})
brf rf_source vss v = max(v(carrier, vss)*v(run), v(stuck, vss))
rrf rf_source rf_in 50

* enables through kit buffers on the die's ground
* The sequencer's steps: drv_en two cycles after bias_en and rf_en one cycle later,
* and on the way down bias_en one cycle after drv_en. drv_en rises and falls and rf_en
* falls with the carrier running.
venable_bias bias_seq vss pwl(0 0 5.3n 0 5.8n {vdig} 256.3n {vdig} 256.8n 0)
venable_drv drv_seq vss pwl(0 0 68.3n 0 68.8n {vdig} 225.3n {vdig} 225.8n 0)
venable_rf rf_seq vss pwl(0 0 99.7n 0 100.2n {vdig} 205.3n {vdig} 205.8n 0)
xbuf_bias bias_seq vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbuf_drv drv_seq vss vss vdig vdig drv_en sky130_fd_sc_hd__buf_2
xbuf_rf rf_seq vss vss vdig vdig rf_en sky130_fd_sc_hd__buf_2

.include ../build/bench/driver_save.spice
.save v(rail_level) v(rf_in) i(vmeter)
.tran 2p 375n 0 10p

.control
run
write driver.raw
let rail = v(rail_level)[1]
let low_level = 0.1*rail
let high_level = 0.9*rail
let gate = v(xdut.gate_cs) - v(vss)
let duty_flag = 0.5*(1+tanh(40*(gate-rail/2)/rail))

* steady transmission, 20 whole periods
meas tran duty_avg avg duty_flag from=130n to=152.2222n
meas tran rise_s trig gate val=$&low_level rise=1 td=130n targ gate val=$&high_level rise=1 td=130n
meas tran fall_s trig gate val=$&high_level fall=1 td=130n targ gate val=$&low_level fall=1 td=130n
meas tran supply_a avg i(vmeter) from=130n to=152.2222n
let duty_pct = 100*duty_avg
let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let power_mw = 1e3*rail*supply_a

* sleep with the carrier low, then held high
meas tran sleep_low_a avg i(vmeter) from=305n to=325n
meas tran sleep_high_a avg i(vmeter) from=355n to=375n
let leakage_low_ua = 1e6*sleep_low_a
let leakage_high_ua = 1e6*sleep_high_a
let leakage_ua = leakage_low_ua
if leakage_high_ua > leakage_low_ua
  let leakage_ua = leakage_high_ua
end

echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "leakage_low_ua = $&leakage_low_ua"
echo "leakage_high_ua = $&leakage_high_ua"
echo "leakage_ua = $&leakage_ua"
.endc
.end
