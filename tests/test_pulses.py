import numpy as np
import pytest

from measure import pulses
from measure.tx import MeasureError

WIDTH = 0.55e-9
RF_EN = 3e-9


def ramp(time, start, height):
    return height * np.clip((time - start) / 20e-12, 0, 1)


def run(starts, height=1.8, stop=12e-9, ground=0.0):
    """gate_cs with one pulse of WIDTH at each start, on a steady vdig, all on a ground of its own."""
    time = np.arange(0, stop, 2e-12)
    gate = np.zeros_like(time)
    for start in starts:
        gate += ramp(time, start, height) - ramp(time, start + WIDTH, height)
    level = np.full_like(time, ground)
    return {"time": time, "vss": level, "vdig": level + 1.8, "xdut.gate_cs": gate + level}


def test_pulses_after_rf_en_are_counted_and_earlier_ones_are_not():
    found = pulses.count(run([1e-9, 2e-9, 4e-9, 5.1e-9, 6.2e-9]), RF_EN)
    assert found == {"gate_pulses": 3, "no_pulse": 0}


def test_no_pulse_is_flagged():
    assert pulses.count(run([1e-9]), RF_EN) == {"gate_pulses": 0, "no_pulse": 1}


def test_a_pulse_still_on_at_the_end_counts():
    found = pulses.count(run([11.7e-9]), RF_EN)
    assert found == {"gate_pulses": 1, "no_pulse": 0}


def test_pulses_below_half_of_vdig_do_not_count():
    found = pulses.count(run([4e-9, 5.1e-9], height=0.8), RF_EN)
    assert found["no_pulse"] == 1


def test_pulses_are_read_against_the_die_ground():
    # read against node 0, gate_cs would sit above half of vdig throughout and count as one pulse held on
    found = pulses.count(run([4e-9, 5.1e-9], ground=1.0), RF_EN)
    assert found["gate_pulses"] == 2


def test_a_start_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        pulses.count(run([4e-9]), 20e-9)


def test_a_missing_vector_fails():
    vectors = run([4e-9])
    del vectors["xdut.gate_cs"]
    with pytest.raises(MeasureError, match="gate_cs"):
        pulses.count(vectors, RF_EN)


def test_a_garbled_raw_file_exits_non_zero(tmp_path):
    raw = tmp_path / "burst_start.raw"
    raw.write_bytes(b"Title: nothing\nPlots: garbled\n\x00\x01")
    assert pulses.main(["--raw", str(raw), "--from", "15n"]) != 0
