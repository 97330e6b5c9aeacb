#!/usr/bin/env python3
"""PRBS7 lane: blocks at the corner, hold code from their figures, then the transistor lane."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from support import (WORD_OUT, compare, delays, netlist_with_stand_ins, run_lane, sampling,  # noqa: E402
                     transitions)
from model import code, cost, measure, spice  # noqa: E402


def choose_eq():
    """The eq setting whose CTLE zero lies nearest 2 GHz at this corner, from the comparator's AC bench."""
    figures = spice.run_deck("eq_choice", spice.deck_body("benches/comp_ac.sp"))
    zeros = [figures[f"zero_ghz_eq{setting}"] for setting in range(4)]
    return int(np.argmin(np.abs(np.array(zeros) - 2.0))), zeros


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default=os.environ.get("DHOTRIO_STAND_IN", ""),
                        help="comma-separated cells to replace with behavioural stand-ins (development only)")
    parser.add_argument("--code", type=int, help="hold code for a development run, in place of the chooser")
    parser.add_argument("--eq", type=int, help="eq setting for a development run, in place of the chooser")
    args = parser.parse_args()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    vdd = spice.corner_parameter("vdd")
    _, _, folder = spice.environment()
    netlist = netlist_with_stand_ins(stand_ins, folder) if stand_ins else None
    burst = code.burst(code.prbs7_symbols(127))
    eq, zeros = (args.eq, None) if args.eq is not None else choose_eq()

    # hold code from the clock path's code-0 edge and the comparator outputs
    table = None
    if args.code is None:
        table = np.array(delays("delay_table", list(range(64)), vdd)) * 1e-12
        first = run_lane("lane_code0", burst, 0, eq, netlist, burst.parts["payload"].stop + 2)
        found = transitions(first, burst, vdd)
        code0 = sampling(first, found, vdd)
        settle, spacing = np.max(found.settle), np.min(found.spacing)
        offset = float(np.mean(code0.edges - found.first[:-1]))
        centre = (settle + spacing) / 2
        hold_code = int(np.argmin(np.abs(offset + (table - table[0]) - centre)))
    else:
        hold_code = args.code

    waves = run_lane("lane", burst, hold_code, eq, netlist, burst.parts["end"].start + WORD_OUT)
    errors, checked = compare(waves, burst, vdd)
    found = transitions(waves, burst, vdd)
    margins = sampling(waves, found, vdd)
    window = (found.first[0], found.first[-1])
    try:
        energy = measure.energy_per_bit(waves["time"], waves["i(vboard)"], vdd, window, 2 * len(burst.payload))
    except measure.MeasurementError as error:
        print(f"lane: energy not measured ({error})")
        energy = math.nan

    prefix = "dev_" if stand_ins else ""
    figures = {
        "symbol_errors": errors,
        "symbols_checked": checked,
        "eye_ui": measure.eye_ui(found),
        "setup_margin_ps": margins.setup_ps,
        "hold_margin_ps": margins.hold_ps,
        "energy_pj_per_bit": energy,
        "l_ps": float(np.max(found.settle)) * 1e12,
        "n_ps": float(np.min(found.spacing)) * 1e12,
        "hold_code": hold_code,
        "eq_setting": eq,
        "glitches": found.glitches,
        "missing_toggles": found.missing,
    }
    if zeros is not None:
        figures["eq_zero_ghz"] = zeros[eq]
    if table is not None:
        figures |= {"code0_edge_ps": offset * 1e12, "step_ps": float(np.mean(np.diff(table))) * 1e12}
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{prefix}{name} = {value:.6g}")
        else:
            print(f"lane: {name} not measured, {value}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    main()
