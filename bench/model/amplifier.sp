slomar model bench: the whole amplifier in steady transmission, enables driven directly
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/slomar_package.spice
.include $ROOT/circuit/slomar_board.spice
.include $ROOT/build/records/slomar_analog.spice

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p
.param f0=900e6 tclk=31.25n
.param tbias=2n tdrive={tbias+2*tclk} trf={tbias+3*tclk} tcarrier={trf-10n}

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p
vvdig vdig_supply 0 {vdig}

* enables at the sequencer's spacing, with its output edges, on the die's ground
vbias_en seq_bias_en vss pwl(0 0 {tbias} 0 {tbias+100p} {vdig})
vdrv_en seq_drv_en vss pwl(0 0 {tdrive} 0 {tdrive+100p} {vdig})
vrf_en seq_rf_en vss pwl(0 0 {trf} 0 {trf+100p} {vdig})

* carrier through 50 ohm
vrf rf_source vss pulse(0 {vdig} {tcarrier} 100p 100p {0.5/f0-100p} {1/f0})
rrf rf_source rf_in 50

xdut vdd vdig_supply 0 vdig vss seq_bias_en seq_drv_en seq_rf_en rf_in rf_load slomar_analog pad_cap={pad_cap}

* antenna, the board's 50 ohm
rload rf_load 0 50

* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13

.save v(rf_load) v(rf_in) v(vdd_supply) v(vdig_supply) i(vvdd) i(vvdig) i(vrf)
.save v(xdut.rf_en) v(xdut.drain) v(xdut.gate_cg) v(xdut.gate_cs) v(xdut.vcg) v(xdut.series) v(xdut.out) v(vss) v(vdig)

.tran 50p {tstop}
.control
run
write amplifier.raw
.endc
.end
