.subckt slomar_board vdd feed series_board rf_out board

* board inductors, q = 30 at 900 MHz (series r = 2 pi 900 MHz l / 30)

* dc feed, 15 nH, 84.8 ohm
* With the drain's bond wire 90.5 ohm, 1.75 times the real part of the series branch,
* which keeps the first pulses of a burst near the steady peak.
lfeed vdd feed_loss 15n
rfeed feed_loss feed 2.83

* series arm, 13 nH, 73.5 ohm
* With both bond wires, the die's 4 pF and the match, the series branch is about
* 51.6 + j9.5 ohm from the drain into 50 ohm.
lseries series_board series_loss 13n
rseries series_loss rf_out 2.45

* shunt inductor at the antenna, 15 nH, 84.8 ohm
* It is the output's esd path and dc return, and part of the match. rf_out and the
* series pad swing about 1 V and 2 V below vss, so neither pad may carry a diode.
lesd rf_out esd_loss 15n
resd esd_loss board 2.83

* decoupling at lfeed's supply end, 1 nF with 0.4 nH and 0.1 ohm
lvdd_decouple vdd vdd_decouple_l 0.4n
rvdd_decouple vdd_decouple_l vdd_decouple_r 0.1
cvdd_decouple vdd_decouple_r board 1n

.ends slomar_board
