#!/usr/bin/env python3
"""Plots the training trace of one model run: errors the logic counted against hold code, for each eq.

    python benches/training_plot.py RUN_FOLDER OUT.png

RUN_FOLDER is a model bench's run folder from signoff sim (it holds training.json).
"""

import json
import sys
from pathlib import Path

import numpy as np


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    path = folder / "training.json"
    if not path.is_file():
        raise SystemExit(f"training_plot: no {path}; run the model bench first")
    trace = json.loads(path.read_text())
    errors = trace["errors"]
    if len(errors) != 4 or any(len(row) != 64 for row in errors):
        raise SystemExit(f"training_plot: {path} holds no 4 x 64 error table")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.8), dpi=100)
    codes = np.arange(64)
    for eq, row in enumerate(errors):
        counted = np.array([np.nan if value is None else value for value in row], float)
        timed_out = np.array([value is None for value in row])
        line, = axes.plot(codes, counted + 1, marker=".", linewidth=1, label=f"eq {eq}")
        if timed_out.any():
            axes.plot(codes[timed_out], np.full(timed_out.sum(), 0.6), "x", color=line.get_color())
    if trace.get("lock"):
        axes.axvline(trace["code"], color="black", linestyle="--",
                     label=f"trained code {trace['code']}, eq {trace['eq']}")
    if trace.get("window"):
        first, last = trace["window"][:2]
        axes.axvspan(first - 0.5, last + 0.5, color="tab:green", alpha=0.15, label=f"window {first} to {last}")
    axes.set_yscale("log")
    axes.set_xlim(-1, 64)
    axes.set_xlabel("hold code")
    axes.set_ylabel("PRBS7 errors counted + 1 (x: timed out)")
    axes.set_title(f"Training on the model's pass table at {trace.get('corner', '?')}, logic in Icarus", fontsize=10)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"training_plot: wrote {out}")


if __name__ == "__main__":
    main()
