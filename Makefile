# the project's python packages, in a virtual environment under build/, since a system python may refuse pip
# Every recipe and signoff's post commands find its python3 first.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
# Magic's technology file and the flow read it from the environment
export PDK_ROOT
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CIRCUITS := $(wildcard circuit/*.spice)

# kit cells that signoff simulates from their extracted layout, as listed in signoff/slomar.toml
# Their inner nets lose the # of the kit's netlist, so the save lists are made from the same extraction.
SEQ_CELL_NAMES := and2_0 and3_1 clkinv_1 conb_1 dfrtp_1 dlclkp_1 mux2_1 nor3_1 o21ai_0 or2_0
EXTRACTED_CELLS := sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1 $(SEQ_CELL_NAMES:%=sky130_fd_sc_hd__%)
EXTRACTED := $(EXTRACTED_CELLS:%=build/extracted/%.spice)

.PHONY: all venv layout extract tx core pad-cap flow flow-figure flow-corners model model-parameters test pytest signoff readme clean sequencer sequencer-bench sequencer-reset

all: venv build/seq/slomar_seq.vvp build/seq/slomar_seq.spice build/bench/tx_save.spice build/bench/tx_gates_save.spice build/bench/core_save.spice build/bench/driver_save.spice build/bench/burst_save.spice layout build/records/slomar_analog.spice

include rtl/seq.mk

venv: $(VENV)/bin/activate

$(VENV)/bin/activate: requirements.txt
	python3 -m venv $(VENV) || { echo "python3 cannot make a virtual environment (Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# the core as the benches simulate it: Magic's flattened extraction with the parallel fingers merged
# signoff/slomar.toml and signoff/slomar_core.toml name this netlist as the core's extraction, so the save lists read it and never the schematic.
EXTRACTED_CORE := build/layout/slomar_core_merged.spice
BLOCKS := $(filter-out circuit/slomar.spice circuit/slomar_core.spice,$(CIRCUITS))

# The straps' resistance goes in as three lumped resistors, from Magic's resistance extraction with each finger's
# own path shorted, since the transistor model holds that path already.
$(EXTRACTED_CORE): build/layout/slomar_core.gds layout/slomar_core_merged.tcl layout/slomar_core_rc.tcl scripts/merged_core.py circuit/slomar_core.spice
	rm -f $@ build/layout/slomar_flat.spice build/layout/slomar_fingers.spice build/layout/slomar_rc.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slomar_core_merged.tcl > build/layout_merged.log 2>&1 || { tail -20 build/layout_merged.log; exit 1; }
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slomar_core_rc.tcl > build/layout_rc.log 2>&1 || { tail -20 build/layout_rc.log; exit 1; }
	test -s build/layout/slomar_rc.spice
	$(PYTHON) scripts/merged_core.py build/layout/slomar_flat.spice build/layout/slomar_fingers.spice circuit/slomar_core.spice \
	  --network build/layout/slomar_rc.spice --output $@

# signoff's own extraction, one MOS a finger, for comparison runs
SIGNOFF_CORE := build/extracted/slomar_core.spice

$(SIGNOFF_CORE): build/layout/slomar_core.gds signoff/slomar.toml
	rm -f $@
	$(SIGNOFF) extract signoff/slomar.toml slomar_core
	test -s $@

# every net on a MOS terminal of the macro, for the device voltage figure
TX_SAVE := circuit/slomar.spice $(EXTRACTED_CORE) $(BLOCKS) bench/seq_cosim.spice $(EXTRACTED) $(KIT_CELLS) \
  --cell slomar --instance xdut \
  --also 'v(rf_load)' 'v(rf_in)' 'v(vdd_supply)' 'v(vdig_supply)' 'i(vvdd)' 'i(vvdig)' 'i(vrf)' \
  'v(xdut.bias_en)' 'v(xdut.drv_en)' 'v(xdut.rf_en)' 'v(xdut.vcg)' 'v(xdut.drain)' 'v(xdut.series)' 'v(xdut.out)' 'v(vss)' 'v(vdig)' 'v(ready)'

build/bench/tx_save.spice: circuit/slomar.spice $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) bench/seq_cosim.spice measure/netlist.py measure/savelist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.savelist $(TX_SAVE) --output $@

# the same with the sequencer as its synthesised cells, for the tx_gates testbench
build/bench/tx_gates_save.spice: circuit/slomar.spice $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) build/seq/slomar_seq.spice measure/netlist.py measure/savelist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.savelist $(subst bench/seq_cosim.spice,build/seq/slomar_seq.spice,$(TX_SAVE)) --output $@

# the same with the current of each device of the merged core, for the straps' currents only
# The device names are the merged netlist's, and ngspice writes no waveform at all when a saved vector is missing.
build/bench/tx_straps_save.spice: build/bench/tx_save.spice
	$(PYTHON) -m measure.savelist $(TX_SAVE) --currents xdut.xcore --output $@

# every net on a MOS terminal of the core, for its own bench
build/bench/core_save.spice: $(EXTRACTED_CORE) measure/netlist.py measure/savelist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.savelist $(EXTRACTED_CORE) --cell slomar_core --instance xdut --output $@ \
	  --also 'v(drain)' 'v(rf_load)' 'v(rf_in)' 'v(vdd)' 'v(vdig)' 'v(vcg)' 'v(rf_en)' 'v(series)' 'v(out)' 'v(vss)'

# every net on a MOS terminal of the macro without its sequencer, for the burst bench
build/bench/burst_save.spice: build/records/slomar_analog.spice $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) measure/netlist.py measure/savelist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.savelist $< $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) $(KIT_CELLS) \
	  --cell slomar_analog --instance xdut --output $@ \
	  --also 'v(rf_load)' 'i(vantenna)' 'v(rf_in)' 'v(vdd_supply)' 'v(vdig_supply)' 'i(vvdd)' 'i(vvdig)' 'i(vrf)' \
	  'v(xdut.bias_en)' 'v(xdut.drv_en)' 'v(xdut.rf_en)' 'v(xdut.vcg)' 'v(xdut.drain)' 'v(xdut.series)' 'v(xdut.out)' 'v(vss)' 'v(vdig)'

# the drawn core, from its script, and its merged extraction
layout: venv build/layout/slomar_core.gds $(EXTRACTED_CORE)

extract: $(SIGNOFF_CORE)

build/layout/slomar_core.gds: layout/slomar_core.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s $@

# every net on a MOS terminal of the driver bench's die: driver, core and the kit cells
# The deck includes the list itself, so an empty one stands in while it is read. The deck's own includes
# are left out of the copy that is read, because the first definition of a cell wins and the core must be
# the merged extraction that signoff simulates.
build/bench/driver_save.spice: bench/driver.sp $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) measure/netlist.py measure/savelist.py
	mkdir -p $(dir $@)
	test -f $@ || : > $@
	grep -v '^\.include' bench/driver.sp > build/bench/driver_stage.sp
	$(PYTHON) -m measure.savelist build/bench/driver_stage.sp $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) $(KIT_CELLS) \
	  --cell driver_stage --instance xdut --also 'v(vss)' --output $@.tmp || { rm -f $@ $@.tmp; exit 1; }
	mv $@.tmp $@

build/extracted/%.spice: signoff/slomar.toml
	rm -f $@
	$(SIGNOFF) extract signoff/slomar.toml $*
	test -s $@

# SIM_JOBS caps the runs side by side, which are otherwise one a core
SIM_JOBS ?=

tx: all
	$(SIGNOFF) sim signoff/slomar.toml tx --corner tt $(if $(SIM_JOBS),-j $(SIM_JOBS))

core: all
	$(SIGNOFF) sim signoff/slomar_core.toml core --corner tt $(if $(SIM_JOBS),-j $(SIM_JOBS))

# capacitance of the rf pad from its extracted layout, the source of the benches' pad_cap
pad-cap:
	$(PYTHON) scripts/pad_capacitance.py --out build/pad

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# the routed sequencer, from the last flow run
PYTHON_EXE ?= python3
SEQ_GDS := build/flow/results/sky130hd/slomar_seq/base/6_final.gds

flow-figure:
	test -s $(SEQ_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py --gds $(SEQ_GDS) --output doc/figures/slomar_seq_layout.png --width 600

# worst slacks of the last flow run, one corner at a time
flow-corners:
	test -s $(SEQ_GDS)
	PDK_ROOT=$(PDK_ROOT) openroad -exit -no_init flow/corners.tcl

# the real-number model's bench, one corner (MODEL_CORNER, tt by default)
MODEL_CORNER ?= tt
MODEL_RUN := build/model_$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)

model: all build/records/slomar_analog.spice
	rm -f $(MODEL_RUN)/slomar_parameters.svh
	$(SIGNOFF) sim signoff/slomar.toml model --corner $(MODEL_CORNER) --samples 0 --out build/model_$(MODEL_CORNER)
	test -s $(MODEL_RUN)/slomar_parameters.svh

# the model's default parameters, written by its bench at tt
model-parameters:
	$(MAKE) model MODEL_CORNER=tt
	cp build/model_tt/spec/model/tt/slomar_parameters.svh model/slomar_parameters.svh

# the model's records, each writing doc/records/NAME.rst
MODEL_RECORDS := run_model_sweep run_model_burst
.PHONY: $(MODEL_RECORDS)

$(MODEL_RECORDS): all
	$(PYTHON) scripts/model_records.py --jobs $(JOBS) $@

pytest: venv
	$(PYTHON) -m pytest -q tests

# sequencer benches in Icarus
sequencer: sequencer-bench sequencer-reset

sequencer-bench:
	$(PYTHON) tests/cocotb/run_bench.py --out build/sequencer/cocotb

sequencer-reset: build/seq/slomar_seq.json
	$(PYTHON) tests/reset/run_reset.py --out build/sequencer/reset --netlist build/seq/slomar_seq_netlist.v

# every configuration runs even when one before it fails
signoff: all
	status=0; \
	$(SIGNOFF) run signoff/slomar.toml || status=1; \
	$(SIGNOFF) run signoff/slomar_core.toml || status=1; \
	$(SIGNOFF) run signoff/slomar_driver.toml || status=1; \
	exit $$status

test: pytest signoff

# the README's results table and the datasheet's characteristics, from the same sign-off runs
RUNS ?= build/signoff/slomar build/signoff/slomar_core build/signoff/slomar_driver
readme:
	$(PYTHON) scripts/readme_results.py $(RUNS:%=--run %) $(if $(REVISION),--revision $(REVISION))
	$(PYTHON) scripts/datasheet_tables.py $(RUNS:%=--run %) $(if $(REVISION),--revision $(REVISION))

clean:
	rm -rf build

# recorded runs, each writing doc/records/NAME.rst
# scripts/records.py calls signoff sim once per corner and point, and runs JOBS of them side by side.
JOBS ?= 1
RECORDS := run_rf_en_sweep run_rf_en_phases run_reset_mid_burst run_vdig_collapse run_block_crossings run_antenna_combined
RECORD_BUILD := all build/records/slomar_analog.spice build/records/analog_save.spice

.PHONY: records $(RECORDS)

records: $(RECORD_BUILD)
	$(PYTHON) scripts/records.py --jobs $(JOBS) $(RECORDS)

$(RECORDS): $(RECORD_BUILD)
	$(PYTHON) scripts/records.py --jobs $(JOBS) $@

# records of the core's netlists, each writing doc/records/NAME.rst
# run_core_rc takes about 45 minutes of CPU for each of its two upper-bound runs, since signoff's resistance extraction keeps
# one MOS a finger, so give it JOBS=2.
CORE_RECORDS := run_core_netlists run_core_mismatch run_core_rc
.PHONY: $(CORE_RECORDS) straps

$(CORE_RECORDS): all
	$(PYTHON) scripts/core_records.py --jobs $(JOBS) $@

# the straps' currents in the Core layout page, from a tx run at STRAP_CORNER that saves the core's currents
STRAP_CORNER ?= ff_hot

straps: all build/bench/tx_straps_save.spice
	$(PYTHON) scripts/strap_currents.py --corner $(STRAP_CORNER)

# the macro without its sequencer, for the decks that time rf_en against the carrier themselves
build/records/slomar_analog.spice: circuit/slomar.spice
	mkdir -p $(dir $@)
	sed -e 's/^\.subckt slomar vdd vdig_board board vdig vss clk rst_n wake ready rf_in rf_out pad_cap=0.52p$$/.subckt slomar_analog vdd vdig_board board vdig vss seq_bias_en seq_drv_en seq_rf_en rf_in rf_out pad_cap=0.52p/' \
	  -e '/^xseq /d' -e '/^xbuf_ready /d' -e '/^xready_[rc] /d' -e 's/^\.ends slomar$$/.ends slomar_analog/' $< > $@.tmp
	grep -q '^\.subckt slomar_analog ' $@.tmp && grep -q '^\.ends slomar_analog' $@.tmp && ! grep -qw slomar_seq $@.tmp && ! grep -qw seq_ready $@.tmp && ! grep -qw ready_slow $@.tmp
	mv $@.tmp $@

build/records/analog_save.spice: build/records/slomar_analog.spice $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) measure/netlist.py measure/savelist.py
	$(PYTHON) -m measure.savelist $< $(EXTRACTED_CORE) $(BLOCKS) $(EXTRACTED) $(KIT_CELLS) \
	  --cell slomar_analog --instance xdut --output $@ \
	  --also 'v(rf_load)' 'v(rf_in)' 'v(vdd_supply)' 'v(vdig_supply)' 'i(vvdd)' 'i(vvdig)' 'i(vrf)' \
	  'v(xdut.bias_en)' 'v(xdut.drv_en)' 'v(xdut.rf_en)' 'v(xdut.vcg)' 'v(xdut.drain)' 'v(xdut.series)' 'v(xdut.out)' 'v(vss)' 'v(vdig)'

# the datasheet's curves from recorded runs: the model's sweep record and a tx run folder (TX_RUN, with LABEL)
.PHONY: datasheet-figures
datasheet-figures:
	$(PYTHON) scripts/plot_model_sweep.py
	$(if $(TX_RUN),$(PYTHON) scripts/plot_tx.py $(TX_RUN) --label "$(LABEL)")
