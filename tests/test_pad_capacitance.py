import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("pad_capacitance", os.path.join(HERE, "..", "scripts", "pad_capacitance.py"))
pad = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pad)

SPICE = """* extracted
R0 P_CORE P_PAD sky130_fd_pr__res_generic_m5 w=1 l=1
C0 P_CORE VSSA 100f
C1 VDDA P_CORE 0.2p
C2 P_PAD P_CORE 40f
C3 VSSA VDDA 1p
C4 P_PAD VSSA 22f
"""

EXT = """scale 1000 1 500000
node "P_PAD" 0 0 2000 20574 m5 0 0
node "P_CORE" 6 61871.3 5544 0 m3 0 0
node "VSSA" 0 5000 0 0 m3 0 0
"""


def test_coupling_sums_every_other_net_and_skips_the_pad_itself():
    found = pad.coupling(SPICE)
    assert found == pytest.approx({"VSSA": 122e-15, "VDDA": 200e-15})


def test_coupling_is_the_same_with_the_nodes_in_either_order():
    swapped = SPICE.replace("C0 P_CORE VSSA", "C0 VSSA P_CORE").replace("C1 VDDA P_CORE", "C1 P_CORE VDDA")
    assert pad.coupling(swapped) == pytest.approx(pad.coupling(SPICE))


def test_substrate_reads_the_pad_nodes_in_attofarads():
    assert pad.substrate(EXT) == pytest.approx(61.8713e-15)


def test_substrate_without_a_pad_node_fails():
    with pytest.raises(pad.PadError, match="no node for P_PAD"):
        pad.substrate(EXT.replace('node "P_PAD"', 'node "OTHER"'))


def test_garbled_capacitance_fails():
    with pytest.raises(pad.PadError, match="unreadable"):
        pad.coupling("C9 P_CORE VSSA 1x2f\n")
