#!/usr/bin/env python3
"""Hold-code steps behind the channel with cdr_en held high: dclk must toggle in every 4-UI window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from model import code, cost, measure, spice  # noqa: E402

CODES = (1, 4, 6, 10, 63, 1)
DWELL = 32 * lane.UI
EDGE = 20e-12
WINDOW = 4 * lane.UI


def code_pins(start):
    """PWL sources on the code pins through 1 kOhm, one dwell a code, with 20 ps edges."""
    lines = []
    for bit in range(6):
        levels = [(value >> bit) & 1 for value in CODES]
        points = [(0.0, levels[0])]
        for index in range(1, len(CODES)):
            if levels[index] != levels[index - 1]:
                at = start + index * DWELL
                points += [(at, levels[index - 1]), (at + EDGE, levels[index])]
        text = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines += [f"vcode{bit} drive_code{bit} 0 pwl({text})", f"rcode{bit} drive_code{bit} code{bit} 1k"]
    return "\n".join(lines)


def main():
    vdd = spice.corner_parameter("vdd")
    burst = code.burst(code.prbs7_symbols(127))
    start = lane.SETTLE + burst.parts["sync"].start * lane.UI
    stop = start + len(CODES) * DWELL + 4 * lane.UI
    if stop > lane.SETTLE + len(burst.symbols) * lane.UI:
        raise SystemExit("hold_code_steps: the burst is shorter than the code steps")

    body = lane.lane_body(burst, 0, 1)
    body = "\n".join(line for line in body.split("\n") if not line.startswith("rctl_code")) + "\n" + code_pins(start)
    waves = lane.simulate("hold_code_steps", body, ["v(xafe.dclk)", "v(xafe.rclk)"], stop)

    # dclk in every 4-UI window of each dwell, the first 4 UI after a step excepted
    rising = measure.crossings(waves["time"], waves["v(xafe.dclk)"], vdd / 2, direction=1)
    stopped_total = 0
    for index, value in enumerate(CODES):
        begin = start + index * DWELL + 4 * lane.UI
        end = start + (index + 1) * DWELL
        edges = rising[(rising >= begin) & (rising < end)]
        bounds = np.concatenate(([begin], edges, [end]))
        gaps = np.diff(bounds)
        stopped = int(np.sum(gaps > WINDOW))
        stopped_total += stopped
        longest = float(np.max(gaps)) * 1e12
        print(f"hold code {value}: {len(edges)} dclk edges, longest gap {longest:.1f} ps, {stopped} gaps over 4 UI")
        print(f"step{index}_code{value}_edges = {len(edges)}")
        print(f"step{index}_code{value}_longest_gap_ps = {longest:.2f}")
    print(f"stopped_windows = {stopped_total}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    main()
