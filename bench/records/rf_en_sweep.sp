Slomar record: rf_en stepped across the synchroniser's capturing edge, short burst
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/slomar_core.spice
.include ../../circuit/slomar_driver.spice
.include ../../circuit/slomar_bias.spice
.include ../../circuit/slomar_load.spice
.include ../../circuit/slomar_decap.spice
.include ../../circuit/slomar_seq_supply.spice
.include ../../circuit/slomar_package.spice
.include ../../circuit/slomar_board.spice
.include ../../build/records/slomar_analog.spice
.include ../../build/records/analog_save.spice

.param vdd=1.0 vdig=1.8 offset=0
.param pad_cap=0.52p
.param f0=900e6 tclk=31.25n
.param tbias=2n tcarrier=85n tburst=10n
.param trf={tbias+3*tclk+offset*1e-12} tstop={tbias+3*tclk+tburst+8n}

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* enables at the sequencer's spacing, with its output edges
* rf_en moves by offset (ps) against a fixed carrier
vbias_en seq_bias_en vss pwl(0 0 {tbias} 0 {tbias+100p} {vdig})
vdrv_en seq_drv_en vss pwl(0 0 {tbias+2*tclk} 0 {tbias+2*tclk+100p} {vdig})
vrf_en seq_rf_en vss pwl(0 0 {trf} 0 {trf+100p} {vdig} {trf+tburst} {vdig} {trf+tburst+100p} 0)

* carrier through 50 ohm
vrf rf_source vss pulse(0 {vdig} {tcarrier} 100p 100p {0.5/f0-100p} {1/f0})
rrf rf_source rf_in 50

xdut vdd vdig_supply 0 vdig vss seq_bias_en seq_drv_en seq_rf_en rf_in rf_load slomar_analog pad_cap={pad_cap}

* antenna, the board's 50 ohm
rload rf_load 0 50

.tran 50p {tstop}
.control
run
write tx.raw
.endc
.end
