.subckt slomar_bias bias_en vcg vdig vss

* enable buffer, minimum inverters
xbuf_n nb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_p nb bias_en vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* load on nb against the miller kick of the fast bias_en edge
xnb_cap vss nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n en_fast nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfast_p en_fast nb vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* turn-off delay
* rhold starves the pull-up so that the stack stays on about 10 ns after bias_en falls, and the strong pull-down passes the rise at once
xhold_n hold bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_p hold_top bias_en vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 50 kohm with the cap below gives the 10 ns hold
xrhold hold_top hold vss sky130_fd_pr__res_high_po w=0.35 l=50
* pfet cap to vdig, large from 0 V up to the inverter threshold
xchold vdig hold vdig vdig sky130_fd_pr__pfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xon_n en_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon_p en_on hold vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* long pull-down, so the header turns on slowly and its gate does not kick top below vss
xoff_n en_off en_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_p en_off en_on vdig vdig sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* start-up timer
* 100 kohm and about 1 pF keep the boost on for about 45 ns at tt
xtime_n timer nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtime_p timer_top nb vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrtime timer_top timer vss sky130_fd_pr__res_high_po w=0.35 l=100
xctime vdig timer vdig vdig sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
* sharpen the slow timer edge
xlate1_n timer1 timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate1_p timer1 timer vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlate2_n timer2 timer1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate2_p timer2 timer1 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlate3_n early timer2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate3_p early timer2 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* boost gate
xnand_na boost_b en_fast nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_nb nand_mid early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_c nand_mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ keeps the en_fast edge from kicking the stack node below vss
xnand_pa boost_b en_fast vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_pb boost_b early vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xboost_n boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xboost_p boost boost_b vdig vdig sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reference stack
xcell0 en_off vcg vdig vss slomar_bias_cell

* boost stacks
* four copies of the reference cell hold vcg at the same level with five times the current, so the end of the boost needs no timing
xcell1 boost_b vcg vdig vss slomar_bias_cell
xcell2 boost_b vcg vdig vss slomar_bias_cell
xcell3 boost_b vcg vdig vss slomar_bias_cell
xcell4 boost_b vcg vdig vss slomar_bias_cell

* power-down clamp, clears vcg and the gate in a few ns
xclamp vcg en_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwire_nb nb vss 2f
cwire_en_fast en_fast vss 1f
cwire_hold hold vss 1f
cwire_en_on en_on vss 1f
cwire_en_off en_off vss 3f
cwire_timer timer vss 1f
cwire_timer1 timer1 vss 1f
cwire_timer2 timer2 vss 1f
cwire_early early vss 1f
cwire_nand_mid nand_mid vss 1f
cwire_boost_b boost_b vss 5f
cwire_boost boost vss 1f

* rf decoupling
* about 3.4 pF, 52 ohm at 900 MHz against the 2 kohm gate resistor, in eight fingers for low channel resistance
xdecap vss vcg vss vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=8 ad=11.6 as=11.6 pd=46 ps=46

.ends

.subckt slomar_bias_cell on_b vcg vdig vss
* hvt header for sleep leakage, wide for a small drop
xheader top on_b vdig vdig sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.3 ps=18.3
* holds top against the header's gate kick at turn-on
xtop_c top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* sets about 100 uA at tt
xfeed top level vss sky130_fd_pr__res_high_po w=0.35 l=2.8
* minimum device at high current density, where vdig and process drift cancel
xdiode level level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the pass opens before the header when on_b rises, so a copy never loads vcg as it turns off
xpass level on_b vcg vdig sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2
.ends
