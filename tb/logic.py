#!/usr/bin/env python3
"""Logic bench: the self-checking testbench in Icarus and Verilator, and Yosys on rtl/."""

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
from tb import stimulus  # noqa: E402

RTL = ["sync_bit", "word_divider", "symbol_decoder", "word_aligner", "prbs7_generator",
       "prbs7_checker", "calibration", "sequencer", "registers", "rx_logic"]
TOP = "rx_logic"
BENCH = ["frontend_model", "logic_tb"]

CASE = re.compile(r"^case (\w+) at \d+ ns$")
CHECK = re.compile(r"^check (\w+)\.(\w+) (pass|fail)(?: (.*))?$")
SUMMARY = re.compile(r"^summary checks=(\d+) failures=(\d+) cases=(\d+) reset_unknown_outputs=(\d+)$")
# simulator chatter that carries no result
CHATTER = [
    re.compile(r"^\S+: \$finish called at \d+ \(\d+\w*s\)$"),
    re.compile(r"^- Verilator: .*"),
    re.compile(r"^- \S+: Verilog \$finish$"),
    re.compile(r"^- S i m u l a t i o n   R e p o r t: .*"),
    re.compile(r"^\s*$"),
]


class BenchError(RuntimeError):
    pass


def rtl_files():
    return [ROOT / "rtl" / f"{name}.sv" for name in RTL]


def bench_files():
    return [ROOT / "tb" / f"{name}.sv" for name in BENCH]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, log, limit):
    """Run a tool to completion in folder, keeping its output in log."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                              text=True, timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {limit} s") from error
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}:\n{tail}")
    return done.stdout


def parse(text, simulator):
    """Cases, checks, failures and unknown outputs from a bench log.

    Every line must be a case, a check, the one summary or known simulator
    chatter, and the summary must agree with the lines above it.
    """
    cases, checks, misses, summary = [], 0, [], None
    for line in text.splitlines():
        if match := CASE.match(line):
            cases.append(match[1])
        elif match := CHECK.match(line):
            checks += 1
            if match[3] == "fail":
                misses.append(f"{simulator} {match[1]}.{match[2]} {match[4] or ''}".rstrip())
        elif match := SUMMARY.match(line):
            if summary is not None:
                raise BenchError(f"{simulator}: two summary lines")
            summary = tuple(int(value) for value in match.groups())
        elif not any(pattern.match(line) for pattern in CHATTER):
            raise BenchError(f"{simulator}: unparsed line {line!r}")
    if summary is None:
        raise BenchError(f"{simulator}: no summary line, the bench did not finish")
    total, failed, case_count, unknown = summary
    if (total, failed, case_count) != (checks, len(misses), len(cases)):
        raise BenchError(f"{simulator}: summary {summary} disagrees with {checks} checks, "
                         f"{len(misses)} failures and {len(cases)} cases")
    if checks == 0:
        raise BenchError(f"{simulator}: no check ran")
    return {"cases": cases, "checks": checks, "misses": misses, "unknown": unknown}


def icarus(folder):
    output = folder / "logic_tb.vvp"
    run([tool("iverilog"), "-g2012", "-I", folder, "-o", output, *rtl_files(), *bench_files()],
        folder, "icarus_build.log", 300)
    return parse(run([tool("vvp"), "-n", output], folder, "icarus.log", 600), "icarus")


def verilator(folder):
    build = folder / "verilator"
    # -O0 because the compile costs far more than the run it would speed up
    run([tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
         "-Wno-style", "-I" + str(folder), "--top-module", "logic_tb", "-o", "logic_tb",
         "--Mdir", build, "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         *rtl_files(), *bench_files()], folder, "verilator_build.log", 600)
    return parse(run([build / "logic_tb"], folder, "verilator.log", 600), "verilator")


def yosys(folder):
    """Synthesis of rtl/ as failures: 1 for an error, 1 for any latch."""
    files = " ".join(str(path) for path in rtl_files())
    script = folder / "synth.ys"
    script.write_text(
        f"read_slang {files} --top {TOP}\n"
        f"hierarchy -check -top {TOP}\n"
        "proc\n"
        "tee -o latches_proc.txt select -count t:$dlatch t:$adlatch t:$dlatchsr\n"
        f"synth -top {TOP}\n"
        "tee -o latches_synth.txt select -count t:$_DLATCH_* t:$_DLATCHSR_* t:$dlatch t:$adlatch\n"
        "tee -o stat.txt stat\n")
    try:
        run([tool("yosys"), "-q", "-s", script], folder, "yosys.log", 300)
    except BenchError as error:
        if "not on PATH" in str(error):
            raise
        return {"misses": [f"yosys synthesis error: {str(error).splitlines()[0]}"], "latches": None,
                "cells": None}
    latches = 0
    for name in ("latches_proc.txt", "latches_synth.txt"):
        match = re.search(r"(\d+) objects", (folder / name).read_text())
        if match is None:
            raise BenchError(f"yosys: no latch count in {name}")
        latches += int(match[1])
    cells = re.findall(r"(\d+)\s+cells\b|Number of cells:\s+(\d+)", (folder / "stat.txt").read_text())
    if not cells:
        raise BenchError("yosys: no cell count in stat")
    count = int(next(value for value in cells[-1] if value))
    misses = [f"yosys {latches} latches"] if latches else []
    return {"misses": misses, "latches": latches, "cells": count}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stimulus.bench_stimulus().write(folder)

    try:
        simulated = {"icarus": icarus(folder), "verilator": verilator(folder)}
        synthesis = yosys(folder)
    except BenchError as error:
        print(f"logic: {error}")
        return 1

    if simulated["icarus"]["cases"] != simulated["verilator"]["cases"]:
        print("logic: Icarus and Verilator ran different cases")
        return 1

    misses = simulated["icarus"]["misses"] + simulated["verilator"]["misses"] + synthesis["misses"]
    for miss in misses:
        print(f"miss: {miss}")
    print(f"icarus_checks = {simulated['icarus']['checks']}")
    print(f"verilator_checks = {simulated['verilator']['checks']}")
    print(f"yosys_latches = {synthesis['latches'] if synthesis['latches'] is not None else -1}")
    if synthesis["cells"] is not None:
        print(f"yosys_cells = {synthesis['cells']}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(simulated['icarus']['cases'])}")
    print(f"reset_unknown_outputs = {simulated['icarus']['unknown']}")
    print("\n".join(cost.report()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
