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
