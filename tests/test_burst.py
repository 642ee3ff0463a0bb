import numpy as np
import pytest

from measure import burst
from measure.tx import MeasureError

PERIOD = 1 / 900e6
STEP = 1e-12


def train(widths, peaks, partial_at=None):
    """gate_cs pulses of the given widths, one a period, and a half-sine drain bump of the given peak after each."""
    count = len(widths)
    time = np.arange(0, (count + 6) * PERIOD, STEP)
    gate = np.zeros_like(time)
    drain = np.zeros_like(time)
    for index, (width, height) in enumerate(zip(widths, peaks)):
        start = (index + 1) * PERIOD
        gate[(time >= start) & (time < start + width)] = 1.8
        gap = (time >= start + width) & (time < start + PERIOD)
        drain[gap] = height * np.sin(np.pi * (time[gap] - start - width) / (PERIOD - width))
    if partial_at is not None:
        start = (partial_at + 1.5) * PERIOD
        gate[(time >= start) & (time < start + 0.2e-9)] = 0.6
    return time, gate, drain


def test_edge_peaks_and_widths_of_a_known_burst():
    widths = [0.5e-9] * 10
    peaks = [3.3] + [3.0] * 8 + [3.15]
    found = burst.burst(*train(widths, peaks), 900e6)
    assert found["drain_first_v"] == pytest.approx(3.3, abs=0.01)
    assert found["drain_last_v"] == pytest.approx(3.15, abs=0.01)
    assert found["drain_steady_v"] == pytest.approx(3.0, abs=0.01)
    assert found["first_to_steady"] == pytest.approx(1.1, abs=0.005)
    assert found["pulses"] == 10
    assert found["shortest_pulse_ns"] == pytest.approx(0.5, abs=0.005)
    assert found["first_pulse_ns"] == pytest.approx(1e9 * PERIOD, abs=0.005)
    assert found["short_pulses"] == 0 and found["partial_pulses"] == 0


def test_a_cut_last_pulse_is_counted_as_short():
    widths = [0.5e-9] * 9 + [0.2e-9]
    found = burst.burst(*train(widths, [3.0] * 10), 900e6)
    assert found["last_width_ratio"] == pytest.approx(0.4, abs=0.01)
    assert found["first_width_ratio"] == pytest.approx(1.0, abs=0.01)
    assert found["short_pulses"] == 1


def test_a_pulse_below_half_height_is_partial():
    time, gate, drain = train([0.5e-9] * 10, [3.0] * 10, partial_at=4)
    found = burst.burst(time, gate, drain, 900e6)
    assert found["pulses"] == 10
    assert found["partial_pulses"] == 1


def test_pulse_count_without_any_pulse():
    time, gate, _ = train([0.5e-9] * 4, [3.0] * 4)
    found = burst.pulse_figures(time, np.zeros_like(gate), 1.89)
    assert found["pulses"] == 0 and "shortest_pulse_ns" not in found


def test_a_single_pulse_is_refused():
    with pytest.raises(MeasureError, match="fewer than 2 pulses"):
        burst.burst(*train([0.5e-9], [3.0]), 900e6)
