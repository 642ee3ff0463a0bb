.subckt slomar_seq clk rst_n wake bias_en drv_en rf_en ready vdig vss

* input pins
* Loads are the Liberty pin capacitances of the synthesised cells on each input.
cclk clk vss 6f
crst_n rst_n vss 11f
cwake wake vss 2f

* Both thresholds sit at vdig/2 (vdig is the bench's own .param), so the bridge
* has no unknown band and a slow clk edge reaches the Verilog as one edge, not 0-x-1.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(wake vss)] [clk_d rst_n_d wake_d] seq_input
.model seq_input adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)

* sequencer in icarus
alogic [clk_d rst_n_d wake_d] [bias_en_d drv_en_d rf_en_d ready_d] seq_model
.model seq_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/slomar_seq.vvp"])

* output drivers
* They swing to vdig, where the cells themselves swing to vseq (the tx_gates testbench runs the cells).
aoutputs [bias_en_d drv_en_d rf_en_d ready_d] [%vd(bias_en vss) %vd(drv_en vss) %vd(rf_en vss) %vd(ready vss)] seq_output
.model seq_output dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} input_load=1f t_rise=100p t_fall=100p)

.ends slomar_seq
