#!/usr/bin/env python3
"""Plots the lane's recovered-edge eye from the waveforms of one lane run.

Every payload symbol's comparator outputs are drawn against the time since
that symbol's first comparator transition, the reference the one-shot uses.
The dashed lines are the measured L (latest transition after the first) and
N (the next symbol's first transition); the band holds the sampling edges.

    python benches/eye_plot.py RUN_FOLDER OUT.png

RUN_FOLDER is a lane run's folder from signoff sim (it holds lane.dat and
header.spice).
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import support  # noqa: E402
from model import code, wavefile  # noqa: E402


def corner_vdd(header):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not match:
        raise SystemExit(f"eye_plot: no .param vdd in {header}")
    return float(match[1])


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    corner = folder.name
    vdd = corner_vdd(folder / "header.spice")
    waves = wavefile.read(folder / "lane.dat")
    burst = code.burst(code.prbs7_symbols(127))
    found = support.transitions(waves, burst, vdd)
    margins = support.sampling(waves, found, vdd)
    settle, spacing = np.max(found.settle), np.min(found.spacing)
    sample = margins.edges - found.first[:-1]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"]
    span = (-0.3 * support.UI, 1.3 * support.UI)
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    colours = {"ab": "tab:blue", "bc": "tab:orange", "ca": "tab:purple"}
    for start in found.first[:-1]:
        inside = (time >= start + span[0]) & (time <= start + span[1])
        for pair, colour in colours.items():
            axes.plot((time[inside] - start) * 1e12, waves[f"v(xafe.out_{pair})"][inside],
                      color=colour, linewidth=0.4, alpha=0.25)
    axes.axvspan(sample.min() * 1e12, sample.max() * 1e12, color="tab:green", alpha=0.3,
                 label=f"sampling edges {sample.min() * 1e12:.1f} to {sample.max() * 1e12:.1f} ps")
    axes.axvline(settle * 1e12, color="tab:red", linestyle="--", label=f"L = {settle * 1e12:.1f} ps")
    axes.axvline(spacing * 1e12, color="black", linestyle="--", label=f"N = {spacing * 1e12:.1f} ps")
    axes.set_xlim(span[0] * 1e12, span[1] * 1e12)
    axes.set_xlabel("time since the symbol's first comparator transition (ps)")
    axes.set_ylabel("comparator out (V)")
    axes.set_title(f"Lane at {corner}, schematic: {len(found.latest)} payload symbols, "
                   f"eye {(spacing - settle) / support.UI:.3f} UI", fontsize=10)
    axes.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"eye_plot: wrote {out}")


if __name__ == "__main__":
    main()
