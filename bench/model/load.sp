slomar model bench: the load as the drain sees it, with its pads, bond wires, board parts and the 50 ohm antenna
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/slomar_package.spice
.include $ROOT/circuit/slomar_board.spice

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p

* vdd reaches the board node at lfeed through 1 nH, 0.1 ohm and 1 pF of supply lead
vvdd vdd_supply 0 dc {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1
cvdd_bond vdd_bond 0 1p

xload drain series out vss slomar_load pad_cap={pad_cap}
xpackage vdig vss drain series out vdig_board 0 feed series_board rf_load slomar_package
xboard vdd feed series_board rf_load 0 slomar_board
rvdig vdig vss 1meg
rvdig_board vdig_board 0 1meg

* antenna, the board's 50 ohm
rload rf_load 0 50

* one ampere into the drain from the die's ground, as the switch would pass it
iprobe vss drain dc 0 ac 1

.control
ac lin 3 900e6 2700e6

* branch currents
* The feed current leaves the drain through its bond wire, and the output current leaves
* the series pad through its own.
let feed = i(l.xpackage.lbond4)
let output = i(l.xpackage.lbond6)
let rest = 1 - feed
let drain_die = v(drain)-v(vss)
let series_die = v(series)-v(vss)
let zfeed = drain_die/feed
let zrest = drain_die/rest
let zbeyond = series_die/output

* die capacitances
* Pads, wiring and MIMs are ideal capacitors, so node voltages and bond wire currents give
* them: cseries (v(drain) - v(series)) - cpad_series v(series) = output / (j w), and the
* drain pad takes what is left of the rest. The control language has no imaginary unit,
* so the sums are written in real and imaginary parts.
let omega = 2*pi*real(frequency)
let across = v(drain)-v(series)
let pad = series_die
let charge_r = imag(output)/omega
let charge_i = -real(output)/omega
let determinant = imag(across)*real(pad) - real(across)*imag(pad)
let cseries = (real(pad)*charge_i - imag(pad)*charge_r)/determinant
let pad_series = (real(across)*charge_i - imag(across)*charge_r)/determinant
let left_r = imag(rest)/omega - cseries*real(across)
let left_i = -real(rest)/omega - cseries*imag(across)
let pad_drain = (left_r*real(drain_die) + left_i*imag(drain_die))/(mag(drain_die)^2)

let index = 0
while index < 3
  let harmonic = index + 1
  let value = real(zfeed[index])
  echo "feed_r$&harmonic = $&value"
  let value = imag(zfeed[index])
  echo "feed_x$&harmonic = $&value"
  let value = real(zrest[index])
  echo "rest_r$&harmonic = $&value"
  let value = imag(zrest[index])
  echo "rest_x$&harmonic = $&value"
  let value = real(zbeyond[index])
  echo "beyond_r$&harmonic = $&value"
  let value = imag(zbeyond[index])
  echo "beyond_x$&harmonic = $&value"
  let value = 1e12*cseries[index]
  echo "cseries_pf$&harmonic = $&value"
  let value = 1e12*pad_series[index]
  echo "pad_series_pf$&harmonic = $&value"
  let value = 1e12*pad_drain[index]
  echo "pad_drain_pf$&harmonic = $&value"
  let index = index + 1
end
let load = v(rf_load)/output
let value = mag(load[0])
echo "load_per_ampere = $&value"
.endc
.end
