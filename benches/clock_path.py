"""Clock path: edge_oneshot and hold_delay behind three stand-in comparators, loaded by the samplers and demux4."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from support import (TARGET_EDGE, MeasurementError, code_sweep, spacing_sweep, spice)  # noqa: E402


def main():
    supply = spice.corner_parameter("vdd")
    table, widths, pulse_delays = code_sweep(supply)
    for code, sample, release, high in table:
        print(f"code {code} sampling edge {sample * 1e12:.2f} ps, rearm release {release * 1e12:.2f} ps, "
              f"dclk high {high * 1e12:.2f} ps")
    centre = min(table, key=lambda row: abs(row[1] - TARGET_EDGE))
    if not table[0][1] < TARGET_EDGE < table[-1][1]:
        raise MeasurementError(f"the code sweep does not bracket a sampling edge of {TARGET_EDGE * 1e12:.0f} ps")
    centre_code, centre_edge, centre_release, _ = centre

    # a second edge is masked when its set pulse closes before the release, and
    # caught when it still overlaps the release by the set time
    outcomes = spacing_sweep(supply, centre_code, centre_release - np.mean(widths) + 4e-12, centre_edge)
    for spacing, outcome, overlap in outcomes:
        print(f"spacing {spacing * 1e12:.2f} ps {outcome}, pulse overlaps the release by {overlap * 1e12:.2f} ps")
    kinds = [outcome for _, outcome, _ in outcomes]
    if kinds[0] != "masked" or kinds[-1] != "caught":
        raise MeasurementError("the spacing sweep does not run from masked to caught; widen it")
    masked = max(index for index in range(len(kinds)) if all(kind == "masked" for kind in kinds[:index + 1]))
    caught = min(index for index in range(len(kinds)) if all(kind == "caught" for kind in kinds[index:]))

    print(f"code0_edge_ps = {table[0][1] * 1e12:.2f}")
    print(f"tp_ps = {max(pulse_delays) * 1e12:.2f}")
    print(f"w_min_ps = {min(widths) * 1e12:.2f}")
    print(f"w_max_ps = {max(widths) * 1e12:.2f}")
    print(f"rearm_code0_ps = {table[0][2] * 1e12:.2f}")
    print(f"centre_code = {centre_code}")
    print(f"centre_edge_ps = {centre_edge * 1e12:.2f}")
    print(f"rearm_centre_ps = {centre_release * 1e12:.2f}")
    print(f"caught_spacing_ps = {outcomes[caught][0] * 1e12:.2f}")
    print(f"masked_spacing_ps = {outcomes[masked][0] * 1e12:.2f}")
    print(f"t_set_ps = {outcomes[caught][2] * 1e12:.2f}")
    print(f"dclk_high_min_ps = {min(row[3] for row in table) * 1e12:.2f}")
    print(f"partial_spacings = {kinds.count('partial')}")
    print(f"stalled_spacings = {kinds.count('stalled')}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"clock_path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
