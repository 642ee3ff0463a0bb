PDK_ROOT ?= /opt/pdk
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(SEQ_CELLS)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := clk rst_n wake bias_en drv_en rf_en ready

.PHONY: seq
seq: build/seq/slomar_seq.vvp build/seq/slomar_seq.spice

# icarus build for d_cosim
build/seq/slomar_seq.vvp: rtl/slomar_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -s slomar_seq -o $@ $<

# synthesis to kit cells
# yosys scripts cannot read the environment, so the Liberty is linked into the build folder.
# abc hangs on a long TMPDIR, hence TMPDIR=/tmp.
build/seq/slomar_seq.json: rtl/slomar_seq.sv scripts/seq_synth.ys
	mkdir -p $(@D)
	ln -sf $(SEQ_LIBERTY) build/seq/cells.lib
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -s scripts/seq_synth.ys

# SEQ_CELL_NAMES (Makefile) lists the cell types that the benches take from their extracted layout
build/seq/slomar_seq.spice: build/seq/slomar_seq.json scripts/seq_spice.py
	python3 scripts/seq_spice.py $< $(SEQ_KIT_SPICE) $@ --top slomar_seq --ports $(SEQ_PORTS) --cells $(SEQ_CELL_NAMES)
