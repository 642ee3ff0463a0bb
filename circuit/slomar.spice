.subckt slomar vdd vdig_board board vdig vss clk rst_n wake ready rf_in rf_out pad_cap=0.52p

* The die in its package on the board. vdd, vdig_board, board and rf_out are board nodes;
* vdig and vss are the die's own, for the sources of the blocks around it on the die.

* sequencer on its own supply, and its output buffers
* The cells run from vseq (about 1.1 to 1.45 V), so the kicks on the inner nodes of their pfet stacks
* stay within 1.98 V. clk, rst_n and wake reach them at vdig's levels, which their gates bear.
* Each output reaches a buffer on vdig through about 20 kohm and a small MIM load. The buffer restores
* vdig's levels, since its hvt input pfet sees only vdig less vseq (0.4 to 0.8 V) and stays nearly off.
* The slower input edge keeps the Miller kick on the buffer's inner node small, and the 31 ns steps
* need no faster edge.
xseq_supply vdig vseq vss slomar_seq_supply
xseq clk rst_n wake seq_bias_en seq_drv_en seq_rf_en seq_ready vseq vss slomar_seq
xready_r seq_ready ready_slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xready_c ready_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbuf_ready ready_slow vss vss vdig vdig ready sky130_fd_sc_hd__buf_2
xbias_en_r seq_bias_en bias_en_slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xbias_en_c bias_en_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbuf_bias bias_en_slow vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2
xdrv_en_r seq_drv_en drv_en_slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xdrv_en_c drv_en_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbuf_drv drv_en_slow vss vss vdig vdig drv_en sky130_fd_sc_hd__buf_2
xrf_en_r seq_rf_en rf_en_slow vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf_en_c rf_en_slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbuf_rf rf_en_slow vss vss vdig vdig rf_en sky130_fd_sc_hd__buf_2

* bias and gate resistor
* rg near 2 kohm: 8 ns with the 4 pF on gate_cg, far above the 1.1 ns carrier period
xbias bias_en vcg vdig vss slomar_bias
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5

xdriver rf_in rf_en drv_en vcg drive gate_cs vdrv vdig vss slomar_driver
xcore drain gate_cg gate_cs drive vdrv vss slomar_core
xload drain series out vss slomar_load pad_cap={pad_cap}
xpackage vdig vss drain series out vdig_board board feed series_board rf_out slomar_package
xboard vdd feed series_board rf_out board slomar_board

* vdig decoupling
xdecap vdig vss slomar_decap

* estimated wire loads
* the drain's own wiring is in the extracted core, and the load carries its pads' wiring
cwire_rf_in rf_in vss 20f
cwire_vcg vcg vss 10f
cwire_bias_en bias_en vss 10f
cwire_drv_en drv_en vss 10f
cwire_rf_en rf_en vss 10f

.ends slomar
