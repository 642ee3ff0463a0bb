Slomar record: the tx run with rst_n asserted mid-burst at a share of the carrier period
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

.param vdd=1.0 vdig=1.8 phase=0
.param pad_cap=0.52p
.param f0=900e6 tclk=31.25n
.param twake=40n tcarrier=150n treset={320n+phase/f0} tstop=370n

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* clock, reset and wake through 50 ohm, reset asserted for good mid-burst and wake left high
vclk clk_source vss pulse(0 {vdig} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 50
vrst rst_source vss pwl(0 0 20n 0 20.5n {vdig} {treset} {vdig} {treset+0.5n} 0)
rrst rst_source rst_n 50
vwake wake_source vss pwl(0 0 {twake} 0 {twake+0.5n} {vdig})
rwake wake_source wake 50

* carrier through 50 ohm
vrf rf_source vss pulse(0 {vdig} {tcarrier} 100p 100p {0.5/f0-100p} {1/f0})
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
