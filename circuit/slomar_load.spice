.subckt slomar_load vdd drain rf_out vss

* inductors are lumped, q = 30 at 900 MHz (series r = 2 pi 900 MHz l / 30)
* Reactances below are at 900 MHz with the mim capacitors at their typical value.

* dc feed, 15.5 nH
* 87.7 ohm, 2.1 times the 41.1 ohm real part at rf_out (2.0 times the 44.3 ohm at the drain)
lfeed vdd feed_loss 15.5n
rfeed feed_loss drain 2.92

* series branch, 16.5 nH with 4.0 pF
* 93.3 less 44.3 ohm gives +49.1 ohm, so the drain sees 44.3 + j30.2 ohm through it.
* That is the class-e excess reactance plus the match's series arm.
lseries drain series_loss 16.5n
rseries series_loss series_cap 3.11
xcseries0 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries1 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries2 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries3 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* output esd path, 15 nH to vss
* rf_out swings about 1 V below vss, so a pad diode would conduct every cycle. The inductor
* shorts a slow discharge to vss and loses 2 % of the output (84.8 ohm, parallel r 2.5 kohm).
lesd rf_out esd_loss 15n
resd esd_loss vss 2.83

* shunt arm of the match, 3.68 pF in four units
* 48.0 ohm, and 1.60 pF net of the inductor's 84.8 ohm. With the 0.4 pF pad, the 20 fF
* wire load and the 1 nH bond wire, the board's 50 ohm becomes 41.1 - j18.8 ohm at rf_out.
xcmatch0 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcmatch1 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcmatch2 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcmatch3 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

.ends slomar_load
