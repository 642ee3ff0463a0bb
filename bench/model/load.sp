slomar model bench: the load's impedance at the drain, with the top level's decoupling, the pad, the bond wire and 50 ohm
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* vdd through its bond wire, decoupled by 100 pF of MIM as at the top level
vvdd vdd_supply 0 dc {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
xdecap0 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap1 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap2 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap3 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap4 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap5 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap6 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap7 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap8 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap9 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap10 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap11 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap12 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap13 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap14 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap15 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap16 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap17 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap18 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap19 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* feed current sensed between vdd and the load
vfeed vdd load_vdd 0
xload load_vdd drain rf_out 0 slomar_load

* rf_out's wire load, the pad, the bond wire and the board's 50 ohm
cwire rf_out 0 20f
cpad rf_out 0 0.4p
lbond_out rf_out bond_out 1n
rbond_out bond_out rf_load 0.1
rload rf_load 0 50

* one ampere into the drain
iprobe 0 drain dc 0 ac 1

.control
ac lin 3 900e6 2700e6
* into the feed towards vdd, and on into the series branch
let feed = -i(vfeed)
let series = 1 - feed
let zfeed = (v(drain)-v(vdd))/feed
let zseries = v(drain)/series
let out = v(rf_out)/series
let load = v(rf_load)/series
let index = 0
while index < 3
  let harmonic = index + 1
  let value = real(zfeed[index])
  echo "feed_r$&harmonic = $&value"
  let value = imag(zfeed[index])
  echo "feed_x$&harmonic = $&value"
  let value = real(zseries[index])
  echo "series_r$&harmonic = $&value"
  let value = imag(zseries[index])
  echo "series_x$&harmonic = $&value"
  let index = index + 1
end
let value = mag(out[0])
echo "out_per_ampere = $&value"
let value = mag(load[0])
echo "load_per_ampere = $&value"
.endc
.end
