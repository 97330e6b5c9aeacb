"""Training on a pass table: the RTL calibration in Icarus around the front-end model."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb import stimulus  # noqa: E402
from tb.logic import rtl_files  # noqa: E402

BENCH = [ROOT / "tb" / "frontend_model.sv", ROOT / "tb" / "train_tb.sv"]
RESULT = re.compile(r"^result (\d) (\d+) (\d+|timeout)$")
FINAL = re.compile(r"^final hold_code=(\d+) eq=(\d) lock=([01]) cal_fail=([01]) trained=([0-9a-f]{4}) "
                   r"window=([0-9a-f]{4}) window_eq=([0-9a-f]{4}) status=([0-9a-f]{4})$")
TRIMS = re.compile(r"^trims ab=(\d+) bc=(\d+) ca=(\d+) registers=([0-9a-f]{4}) ([0-9a-f]{4})$")
CHATTER = re.compile(r"^\S+: \$finish called at \d+ \(\d+\w*s\)$")


class TrainingError(RuntimeError):
    pass


def _run(command, folder, limit):
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                              text=True, timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise TrainingError(f"{Path(command[0]).name} ran past {limit} s") from error
    if done.returncode != 0:
        raise TrainingError(f"{Path(command[0]).name} exited with {done.returncode}: "
                            f"{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout + done.stderr


def parse(text):
    """The training result from the bench's log; anything unexpected raises."""
    errors = [[None] * stimulus.CODES for _ in range(stimulus.EQS)]
    seen = set()
    final = trims = None
    for line in text.splitlines():
        if match := RESULT.match(line):
            eq, code = int(match[1]), int(match[2])
            if eq >= stimulus.EQS or code >= stimulus.CODES or (eq, code) in seen:
                raise TrainingError(f"result out of place: {line!r}")
            seen.add((eq, code))
            errors[eq][code] = None if match[3] == "timeout" else int(match[3])
        elif match := FINAL.match(line):
            if final is not None:
                raise TrainingError("two final lines")
            final = match
        elif match := TRIMS.match(line):
            if trims is not None:
                raise TrainingError("two trim lines")
            trims = match
        elif line.strip() and not CHATTER.match(line):
            raise TrainingError(f"unparsed line {line!r}")
    if final is None:
        raise TrainingError("the training did not finish")
    if trims is None:
        raise TrainingError("no trim line")
    if len(seen) != stimulus.EQS * stimulus.CODES:
        raise TrainingError(f"the sweep reported {len(seen)} settings, not {stimulus.EQS * stimulus.CODES}")

    hold_code, eq, lock, cal_fail = (int(final[k]) for k in range(1, 5))
    trained, window, window_eq = (int(final[k], 16) for k in range(5, 8))
    if lock and (trained >> 15 != 1 or trained & 0x3F != hold_code or trained >> 8 & 3 != eq):
        raise TrainingError(f"lock with outputs {hold_code}, {eq} and trained register {trained:04x}")
    if lock == cal_fail:
        raise TrainingError(f"lock {lock} and cal_fail {cal_fail} together")
    chosen = (window & 0x3F, window >> 8 & 0x3F, window_eq & 3) if window_eq >> 15 else None

    # the trims at the outputs must be the trained ones once the training ends
    outputs = tuple(int(trims[k]) for k in range(1, 4))
    ab_bc, ca = int(trims[4], 16), int(trims[5], 16)
    registers = (ab_bc & 0x3F, ab_bc >> 8 & 0x3F, ca & 0x3F)
    if outputs != registers or ab_bc & 0xC0C0 or ca & 0xFFC0:
        raise TrainingError(f"trims {outputs} at the outputs and registers {ab_bc:04x} {ca:04x}")
    return {"code": hold_code, "eq": eq, "lock": bool(lock), "cal_fail": bool(cal_fail),
            "errors": errors, "window": chosen, "trims": outputs}


def train(table, folder, trips=(31, 31, 31)):
    """Train the logic from reset on table (4 rows of 64 "pass", "fail" or "stall"),
    with the comparators tripping above the codes in trips (A-B, B-C, C-A)."""
    stimulus.check_table(table)
    stimulus.check_trips(trips)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = stimulus.Stimulus()
    files.add_table("train", [list(row) for row in table])
    files.write(folder)

    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise TrainingError(f"{name} is not on PATH")
    output = folder / "train_tb.vvp"
    _run(["iverilog", "-g2012", "-I", folder, "-o", output, *rtl_files(), *BENCH], folder, 120)
    plusargs = [f"+trip_{name}={trip}" for name, trip in zip(("ab", "bc", "ca"), trips)]
    log = _run(["vvp", "-n", output, *plusargs], folder, 300)
    (folder / "train.log").write_text(log)
    return parse(log)
