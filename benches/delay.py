"""Hold delay table over all 64 codes and the mid-code supply shift, in one transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from support import MeasurementError, delay_table, spice  # noqa: E402
from model import cost  # noqa: E402

CODES = range(64)


def main():
    supply = spice.corner_parameter("vdd")

    table, shift = delay_table(supply)
    for value, delay in zip(CODES, table):
        print(f"code {value} delay {delay:.2f} ps")
    steps = np.diff(table)

    print(f"range_ps = {table[-1] - table[0]:.2f}")
    print(f"max_step_ps = {steps.max():.3f}")
    print(f"min_step_ps = {steps.min():.3f}")
    print(f"nonmonotonic_steps = {int(np.sum(steps <= 0))}")
    print(f"code0_ps = {table[0]:.2f}")
    print(f"supply_shift_ps = {shift:.3f}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
