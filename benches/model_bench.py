#!/usr/bin/env python3
"""The model at one corner: blocks measured, pass table, and the logic trained on it in Icarus."""

import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import support  # noqa: E402
from model import budget, code, cost, measure, spice  # noqa: E402


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        print(f"model: {name} not measured ({value})")
    else:
        print(f"{name} = {value:.6g}")


def trained_margins(found, eq, hold_code):
    """The lane's PRBS7 burst replayed at the trained setting, measured as the lane measures itself."""
    replayed = found.replay(code.burst(code.prbs7_symbols(127)), eq, hold_code)
    print_figure("setup_margin_ps", replayed.setup * 1e12)
    print_figure("hold_margin_ps", replayed.hold * 1e12)
    print_figure("catch_margin_ps", (replayed.edge_spacing - found.clock.catch()[hold_code]) * 1e12)
    print_figure("eye_ui", (replayed.spacing - replayed.settle) / measure.UI)


def main():
    supply = spice.corner_parameter("vdd")
    _, _, folder = spice.environment()
    found, trained, timing = support.train_at_corner(supply, folder)

    # peak distortion over every history, then the training stream the table follows
    for eq, (distortion, pattern) in enumerate(zip(found.distortions, found.patterns)):
        print_figure(f"l_ps_eq{eq}", distortion.settle * 1e12)
        print_figure(f"n_ps_eq{eq}", distortion.spacing * 1e12)
        print_figure(f"worst_window_codes_eq{eq}", found.worst_table[eq].count(budget.PASS))
        print_figure(f"training_l_ps_eq{eq}", pattern.settle * 1e12)
        print_figure(f"training_n_ps_eq{eq}", pattern.spacing * 1e12)
        passing = [value for value, outcome in enumerate(found.table[eq]) if outcome == budget.PASS]
        print_figure(f"window_codes_eq{eq}", len(passing))
        if passing:
            print_figure(f"window_first_eq{eq}", passing[0])
            print_figure(f"window_last_eq{eq}", passing[-1])
    print_figure("trained_code", trained["code"])
    print_figure("trained_eq", trained["eq"])
    print_figure("lock", int(trained["lock"]))
    print_figure("cal_fail", int(trained["cal_fail"]))
    if trained["lock"]:
        print_figure("ber_log10", found.ber_log10(trained["eq"], trained["code"]))
        trained_margins(found, trained["eq"], trained["code"])
    else:
        print("model: no lock, so no error-rate estimate or margins at a trained code")
    print_figure("code0_edge_ps", timing["code0_edge_s"] * 1e12)
    print_figure("data_delay_ps", timing["data_delay_s"] * 1e12)

    trace = {"corner": support.corner_name(), "table": found.table, "worst_table": found.worst_table,
             "errors": trained["errors"],
             "code": trained["code"], "eq": trained["eq"], "lock": bool(trained["lock"]),
             "window": list(trained["window"]) if trained.get("window") else None,
             "l_ps": [d.settle * 1e12 for d in found.distortions],
             "n_ps": [d.spacing * 1e12 for d in found.distortions],
             "sampling_edge_ps": list(np.asarray(found.clock.sampling_edge()) * 1e12)}
    (Path(folder) / "training.json").write_text(json.dumps(trace, indent=1))
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, support.MeasurementError, budget.BudgetError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
