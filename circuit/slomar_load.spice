.subckt slomar_load vdd drain rf_out vss

* inductors are lumped, q = 30 at 900 MHz (series r = 2 pi 900 MHz l / 30)

* dc feed, 15.5 nH (87 ohm, about 2.5 times the drain load)
lfeed vdd feed_loss 15.5n
rfeed feed_loss drain 2.92

* series branch, 16.5 nH with 4 pF (class-e excess reactance plus the match's series arm)
lseries drain series_loss 16.5n
rseries series_loss series_cap 3.11
xcseries0 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries1 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries2 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries3 series_cap rf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* shunt arm of the match, 1.6 pF, lowers 50 ohm to about 35 ohm
xcmatch0 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcmatch1 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

.ends slomar_load
