.subckt slomar_load vdd drain rf_out vss pad_cap=0.52p

* Only three die nodes reach an inductor: the drain (lfeed), the series pad (lser) and
* the output pad (lser's far end, lesd and the antenna). Each does so through its own
* sky130_ef_io__analog_noesd_pad and a 1 nH bond wire. rf_out and vdd are board nodes.
* pad_cap is each pad's capacitance, 0.52 pF from the pad's extracted layout (make pad-cap).
* Reactances below are at 900 MHz with the MIMs at their typical value.

* series capacitor on the die, 4.0 pF in four units
* It sits next to the drain, so the drain's bond wire carries only the feed current and
* cannot ring against the drain capacitance with the series current.
xcseries0 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries1 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries2 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries3 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* shunt arm of the match on the die, 3.68 pF in four units
* With the output pad it is 4.2 pF, and through the pad's bond wire it acts as 4.9 pF.
xcmatch0 out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcmatch1 out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcmatch2 out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcmatch3 out vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

* pads and die wiring
* The drain pad sits across the class-e shunt, which it shares with cshunt in the core.
cpad_drain drain vss {pad_cap}
cpad_series series vss {pad_cap}
cpad_out out vss {pad_cap}
cwire_drain drain vss 20f
cwire_series series vss 20f
cwire_out out vss 20f

* bond wires, 1 nH and 0.1 ohm each
lbond_drain drain bond_drain 1n
rbond_drain bond_drain feed 0.1
lbond_series series bond_series 1n
rbond_series bond_series series_board 0.1
lbond_out out bond_out 1n
rbond_out bond_out rf_out 0.1

* board inductors, q = 30 at 900 MHz (series r = 2 pi 900 MHz l / 30)

* dc feed, 15 nH, 84.8 ohm
* With its bond wire 90.5 ohm, 1.75 times the real part of the series branch, which keeps
* the first pulses of a burst near the steady peak.
lfeed vdd feed_loss 15n
rfeed feed_loss feed 2.83

* series arm, 13 nH, 73.5 ohm
* With both bond wires, the 4 pF and the match, the series branch is 51.6 + j9.5 ohm from
* the drain into 50 ohm, and 33.3 + j25.2 ohm with the feed beside it.
lseries series_board series_loss 13n
rseries series_loss rf_out 2.45

* shunt inductor at the antenna, 15 nH, 84.8 ohm
* It is the output's esd path and dc return, and part of the match. rf_out and the
* series pad swing about 1 V and 2 V below vss, so neither pad may carry a diode.
lesd rf_out esd_loss 15n
resd esd_loss vss 2.83

* board decoupling at lfeed's supply end, 1 nF with 0.4 nH and 0.1 ohm
lvdd_decouple vdd vdd_decouple_l 0.4n
rvdd_decouple vdd_decouple_l vdd_decouple_r 0.1
cvdd_decouple vdd_decouple_r vss 1n

.ends slomar_load
