.subckt slomar_decap vdig vss

* 100 pF of mim
* keeps the driver's carrier current from ringing the bond wire above 1.89 V
xunit0 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit1 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit2 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit3 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit4 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit5 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit6 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit7 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit8 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit9 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit10 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit11 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit12 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit13 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit14 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit15 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit16 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit17 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit18 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit19 vdig vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends slomar_decap
