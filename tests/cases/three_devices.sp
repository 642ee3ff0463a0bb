* the switch's two devices and a gate that drives from vdig
.subckt trio vss
xa mid gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xb drain gate mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc gate logic vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
xdut 0 trio
.end
