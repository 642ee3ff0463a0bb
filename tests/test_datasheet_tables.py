import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import datasheet_tables  # noqa: E402


def test_conditions_are_read_from_the_run_folder():
    corner, values = datasheet_tables.conditions("ff_cold_antenna_phase_135.0_antenna_vswr_2.0_pad_cap_0.42p")
    assert corner == "ff_cold"
    assert values == pytest.approx({"antenna_phase": 135.0, "antenna_vswr": 2.0, "pad_cap": 0.42e-12})


def test_a_plain_corner_has_no_conditions():
    assert datasheet_tables.conditions("ss_hot") == ("ss_hot", {})


def test_antenna_impedance_is_named_from_its_reflection():
    # vswr 2:1 at 90 degrees is 40 + j30 ohm, and at 180 degrees 25 ohm
    assert "40.0 + j30.0 ohm" in datasheet_tables.case({"antenna_vswr": 2.0, "antenna_phase": 90.0})
    assert "25.0 + j0.0 ohm" in datasheet_tables.case({"antenna_vswr": 2.0, "antenna_phase": 180.0})
    assert "40.0 - j30.0 ohm" in datasheet_tables.case({"antenna_vswr": 2.0, "antenna_phase": 270.0})


def test_folder_with_no_corner_fails():
    with pytest.raises(datasheet_tables.Missing, match="names no corner"):
        datasheet_tables.conditions("fast_duty_0.45")


def test_folder_with_a_dangling_parameter_fails():
    with pytest.raises(datasheet_tables.Missing, match="no value"):
        datasheet_tables.conditions("ff_cold_duty")
