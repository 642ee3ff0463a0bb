set period 31.25

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# inputs
# rst_n is launched by a register of the chip's logic on clk, so it arrives a
# clock-to-q and some wiring after the edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q [get_ports {wake rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# wake
# wake is asynchronous, since it must end a burst even with clk stopped. Its
# synchroniser flop has no check to meet, and its path to the clear pins of
# rf_en, ready, rf_arm_meta and rf_armed is held to 1 ns, within one carrier
# period. The release of that clear is not timed against clk. Only rf_arm_meta
# leaves it with D high, and it has a whole cycle to settle before rf_armed
# takes it. OpenSTA does not time through the clear arc, which adds 0.4 to
# 0.5 ns to rf_en at the slow corner.
set_false_path -from [get_ports wake] -to [get_pins -of_objects [all_registers] -filter "name == D"]
set_max_delay 1.0 -from [get_ports wake] -to [all_registers -async_pins]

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
