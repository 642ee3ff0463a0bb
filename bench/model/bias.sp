slomar model bench: bias start-up, level, current and clear
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies through bond wires
vdig_src vdig_pad 0 {vdig}
lvdig vdig_pad vdig_wire 1n
rvdig vdig_wire vdig 0.1
vdd_src vdd_pad 0 {vdd}
lvdd vdd_pad vdd_wire 1n
rvdd vdd_wire drain 0.1

* enable through the sequencer's buffer, on at 20 ns and off at 320 ns
vpulse pulse_src 0 pulse(0 {vdig} 20n 0.5n 0.5n 300n 1u)
rpulse pulse_src pulse 50
xbuf pulse 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2

vsense vdig vdig_bias 0
xbias bias_en vcg vdig_bias 0 slomar_bias

* gate network and common-gate load as in the bias bench
xrg vcg gate_cg 0 sky130_fd_pr__res_high_po w=1 l=5
xcc gate_cg drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcgnd0 gate_cg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcgnd1 gate_cg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcg1 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg2 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg3 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg4 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg5 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg6 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg7 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcg8 drain gate_cg mid 0 sky130_fd_pr__nfet_01v8 w=120 nf=24 l=0.15 ad=34.8 as=34.8 pd=134 ps=134
xcs1 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs2 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs3 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs4 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs5 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs6 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs7 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8
xcs8 mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 nf=10 l=0.15 ad=14.5 as=14.5 pd=55.8 ps=55.8

.save v(bias_en) v(vcg) v(vdig) v(xbias.boost_b) i(vsense)

.control
tran 0.1n 400n
meas tran vdig_v find v(vdig) at=10n
let half = vdig_v/2
meas tran vcg_v find v(vcg) at=315n
let vcg_half = vcg_v/2
let vcg_tenth = vcg_v/10
meas tran ibias_a avg i(vsense) from=295n to=315n
meas tran enable_s when v(bias_en)=$&half rise=1
meas tran boost_end_s when v(xbias.boost_b)=$&half rise=1 td=21n
meas tran boost_a avg i(vsense) from=$&enable_s to=$&boost_end_s
meas tran half_s when v(vcg)=$&vcg_half rise=1
let band = abs(v(vcg)-vcg_v)-0.01*vcg_v
meas tran settled_s when band=0 cross=last from=20n to=315n
meas tran disable_s when v(bias_en)=$&half fall=1
meas tran clear_half_s when v(vcg)=$&vcg_half fall=1 td=320n
meas tran clear_tenth_s when v(vcg)=$&vcg_tenth fall=1 td=320n
let ibias_ua = 1e6*ibias_a
let boost_ua = 1e6*boost_a
let boost_ns = 1e9*(boost_end_s-enable_s)
let half_ns = 1e9*(half_s-enable_s)
let settle_ns = 1e9*(settled_s-enable_s)
let clear_half_ns = 1e9*(clear_half_s-disable_s)
let clear_tenth_ns = 1e9*(clear_tenth_s-disable_s)
echo "vcg_v = $&vcg_v"
echo "ibias_ua = $&ibias_ua"
echo "boost_ua = $&boost_ua"
echo "boost_ns = $&boost_ns"
echo "half_ns = $&half_ns"
echo "settle_ns = $&settle_ns"
echo "clear_half_ns = $&clear_half_ns"
echo "clear_tenth_ns = $&clear_tenth_ns"
.endc
.end
