"""Clock path: three comp_pair drivers, edge_oneshot and hold_delay, loaded by the samplers and the demux4 clock input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from support import (MeasurementError, clock_path_timing, delays, matched_symbol, spice, straddle_sweep,  # noqa: E402
                     table_check)
from model import cost  # noqa: E402

PICOSECONDS = {
    "code0_edge_ps": "code0_edge_s",
    "edge_spread_ps": "edge_spread_s",
    "data_delay_ps": "data_delay_s",
    "tp_ps": "pulse_delay_s",
    "w_min_ps": "pulse_width_min_s",
    "w_max_ps": "pulse_width_s",
    "t_set_ps": "set_time_s",
    "rearm_code0_ps": "rearm_code0_s",
    "centre_edge_ps": "centre_edge_s",
    "rearm_centre_ps": "rearm_release_s",
    "caught_spacing_ps": "catch_limit_s",
    "masked_spacing_ps": "masked_limit_s",
    "dclk_high_min_ps": "dclk_high_min_s",
}


def main():
    timing = clock_path_timing(spice.corner_parameter("vdd"))
    for spacing, outcome, overlap in timing["outcomes"]:
        print(f"spacing {spacing * 1e12:.2f} ps {outcome}, pulse overlaps the release by {overlap * 1e12:.2f} ps")

    for name, key in PICOSECONDS.items():
        print(f"{name} = {timing[key] * 1e12:.2f}")
    print(f"centre_code = {timing['catch_code']}")
    print(f"release_to_sample_ps = {(timing['rearm_release_s'] - timing['centre_edge_s']) * 1e12:.2f}")
    print(f"catch_to_sample_ps = {(timing['catch_limit_s'] - timing['centre_edge_s']) * 1e12:.2f}")
    print(f"partial_spacings = {timing['partial_spacings']}")
    print(f"stalled_spacings = {timing['stalled_spacings']}")

    # table check: one kind of symbol at code 0 and at the centre code, against the delay deck at both
    centre = timing["centre_row"]
    first = matched_symbol(timing["code0_rows"], centre)
    edges = (first["sample"] * 1e12, centre["sample"] * 1e12)
    table = delays("clock_path_table", [0, timing["catch_code"]], spice.corner_parameter("vdd"))
    print(f"table check on a single {'rising' if centre['rising'] else 'falling'} toggle of {centre['name']} "
          f"from {centre['before']}, codes 0 and {timing['catch_code']}")
    print(f"table_edge_code0_ps = {edges[0]:.2f}")
    print(f"table_edge_centre_ps = {edges[1]:.2f}")
    print(f"table_delay_code0_ps = {table[0]:.2f}")
    print(f"table_delay_centre_ps = {table[1]:.2f}")
    print(f"table_check_ps = {table_check(edges, table):.2f}")

    straddle = straddle_sweep(spice.corner_parameter("vdd"), timing)
    for spacing, outcome, late in straddle["rows"]:
        lateness = f", sampled {late * 1e12:.2f} ps late" if outcome == "caught" else ""
        print(f"straddle {spacing * 1e12:.2f} ps {outcome}{lateness}")
    print(f"straddle_partial = {straddle['partial']}")
    print(f"straddle_stalled = {straddle['stalled']}")
    print(f"straddle_caught = {straddle['caught']}")
    if straddle["caught"]:
        print(f"straddle_latest_catch_ps = {straddle['latest_catch_s'] * 1e12:.2f}")
    print(f"rclk_mid_level_ps = {straddle['mid_level_s'] * 1e12:.2f}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        # the time spent is still reported, so that a stopped clock path counts in the sign-off's CPU
        print("\n".join(cost.report()))
        print(f"clock_path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
