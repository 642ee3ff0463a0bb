Slomar core bench: the core driven through slomar_driver and loaded by slomar_load, one burst
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_load.spice
.include ../build/bench/core_save.spice

.param vdd=1.0 vdig=1.8

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p
.param f0=900e6
.param tstart=30n tstop_burst=180n tstop=210n

* supplies
* vdd reaches the board node at lfeed through 1 nH and 0.1 ohm of supply lead, and vdig
* reaches the die through its bond wire.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
vvdig vdig_supply 0 {vdig}
lvdig vdig_supply vdig_bond 1n
rvdig vdig_bond vdig 0.1

* vdig decoupling, 100 pF as at the top level
xdecap_vdig0 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_vdig1 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_vdig2 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_vdig3 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap_vdig4 vdig 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias on from the start, driver on after 2 ns, burst set by rf_en
* drv_en starts low so that it clears the driver's synchroniser, which the operating point leaves undefined
vbias_en bias_en_source 0 {vdig}
rbias_en bias_en_source bias_en 50
vdrv_en drv_en_source 0 pwl(0 0 2n 0 2.5n {vdig})
rdrv_en drv_en_source drv_en 50
vrf_en rf_en_source 0 pwl(0 0 {tstart} 0 {tstart+0.5n} {vdig} {tstop_burst} {vdig} {tstop_burst+0.5n} 0)
rrf_en rf_en_source rf_en 50

* carrier through 50 ohm
vrf rf_source 0 pulse(0 {vdig} 10n 100p 100p {0.5/f0-100p} {1/f0})
rrf rf_source rf_in 50

xbias bias_en vcg vdig 0 slomar_bias
xrg vcg gate_cg 0 sky130_fd_pr__res_high_po w=1 l=5
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig 0 slomar_driver
xdut drain gate_cg gate_cs drive vdrv 0 slomar_core
xload vdd drain rf_load 0 slomar_load pad_cap={pad_cap}

* antenna, the board's 50 ohm
rload rf_load 0 50

* estimated wire load outside the core
cwire_vcg vcg 0 10f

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
