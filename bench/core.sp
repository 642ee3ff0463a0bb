Slomar core bench: the core driven through slomar_driver and loaded by slomar_load, one burst
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice
.include ../circuit/slomar_decap.spice
.include ../build/bench/core_save.spice

.param vdd=1.0 vdig=1.8

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p
.param f0=900e6
.param tstart=30n tstop_burst=180n tstop=210n

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* vdig decoupling as at the top level
xdecap vdig vss slomar_decap

* bias on from the start, driver on after 2 ns, burst set by rf_en
* The enables and the carrier come from other blocks on the die, so they return to its ground.
* drv_en starts low so that it clears the driver's synchroniser, which the operating point leaves undefined
vbias_en bias_en_source vss {vdig}
rbias_en bias_en_source bias_en 50
vdrv_en drv_en_source vss pwl(0 0 2n 0 2.5n {vdig})
rdrv_en drv_en_source drv_en 50
vrf_en rf_en_source vss pwl(0 0 {tstart} 0 {tstart+0.5n} {vdig} {tstop_burst} {vdig} {tstop_burst+0.5n} 0)
rrf_en rf_en_source rf_en 50

* carrier through 50 ohm
vrf rf_source vss pulse(0 {vdig} 10n 100p 100p {0.5/f0-100p} {1/f0})
rrf rf_source rf_in 50

xbias bias_en vcg vdig vss slomar_bias
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver
xdut drain gate_cg gate_cs drive vdrv vss slomar_core
xload drain series out vss slomar_load pad_cap={pad_cap}
xpackage vdig vss drain series out vdig_supply 0 feed series_board rf_load slomar_package
xboard vdd feed series_board rf_load 0 slomar_board

* antenna, the board's 50 ohm
rload rf_load 0 50

* estimated wire load outside the core
cwire_vcg vcg vss 10f

.tran 50p {tstop}
.control
run
meas tran drain_peak_v max v(drain)
meas tran mid_peak_v max v(xdut.mid)
meas tran gate_cg_peak_v max v(gate_cg)
print drain_peak_v mid_peak_v gate_cg_peak_v
write core.raw
.endc
.end
