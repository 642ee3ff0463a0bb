"""Writes the measurement's test waveforms and netlists in this folder. Run it from anywhere."""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
BIAS_RISE = 2e-9
OUT_START = BIAS_RISE + 7 * PERIOD
RF_EN = (4e-9, 52e-9)
STOP = 55e-9


def step(time, at, high):
    return np.clip((time - at) / 50e-12, 0, 1) * high


def burst(time, volts, phase=0.0):
    return np.where(time >= OUT_START, volts * np.sin(2 * math.pi * FREQUENCY * (time - OUT_START) + phase), 0.0)


def waveforms(sign=1.0, load=True):
    time = np.linspace(0, STOP, 2201)
    time = np.union1d(time, [OUT_START])
    # the die node swings more than the load beyond the bond wire, so a reading of the wrong node is caught
    vectors = {
        "time": time,
        "rf_out": burst(time, 1.25, 0.3),
        "vdd_supply": np.full_like(time, 1.0),
        "vvdd#branch": np.full_like(time, -0.020 * sign),
        "vdig_supply": np.full_like(time, 1.8),
        "vvdig#branch": np.full_like(time, -1e-3 / 1.8),
        "rf_in": np.full_like(time, 1.0),
        "vrf#branch": np.full_like(time, -0.5e-3),
        "xdut.bias_en": step(time, BIAS_RISE, 1.8),
        "xdut.rf_en": step(time, RF_EN[0], 1.8) - step(time, RF_EN[1], 1.8),
        "xdut.drain": 1.0 + 0.7 * np.sin(2 * math.pi * FREQUENCY * time),
        "xdut.mid": 0.5 + 0.5 * np.sin(2 * math.pi * FREQUENCY * time),
        "xdut.gate": np.full_like(time, 0.2),
        "xdut.logic": 1.9 + 0.05 * np.sin(2 * math.pi * FREQUENCY * time),
        "vss": np.full_like(time, -0.05),
        "vdig": 1.8 + 0.03 * np.sin(2 * math.pi * FREQUENCY * time),
    }
    if load:
        vectors["rf_load"] = burst(time, 1.0)
    return vectors


def header(vectors, kind):
    names = list(vectors)
    lines = ["Title: measurement test case, written by tests/cases/make_cases.py", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        unit = "time" if name == "time" else "current" if "#branch" in name else "voltage"
        lines.append(f"\t{index}\t{name}\t{unit}")
    lines.append(f"{kind}:")
    return "\n".join(lines) + "\n"


def write_ascii(name, vectors):
    table = np.column_stack(list(vectors.values()))
    with open(os.path.join(HERE, name), "w") as stream:
        stream.write(header(vectors, "Values"))
        for index, row in enumerate(table):
            stream.write(f" {index}\t" + "\n\t".join(f"{value:.9e}" for value in row) + "\n")


def write_binary(name, vectors, keep=1.0):
    table = np.column_stack(list(vectors.values())).astype("<f8").tobytes()
    with open(os.path.join(HERE, name), "wb") as stream:
        stream.write(header(vectors, "Binary").encode())
        stream.write(table[:int(len(table) * keep)])


write_ascii("sine.raw", waveforms())
write_binary("swapped_sign.raw", waveforms(sign=-1.0))
write_binary("sine_binary.raw", waveforms())
write_binary("truncated.raw", waveforms(), keep=0.6)
write_binary("die_node_only.raw", waveforms(load=False))
with open(os.path.join(HERE, "sine_binary.raw"), "rb") as stream:
    data = stream.read()
with open(os.path.join(HERE, "garbled.raw"), "wb") as stream:
    stream.write(data.replace(b"No. Points: ", b"No. Points: x", 1))
