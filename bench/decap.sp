Slomar decoupling bench: vdig against the die's ground, with the vdig bond and the ground bonds in place
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/slomar_decap.spice
.include ../circuit/slomar_package.spice

.param vdd=1.0 vdig=1.8

* vdig held at the board, the other pads idle
* The series, output and drain pads carry nothing here, so each end of their bonds is held by 1 Mohm.
vvdig vdig_board 0 {vdig}
xpackage vdig vss drain series out vdig_board 0 feed series_board out_board slomar_package
rdrain_die drain vss 1meg
rseries_die series vss 1meg
rout_die out vss 1meg
rfeed feed 0 1meg
rseries_board series_board 0 1meg
rout_board out_board 0 1meg

xdut vdig vss slomar_decap

* one ampere between vdig and the die's ground
iprobe vss vdig dc 0 ac 1

.control
ac dec 200 50e6 3e9
let z = mag(v(vdig)-v(vss))
let f = real(frequency)
meas ac z_863_ohm find z at=863e6
meas ac z_900_ohm find z at=900e6
meas ac z_928_ohm find z at=928e6
meas ac z_peak_ohm max z from=50e6 to=860e6
meas ac resonance_hz max_at z from=50e6 to=860e6
let resonance_mhz = resonance_hz/1e6
let z_band_ohm = max(max(z_863_ohm, z_900_ohm), z_928_ohm)
echo "z_band_ohm = $&z_band_ohm"
echo "resonance_mhz = $&resonance_mhz"
.endc
.end
