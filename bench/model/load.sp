slomar model bench: the load as the drain sees it, with its pads, bond wires, board parts and the 50 ohm antenna
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* capacitance of each rf pad, sky130_ef_io__analog_noesd_pad in the pad ring, extracted
.param pad_cap=0.52p

* vdd reaches the board node at lfeed through 1 nH and 0.1 ohm of supply lead
vvdd vdd_supply 0 dc {vdd}
lvdd vdd_supply vdd_bond 1n
rvdd vdd_bond vdd 0.1

xload vdd drain rf_load 0 slomar_load pad_cap={pad_cap}

* antenna, the board's 50 ohm
rload rf_load 0 50

* one ampere into the drain
iprobe 0 drain dc 0 ac 1

.control
ac lin 3 900e6 2700e6

* branch currents
* The feed current leaves the drain through its bond wire, and the output current leaves
* the series pad through its own.
let feed = i(l.xload.lbond_drain)
let output = i(l.xload.lbond_series)
let rest = 1 - feed
let zfeed = v(drain)/feed
let zrest = v(drain)/rest
let zbeyond = v(xload.series)/output

* die capacitances
* Pads, wiring and MIMs are ideal capacitors, so node voltages and bond wire currents give
* them: cseries (v(drain) - v(series)) - cpad_series v(series) = output / (j w), and the
* drain pad takes what is left of the rest. The control language has no imaginary unit,
* so the sums are written in real and imaginary parts.
let omega = 2*pi*real(frequency)
let across = v(drain)-v(xload.series)
let pad = v(xload.series)
let charge_r = imag(output)/omega
let charge_i = -real(output)/omega
let determinant = imag(across)*real(pad) - real(across)*imag(pad)
let cseries = (real(pad)*charge_i - imag(pad)*charge_r)/determinant
let pad_series = (real(across)*charge_i - imag(across)*charge_r)/determinant
let left_r = imag(rest)/omega - cseries*real(across)
let left_i = -real(rest)/omega - cseries*imag(across)
let pad_drain = (left_r*real(v(drain)) + left_i*imag(v(drain)))/(mag(v(drain))^2)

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
