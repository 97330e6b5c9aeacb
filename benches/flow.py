#!/usr/bin/env python3
"""Flow bench: rx_logic through the ASAP7 OpenROAD flow, figures from its own reports."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import cost  # noqa: E402

CORNERS = ("slow", "fast")
STAGE = Path("asap7") / "rx_logic" / "base"
CORNER_LINE = re.compile(r"^corner (\w+) setup_slack_ps (-?\d+(?:\.\d+)?) hold_slack_ps (-?\d+(?:\.\d+)?)$")
# the flow's own worst slacks, against which the corners are checked, in ps
AGREEMENT_PS = 0.01

FINISH_KEYS = {
    "setup": "finish__timing__drv__setup_violation_count",
    "hold": "finish__timing__drv__hold_violation_count",
    "slew": "finish__timing__drv__max_slew",
    "capacitance": "finish__timing__drv__max_cap",
    "fanout": "finish__timing__drv__max_fanout",
    "setup_ws": "finish__timing__setup__ws",
    "hold_ws": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count__stdcell",
    "area": "finish__design__instance__area__stdcell",
}
ROUTE_KEYS = {
    "drc": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
}


class FlowError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text()


def corner_slacks(text):
    """Setup and hold slack in ps of each corner from the flow's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if match is None:
            raise FlowError(f"corner report: unparsed line {line!r}")
        if match[1] in slacks:
            raise FlowError(f"corner report: corner {match[1]} twice")
        slacks[match[1]] = (float(match[2]), float(match[3]))
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"corner report: corners {sorted(slacks)}, expected {sorted(CORNERS)}")
    return slacks


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no value to take the worst of")
    return min(values)


def metrics(text, keys, name):
    """The named figures of one of the flow's metrics files."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: not JSON ({error})") from error
    figures = {}
    for label, key in keys.items():
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{name}: no figure {key}")
        figures[label] = value
    return figures


def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def derate_percent(sdc):
    """The smallest design-wide early or late derate of cell and net delays, in percent.

    Every combination of early and late, cell and net delay, data and clock,
    rise and fall counts; one that no line sets has no derate.
    """
    derates = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "[" in line:
            continue
        flags, values = set(), []
        for word in words[1:]:
            if word.startswith("-"):
                flags.add(word[1:])
            else:
                values.append(word)
        if len(values) != 1 or not flags <= {"early", "late", "cell_delay", "net_delay", "cell_check",
                                             "data", "clock", "rise", "fall"}:
            raise FlowError(f"unparsed derate {line.strip()!r}")
        try:
            value = float(values[0])
        except ValueError as error:
            raise FlowError(f"unparsed derate {line.strip()!r}") from error
        sides = [side for side in ("early", "late") if side in flags]
        if len(sides) != 1:
            raise FlowError(f"derate neither early nor late: {line.strip()!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if kind in flags]
        if not kinds and "cell_check" not in flags:
            kinds = ["cell_delay", "net_delay"]
        paths = [path for path in ("data", "clock") if path in flags] or ["data", "clock"]
        edges = [edge for edge in ("rise", "fall") if edge in flags] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    derates[(sides[0], kind, path, edge)] = value
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                for edge in ("rise", "fall"):
                    value = derates.get((side, kind, path, edge))
                    if value is None:
                        margins.append(0.0)
                    else:
                        margins.append((1.0 - value if side == "early" else value - 1.0) * 100.0)
    return round(min(margins), 6)


def figures(work):
    """Every printed figure from the reports of a finished flow in work."""
    reports, logs, results = (work / kind / STAGE for kind in ("reports", "logs", "results"))
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    finish = metrics(read(logs / "6_report.json"), FINISH_KEYS, "6_report.json")
    route = metrics(read(logs / "5_2_route.json"), ROUTE_KEYS, "5_2_route.json")
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    if drc != route["drc"]:
        raise FlowError(f"DRC report lists {drc} violations, the router counted {route['drc']}")

    setup = worst(setup for setup, _ in slacks.values())
    hold = worst(hold for _, hold in slacks.values())
    for name, ours, flows in (("setup", setup, finish["setup_ws"]), ("hold", hold, finish["hold_ws"])):
        if abs(ours - flows) > AGREEMENT_PS:
            raise FlowError(f"worst {name} slack {ours} ps of the corners, {flows} ps in the flow's metrics")

    timing = int(finish["setup"] + finish["hold"])
    electrical = int(finish["slew"] + finish["capacitance"] + finish["fanout"])
    routing = int(drc + route["antenna_nets"])
    lines = {
        "setup_slack_ns": f"{setup / 1000:.4f}",
        "hold_slack_ns": f"{hold / 1000:.4f}",
    }
    for corner in CORNERS:
        lines[f"setup_slack_{corner}_ns"] = f"{slacks[corner][0] / 1000:.4f}"
        lines[f"hold_slack_{corner}_ns"] = f"{slacks[corner][1] / 1000:.4f}"
    lines.update({
        "violations": f"{routing + timing + electrical}",
        "route_violations": f"{routing}",
        "timing_violations": f"{timing}",
        "electrical_violations": f"{electrical}",
        "derate_pct": f"{derate_percent(read(results / '6_final.sdc')):.3f}",
        "cells": f"{int(finish['cells'])}",
        "area_um2": f"{finish['area']:.1f}",
    })
    return lines


def run_flow(work):
    """The whole flow from synthesis to the final report, afresh in work."""
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join((work / "flow.log").read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited with {done.returncode}:\n{tail}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    print(f"flow: running in {work}", flush=True)
    try:
        run_flow(work)
        lines = figures(work)
    except FlowError as error:
        print(f"flow: {error}")
        return 1
    for name, value in lines.items():
        print(f"{name} = {value}")
    print("\n".join(cost.report()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
