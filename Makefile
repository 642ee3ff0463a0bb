PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CIRCUITS := $(wildcard circuit/*.spice)

.PHONY: all tx test pytest signoff clean

all: build/seq/slomar_seq.vvp build/seq/slomar_seq.spice build/bench/tx_save.spice

include rtl/seq.mk

# every net on a MOS terminal of the macro, for the device voltage figure
build/bench/tx_save.spice: $(CIRCUITS) bench/seq_cosim.spice measure/netlist.py measure/savelist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.savelist circuit/slomar.spice $(filter-out circuit/slomar.spice,$(CIRCUITS)) bench/seq_cosim.spice $(KIT_CELLS) \
	  --cell slomar --instance xdut --output $@ \
	  --also 'v(rf_out)' 'v(rf_load)' 'v(rf_in)' 'v(vdd_supply)' 'v(vdig_supply)' 'i(vvdd)' 'i(vvdig)' 'i(vrf)' \
	  'v(xdut.bias_en)' 'v(xdut.drv_en)' 'v(xdut.rf_en)' 'v(xdut.vcg)' 'v(xdut.drain)'

tx: all
	$(SIGNOFF) sim signoff/slomar.toml tx --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/slomar.toml

test: pytest signoff

clean:
	rm -rf build
