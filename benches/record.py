#!/usr/bin/env python3
"""Writes the figures a bench printed in a signoff sim folder, one 'name = value' a line."""

import re
import sys
from pathlib import Path

bench, corner, folder = sys.argv[1], sys.argv[2], Path(sys.argv[3])
run = folder / "spec" / bench / corner
log = run / "command.log" if (run / "command.log").is_file() else run / "run.log"
if not log.is_file():
    sys.exit(f"record: no log of {bench} at {corner} in {run}")
figures = re.findall(r"(?m)^\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))
if not figures:
    sys.exit(f"record: {log} holds no figures")
print(f"# {bench} at {corner}, schematic, printed by: signoff sim signoff/dhotrio.toml {bench} --corner {corner}")
for name, value in figures:
    print(f"{name} = {value}")
