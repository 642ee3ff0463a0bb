slomar driver bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice
.include ../circuit/slomar_decap.spice

.param vdd=1.0 vdig=1.8
.param pad_cap=0.52p
.param f0=900e6 duty=0.5
.options num_threads=1

* the die without its bias and sequencer, in its package on the board
.subckt driver_stage rf_in rf_en drv_en vcg vdd vdig_board board rf_out vdig vss pad_cap=0.52p
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5
xcore drain gate_cg gate_cs drive vdrv vss slomar_core
xload drain series out vss slomar_load pad_cap={pad_cap}
xpackage vdig vss drain series out vdig_board board feed series_board rf_out slomar_package
xboard vdd feed series_board rf_out board slomar_board
xdecap vdig vss slomar_decap
cwire_rf_in rf_in vss 20f
cwire_vcg vcg vss 10f
cwire_drv_en drv_en vss 10f
cwire_rf_en rf_en vss 10f
.ends

* supplies
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
vvdig vdig_supply 0 {vdig}
vlevel rail_level 0 {vdig}

xdut rf_in rf_en drv_en vcg vdd vdig_supply 0 rf_load vdig vss driver_stage pad_cap={pad_cap}
rload rf_load 0 50

* carrier: running from 10 ns, held high from 90.3 to 100.3 ns, stopped to 110 ns,
* running again to 189.8 ns and held high in sleep from 262.5 ns
* It comes from another block on the die, so it returns to the die's ground. Every
* step of the other sources falls at least 40 ps from a carrier edge, because
* breakpoints a femtosecond apart stop the transient.
vcarrier carrier vss pulse(0 {vdig} 0 100p 100p {duty/f0-100p} {1/f0})
vrun run 0 pwl(0 0 9.7n 0 9.8n 1 100.25n 1 100.3n 0 109.8n 0 109.85n 1 189.75n 1 189.8n 0)
vstuck stuck vss pwl(0 0 90.3n 0 90.35n {vdig} 100.3n {vdig} 100.35n 0 262.5n 0 262.55n {vdig})
brf rf_source vss v = max(v(carrier, vss)*v(run), v(stuck, vss))
rrf rf_source rf_in 50

* enables through kit buffers on the die's ground
* drv_en rises and falls and rf_en falls with the carrier running.
venable_drv drv_seq vss pwl(0 0 20.3n 0 20.8n {vdig} 160.3n {vdig} 160.8n 0)
venable_rf rf_seq vss pwl(0 0 35.3n 0 35.8n {vdig} 140.3n {vdig} 140.8n 0)
xbuf_drv drv_seq vss vss vdig vdig drv_en sky130_fd_sc_hd__buf_2
xbuf_rf rf_seq vss vss vdig vdig rf_en sky130_fd_sc_hd__buf_2

* common-gate bias at its low end, cleared one step after drv_en
vbias bias_source vss pwl(0 0 5.3n 0 5.8n 1.30 191.3n 1.30 191.8n 0)
rbias bias_source vcg 50

.include ../build/bench/driver_save.spice
.save v(rail_level) v(rf_in) i(vvdig)
.tran 2p 310n 0 10p

.control
run
write driver.raw
let rail = v(rail_level)[1]
let low_level = 0.1*rail
let high_level = 0.9*rail
let gate = v(xdut.gate_cs) - v(vss)
let duty_flag = 0.5*(1+tanh(40*(gate-rail/2)/rail))

* steady transmission, 20 whole periods
meas tran duty_avg avg duty_flag from=65n to=87.2222n
meas tran rise_s trig gate val=$&low_level rise=1 td=65n targ gate val=$&high_level rise=1 td=65n
meas tran fall_s trig gate val=$&high_level fall=1 td=65n targ gate val=$&low_level fall=1 td=65n
meas tran supply_a avg i(vvdig) from=65n to=87.2222n
let duty_pct = 100*duty_avg
let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let power_mw = -1e3*rail*supply_a

* sleep with the carrier low, then held high
meas tran sleep_low_a avg i(vvdig) from=240n to=260n
meas tran sleep_high_a avg i(vvdig) from=290n to=310n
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
echo "leakage_low_ua = $&leakage_low_ua"
echo "leakage_high_ua = $&leakage_high_ua"
echo "leakage_ua = $&leakage_ua"
.endc
.end
