import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merged_core  # noqa: E402

SCHEMATIC = ".subckt cell d g vss\nxa d g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2\n.ends cell\n"
FINGERS = """* NGSPICE file created from flat.ext
.subckt flat g vss d
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0.8 ps=5 w=5 l=0.15
X1 vss g d vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=0.8 ps=5 w=5 l=0.15
C0 d vss 1f
.ends
"""
MERGED = """* NGSPICE file created from flat.ext
.subckt flat g vss d
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0.8 ps=5 w=5 l=0.15 M=2
C0 d vss 1f
.ends
"""


def test_merged_device_keeps_area_and_mismatch():
    text = merged_core.rewrite(MERGED, FINGERS, SCHEMATIC, "cell")
    assert ".subckt cell d g vss" in text
    assert ".ends cell" in text
    line = next(line for line in text.splitlines() if line.startswith("X0"))
    # drain d: 1.5 + 0.8 over two fingers, source vss: 0.8 + 0.4
    assert "ad=1.15 pd=7.5 as=0.6 ps=3.5" in line
    assert line.endswith("m=2 mult=2")
    assert "C0 d vss 1f" in text


def test_ports_other_than_the_schematic_fail():
    with pytest.raises(ValueError, match="not the schematic's"):
        merged_core.rewrite(MERGED.replace("g vss d", "g vss q"), FINGERS, SCHEMATIC, "cell")


def test_fingers_that_do_not_add_up_fail():
    with pytest.raises(ValueError, match="do not add up"):
        merged_core.rewrite(MERGED.replace("M=2", "M=3"), FINGERS, SCHEMATIC, "cell")


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merged_core.py"), str(tmp_path / "absent.spice"),
                           str(tmp_path / "absent.spice"), str(tmp_path / "absent.spice"), "--output", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


NETWORK = """.subckt slomar_rc drain gate_cg gate_cs vss
X0 mid.t0 gate_cs.t0 vss.t0 vss.t9 sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X1 vss.t1 gate_cs.t1 mid.t1 vss.t9 sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X2 drain.t0 gate_cg.t0 mid.t2 vss.t9 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
R0 vss.t0 vss.n0 3.96
R1 vss.n0 vss.n2 185
R2 vss.n2 vss 2.0
R3 vss.t1 vss.n1 3.96
R4 vss.n1 vss.n3 185
R5 vss.n3 vss 2.0
R6 mid.t0 mid.n0 3.96
R7 mid.n0 mid.n5 185
R8 mid.n5 mid.n9 1.0
R9 mid.t1 mid.n1 3.96
R10 mid.n1 mid.n6 185
R11 mid.n6 mid.n9 1.0
R12 mid.t2 mid.n2 3.96
R13 mid.n2 mid.n7 185
R14 mid.n7 mid.n9 0.25
R15 drain.t0 drain.n0 3.96
R16 drain.n0 drain.n1 185
R17 drain.n1 drain 0.3
.ends
"""


def test_straps_leave_out_each_fingers_own_path():
    found = merged_core.straps(NETWORK)
    # vss: two 2 ohm straps, half the current each; mid: the same on the common-source side and 0.25 ohm after it
    assert found["vss"] == pytest.approx(1.0, rel=1e-6)
    assert found["mid"] == pytest.approx(0.75, rel=1e-6)
    assert found["drain"] == pytest.approx(0.3, rel=1e-6)


def test_straps_move_the_switch_terminals():
    schematic = (".subckt cell drain gate_cg gate_cs vss\nxcs mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2\n"
                 "xcg drain gate_cg mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends cell\n")
    fingers = """.subckt flat drain gate_cg gate_cs vss
X0 mid gate_cs vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X1 vss gate_cs mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X2 drain gate_cg mid vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
C0 drain vss 1f
.ends
"""
    merged = fingers.replace("X1 vss gate_cs mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15\n", "")
    merged = merged.replace("w=5 l=0.15\nX2", "w=5 l=0.15 M=2\nX2")
    text = merged_core.rewrite(merged, fingers, schematic, "cell", {"vss": 1.0, "mid": 0.75, "drain": 0.3})
    assert "X0 drain_cs gate_cs source_cs vss " in text
    assert "X2 drain_cg gate_cg mid vss " in text
    assert "Rstrap_vss source_cs vss 1\n" in text
    assert "Rstrap_mid drain_cs mid 0.75\n" in text
    assert "Rstrap_drain drain_cg drain 0.3\n" in text
    assert "C0 drain vss 1f" in text


def test_straps_without_a_common_gate_finger_fail():
    with pytest.raises(ValueError, match="no gate_cg finger"):
        merged_core.straps(NETWORK.replace("X2 drain.t0 gate_cg.t0", "X2 drain.t0 drive.t0"))
