slomar_bias start-up, common-gate load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_bias.spice
.include ../circuit/slomar_package.spice
.param vdd=1.0 vdig=1.8

* supplies and the die's ground through the package's bond wires
* The series and output pads carry nothing here, so each end of their bonds is held by 1 Mohm.
vdig_src vdig_pad 0 {vdig}
vdd_src vdd_pad 0 {vdd}
xpackage vdig vss drain series out vdig_pad 0 vdd_pad series_board out_board slomar_package
rseries_die series vss 1meg
rout_die out vss 1meg
rseries_board series_board 0 1meg
rout_board out_board 0 1meg

* enable through the sequencer's buffer, on the die's ground
vpulse pulse_src vss pulse(0 {vdig} 20n 0.5n 0.5n 1u 2u)
rpulse pulse_src pulse 50
xbuf pulse vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2

* block under test, its supply current sensed
vsense vdig vdig_bias 0
xbias bias_en vcg vdig_bias vss slomar_bias

* gate resistor as in the top level, about 2 kohm at tt
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5

* coupling capacitor to the drain and the gate's capacitor to ground, as in the core
xcc gate_cg drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcgnd0 gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcgnd1 gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* common-gate stand-in over an off common-source stand-in
xcg1 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg2 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg3 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg4 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg5 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg6 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg7 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg8 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcs1 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs2 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs3 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs4 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs5 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs6 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs7 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs8 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8

.save v(bias_en) v(vcg) v(gate_cg) v(vdig) v(vss) i(vsense)

.control
tran 0.05n 300n
* levels against the die's ground
let vcg_die = v(vcg)-v(vss)
let gate_die = v(gate_cg)-v(vss)
let vdig_die = v(vdig)-v(vss)
meas tran vcg_v find vcg_die at=299n
meas tran vgate_final find gate_die at=299n
meas tran ibias_a avg i(vsense) from=280n to=300n
let ibias_ua = ibias_a*1e6
meas tran ipeak_a max i(vsense) from=20n to=300n
let ipeak_ma = ipeak_a*1e3
meas tran vdig_v find vdig_die at=10n
let half = vdig_v/2
meas tran ten when v(bias_en)=$&half rise=1
let vcg_band = abs(vcg_die-vcg_v)-0.01*vcg_v
let gate_band = abs(gate_die-vgate_final)-0.01*vgate_final
meas tran tvcg when vcg_band=0 cross=last
meas tran tgate when gate_band=0 cross=last
let settle_ns = (max(tvcg,tgate)-ten)*1e9
let vcg_settle_ns = (tvcg-ten)*1e9
let gate_settle_ns = (tgate-ten)*1e9
echo "settle_ns = $&settle_ns"
echo "vcg_settle_ns = $&vcg_settle_ns"
echo "gate_settle_ns = $&gate_settle_ns"
echo "vcg_v = $&vcg_v"
echo "ibias_ua = $&ibias_ua"
echo "ipeak_ma = $&ipeak_ma"
.endc
.end
