#!/usr/bin/env python3
"""PRBS7 lane: blocks at the corner, the model, the logic trained on it, then the transistor lane at that setting."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import support  # noqa: E402
from model import budget, code, cost, measure, spice  # noqa: E402


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if value is not None and np.isfinite(value):
            print(f"{prefix}{name} = {value:.6g}")
        else:
            print(f"lane: {name} not measured, {value}")


def catch_trace(lane, model, first):
    """Where the lane and the model put each payload symbol's next first edge at `edge`, symbol by symbol."""
    if model is None or len(model) != len(lane):
        print(f"catch trace: the model gave {'no' if model is None else len(model)} spacings against the "
              f"lane's {len(lane)}, so they are not compared")
        return
    lane, model = np.asarray(lane) * 1e12, np.asarray(model) * 1e12
    difference = model - lane
    for side, values in (("lane", lane), ("model", model)):
        index = int(np.argmin(values))
        print(f"catch trace: the {side}'s closest next first edge follows symbol {first + index}, "
              f"lane {lane[index]:.2f} ps, model {model[index]:.2f} ps")
    print(f"catch trace: model less lane over {len(lane)} symbols, mean {np.mean(difference):.2f} ps, "
          f"from {np.min(difference):.2f} to {np.max(difference):.2f} ps")
    for index in np.argsort(difference)[:3]:
        print(f"catch trace: symbol {first + index}, lane {lane[index]:.2f} ps, model {model[index]:.2f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default=os.environ.get("DHOTRIO_STAND_IN", ""),
                        help="comma-separated cells to replace with behavioural stand-ins (development only)")
    parser.add_argument("--code", type=int, help="hold code for a development run, in place of training")
    parser.add_argument("--eq", type=int, help="eq setting for a development run, in place of training")
    args = parser.parse_args()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    vdd = spice.corner_parameter("vdd")
    _, _, folder = spice.environment()
    netlist = support.netlist_with_stand_ins(stand_ins, folder) if stand_ins else None
    burst = code.burst(code.prbs7_symbols(127))

    # training on the model
    found = trained = None
    if args.code is None or args.eq is None:
        found, trained, _ = support.train_at_corner(vdd, folder)
        hold_code, eq = trained["code"], trained["eq"]
        print(f"lane: the logic trained code {hold_code}, eq {eq}, lock {int(trained['lock'])}")
    else:
        hold_code, eq = args.code, args.eq

    # one transistor lane
    support.stage(f"transistor lane at code {hold_code}, eq {eq}, PRBS7 through the channel")
    waves = support.run_lane("lane", burst, hold_code, eq, netlist, burst.parts["end"].start + support.WORD_OUT)
    support.stage("measurements")
    errors, checked = support.compare(waves, burst, vdd)
    transitions = support.transitions(waves, burst, vdd)
    margins = support.sampling(waves, transitions, vdd)
    at_edge = support.transitions(waves, burst, vdd, net="edge")
    window = (transitions.first[0], transitions.first[-1])
    try:
        energy = measure.energy_per_bit(waves["time"], waves["i(vboard)"], vdd, window, 2 * len(burst.payload))
    except measure.MeasurementError as error:
        print(f"lane: energy not measured ({error})")
        energy = math.nan

    # sampling edge from the first edge of each symbol, as the one-shot sees it
    from_edge = margins.edges - at_edge.first[:-1]
    figures = {
        "symbol_errors": errors,
        "symbols_checked": checked,
        "eye_ui": measure.eye_ui(transitions),
        "setup_margin_ps": margins.setup_ps,
        "hold_margin_ps": margins.hold_ps,
        "energy_pj_per_bit": energy,
        "l_ps": float(np.max(transitions.settle)) * 1e12,
        "n_ps": float(np.min(transitions.spacing)) * 1e12,
        "edge_spread_ps": float(np.ptp(from_edge)) * 1e12,
        "hold_code": hold_code,
        "eq_setting": eq,
        "glitches": transitions.glitches,
        "missing_toggles": transitions.missing,
    }

    # catch margin and the model's replay of this very lane
    if found is not None:
        catch_limit = found.clock.catch()[hold_code]
        replay = found.replay(burst, eq, hold_code)
        catch = (float(np.min(at_edge.spacing)) - catch_limit) * 1e12
        model_catch = (replay.edge_spacing - catch_limit) * 1e12
        figures |= {
            "lock": int(trained["lock"]),
            "catch_margin_ps": catch,
            "model_setup_margin_ps": replay.setup * 1e12,
            "model_hold_margin_ps": replay.hold * 1e12,
            "margin_model_error_pct": budget.margin_model_error_pct(replay.setup * 1e12, replay.hold * 1e12,
                                                                    margins.setup_ps, margins.hold_ps),
            "model_catch_margin_ps": model_catch,
            "catch_model_error_pct": budget.catch_model_error_pct(model_catch, catch),
        }
        catch_trace(at_edge.spacing, replay.edge_spacings, burst.parts["payload"].start)
    print_figures(figures, prefix="dev_" if stand_ins else "")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, support.MeasurementError, budget.BudgetError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
