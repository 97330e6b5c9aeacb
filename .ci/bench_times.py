"""Prints the CPU and wall minutes of every bench at every corner of a signoff run folder, the planted faults'
reruns included, and their CPU sum, also counted in tt lanes of the same run."""

import math
import re
import sys
from pathlib import Path


def figure(text, name):
    """The last value printed as 'name = number', or None if there is none or it is no finite number."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        return None
    return value if math.isfinite(value) and value >= 0 else None


def bench_logs(folder):
    """(bench, corner, log) of every run, the command's log or else the deck's."""
    runs = []
    for run in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        log = run / "command.log" if (run / "command.log").is_file() else run / "run.log"
        runs.append((run.parent.name, run.name, log))
    return runs


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1]) / "spec"
    runs = bench_logs(folder) if folder.is_dir() else []
    if not runs:
        print(f"ci: FAIL: no bench runs under {folder}")
        return 1
    # each planted fault reruns its rows' benches in a copy of its own
    for fault in sorted(path for path in (Path(argv[1]) / "faults").glob("*/run/spec") if path.is_dir()):
        runs += [(f"{bench} (fault {fault.parent.parent.name})", corner, log) for bench, corner, log in bench_logs(fault)]

    total, failures, lane = 0.0, [], None
    for bench, corner, log in runs:
        text = log.read_text(errors="replace") if log.is_file() else ""
        cpu, wall = figure(text, "cpu_s"), figure(text, "wall_s")
        if cpu is None or wall is None:
            missing = " and ".join(name for name, value in (("cpu_s", cpu), ("wall_s", wall)) if value is None)
            failures.append(f"{bench} at {corner}")
            print(f"ci: bench {bench} at {corner}: no {missing} in {log}")
            continue
        total += cpu
        if (bench, corner) == ("lane", "tt"):
            lane = cpu
        print(f"ci: bench {bench} at {corner}: cpu {cpu / 60:.2f} min, wall {wall / 60:.2f} min")

    print(f"ci: CPU over all benches {total / 60:.2f} min")
    # Hosts differ up to eightfold in CPU seconds for the same run, so the sum
    # is also given in tt lanes, which compare across hosts.
    if lane:
        print(f"ci: CPU over all benches {total / lane:.2f} tt lanes of this run (lane at tt {lane / 60:.2f} min)")
    else:
        failures.append("the lane at tt, which the sum is counted in")
    if failures:
        print(f"ci: FAIL: no CPU or wall figure from {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
