ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

SIM ?= icarus
TOPLEVEL_LANG ?= verilog
MODEL ?= $(ROOT)/model/slomar.sv
MODEL_PARAMETERS ?= $(ROOT)/model
VERILOG_SOURCES = $(ROOT)/rtl/slomar_seq.sv $(MODEL)
VERILOG_INCLUDE_DIRS = $(MODEL_PARAMETERS)
COCOTB_TOPLEVEL = slomar
COCOTB_TEST_MODULES = sequencer_cases
SIM_BUILD ?= $(ROOT)/build/sequencer/sim_build
COCOTB_RESULTS_FILE ?= $(ROOT)/build/sequencer/results.xml
export PYTHONPATH := $(ROOT)/tests/cocotb$(if $(PYTHONPATH),:$(PYTHONPATH))

include $(shell cocotb-config --makefiles)/Makefile.sim
