import numpy as np
import pytest

from measure import limiter
from measure.tx import MeasureError

PERIOD = 1.1e-9
RAIL = 1.8


def pulses(time, starts, length):
    high = np.zeros_like(time)
    for start in starts:
        high += np.clip((time - start) / 20e-12, 0, 1) - np.clip((time - start - length) / 20e-12, 0, 1)
    return RAIL * high


def vectors(lengths, delay=150e-12, carrier=0.6e-9):
    time = np.arange(0, 12e-9, 2e-12)
    starts = 1e-9 + PERIOD * np.arange(len(lengths))
    gate = sum(pulses(time, [start + delay], length) for start, length in zip(starts, lengths))
    return {"time": time, "rail_level": np.full_like(time, RAIL), "rf_in": pulses(time, starts, carrier), "gate_cs": gate}


def test_shortened_pulses_are_counted_and_full_ones_are_not():
    lengths = [0.6e-9, 0.55e-9, 0.6e-9, 0.6e-9, 0.52e-9, 0.6e-9, 0.6e-9, 0.6e-9]
    count, total, shortfall = limiter.cut_pulses(vectors(lengths), 1e-9, 10e-9)
    assert (count, total) == (2, 8)
    assert shortfall == pytest.approx(80e-12, abs=2e-12)


def test_count_is_the_same_for_the_pulses_in_reverse_order():
    lengths = [0.6e-9, 0.55e-9, 0.6e-9, 0.6e-9, 0.52e-9, 0.6e-9, 0.6e-9, 0.6e-9]
    forward = limiter.cut_pulses(vectors(lengths), 1e-9, 10e-9)
    backward = limiter.cut_pulses(vectors(lengths[::-1]), 1e-9, 10e-9)
    assert forward[:2] == backward[:2]
    assert forward[2] == pytest.approx(backward[2], abs=1e-12)


def test_a_pulse_within_the_tolerance_is_not_cut():
    count, _, _ = limiter.cut_pulses(vectors([0.595e-9] * 8), 1e-9, 10e-9)
    assert count == 0


def test_run_without_gate_cs_fails():
    found = vectors([0.6e-9] * 8)
    del found["gate_cs"]
    with pytest.raises(MeasureError, match="no vector gate_cs"):
        limiter.cut_pulses(found, 1e-9, 10e-9)


def test_window_with_no_pulse_fails():
    with pytest.raises(MeasureError, match="no pulse"):
        limiter.cut_pulses(vectors([0.6e-9] * 3), 8e-9, 10e-9)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="never ends|no pulse|outside"):
        limiter.cut_pulses(vectors([0.6e-9] * 8), 11.9e-9, 20e-9)


def test_pulses_are_timed_against_the_named_ground():
    # gate_cs with slow edges and both signals 0.6 V below their own ground: read against node 0,
    # gate_cs would lose about 65 ps a pulse and the carrier only about 13 ps
    found = vectors([0.6e-9] * 8)
    time = found["time"]
    starts = 1e-9 + PERIOD * np.arange(8) + 150e-12
    slow = np.zeros_like(time)
    for start in starts:
        slow += np.clip((time - start) / 100e-12, 0, 1) - np.clip((time - start - 0.6e-9) / 100e-12, 0, 1)
    found["vss"] = np.full_like(time, -0.6)
    found["gate_cs"] = RAIL * slow - 0.6
    found["rf_in"] = found["rf_in"] - 0.6
    assert limiter.cut_pulses(found, 1e-9, 10e-9, ground="vss")[:2] == (0, 8)
    assert limiter.cut_pulses(found, 1e-9, 10e-9)[0] == 8


def test_carrier_at_the_given_frequency_passes_and_another_fails():
    found = vectors([0.6e-9] * 8)
    count, _, _ = limiter.cut_pulses(found, 1e-9, 10e-9, frequency=1 / PERIOD)
    assert count == 0
    with pytest.raises(MeasureError, match="steadily"):
        limiter.cut_pulses(found, 1e-9, 10e-9, frequency=0.5 / PERIOD)
