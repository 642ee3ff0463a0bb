import numpy as np
import pytest

from measure import collapse
from measure.tx import MeasureError

PERIOD = 1.1e-9
WIDTH = 0.55e-9


def ramp(time, start, height):
    return height * np.clip((time - start) / 20e-12, 0, 1)


def run(widths, heights=None, supply=1.8):
    """A gate_cs with one pulse a period, of the given widths and heights, on a steady vdig."""
    time = np.arange(0, 2e-9 + PERIOD * len(widths), 2e-12)
    heights = heights or [supply] * len(widths)
    gate = np.zeros_like(time)
    for index, (width, height) in enumerate(zip(widths, heights)):
        start = 1e-9 + PERIOD * index
        gate += ramp(time, start, height) - ramp(time, start + width, height)
    ground = np.full_like(time, 0.01)
    return {"time": time, "vss": ground, "vdig": ground + supply, "xdut.gate_cs": gate + ground}


def test_short_and_partial_pulses_are_counted_and_whole_ones_are_not():
    widths = [WIDTH] * 10 + [WIDTH, 0.2e-9, WIDTH, WIDTH, 0.4e-9]
    heights = [1.8] * 10 + [1.8, 1.8, 0.6, 1.8, 1.8]
    found = collapse.count(run(widths, heights), 0.9e-9, 11.9e-9, 11.9e-9)
    assert found["collapse_pulses"] == 4
    assert found["short_pulses"] == 2
    assert found["partial_pulses"] == 1
    assert found["runt_pulses"] == 3
    assert found["shortest_ns"] == pytest.approx(0.2, abs=0.01)
    assert found["normal_pulse_ns"] == pytest.approx(WIDTH * 1e9, abs=0.01)


def test_whole_pulses_give_no_runt():
    found = collapse.count(run([WIDTH] * 15), 0.9e-9, 11.9e-9, 11.9e-9)
    assert found["runt_pulses"] == 0
    assert found["collapse_pulses"] == 5


def test_a_run_with_no_steady_pulses_fails():
    with pytest.raises(MeasureError):
        collapse.count(run([WIDTH] * 3), 0.9e-9, 11.9e-9, 11.9e-9)


def test_a_missing_vector_fails():
    vectors = run([WIDTH] * 15)
    del vectors["vdig"]
    with pytest.raises(MeasureError):
        collapse.count(vectors, 0.9e-9, 11.9e-9, 11.9e-9)


def test_a_garbled_raw_file_exits_non_zero(tmp_path):
    raw = tmp_path / "vdig_collapse.raw"
    raw.write_bytes(b"Title: nothing\nPlots: garbled\n\x00\x01")
    assert collapse.main(["--raw", str(raw), "--steady", "100n", "200n", "--collapse", "200n"]) != 0


def test_a_gate_left_on_at_the_end_is_flagged_and_not_counted_as_short():
    widths = [WIDTH] * 12 + [5e-9]
    vectors = run(widths)
    found = collapse.count(vectors, 0.9e-9, 11.9e-9, 11.9e-9)
    assert found["held_at_end"] == 1
    assert found["short_pulses"] == 0
