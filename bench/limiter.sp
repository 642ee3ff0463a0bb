Slomar limiter bench: the driver on the core and the load, carrier running and then held high once
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_core.spice
.include ../circuit/slomar_driver.spice
.include ../circuit/slomar_load.spice
.include ../circuit/slomar_decap.spice
.include ../circuit/slomar_package.spice
.include ../circuit/slomar_board.spice

.param vdd=1.0 vdig=1.8
.param pad_cap=0.52p

* carrier frequency and the share of each period that rf_in is high
.param f0=900e6 duty=0.5

* timing
* The carrier is held high from its rising edge number hold_edge, about 30 periods
* after rf_en, and the run stops once the held pulse has ended.
.param tcarrier=1n trf_en=12n hold_edge=42
.param thold={tcarrier+hold_edge/f0}
.param tstop={thold+4n}
.csparam thold={thold}
.csparam period={1/f0}
.csparam tstop_time={tstop}

* supplies
* vdd reaches the board node at lfeed through 1 nH and 0.1 ohm of supply lead. vdig and
* the die's ground reach the board through their bond wires in the package.
vvdd vdd_supply 0 {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
vvdig vdig_supply 0 {vdig}
vlevel rail_level 0 {vdig}

* enables through kit buffers on the die's ground, as at the top level
vdrv_en drv_source vss pwl(0 0 2n 0 2.1n {vdig})
xdrv_en_r drv_source drv_en_slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xdrv_en_c drv_en_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbuf_drv drv_en_slow vss vss vdig vdig drv_en sky130_fd_sc_hd__buf_2
vrf_en rf_en_source vss pwl(0 0 {trf_en} 0 {trf_en+100p} {vdig})
xrf_en_r rf_en_source rf_en_slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf_en_c rf_en_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbuf_rf rf_en_slow vss vss vdig vdig rf_en sky130_fd_sc_hd__buf_2

* common-gate bias just above bias-good's trip, which reaches 1.32 V at ss_cold
vbias bias_source vss 1.35
rbias bias_source vcg 50
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5

* carrier through 50 ohm, held high from its rising edge at thold
vcarrier carrier vss pulse(0 {vdig} {tcarrier} 100p 100p {duty/f0-100p} {1/f0})
vhold hold vss pwl(0 0 {thold} 0 {thold+100p} {vdig})
brf rf_source vss v = v(hold,vss) + v(carrier,vss)*(1 - v(hold,vss)/{vdig})
rcarrier carrier vss 1meg
rhold hold vss 1meg
rrf rf_source rf_in 50

* die, package and board
xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver
xcore drain gate_cg gate_cs drive vdrv vss slomar_core
xload drain series out vss slomar_load pad_cap={pad_cap}
xpackage vdig vss drain series out vdig_supply 0 feed series_board rf_load slomar_package
xboard vdd feed series_board rf_load 0 slomar_board
xdecap vdig vss slomar_decap

* estimated wire loads, as at the top level
cwire_rf_in rf_in vss 20f
cwire_vcg vcg vss 10f
cwire_drv_en drv_en vss 10f
cwire_rf_en rf_en vss 10f

* antenna, the board's 50 ohm
rload rf_load 0 50

.save v(rail_level) v(rf_in) v(gate_cs) v(vss) v(drain) v(rf_en) v(vdrv)
.save v(xdriver.gate_en) v(xdriver.carrier_b) v(xdriver.chain1)
.save v(xdriver.limit_rc) v(xdriver.limit_trip) v(xdriver.low_rc) v(xdriver.low_wait) v(xdriver.low_ok) v(xdriver.low_ok_b) v(xdriver.limit_top)
* breakpoints closer than 0.1 ps taken as one and 100 iterations a time point, as on the tx testbench
.options itl4=100 minbreak=1e-13
.tran 2p {tstop} 0 10p

.control
run
let gate = v(gate_cs) - v(vss)
let rail = v(rail_level)[0]
let half = rail/2
write limiter.raw v(rail_level) v(rf_in) v(gate_cs) v(vss) v(drain) v(rf_en) v(vdrv) v(xdriver.gate_en) v(xdriver.carrier_b) v(xdriver.chain1) v(xdriver.limit_rc) v(xdriver.limit_trip) v(xdriver.low_rc) v(xdriver.low_wait) v(xdriver.low_ok) v(xdriver.low_ok_b) v(xdriver.limit_top)

* the held pulse and the normal pulse before it
let stuck_from = thold
let pulse_from = stuck_from - period
meas tran stuck_s trig gate val=$&half rise=1 td=$&stuck_from targ gate val=$&half fall=1 td=$&stuck_from
meas tran pulse_s trig gate val=$&half rise=1 td=$&pulse_from targ gate val=$&half fall=1 td=$&pulse_from
let stuck_pulse_ns = 1e9*stuck_s
let pulse_ns = 1e9*pulse_s
let limit_margin_ns = stuck_pulse_ns - pulse_ns

* the switch stays open once the held pulse has ended
let after = thold + stuck_s + period
meas tran stuck_peak_v max gate from=$&after to=$&tstop_time

echo "pulse_ns = $&pulse_ns"
echo "stuck_pulse_ns = $&stuck_pulse_ns"
echo "limit_margin_ns = $&limit_margin_ns"
.endc
.end
