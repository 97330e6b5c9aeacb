"""Subcircuits of the hand-written SPICE netlists, flattened into devices with their sizes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)

# Nominal values of the corner parameters; the area and the mismatch draw both take the drawn size.
NOMINAL = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str  # hierarchical instance name, for example xcab.Ninp
    kind: str  # transistor, resistor, capacitor or wire
    model: str = ""
    nfin: int = 0
    length: float = 0.0
    value: float = 0.0


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, parameters):
    """A value as the decks write it: a number, or {expression} of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    expression = text[1:-1]

    def token(match):
        word = match.group(0)
        if word.lower() in parameters:
            return repr(parameters[word.lower()])
        return repr(number(word))
    python = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?|[a-z_]\w*", token, expression,
                    flags=re.IGNORECASE)
    if not re.fullmatch(r"[\d.e+\-*/() ]+", python):
        raise NetlistError(f"cannot evaluate {text!r}")
    try:
        return float(eval(python))
    except (SyntaxError, ZeroDivisionError) as error:
        raise NetlistError(f"cannot evaluate {text!r}: {error}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def assignments(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def subcircuits(paths):
    found = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{words[1]} starts inside {current.name}")
                ports = [word for word in words[2:] if "=" not in word]
                defaults = assignments(words[2:])
                current = Subcircuit(words[1].lower(), ports, defaults)
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f".ends with no .subckt in {path}")
                found[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(words)
    if current is not None:
        raise NetlistError(f"{current.name} has no .ends")
    return found


def flatten(library, top, parameters=None, prefix=""):
    """Every device under top, with sizes evaluated at the nominal corner parameters."""
    if top.lower() not in library:
        raise NetlistError(f"no subcircuit {top}")
    cell = library[top.lower()]
    values = dict(NOMINAL)
    values.update({key: evaluate(value, values) for key, value in cell.defaults.items()})
    values.update(parameters or {})
    devices = []
    for words in cell.lines:
        name = words[0]
        path = prefix + name
        letter = name[0].lower()
        settings = assignments(words)
        positional = [word for word in words if "=" not in word]
        if letter == "n":
            if len(positional) < 6 or "nfin" not in settings:
                raise NetlistError(f"transistor {path} needs four nodes, a model and nfin")
            devices.append(Device(path, "transistor", positional[5].lower(),
                                  nfin=round(evaluate(settings["nfin"], values)),
                                  length=evaluate(settings.get("l", "20n"), values)))
        elif letter in "rc":
            if len(positional) < 4:
                raise NetlistError(f"{path} needs two nodes and a value")
            kind = "resistor" if letter == "r" else "capacitor"
            if letter == "c" and "cwire" in positional[3].lower():
                kind = "wire"
            devices.append(Device(path, kind, value=evaluate(positional[3], values)))
        elif letter == "x":
            child = positional[-1]
            overrides = {key: evaluate(value, values) for key, value in settings.items()}
            devices += flatten(library, child, overrides, prefix=path + ".")
        else:
            raise NetlistError(f"unknown element {path}")
    return devices
