#!/usr/bin/env python3
"""Runs a signoff sim of one bench, shows its log as it grows, and checks that every figure was printed.

    python benches/follow.py LOG FIGURE[,FIGURE...] -- signoff sim ...

The exit code is 0 when the command bench printed every named figure as a
finite number, whatever rows the corner misses, and 1 when a figure is
missing, which is what a crashed simulation leaves.
"""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

POLL = 2.0


def figures(text):
    """{name: value} of the 'name = number' lines of a bench log; later lines win."""
    found = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
    return found


def missing(text, names):
    """The named figures that are absent from the log or not finite."""
    found = figures(text)
    return [name for name in names if not math.isfinite(found.get(name, math.nan))]


def main(argv):
    if "--" not in argv or argv.index("--") != 2:
        raise SystemExit(__doc__)
    log, names, command = Path(argv[0]), [name for name in argv[1].split(",") if name], argv[3:]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    shown = 0
    while True:
        done = process.poll() is not None
        if log.is_file():
            text = log.read_text(errors="replace")
            complete = text[:text.rfind("\n") + 1]
            sys.stdout.write(complete[shown:])
            sys.stdout.flush()
            shown = len(complete)
        if done:
            break
        time.sleep(POLL)
    summary = process.stdout.read()
    print(summary, end="")

    text = log.read_text(errors="replace") if log.is_file() else ""
    absent = missing(text, names)
    if absent:
        print(f"follow: the bench printed no {', '.join(absent)}; see {log}")
        return 1
    print(f"follow: every figure printed (signoff sim exit {process.returncode}; "
          "a non-zero exit there means some row missed at this corner)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
