set results $::env(FLOW_WORK)/results/sky130hd/slomar_seq/base

# routed block at the sleep corner
read_liberty $::env(SLEEP_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# sleep state
# clk keeps running at the constraint's 32 MHz and gets its activity from the
# clock itself. The clock gate's output is held quiet explicitly because the
# activity that OpenSTA would propagate through the enable depends on its
# guessed flop states.
set_power_activity -input_ports [get_ports wake] -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -pins [get_pins clock_gate.latch_gate/GCLK] -activity 0 -duty 0

# report
report_power -digits 6 > $::env(SLEEP_REPORT)
report_power -instances [get_cells *] -digits 6 >> $::env(SLEEP_REPORT)
