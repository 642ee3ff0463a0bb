.subckt slomar_load drain series out vss pad_cap=0.52p

* The die's part of the class-e load. Only three die nodes reach an inductor: the drain
* (lfeed), the series pad (lser) and the output pad (lser's far end, lesd and the antenna),
* each through its own sky130_ef_io__analog_noesd_pad and its bond wire (slomar_package).
* pad_cap is each pad's capacitance, 0.52 pF from the pad's extracted layout (make pad-cap).
* Reactances below are at 900 MHz with the MIMs at their typical value.

* series capacitor, 4.0 pF in four units
* It sits next to the drain, so the drain's bond wire carries only the feed current and
* cannot ring against the drain capacitance with the series current.
xcseries0 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries1 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries2 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcseries3 series drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* shunt arm of the match, 3.68 pF in four units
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

.ends slomar_load
