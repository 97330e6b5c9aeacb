"""Runs ngspice for the command benches, inside signoff's run folder."""

import os
import re
import subprocess
from pathlib import Path

from . import wavefile

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such command|unable to open|undefined parameter|"
                     r"too (few|many) parameters for subcircuit|is not a valid .* line")


class SimulationError(RuntimeError):
    pass


def environment():
    """The header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"run this bench through signoff: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def corner_parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} not set")
    return float(value)


def project_file(relative):
    path = ROOT / relative
    if not path.is_file():
        raise SimulationError(f"no file {relative}")
    return path


def batch(deck, log, name):
    """Run ngspice on one deck in its own folder and return the log's text.

    A non-zero exit code or any error line in the log raises.
    """
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=Path(deck).parent)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {log}")
    if match := FAILURE.search(text):
        raise SimulationError(f"{name}: ngspice printed '{match[0].strip()}'; see {log}")
    return text


def run(name, body, vectors, stop, includes=(), folder=None, step="0.5p", options="", netlist=None, uic=False, tmax=None,
        until=None):
    """Run one transient deck and return its waveforms.

    body holds the circuit; includes are project files; vectors are written
    with wrdata. The run must reach stop, print no error and write every vector.
    With until, an ngspice condition, the run ends where it is met instead, and
    it must be met before stop.
    """
    header, given_netlist, run_folder = environment()
    netlist = netlist or given_netlist
    folder = Path(folder or run_folder)
    deck, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    lines = [f"* {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{project_file(path)}"' for path in includes]
    lines += [body, f".options {options}" if options else "", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"save {' '.join(vectors)}",
              f"stop when {until}" if until else "",
              f"tran {step} {stop} 0 {tmax or step}{' uic' if uic else ''}",
              f"wrdata {data} {' '.join(vectors)}", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    text = batch(deck, log, name)
    waves = wavefile.read(data)
    end = waves["time"][-1]
    if until:
        if "condition met" not in text:
            raise SimulationError(f"{name}: the run ended at {end:.4g} s without {until}; see {log}")
    elif end < parse_time(stop) * (1 - 1e-6):
        raise SimulationError(f"{name}: the run ended at {end:.4g} s, short of {stop}; see {log}")
    missing = [vector for vector in vectors if column_name(vector) not in waves]
    if missing:
        raise SimulationError(f"{name}: wrdata wrote no {', '.join(missing)}")
    return {column_name(vector): waves[column_name(vector)] for vector in vectors} | {"time": waves["time"]}


def run_deck(name, body, includes=(), folder=None):
    """Run a deck whose own .control section prints figures as 'name = number'.

    Returns {name: value}. Any ngspice error, or a figure that is not a
    number, raises.
    """
    header, netlist, run_folder = environment()
    folder = Path(folder or run_folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    lines = [f"* {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{project_file(path)}"' for path in includes]
    deck.write_text("\n".join(lines + [body, ".end"]) + "\n")
    text = batch(deck, log, name)
    figures = {}
    for key, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            figures[key.lower()] = float(value)
        except ValueError:
            raise SimulationError(f"{name}: {key} = {value} is not a number; see {log}") from None
    return figures


def deck_body(relative):
    """A project deck without its title line and .end, for run_deck."""
    lines = project_file(relative).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def column_name(vector):
    return vector.lower()


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_time(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", str(text).strip())
    if not match:
        raise SimulationError(f"cannot read the time {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)
