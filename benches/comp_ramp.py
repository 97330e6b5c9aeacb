#!/usr/bin/env python3
"""Comparator delay on linear input ramps, from the input zero crossing to edge."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import support  # noqa: E402
from model import cost, spice  # noqa: E402

SLOPES_MV_PER_PS = (1.5, 3.0, 5.0, 8.0)
OVERDRIVES_MV = (30, 80, 150)
COMMON_MODE = 0.2
HOLD = 400e-12
STEP = 20e-12
SEARCH = 150e-12


def ramp_cases():
    """Differential input as PWL corners, and each ramp's nominal zero crossing.

    Every case holds the opposite level, ramps through zero to the final
    overdrive, holds, and ramps back, so each gives a rise and a fall.
    """
    points = [(0.0, -OVERDRIVES_MV[0] * 1e-3)]
    cases = []
    time = HOLD
    for slope in SLOPES_MV_PER_PS:
        for overdrive in OVERDRIVES_MV:
            level = overdrive * 1e-3
            length = 2 * level / (slope * 1e9)
            points += [(time, points[-1][1]), (time + STEP, -level)]
            time += STEP + HOLD
            cases.append((slope, overdrive, "rise", time, time + length))
            points += [(time, -level), (time + length, level)]
            time += length + HOLD
            cases.append((slope, overdrive, "fall", time, time + length))
            points += [(time, level), (time + length, -level)]
            time += length + HOLD
    return points, cases, time


def pwl(points, sign):
    return " ".join(f"{time:.6e} {COMMON_MODE + sign * value / 2:.6f}" for time, value in points)


def crossing(time, wave, level, start, stop, direction):
    """First crossing of level in the given direction (+1 rising) between start and stop, or None."""
    window = np.flatnonzero((time >= start) & (time <= stop))
    if window.size < 2:
        raise spice.SimulationError(f"no samples between {start:.4g} and {stop:.4g} s")
    for first, second in zip(window[:-1], window[1:]):
        low, high = wave[first] - level, wave[second] - level
        if (direction > 0 and low < 0 <= high) or (direction < 0 and low > 0 >= high):
            return time[first] + (time[second] - time[first]) * low / (low - high)
    return None


def level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def circuit(wire_p, wire_n):
    loads = "\n".join(support.comparator_loads("{vdd}"))
    return f"""
Vsupply vdd 0 {{vdd}}
Vsupply_bias vdd_bias 0 {{vdd}}
Ibench 0 ibias 20u
Rbench ibias 0 1Meg
Ren bias_en vdd 1k
Req1 eq1 0 1k
Req0 eq0 vdd 1k

Vwire_p wire_p 0 {wire_p}
Vwire_n wire_n 0 {wire_n}
Rsource_p wire_p inp 50
Rsource_n wire_n inn 50

Xbias ibias bias_en bias_n bias_gm vdd_bias 0 bias_gen
Xcomp inp inn bias_n bias_gm eq1 eq0 bias_en edge out outb vdd 0 comp_pair

{loads}
"""


def main():
    vdd = spice.corner_parameter("vdd")
    points, cases, stop = ramp_cases()
    vectors = ["v(inp)", "v(inn)", "v(edge)", "v(out)", "v(outb)",
               "v(xcomp.ctle_p)", "v(xcomp.ctle_n)", "i(vsupply)", "i(vsupply_bias)"]
    deck = circuit(f"pwl({pwl(points, +1)})", f"pwl({pwl(points, -1)})")
    waves = spice.run("comp_ramp", deck, vectors, f"{stop * 1e12:.0f}p")
    time = waves["time"]
    differential = waves["v(inp)"] - waves["v(inn)"]
    ctle = waves["v(xcomp.ctle_p)"] - waves["v(xcomp.ctle_n)"]
    half = vdd / 2

    figures = {}
    delays, after_ctle, data_delays, skews = [], [], [], []
    wrong = 0
    for slope, overdrive, direction, start, end in cases:
        sense = 1 if direction == "rise" else -1
        zero = crossing(time, differential, 0.0, start, end, sense)
        before = level_at(time, waves["v(edge)"], start - 5e-12)
        after = level_at(time, waves["v(edge)"], end + HOLD - 5e-12)
        edge = crossing(time, waves["v(edge)"], half, zero - SEARCH, end + SEARCH, sense) if zero else None
        settled = (before < half) == (sense > 0) and (after > half) == (sense > 0)
        if zero is None or edge is None or not settled:
            wrong += 1
            continue
        name = f"s{slope:g}".replace(".", "p") + f"_o{overdrive}_{direction}"
        figures[f"delay_ps_{name}"] = (edge - zero) * 1e12
        delays.append(edge - zero)
        ctle_zero = crossing(time, ctle, 0.0, zero - SEARCH, end + SEARCH, sense)
        if ctle_zero is None:
            wrong += 1
            continue
        figures[f"after_ctle_ps_{name}"] = (edge - ctle_zero) * 1e12
        after_ctle.append(edge - ctle_zero)
        out = crossing(time, waves["v(out)"], half, edge, edge + SEARCH, sense)
        outb = crossing(time, waves["v(outb)"], half, edge, edge + SEARCH, -sense)
        if out is None or outb is None:
            wrong += 1
            continue
        data_delays.append(out - edge)
        skews.append(abs(out - outb))

    if not delays:
        raise spice.SimulationError("edge never crossed on any ramp")
    # Spreads over a partial set would pass a broken comparator, so they are
    # printed only when every ramp gave every crossing.
    figures["wrong_ramps"] = wrong
    if wrong == 0:
        figures["delay_spread_ps"] = (max(delays) - min(delays)) * 1e12
        figures["after_ctle_spread_ps"] = (max(after_ctle) - min(after_ctle)) * 1e12
        figures["data_delay_ps_min"] = min(data_delays) * 1e12
        figures["data_delay_ps_max"] = max(data_delays) * 1e12
        figures["out_skew_ps"] = max(skews) * 1e12
    figures["comparator_power_mw"] = -np.mean(waves["i(vsupply)"]) * vdd * 1e3
    figures["bias_power_mw"] = -np.mean(waves["i(vsupply_bias)"]) * vdd * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError) as error:
        print(f"comp_ramp failed: {error}", file=sys.stderr)
        sys.exit(1)
