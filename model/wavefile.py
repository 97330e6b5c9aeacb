"""Waveforms written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read(path, names=None, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}, with 'time' for the scale (which is named scale in
    the header, v-sweep for a DC sweep). Any missing file, missing column or
    unparsed line raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise WaveformError(f"{path}: first line is not a wrdata header with {scale} first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, at] for at, name in enumerate(header)}
    columns["time"] = data[:, 0]
    if names is None:
        return columns
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    return {"time": columns["time"]} | {name: columns[name.lower()] for name in names}
