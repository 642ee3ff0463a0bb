set period 31.25

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# inputs
# wake and rst_n are launched by registers of the chip's logic on clk, so they
# arrive a clock-to-q and some wiring after the edge.
set inputs [get_ports {wake rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs

# outputs
# Every output drives the A pin of a sky130_fd_sc_hd__buf_2 enable buffer, and
# a fifth of the period is left for that buffer and the wiring beyond it.
set outputs [all_outputs]
set_load 0.0018 $outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
