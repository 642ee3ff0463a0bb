"""Draws the datasheet's tx figures from one tx run: switch waveforms over three carrier periods, and the output envelope."""

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import rawfile, tx  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a tx run folder, holding tx.raw")
    parser.add_argument("--label", required=True, help="what made the run, printed under the figures")
    parser.add_argument("--output", default="doc/figures")
    args = parser.parse_args()
    vectors = rawfile.read(os.path.join(args.run, "tx.raw"))
    time = vectors["time"]
    start, stop = tx.transmit_window(vectors, 900e6)

    shown = (time > stop - 3 / 900e6) & (time < stop)
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for name, label in (("xdut.drain", "drain"), ("xdut.gate_cg", "gate_cg"), ("xdut.xcore.mid", "mid"),
                        ("xdut.gate_cs", "gate_cs"), ("rf_load", "antenna")):
        axis.plot((time[shown] - time[shown][0]) * 1e9, vectors[name][shown], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8, ncol=5)
    axis.set_title(f"Switch waveforms in steady transmission ({args.label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.output, "tx_switch.png"))

    period = 1 / 900e6
    begins = np.arange(time[0], stop - period, period)
    envelope = [tx.amplitude(time, vectors[tx.LOAD], begin, 1, 900e6) for begin in begins]
    power = [10 * math.log10(max(volts, 1e-6) ** 2 / 100 / 1e-3) for volts in envelope]
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(begins * 1e9, power, label="output power, each carrier period")
    for name, label in (("xdut.bias_en", "bias_en"), ("xdut.drv_en", "drv_en"), ("xdut.rf_en", "rf_en"), ("ready", "ready")):
        if name not in vectors:
            continue
        rises = tx.crossings(time, vectors[name], 0.5 * vectors[name].max(), True)
        if len(rises):
            axis.axvline(rises[0] * 1e9, linestyle="--", linewidth=0.8, color="gray")
            axis.text(rises[0] * 1e9, -18, label, rotation=90, fontsize=7, va="bottom")
    axis.set_ylim(-20, 15)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Wake-up and burst envelope ({args.label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.output, "tx_envelope.png"))


if __name__ == "__main__":
    main()
