import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import strap_currents  # noqa: E402
from measure import netlist  # noqa: E402

TIME = np.linspace(0, 10e-9, 10001)


def test_mean_and_rms_of_a_known_signal():
    values = 0.02 + 0.03 * np.sin(2 * math.pi * 1e9 * TIME)
    mean, rms = strap_currents.average_and_rms(TIME, values, 1e-9, 9e-9)
    assert mean == pytest.approx(0.02, abs=1e-5)
    assert rms == pytest.approx(math.sqrt(0.02 ** 2 + 0.03 ** 2 / 2), rel=1e-3)


def test_window_outside_the_run_fails():
    with pytest.raises(strap_currents.StrapError, match="outside the run"):
        strap_currents.average_and_rms(TIME, TIME, 5e-9, 12e-9)


def test_channel_current_takes_its_direction_from_the_voltage():
    part = netlist.Part("xdut.xcore.x0", "sky130_fd_pr__nfet_01v8", ["a", "g", "b", "0"])
    swing = np.sin(2 * math.pi * 1e9 * TIME)
    vectors = {"time": TIME, "a": swing, "b": np.zeros_like(TIME), "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[id]#branch": np.abs(swing) * 1e-3}
    into_a = strap_currents.channel(vectors, part, "a")
    into_b = strap_currents.channel(vectors, part, "b")
    assert into_a[250] == pytest.approx(1e-3)
    assert into_a[750] == pytest.approx(-1e-3)
    assert np.allclose(into_a, -into_b)
    with pytest.raises(strap_currents.StrapError, match="no diffusion"):
        strap_currents.channel(vectors, part, "g")


def test_capacitor_current_by_plate():
    part = netlist.Part("xdut.xcore.x7", "sky130_fd_pr__cap_mim_m3_1", ["top", "bottom"])
    vectors = {"time": TIME, "@c.xdut.xcore.x7.c1[i]#branch": np.full_like(TIME, 2e-3)}
    assert strap_currents.plate(vectors, part, "top")[0] == pytest.approx(2e-3)
    assert strap_currents.plate(vectors, part, "bottom")[0] == pytest.approx(-2e-3)


def test_missing_vector_fails():
    with pytest.raises(strap_currents.StrapError, match="did not save"):
        strap_currents.vector({"time": TIME}, "@c.xdut.xcore.x9.c1[i]")


def test_widths_are_read_from_the_layout_script(tmp_path):
    script = tmp_path / "cell.tcl"
    script.write_text("set feed_width 7.8\nset offset -0.6\nset name abc\n    set inner 3\n")
    assert strap_currents.widths(script) == {"feed_width": 7.8, "offset": -0.6}


def test_a_strap_over_its_limit_is_not_met():
    sizes = {"vss_bus_width": 1.0, "return_width": 4.0, "slice": 12.6, "slices": 8, "drain_width": 5.9,
             "drain_metal4_width": 5.5, "feed_width": 7.8, "gate_bus_width": 2.0, "vdrv_width": 4.2, "gate_cg_width": 2.0}
    stats = {key: (0.0, 0.0) for _, key, _, _ in strap_currents.STRAPS}
    stats["vss"] = (-20.0, 30.0)
    rows = strap_currents.rows_of(stats, sizes, {})
    vss = [row for row in rows if row[0].startswith("vss bus")]
    # 10 mA on each 1 um layer, over the 6.8 mA/um of metal3 and metal4
    assert [row[-1] for row in vss] == ["no", "no"]
    assert all(row[-1] == "yes" for row in rows if not row[0].startswith("vss bus"))


def test_save_list_names_the_core_currents(tmp_path):
    import subprocess

    deck = tmp_path / "top.sp"
    deck.write_text("* top\n.subckt core d g vss\nx0 d g vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=80 mult=80\n"
                    "x1 d vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends core\n"
                    ".subckt top d g vss\nxcore d g vss core\n.ends top\n")
    output = tmp_path / "save.spice"
    done = subprocess.run([sys.executable, "-m", "measure.savelist", str(deck), "--cell", "top", "--instance", "xdut",
                           "--currents", "xdut.xcore", "--output", str(output)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert ".save @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[id]" in lines
    assert ".save @c.xdut.xcore.x1.c1[i]" in lines
    absent = subprocess.run([sys.executable, "-m", "measure.savelist", str(deck), "--cell", "top", "--instance", "xdut",
                             "--currents", "xdut.xother", "--output", str(tmp_path / "other.spice")],
                            capture_output=True, text=True, cwd=ROOT)
    assert absent.returncode != 0


def test_transmission_figures_without_the_device_voltage(tmp_path):
    from measure import tx

    cases = os.path.join(ROOT, "tests", "cases")
    # a netlist whose nets the waveform does not hold would fail the device voltage
    absent = tmp_path / "absent.sp"
    absent.write_text("* absent\nxdut a b c 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n")
    with pytest.raises(tx.MeasureError):
        tx.figures(os.path.join(cases, "sine.raw"), str(absent))
    found, notes = tx.figures(os.path.join(cases, "sine.raw"), str(absent), stress=False)
    assert "stress_v" not in found
    assert 10 ** (found["pout_dbm"] / 10) == pytest.approx(10.0, rel=0.01)
    assert "device voltage not judged" in notes
