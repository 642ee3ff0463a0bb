Slomar burst bench: one burst of the macro without its sequencer, bias settled, into an antenna of any vswr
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
.include ../build/bench/burst_save.spice

.param vdd=1.0 vdig=1.8

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p

* carrier frequency and the share of each period that rf_in is high
.param f0=900e6 duty=0.5
.param tcarrier=10n tstart=30n tstop_burst=180n tstop=210n max_step=50p

* antenna
* Its reflection is (vswr - 1)/(vswr + 1) at antenna_phase degrees against 50 ohm. It is
* built as a resistor with a series inductor or capacitor that has the reactance at 900 MHz
* (5.655e9 rad/s). An unused inductor is 0 H, a short.
.param antenna_vswr=1 antenna_phase=0 radians_per_degree=0.0174532925199433
.param antenna_gamma={(antenna_vswr-1)/(antenna_vswr+1)}
.param antenna_cos={cos(antenna_phase*radians_per_degree)} antenna_sin={sin(antenna_phase*radians_per_degree)}
.param antenna_norm={1-2*antenna_gamma*antenna_cos+antenna_gamma*antenna_gamma}
.param antenna_r={50*(1-antenna_gamma*antenna_gamma)/antenna_norm}
.param antenna_x={100*antenna_gamma*antenna_sin/antenna_norm}
.param antenna_l={antenna_x > 1e-3 ? antenna_x/(5.65486677646163e9) : 0}
.param antenna_c={antenna_x < -1e-3 ? -1/(5.65486677646163e9*antenna_x) : 1}

* supplies
* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p $ with the lead's inductor alone, ngspice's step collapsed at a carrier edge here
vvdig vdig_supply 0 {vdig}

* enables with the sequencer's output edges, on the die's ground
* bias_en is high from the start, so the bias is settled in the operating point. drv_en
* starts low so that it clears the driver's synchroniser.
vbias_en seq_bias_en vss {vdig}
vdrv_en seq_drv_en vss pwl(0 0 2n 0 2.1n {vdig})
vrf_en seq_rf_en vss pwl(0 0 {tstart} 0 {tstart+100p} {vdig} {tstop_burst} {vdig} {tstop_burst+100p} 0)

* carrier through 50 ohm
vrf rf_source vss pulse(0 {vdig} {tcarrier} 100p 100p {duty/f0-100p} {1/f0})
rrf rf_source rf_in 50

xdut vdd vdig_supply 0 vdig vss seq_bias_en seq_drv_en seq_rf_en rf_in rf_load slomar_analog pad_cap={pad_cap}

* antenna, its current sensed at the port
* 0.1 pF of feed trace at the port. Without it rf_load touches only inductors, and ngspice
* put single points of up to 30 kV there at carrier breakpoints.
cantenna_feed rf_load 0 0.1p
vantenna rf_load antenna_in 0
lantenna antenna_in antenna_series {antenna_l}
cantenna antenna_series antenna_r {antenna_c}
rantenna antenna_r 0 {antenna_r}

* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13
.tran 50p {tstop} 0 {max_step}
.control
run
write burst.raw
.endc
.end
