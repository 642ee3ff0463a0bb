.subckt slomar_core drain gate_cg gate_cs drive vdrv vss

* common-source switch, 400 um lvt
* 5 um fingers, ron near 2 ohm at ss_hot with 1.71 V of gate drive
xcs0 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs1 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs2 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs3 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs4 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs5 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs6 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcs7 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* common-gate switch, 960 um
* wide because its gate sits near 1 V while it conducts
xcg0 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg1 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg2 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg3 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg4 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg5 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg6 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xcg7 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* last driver stage
* sized to the 3 mW vdig budget, not to the 60 ps edge target
xlastp gate_cs drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xlastn gate_cs drive vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ fall is the easier edge

* drain to gate coupling, 1 pF
* top plates of cc and cg on gate_cg, so the bottom plates' substrate capacitance stays off the divider
xcc gate_cg drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate to ground, 2 pF in two units
* with cc it sets the share of the drain swing that the gate follows (about 0.3)
xcgnd0 gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcgnd1 gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* class-e shunt, 0.7 pF on top of the switch's own drain capacitance and the drain pad
* sized so that the ring-down after a burst into a capacitive antenna stays within 1.98 V at
* the low end of the drain pad's capacitance
xcshunt drain vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends slomar_core
