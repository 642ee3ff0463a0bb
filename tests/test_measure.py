import math
import os
import subprocess
import sys

import pytest

from measure import netlist, rawfile, tx

CASES = os.path.join(os.path.dirname(__file__), "cases")
PAIR = os.path.join(CASES, "two_devices_ab.sp")


def case(name):
    return os.path.join(CASES, name)


def test_sine_of_known_amplitude_gives_its_power():
    found, _ = tx.figures(case("sine.raw"), PAIR)
    # 1 V peak into 50 ohm is 10 mW
    assert abs(10 ** (found["pout_dbm"] / 10) - 10.0) < 0.1
    assert found["drain_eff_pct"] == pytest.approx(50.0, rel=0.01)
    # rf_in at 1.0 V against the die's ground at -0.05 V, 0.5 mA
    assert found["pae_pct"] == pytest.approx(100 * (10 - 0.525) / 21, rel=0.01)
    assert found["supply_mw"] == pytest.approx(21.0, rel=0.001)
    assert found["rf_drive_mw"] == pytest.approx(0.525, rel=0.001)


def test_power_is_read_at_the_load_after_the_bond_wire():
    found, _ = tx.figures(case("sine.raw"), PAIR)
    # the die node carries 1.25 V peak, which would read as 15.6 mW
    assert tx.LOAD == "rf_load"
    assert 10 ** (found["pout_dbm"] / 10) == pytest.approx(10.0, rel=0.01)


def test_waveform_without_the_load_node_fails():
    with pytest.raises(tx.MeasureError, match="no vector rf_load"):
        tx.figures(case("die_node_only.raw"), PAIR)


def test_binary_and_ascii_files_agree():
    ascii_figures, _ = tx.figures(case("sine.raw"), PAIR)
    binary_figures, _ = tx.figures(case("sine_binary.raw"), PAIR)
    for name, value in ascii_figures.items():
        assert binary_figures[name] == pytest.approx(value, rel=1e-6)


def test_wake_time_counts_from_bias_enable():
    found, _ = tx.figures(case("sine.raw"), PAIR)
    assert found["wake_ns"] == pytest.approx(7e9 / 900e6, abs=0.01)


def test_swapped_supply_current_is_refused():
    with pytest.raises(tx.MeasureError, match="wrong sign"):
        tx.figures(case("swapped_sign.raw"), PAIR)


def test_worst_device_is_the_same_in_either_order():
    vectors = rawfile.read(case("sine.raw"))
    first = tx.device_voltage(vectors, netlist.devices(case("two_devices_ab.sp"), "xdut"))
    second = tx.device_voltage(vectors, netlist.devices(case("two_devices_ba.sp"), "xdut"))
    assert first == second
    # drain 1.0 + 0.7 sin against mid 0.5 + 0.5 sin: vdg of xb peaks at 1.5
    assert first[0] == pytest.approx(1.5, abs=0.01)
    assert first[1:3] == ("xdut.xb", "vdg")


def test_device_order_within_the_list_does_not_matter():
    vectors = rawfile.read(case("sine.raw"))
    devices = netlist.devices(case("two_devices_ab.sp"), "xdut")
    assert tx.device_voltage(vectors, devices) == tx.device_voltage(vectors, devices[::-1])


def test_truncated_waveform_fails():
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(case("truncated.raw"))


def test_garbled_file_fails():
    with pytest.raises(rawfile.RawError, match="not a count"):
        rawfile.read(case("garbled.raw"))


def test_missing_file_fails():
    with pytest.raises(rawfile.RawError, match="cannot read"):
        rawfile.read(case("absent.raw"))


def test_command_exits_non_zero_on_a_truncated_waveform():
    done = subprocess.run([sys.executable, "-m", "measure.tx", "--raw", case("truncated.raw"), "--netlist", PAIR],
                          capture_output=True, text=True, cwd=os.path.dirname(os.path.dirname(__file__)))
    assert done.returncode == 1
    assert "truncated" in done.stderr
    assert " = " not in done.stdout


def test_command_prints_figures():
    done = subprocess.run([sys.executable, "-m", "measure.tx", "--raw", case("sine.raw"), "--netlist", PAIR],
                          capture_output=True, text=True, cwd=os.path.dirname(os.path.dirname(__file__)))
    assert done.returncode == 0
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(lines["pout_dbm"]) == pytest.approx(10.0, abs=0.05)


def test_missing_subcircuit_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nxdut a b c absent_cell\n.end\n")
    with pytest.raises(netlist.NetlistError, match="no subcircuit absent_cell"):
        netlist.devices(str(deck), "xdut")


def test_first_netlist_that_defines_a_cell_wins(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\n.subckt top a vss\nxcell a vss cell\n.ends top\n")
    extracted, schematic = tmp_path / "extracted.sp", tmp_path / "schematic.sp"
    extracted.write_text("* extracted\n.subckt cell a vss\nx0 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                         "x1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n")
    schematic.write_text("* schematic\n.subckt cell a vss\nxn a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2\n.ends cell\n")
    found = netlist.devices(str(top), "xdut", "top", [str(extracted), str(schematic)])
    assert [device.path for device in found] == ["xdut.xcell.x0", "xdut.xcell.x1"]


def test_save_list_fails_without_the_extracted_core(tmp_path):
    root = os.path.dirname(os.path.dirname(__file__))
    done = subprocess.run([sys.executable, "-m", "measure.savelist", os.path.join(root, "circuit", "slomar.spice"),
                           str(tmp_path / "slomar_core.spice"), "--cell", "slomar", "--output", str(tmp_path / "save.spice")],
                          capture_output=True, text=True, cwd=root)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "save.spice").exists()


def test_ready_time_counts_from_bias_enable():
    import numpy as np

    time = np.linspace(0, 300e-9, 3001)
    vectors = {
        "time": time,
        "xdut.bias_en": np.where(time > 40e-9, 1.8, 0.0),
        "ready": np.where(time > 165e-9, 1.8, 0.0),
    }
    assert tx.ready_time(vectors) == pytest.approx(125e-9, abs=0.2e-9)


def test_ready_time_without_ready_fails():
    import numpy as np

    time = np.linspace(0, 300e-9, 3001)
    vectors = {"time": time, "xdut.bias_en": np.where(time > 40e-9, 1.8, 0.0)}
    with pytest.raises(tx.MeasureError, match="ready is not saved"):
        tx.ready_time(vectors)


def test_power_from_the_load_current_counts_only_its_in_phase_part():
    import numpy as np

    vectors = dict(rawfile.read(case("sine.raw")))
    time = vectors["time"]
    start, _ = tx.transmit_window(vectors, 900e6)
    # 1 V peak with 40 mA peak 60 degrees behind it delivers 0.5 * 1 * 0.04 * cos(60) = 10 mW
    vectors["vantenna#branch"] = 0.04 * np.sin(2 * math.pi * 900e6 * (time - 2e-9 - 7 / 900e6) - math.pi / 3)
    power = tx.output_power(vectors, start, 900e6, 50.0, "vantenna#branch")
    assert power == pytest.approx(10e-3, rel=0.01)
    plain = tx.output_power(vectors, start, 900e6, 50.0)
    assert plain == pytest.approx(10e-3, rel=0.01)


def test_load_current_of_the_wrong_sign_is_refused():
    import numpy as np

    vectors = dict(rawfile.read(case("sine.raw")))
    time = vectors["time"]
    vectors["vantenna#branch"] = -0.02 * np.sin(2 * math.pi * 900e6 * (time - 2e-9 - 7 / 900e6))
    with pytest.raises(tx.MeasureError, match="wrong sign"):
        tx.output_power(vectors, tx.transmit_window(vectors, 900e6)[0], 900e6, 50.0, "vantenna#branch")


def test_drain_minimum_is_read_over_the_whole_run_against_the_die_ground():
    found, _ = tx.figures(case("sine.raw"), PAIR, mid="xdut.mid")
    # drain 1.0 + 0.7 sin and mid 0.5 + 0.5 sin, against the die's ground at -0.05 V
    assert found["drain_min_v"] == pytest.approx(0.35, abs=0.005)
    assert found["mid_min_v"] == pytest.approx(0.05, abs=0.005)
    assert found["junction_min_v"] == found["mid_min_v"]


def test_vdig_ring_is_read_against_the_die_ground():
    found, _ = tx.figures(case("sine.raw"), PAIR)
    # vdig 1.8 + 0.03 sin against the die's ground at -0.05 V
    assert found["vdig_peak_v"] == pytest.approx(1.88, abs=0.002)
    assert found["vdig_dip_v"] == pytest.approx(1.82, abs=0.002)


def test_drain_minimum_without_the_die_ground_fails():
    with pytest.raises(tx.MeasureError, match="no vector nowhere"):
        tx.figures(case("sine.raw"), PAIR, ground="nowhere")


def test_switch_and_the_rest_are_judged_apart():
    found, _ = tx.figures(case("sine.raw"), case("three_devices.sp"), mid="xdut.mid")
    # vgs of xc: logic 1.9 + 0.05 sin against 0; vdg of xb: drain against gate 0.2
    assert found["stress_v"] == pytest.approx(1.95, abs=0.005)
    assert found["aim_stress_v"] == pytest.approx(1.95, abs=0.005)
    assert found["switch_stress_v"] == pytest.approx(1.5, abs=0.01)


def test_switch_is_told_by_its_mid_node_alone():
    devices = netlist.devices(case("three_devices.sp"), "xdut")
    switch, rest = tx.split_switch(devices, ["xdut.mid"])
    assert [device.path for device in switch] == ["xdut.xa", "xdut.xb"]
    assert [device.path for device in rest] == ["xdut.xc"]
    switch, rest = tx.split_switch(devices[::-1], ["xdut.mid"])
    assert sorted(device.path for device in switch) == ["xdut.xa", "xdut.xb"]
    # a strap between the common-source drain and mid leaves the common-source device on its own net
    switch, rest = tx.split_switch(devices, ["xdut.drain"])
    assert [device.path for device in switch] == ["xdut.xb"]
