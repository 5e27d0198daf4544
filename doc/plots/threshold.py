#!/usr/bin/env python3
"""Threshold per trim code of both sensing cells at every corner"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)(?:\.\.[-+0-9.eE]+)?(?:,|$)")


def read_figures(path):
    """Figures of each bench and corner from the summary lines that signoff sim prints."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(2) in CORNERS:
            values = {name: float(value) for name, value in FIGURE.findall(match.group(3))}
            figures.setdefault((match.group(1), match.group(2)), {}).update(values)
    return figures


def thresholds(figures, prefix):
    """Codes and thresholds in mV; a code that trips at rest prints no threshold and is left out."""
    points = [(code, figures.get(f"{prefix}{code:02d}_mv")) for code in range(16)]
    return [code for code, value in points if value is not None], [value for _, value in points if value is not None]


def main(sweeps, png_path):
    sweeps = Path(sweeps)
    figures = {}
    for log in sorted(sweeps.glob("*.log")):
        figures.update(read_figures(log))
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
            axis.axhline(0.6 * drop, color=colour, linestyle=":", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("trim code")
        axis.set_xticks(range(0, 16, 3))
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("threshold (mV)")
    axes[0].legend(fontsize=7, title="solid: guard off\ndashed: guard on\ndotted: 60% of the\nsmallest upset drop",
                   title_fontsize=6)
    plot.tight_layout()
    plot.savefig(png_path)
    print(f"threshold: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: threshold.py SWEEP_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
