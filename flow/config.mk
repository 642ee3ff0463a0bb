export DESIGN_NAME = slomar_seq
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/slomar_seq.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(FLOW_DIR)/slomar_seq.sdc

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# timing corners
# The cells run from vseq, about 1.1 to 1.45 V, and the kit has no Liberty there
# within 0 to 70 C. The slow corner is the kit's lowest supply, 1.28 V at -40 C;
# the fast one is its highest, 1.95 V at -40 C, faster than vseq ever makes them.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
# Without a hold margin the routed hold slack came out at only 0.03 ns.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# clock tree
# Only the gated clock gets a tree, with no insertion delay to balance against
# it. A tree on clk to balance wake_meta and the clock gate against the gated
# flops would switch at 32 MHz in sleep and draw several times the sleep
# current. The hold repair pays for the skew instead.
export CTS_ARGS = -no_insertion_delay -clk_nets clock_gate.gated_clk -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1

export OR_SEED = 1
