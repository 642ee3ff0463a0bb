* two devices, the milder first
.subckt pair vss
xa mid gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xb drain gate mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
xdut 0 pair
.end
