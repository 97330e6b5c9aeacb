#!/usr/bin/env python3
"""Hold-code steps behind the channel with cdr_en held high: dclk must toggle in every 4-UI window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import support  # noqa: E402
from model import code, cost, measure, spice  # noqa: E402

CODES = (1, 4, 6, 10, 63, 1)
DWELL = 32 * support.UI
WINDOW = 4 * support.UI


def main():
    vdd = spice.corner_parameter("vdd")
    burst = code.burst(code.prbs7_symbols(127))
    start = support.SETTLE + burst.parts["sync"].start * support.UI
    stop = start + len(CODES) * DWELL + 4 * support.UI
    if stop > support.SETTLE + len(burst.symbols) * support.UI:
        raise SystemExit("hold_code_steps: the burst is shorter than the code steps")

    # code pins through 1 kOhm, 20 ps edges
    schedule = [(start + index * DWELL, value) for index, value in enumerate(CODES) if index]
    pins = support.code_sources(schedule, vdd, start=CODES[0], edge=support.EDGE)
    controls = support.controls(0, 1, pins=("eq", "term_en", "bias_en", "cdr_en")) + "\n" + "\n".join(pins)
    body = support.lane_body(burst, 0, 1, control_lines=controls)
    waves = support.simulate_lane("hold_code_steps", body, ["v(xafe.dclk)", "v(xafe.rclk)"], stop)

    # dclk in every 4-UI window of each dwell, the first 4 UI after a step excepted
    rising = measure.crossings(waves["time"], waves["v(xafe.dclk)"], vdd / 2, direction=1)
    stopped_total = 0
    for index, value in enumerate(CODES):
        begin = start + index * DWELL + 4 * support.UI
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
