"""The sequencer's SPICE netlist and the lists of cell types that the benches extract."""

import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import seq_spice  # noqa: E402


def design(*types):
    cells = {f"cell{index}": {"type": f"sky130_fd_sc_hd__{kind}", "connections": {}} for index, kind in enumerate(types)}
    return {"modules": {"top": {"cells": cells}}}


def test_listed_types_pass():
    seq_spice.check_cell_types(design("dfrtp_1", "and2_0", "dfrtp_1"), "top", ["and2_0", "dfrtp_1"])


def test_unlisted_type_fails():
    with pytest.raises(SystemExit, match=r"not listed \['and2_1'\]"):
        seq_spice.check_cell_types(design("dfrtp_1", "and2_1"), "top", ["and2_0", "dfrtp_1"])


def test_unused_type_fails():
    with pytest.raises(SystemExit, match=r"listed but unused \['and2_0'\]"):
        seq_spice.check_cell_types(design("dfrtp_1"), "top", ["and2_0", "dfrtp_1"])


def test_signoff_extracts_the_makefile_cells():
    """Every kit cell that the Makefile extracts is a [[cell]] of signoff/slomar.toml with parasitics, and no other."""
    makefile = open(os.path.join(ROOT, "Makefile")).read()
    sequencer = re.search(r"^SEQ_CELL_NAMES := (.*)$", makefile, re.M).group(1).split()
    others = re.search(r"^EXTRACTED_CELLS := (.*?) \$\(SEQ_CELL_NAMES", makefile, re.M).group(1).split()
    extracted = set(others) | {f"sky130_fd_sc_hd__{name}" for name in sequencer}
    with open(os.path.join(ROOT, "signoff", "slomar.toml"), "rb") as handle:
        config = tomllib.load(handle)
    listed = {cell["name"] for cell in config["cell"] if cell["name"].startswith("sky130_fd_sc_hd__")}
    assert listed == extracted
    assert all(cell.get("parasitics") == "c" for cell in config["cell"] if cell["name"] in extracted)
