.subckt slomar_driver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss

* hold delay
* The falling edge of drv_en reaches the header and the clamp about 10 ns late
* through a starved pull-up, so a pulse held by the latch and the load's ring-down
* finish first. The rising edge acts at once through the strong pull-down.
xhold_p hold_top drv_en vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only charges hold_rc
xhold_r hold_top hold_rc vss sky130_fd_pr__res_high_po w=0.35 l=120 $ about 10 ns with hold_c
xhold_n hold_rc drv_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release on rising drv_en
xhold_c hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF
xhold_i1 hold_rc vss vss vdig vdig en_hold sky130_fd_sc_hd__inv_1
xhold_i2 en_hold vss vss vdig vdig hold_b sky130_fd_sc_hd__inv_2

* bias good
xgood_p good_x vss vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA load
xgood_n1 good_x vcg good_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near 1.05 to 1.2 V
xgood_n2 good_s good_s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode sets the trip
xgood_i good_x vss vss vdig vdig bias_good sky130_fd_sc_hd__inv_1
xgood_a rf_en bias_good vss vss vdig vdig request sky130_fd_sc_hd__and2_1

* synchroniser and gating latch
xsync1 rf_in request en_hold vss vss vdig vdig sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 rf_in sync1 en_hold vss vss vdig vdig sync2 sky130_fd_sc_hd__dfrtp_1
xlatch sync2 rf_in vss vss vdig vdig gate_en sky130_fd_sc_hd__dlxtn_1

* on-time limiter
* limit_rc charges through the poly resistor while a gated pulse lasts and is
* reset at once when it ends. The resistor sets the limit, so the slow corner
* stretches it far less than a gate delay line would.
xlimit_g rf_in gate_en vss vss vdig vdig pulse_b sky130_fd_sc_hd__nand2_1
xlimit_p limit_top pulse_b vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resistor dominates
xlimit_r limit_top limit_rc vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 0.65 ns limit at ff
xlimit_n limit_rc pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half
xlimit_c limit_rc vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF
xlimit_i limit_rc vss vss vdig vdig limit_ok sky130_fd_sc_hd__inv_1

* carrier gate
xgate rf_in gate_en limit_ok vss vss vdig vdig carrier_b sky130_fd_sc_hd__nand3_2 $ two-fold to drive chain1

* tapered chain on vdrv
xchain1_p chain1 carrier_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=9.16 $ taper 3.4 from the gate
xchain1_n chain1 carrier_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.36 as=0.73 pd=3.08 ps=5.66 $ taper 3.4 from the gate
xchain2_p drive chain1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=25.8 $ taper 3 into the last inverter
xchain2_n drive chain1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=11.2 $ taper 3 into the last inverter

* header and decoupling
xheader vdrv hold_b vdig vdig sky130_fd_pr__pfet_01v8_hvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=126 ps=132 $ hvt for sleep leakage, wide for the average current
xdecap1 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ about 3.3 pF each, 20 pF in all
xdecap2 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap3 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap4 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap5 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdecap6 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* off clamps
xclamp gate_cs hold_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds gate_cs against leakage only
xdrain vdrv hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties vdrv within 40 ns

.ends
