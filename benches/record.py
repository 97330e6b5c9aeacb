#!/usr/bin/env python3
"""Writes the figures a bench printed in a signoff sim folder, one 'name = value' a line."""

import re
import sys
from pathlib import Path

bench, corner, folder = sys.argv[1], sys.argv[2], Path(sys.argv[3])
settings = sys.argv[4:]  # NAME=VALUE pairs that the run gave signoff sim with --at
run = folder / "spec" / bench / corner
if settings:
    # signoff names the folder after the corner and each setting as key_value,
    # and a bench with wire rows also runs at cwire, so the folder whose keys
    # are exactly the given ones is taken
    keys = sorted(setting.split("=")[0] for setting in settings)
    found = sorted(path for path in (folder / "spec" / bench).glob(f"{corner}_*")
                   if path.is_dir() and sorted(path.name[len(corner) + 1:].split("_")[::2]) == keys)
    if len(found) != 1:
        sys.exit(f"record: {len(found)} runs of {bench} at {corner} with settings in {folder}, not one")
    run = found[0]
log = run / "command.log" if (run / "command.log").is_file() else run / "run.log"
if not log.is_file():
    sys.exit(f"record: no log of {bench} at {corner} in {run}")
figures = re.findall(r"(?m)^\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))
if not figures:
    sys.exit(f"record: {log} holds no figures")
crossing = "".join(f" --at {setting}" for setting in settings)
where = f"{corner} with {' '.join(settings)}" if settings else corner
print(f"# {bench} at {where}, schematic, printed by: signoff sim signoff/dhotrio.toml {bench} --corner {corner}{crossing}")
for name, value in figures:
    print(f"{name} = {value}")
