set results build/flow/results/sky130hd/slomar_seq/base
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the flow's two corners
define_corners slow fast
read_liberty -corner slow $cells/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner fast $cells/sky130_fd_sc_hd__ff_n40C_1v95.lib

# routed block with its extracted parasitics
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# worst endpoint of each group
foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -path_delay max -corner $corner -format end -group_path_count 1
  report_checks -path_delay min -corner $corner -format end -group_path_count 1
}
