Slomar stuck bench: the tx run with the carrier held high for 10 ns mid-burst and again at the end of the burst
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_decap.spice
.include ../circuit/slomar_seq_supply.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice
.include ../circuit/slomar.spice
.include seq_cosim.spice
.include ../build/bench/tx_save.spice

.param vdd=1.0 vdig=1.8

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p
.param f0=900e6 tclk=31.25n
.param twake=40n tcarrier=150n tsleep=380n tstop=580n
.param thold_mid=300n

* second hold from hold_low into the low phase of carrier period hold_period, the last
* before wake falls, so that the hold spans the fall of rf_en
.param hold_low=0.222n hold_period=207
.param thold_end={tcarrier+(hold_period+0.5)/f0+hold_low}

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* clock, reset and wake through 50 ohm
* They come from other blocks on the die, so they return to the die's ground.
vclk clk_source vss pulse(0 {vdig} 5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 50
vrst rst_source vss pwl(0 0 20n 0 20.5n {vdig})
rrst rst_source rst_n 50
vwake wake_source vss pwl(0 0 {twake} 0 {twake+0.5n} {vdig} {tsleep} {vdig} {tsleep+0.5n} 0)
rwake wake_source wake 50

* carrier through 50 ohm, held high twice
* the second hold spans the fall of rf_en, so the carrier stops high as the burst ends
vcarrier carrier vss pulse(0 {vdig} {tcarrier} 100p 100p {0.5/f0-100p} {1/f0})
vhold hold vss pwl(0 0 {thold_mid} 0 {thold_mid+100p} {vdig} {thold_mid+10n} {vdig} {thold_mid+10.1n} 0
+ {thold_end} 0 {thold_end+100p} {vdig} {thold_end+10n} {vdig} {thold_end+10.1n} 0)
brf rf_source vss v = v(hold,vss) + v(carrier,vss)*(1 - v(hold,vss)/{vdig})
rcarrier carrier vss 1meg
rhold hold vss 1meg
vrf rf_drive rf_source 0
rrf rf_drive rf_in 50

xdut vdd vdig_supply 0 vdig vss clk rst_n wake ready rf_in rf_load slomar pad_cap={pad_cap}

* antenna, the board's 50 ohm
rload rf_load 0 50

rready ready vss 1meg

* a 20 ps largest step: with 50 ps some holds stopped with a timestep too small, and gear
* integration stopped every run at a clock edge once the burst ends by fading
* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13
.tran 50p {tstop} 0 20p
.control
run
write tx.raw
.endc
.end
