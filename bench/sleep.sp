Slomar sleep bench: supply current in sleep with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_decap.spice
.include ../circuit/slomar.spice
.include ../build/seq/slomar_seq.spice

.param vdd=1.0 vdig=1.8

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p
.param tclk=31.25n f0=900e6
.param rf_level=0 rf_swing=0

* supplies
* vdd reaches the board node at lfeed through 1 nH and 0.1 ohm of supply lead, and vdig
* reaches the die through its bond wire.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
vvdig vdig_supply 0 {vdig}
lvdig vdig_supply vdig_bond 1n
rvdig vdig_bond vdig 0.1

* clock and reset through 50 ohm, wake held low
vclk clk_source 0 pulse(0 {vdig} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.5n {vdig})
rrst rst_source rst_n 50
rwake wake 0 50

* carrier input through 50 ohm
* rf_level sets its low level and rf_swing its swing, both as shares of vdig
vrf rf_source 0 pulse({rf_level*vdig} {(rf_level+rf_swing)*vdig} 5n 100p 100p {0.5/f0-100p} {1/f0})
rrf rf_source rf_in 50

xdut vdd vdig 0 clk rst_n wake ready rf_in rf_load slomar pad_cap={pad_cap}
rload rf_load 0 50
rready ready 0 1meg

* one 250 ns window from 300 ns
* The current of each clock period beats with the carrier over 8 clock periods (225 carrier periods), so the
* window is exactly one beat. From 300 ns, 280 ns after reset, each period repeats the last beat within 0.1 %.
.tran 50p 550n
.control
run
meas tran ivdd avg i(vvdd) from=300n to=550n
meas tran ivdig avg i(vvdig) from=300n to=550n
let idd_ua = -(ivdd + ivdig) * 1e6
let idd_vdd_ua = -ivdd * 1e6
let idd_vdig_ua = -ivdig * 1e6
print idd_ua idd_vdd_ua idd_vdig_ua
.endc
.end
