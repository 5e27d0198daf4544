#!/usr/bin/env python3
"""Threshold per trim code of both sensing cells at every corner"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
RUN_LOG = re.compile(r"^(\w+) ?= ?([-+0-9.eE]+)$")


def read_figures(sweeps):
    """Figures of each bench and corner from the run logs that signoff sim leaves under spec/BENCH/CORNER."""
    figures = {}
    for log in sorted(Path(sweeps).glob("**/spec/*/*/run.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        if corner not in CORNERS:
            continue
        values = figures.setdefault((bench, corner), {})
        for line in log.read_text(errors="replace").splitlines():
            match = RUN_LOG.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return figures


def thresholds(figures, prefix):
    """Codes and thresholds in mV; a code that trips at rest prints no threshold and is left out."""
    points = [(code, figures.get(f"{prefix}{code:02d}_mv")) for code in range(16)]
    return [code for code, value in points if value is not None], [value for _, value in points if value is not None]


def main(sweeps, png_path):
    sweeps = Path(sweeps)
    figures = read_figures(sweeps)
    cells = [("threshold_vdd", "VDD sensor", "drop_mv"), ("threshold_gnd", "GND sensor", "rise_gnd_mv")]
    plot, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=100, sharey=True)
    for axis, (bench, title, drop_name) in zip(axes, cells):
        for index, corner in enumerate(CORNERS):
            sweep = figures.get((bench, corner))
            if sweep is None:
                raise SystemExit(f"{sweeps}: no {bench} figures at {corner}")
            colour = f"C{index}"
            codes, values = thresholds(sweep, "thr_c")
            axis.plot(codes, values, "o-", color=colour, markersize=3, label=corner)
            codes, values = thresholds(sweep, "thr_guard_c")
            axis.plot(codes, values, "--", color=colour, linewidth=0.8)
            drop = figures.get(("upset", corner), {}).get(drop_name)
            if drop is None:
                raise SystemExit(f"{sweeps}: no upset {drop_name} at {corner}")
            axis.axhline(drop, color=colour, linestyle=":", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("trim code")
        axis.set_xticks(range(0, 16, 3))
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("threshold (mV)")
    axes[0].legend(fontsize=7, title="solid: guard off\ndashed: guard on\ndotted: smallest\n1.1 Qc upset drop",
                   title_fontsize=6)
    plot.tight_layout()
    plot.savefig(png_path)
    print(f"threshold: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: threshold.py SWEEP_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
