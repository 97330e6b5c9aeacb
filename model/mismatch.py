"""Threshold mismatch draws, uniquified cell copies that carry them, and comparator offsets."""

import math
import re

import numpy as np

from . import netlist

# A 15 mV threshold sigma for a one-fin device, scaling as one over the root of the fin count.
SIGMA_ONE_FIN = 15e-3

# ngspice's BSIM-CMG lowers the threshold magnitude by delvtrand for NMOS and PMOS alike.
PARAMETER = "delvtrand"


class MismatchError(ValueError):
    pass


def sigma(nfin):
    if not nfin >= 1:
        raise MismatchError(f"a transistor needs at least one fin, not {nfin}")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def draw(devices, seed):
    """{path: delvtrand in volts} for every transistor, each with its own normal draw.

    The draws follow the sorted paths, so a seed gives the same value to the
    same device whatever order the netlist lists them in.
    """
    transistors = sorted((device for device in devices if device.kind == "transistor"), key=lambda d: d.path)
    if not transistors:
        raise MismatchError("no transistors to draw mismatch for")
    paths = [device.path for device in transistors]
    if len(set(paths)) != len(paths):
        raise MismatchError("two transistors share one path")
    normal = np.random.default_rng(seed).standard_normal(len(transistors))
    return {device.path: float(value * sigma(device.nfin)) for device, value in zip(transistors, normal)}


def copy_name(cell, tag):
    return f"{cell}_{tag}"


def copies(library, cell, tag, shifts, prefix=""):
    """Text of uniquified copies of cell and every subcircuit below it, each transistor with its shift.

    shifts maps the device paths below the instance (as netlist.flatten names
    them, without the instance) to volts; a transistor missing from it gets
    none. Returns the copy's name and its text, children first.
    """
    if cell.lower() not in library:
        raise MismatchError(f"no subcircuit {cell}")
    source = library[cell.lower()]
    name = copy_name(source.name, tag)
    texts, lines = [], []
    for words in source.lines:
        path = prefix + words[0]
        letter = words[0][0].lower()
        if letter == "x":
            positional = [word for word in words if "=" not in word]
            child = positional[-1]
            child_name, child_text = copies(library, child, f"{tag}_{words[0].lower()}", shifts, path + ".")
            texts.append(child_text)
            index = len(positional) - 1
            words = [child_name if position == index else word
                     for position, word in enumerate(positional)] + [word for word in words if "=" in word]
        elif letter == "n" and path in shifts:
            if any(word.lower().startswith(PARAMETER + "=") for word in words):
                raise MismatchError(f"{path} already sets {PARAMETER}")
            words = list(words) + [f"{PARAMETER}={shifts[path]:.6e}"]
        lines.append(" ".join(words))
    header = " ".join([".subckt", name] + source.ports + [f"{key}={value}" for key, value in source.defaults.items()])
    texts.append("\n".join([header] + lines + [f".ends {name}"]))
    return name, "\n\n".join(texts)


def instance_copy(library, cell, tag, seed, exclude=()):
    """A drawn copy of cell for one instance: (copy name, text, {path: shift}).

    Devices whose path matches a pattern in exclude keep their nominal
    threshold, which is how a group's share of the offset is taken out.
    """
    if cell.lower() not in library:
        raise MismatchError(f"no subcircuit {cell}")
    shifts = draw(netlist.flatten(library, cell), seed)
    kept = {path: value for path, value in shifts.items()
            if not any(re.fullmatch(pattern, path, re.IGNORECASE) for pattern in exclude)}
    name, text = copies(library, cell, tag, kept)
    return name, text, kept


# offset search

def trip_point(sweep, output, level):
    """The input at which output first crosses level, by linear interpolation. Exactly one crossing is allowed."""
    sweep, output = np.asarray(sweep, float), np.asarray(output, float)
    if sweep.ndim != 1 or sweep.shape != output.shape or len(sweep) < 2:
        raise MismatchError("a trip point needs a sweep and an output of the same length")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise MismatchError("the sweep or the output is not finite")
    above = output > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise MismatchError(f"the output crosses {level:g} V {len(changes)} times over the sweep, not once")
    at = changes[0]
    fraction = (level - output[at]) / (output[at + 1] - output[at])
    return float(sweep[at] + fraction * (sweep[at + 1] - sweep[at]))


def offset(forward, backward, level):
    """Input offset from a sweep up and a sweep down, each (sweep, output): the mean of the two trips."""
    up = trip_point(*forward, level)
    down = trip_point(*backward, level)
    return (up + down) / 2, abs(up - down)


# seeds

def worst(values):
    """(index, value) of the smallest finite value; any value that is not finite raises."""
    values = [float(value) for value in values]
    if not values:
        raise MismatchError("no seeds to pick the worst of")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError(f"a seed gave no figure: {values}")
    index = int(np.argmin(values))
    return index, values[index]


# start-up check

CHECK_SHIFT = 0.03


def threshold_check_deck(supply):
    """One-fin devices at a gate drive near threshold: nominal, shifted by delvtrand, and nominal with the
    gate moved by the same amount. The deck prints each drain current."""
    gate = 0.5 * supply
    lines = [f"Vdrain drain 0 {supply:.6g}"]
    for kind, model in (("n", "nmos_slvt"), ("p", "pmos_slvt")):
        # the PMOS sources sit at the supply, so their gates count down from it
        sign = 1 if kind == "n" else -1
        source = "0" if kind == "n" else "drain"
        drain = "drain" if kind == "n" else "0"
        base = gate if kind == "n" else supply - gate
        for name, volts, shift in (("nominal", base, 0.0), ("shifted", base, CHECK_SHIFT),
                                   ("driven", base + sign * CHECK_SHIFT, 0.0)):
            extra = f" {PARAMETER}={shift:g}" if shift else ""
            lines += [f"Vg_{kind}_{name} g_{kind}_{name} 0 {volts:.6g}",
                      f"N{kind}_{name} {drain} g_{kind}_{name} {source} {source} {model} l=20n nfin=1{extra}"]
    lines += [".control", "op"]
    for kind in "np":
        for name in ("nominal", "shifted", "driven"):
            lines += [f"let current_{kind}_{name} = abs(@n{kind}_{name}[ids])",
                      f"print current_{kind}_{name}"]
    lines.append(".endc")
    return "\n".join(lines)


def threshold_check(figures, tolerance=0.02, least_change=0.2):
    """delvtrand must move each device's current as a gate shift of the same size would.

    figures are the deck's printed currents. Returns one line a device kind;
    a missing current, or a shift that does too little or the wrong thing, raises.
    """
    lines = []
    for kind in "np":
        try:
            nominal, shifted, driven = (figures[f"current_{kind}_{name}"] for name in ("nominal", "shifted", "driven"))
        except KeyError as missing:
            raise MismatchError(f"the threshold check printed no {missing}") from None
        if not (nominal > 0 and shifted > 0 and driven > 0):
            raise MismatchError(f"the threshold check gave no current for {kind}: {nominal}, {shifted}, {driven}")
        change = shifted / nominal - 1
        if abs(change) < least_change:
            raise MismatchError(f"{PARAMETER}={CHECK_SHIFT} moved the {kind} current by {change:.1%} only")
        if abs(shifted / driven - 1) > tolerance:
            raise MismatchError(f"{PARAMETER}={CHECK_SHIFT} gave {shifted:.4g} A on {kind}, "
                                f"a {CHECK_SHIFT * 1e3:.0f} mV gate shift {driven:.4g} A")
        lines.append(f"{kind}: {PARAMETER}={CHECK_SHIFT * 1e3:.0f} mV moves the current by {change:+.1%}, "
                     f"a gate shift of the same size by {driven / nominal - 1:+.1%}")
    return lines
