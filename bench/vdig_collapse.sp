slomar vdig collapse bench: vdig falls from its top to 0 V in 1 us during a burst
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
.param f0=900e6
.param tfall=200.3n tramp=1u
* gmin ten times the default: the transient otherwise stalls in its first step at ss_cold
.options num_threads=1 gmin=1e-11
* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13

* the die without its sequencer, in its package on the board
* vcg comes from the bias on vdig, so bias-good sees vcg fall with vdig.
.subckt collapse_stage rf_in bias_en rf_en drv_en vdd vdig_board board rf_out vdig vss pad_cap=0.52p
xbias bias_en vcg vdig vss slomar_bias
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver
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

* supplies, vdig ramped down mid-burst
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 pwl(0 {vdig} {tfall} {vdig} {tfall+tramp} 0)

xdut rf_in bias_en rf_en drv_en vdd vdig_supply 0 rf_load vdig vss collapse_stage pad_cap={pad_cap}
rload rf_load 0 50

* carrier and enables come from logic on vdig, so they fall with it
* Every step falls at least 40 ps from a carrier edge, because breakpoints a
* femtosecond apart stop the transient.
vcarrier carrier_unit 0 pulse(0 1 0 100p 100p {0.5/f0-100p} {1/f0})
vrun run 0 pwl(0 0 94.2n 0 94.25n 1)
brf rf_source vss v = v(carrier_unit)*v(run)*v(vdig, vss)
rrf rf_source rf_in 50
venable_bias bias_unit 0 pwl(0 0 5.3n 0 5.8n 1)
venable_drv drv_unit 0 pwl(0 0 68.3n 0 68.8n 1)
venable_rf rf_unit 0 pwl(0 0 99.7n 0 100.2n 1)
bbias_seq bias_seq vss v = v(bias_unit)*v(vdig, vss)
bdrv_seq drv_seq vss v = v(drv_unit)*v(vdig, vss)
brf_seq rf_seq vss v = v(rf_unit)*v(vdig, vss)
xbuf_bias bias_seq vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbuf_drv drv_seq vss vss vdig vdig drv_en sky130_fd_sc_hd__buf_2
xbuf_rf rf_seq vss vss vdig vdig rf_en sky130_fd_sc_hd__buf_2

.save v(xdut.gate_cs) v(vss) v(vdig) v(rf_in) v(xdut.vcg) v(xdut.xdriver.good_x) v(xdut.xdriver.bias_good) v(xdut.xdriver.request) v(xdut.xdriver.gate_en)
.tran 50p {tfall+tramp+10n} 0 10p

.control
run
write vdig_collapse.raw
.endc
.end
