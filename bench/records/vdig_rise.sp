Slomar record: vdig rising from 0 V to its top in 1 us with vdd already up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/slomar_core.spice
.include ../../circuit/slomar_driver.spice
.include ../../circuit/slomar_bias.spice
.include ../../circuit/slomar_load.spice
.include ../../circuit/slomar_decap.spice
.include ../../circuit/slomar_seq_supply.spice
.include ../../circuit/slomar_package.spice
.include ../../circuit/slomar_board.spice
.include ../../circuit/slomar.spice
.include ../seq_cosim.spice
.include ../../build/bench/tx_save.spice

.param vdd=1.0 vdig=1.8
.param pad_cap=0.52p
.param f0=900e6 tclk=31.25n
.param twake=40n tcarrier=500n trise=20n tramp=1u tstop=1100n

* supplies, vdig and the die's ground through the package's bond wires, vdig ramped up from 0 V
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 pwl(0 0 {trise} 0 {trise+tramp} {vdig})

* clock, reset, wake and carrier come from the vdig domain, so they rise with it
vclk clk_unit 0 pulse(0 1 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_unit 0 pwl(0 0 20n 0 20.5n 1)
vwake wake_unit 0 pwl(0 0 {twake} 0 {twake+0.5n} 1)
vcarrier carrier_unit 0 pulse(0 1 {tcarrier} 100p 100p {0.5/f0-100p} {1/f0})
bclk clk_source vss v = v(clk_unit)*v(vdig_supply)
brst rst_source vss v = v(rst_unit)*v(vdig_supply)
bwake wake_source vss v = v(wake_unit)*v(vdig_supply)
brf rf_drive vss v = v(carrier_unit)*v(vdig_supply)
rclk clk_source clk 50
rrst rst_source rst_n 50
rwake wake_source wake 50
vrf rf_drive rf_source 0
rrf rf_source rf_in 50

xdut vdd vdig_supply 0 vdig vss clk rst_n wake ready rf_in rf_load slomar pad_cap={pad_cap}

* antenna, the board's 50 ohm
rload rf_load 0 50

rready ready vss 1meg

.tran 50p {tstop}
.control
run
write tx.raw
.endc
.end
