"""Draws the datasheet's output power and PAE against vdd at three temperatures from the model's sweep record."""

import argparse
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def rows(path):
    """(temperature, vdd, pout, drain efficiency, pae) of every row of the record's table."""
    found = []
    for line in open(path):
        parts = line.split()
        if len(parts) == 6 and all(re.fullmatch(r"-?[0-9.]+", part) for part in parts):
            found.append(tuple(float(part) for part in parts[:5]))
    if not found:
        raise SystemExit(f"plot_model_sweep: no table rows in {path}")
    return found


def revision(path):
    match = re.search(r"at revision (\w+)", open(path).read())
    if not match:
        raise SystemExit(f"plot_model_sweep: {path} names no revision")
    return match.group(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="doc/records/run_model_sweep.rst")
    parser.add_argument("--output", default="doc/figures/model_vdd_sweep.png")
    args = parser.parse_args()
    table = rows(args.record)

    figure, (power_axis, pae_axis) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for temperature in sorted({row[0] for row in table}):
        points = sorted(row for row in table if row[0] == temperature)
        vdd = [row[1] for row in points]
        power_axis.plot(vdd, [row[2] for row in points], marker="o", label=f"{temperature:g} C")
        pae_axis.plot(vdd, [row[4] for row in points], marker="o", label=f"{temperature:g} C")
    power_axis.set_ylabel("output power (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    for axis in (power_axis, pae_axis):
        axis.set_xlabel("vdd (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Real-number model, typical process, record at revision {revision(args.record)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
