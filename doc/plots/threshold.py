#!/usr/bin/env python3
"""Threshold per trim code"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_sweep(path):
    """Rows of code, guard, VDD threshold and GND threshold from the sweep's log."""
    rows = []
    with open(path) as log:
        for line in log:
            words = line.split()
            if len(words) == 4 and words[0].isdigit():
                rows.append((int(words[0]), int(words[1]), float(words[2]), float(words[3])))
    if len(rows) != 32:
        raise SystemExit(f"{path}: expected 32 sweep rows, found {len(rows)}")
    return rows


def main(log_path, png_path):
    rows = read_sweep(log_path)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for guard, style in ((0, "-"), (1, "--")):
        codes = [code for code, g, _, _ in rows if g == guard]
        label = "guard on" if guard else "guard off"
        axes.plot(codes, [vdd for _, g, vdd, _ in rows if g == guard], "o" + style, color="tab:red",
                  markersize=3, label=f"sense_vdd, {label}")
        axes.plot(codes, [gnd for _, g, _, gnd in rows if g == guard], "s" + style, color="tab:blue",
                  markersize=3, label=f"sense_gnd, {label}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("step threshold (mV), 0 = trips at rest")
    axes.set_title("Sensor threshold per code, tt, schematic (make threshold-sweep)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: threshold.py SWEEP_LOG PNG")
    main(sys.argv[1], sys.argv[2])
