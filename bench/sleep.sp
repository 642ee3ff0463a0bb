Slomar sleep bench: supply current in sleep with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice
.include ../circuit/slomar_decap.spice
.include ../circuit/slomar_seq_supply.spice
.include ../circuit/slomar.spice
.include ../build/seq/slomar_seq.spice

.param vdd=1.0 vdig=1.8

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p
.param tclk=31.25n f0=900e6
.param rf_level=0 rf_swing=0

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* clock and reset through 50 ohm, wake held low
* They come from other blocks on the die, so they return to the die's ground.
vclk clk_source vss pulse(0 {vdig} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 50
vrst rst_source vss pwl(0 0 20n 0 20.5n {vdig})
rrst rst_source rst_n 50
rwake wake vss 50

* carrier input through 50 ohm
* rf_level sets its low level and rf_swing its swing, both as shares of vdig
vrf rf_source vss pulse({rf_level*vdig} {(rf_level+rf_swing)*vdig} 5n 100p 100p {0.5/f0-100p} {1/f0})
rrf rf_source rf_in 50

xdut vdd vdig_supply 0 vdig vss clk rst_n wake ready rf_in rf_load slomar pad_cap={pad_cap}
rload rf_load 0 50
rready ready vss 1meg

* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13

* one 250 ns window from 300 ns
* The current of each clock period beats with the carrier over 8 clock periods (225 carrier periods), so the
* window is exactly one beat. From 300 ns, 280 ns after reset, each period repeats the last beat within 0.1 %.
.tran 50p 550n
.control
* the bleeder of the sequencer's supply, whose current is part of idd_ua
save all @m.xdut.xseq_supply.xbleed.msky130_fd_pr__pfet_01v8_hvt[id]
run
meas tran ivdd avg i(vvdd) from=300n to=550n
meas tran ivdig avg i(vvdig) from=300n to=550n
meas tran ibleed avg @m.xdut.xseq_supply.xbleed.msky130_fd_pr__pfet_01v8_hvt[id] from=300n to=550n
let idd_ua = -(ivdd + ivdig) * 1e6
let idd_vdd_ua = -ivdd * 1e6
let idd_vdig_ua = -ivdig * 1e6
let bleeder_ua = abs(ibleed) * 1e6
print idd_ua idd_vdd_ua idd_vdig_ua bleeder_ua
.endc
.end
