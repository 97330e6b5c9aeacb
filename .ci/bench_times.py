"""Prints each command bench's CPU and wall time at each corner from a signoff run folder."""

import re
import sys
from pathlib import Path

folder = Path(sys.argv[1]) / "spec"
rows = []
for log in sorted(folder.glob("*/*/command.log")):
    text = log.read_text(errors="replace")
    cpu = re.search(r"(?m)^cpu_s = (\S+)", text)
    wall = re.search(r"(?m)^wall_s = (\S+)", text)
    bench, corner = log.parent.parent.name, log.parent.name
    if not cpu or not wall:
        rows.append(f"ci: bench {bench} at {corner}: no cpu_s or wall_s printed")
        continue
    rows.append(f"ci: bench {bench} at {corner}: cpu {float(cpu[1]) / 60:.1f} min, wall {float(wall[1]) / 60:.1f} min")
print("\n".join(rows) if rows else "ci: no command bench ran")
