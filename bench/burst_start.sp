Slomar burst start bench: the first carrier periods after rf_en, the macro without its sequencer, bias settled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_decap.spice
.include ../circuit/slomar_seq_supply.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice
.include ../build/records/slomar_analog.spice

.param vdd=1.0 vdig=1.8
.param pad_cap=0.52p
.param f0=900e6 duty=0.5

* rf_en once vdrv has settled at ss_cold, then 15 ns, about 13 carrier periods
.param tcarrier=14n tstart=15n tstop=30n

vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* bias_en high from the start, drv_en low at first so that it clears the synchroniser
vbias_en seq_bias_en vss {vdig}
vdrv_en seq_drv_en vss pwl(0 0 2n 0 2.1n {vdig})
vrf_en seq_rf_en vss pwl(0 0 {tstart} 0 {tstart+100p} {vdig})

* carrier through 50 ohm, duty counted at half vdig
vrf rf_source vss pulse(0 {vdig} {tcarrier} 100p 100p {duty/f0-100p} {1/f0})
rrf rf_source rf_in 50

xdut vdd vdig_supply 0 vdig vss seq_bias_en seq_drv_en seq_rf_en rf_in rf_load slomar_analog pad_cap={pad_cap}
crf_feed rf_load 0 0.1p
rload rf_load 0 50

.save v(xdut.gate_cs) v(xdut.xdriver.gate_en) v(vdig) v(vss) v(rf_in)
.options itl4=100 minbreak=1e-13
.tran 20p {tstop} 0 20p
.control
run
write burst_start.raw
.endc
.end
