"""Area estimate of the receiver front end from its netlists, since no analog block is drawn."""

import argparse
import math
import sys
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
ANALOG = sorted((ROOT / "analog").glob("*.sp"))
TOP = "rx_afe"

# transistors, from the kit's 7.5-track library (site 54 nm by 270 nm)
GATE_PITCH_UM = 0.054
HALF_ROW_UM = 0.135
FINS_PER_FINGER = 3
GATE_SPACE_UM = 0.034

# The kit has no capacitor or resistor device, so these densities are our own
# assumptions: a metal finger capacitor over M2 to M5, and a 0.1 um resistor strip.
CAPACITOR_FF_PER_UM2 = 2.0
RESISTOR_OHM_PER_SQUARE = 500.0
RESISTOR_WIDTH_UM = 0.1
RESISTOR_PITCH_FACTOR = 2.0  # strip plus its spacing
RESISTOR_END_SQUARES = 2

# placement, wells, taps and local wiring of hand-drawn analog blocks
TRANSISTOR_OVERHEAD = 2.0


def transistor_um2(device):
    """Fingers of three fins side by side in half a row, each one gate pitch at l = 20 nm, plus a diffusion break."""
    fingers = math.ceil(device.nfin / FINS_PER_FINGER)
    pitch = (device.length * 1e6 + GATE_SPACE_UM) / GATE_PITCH_UM
    return (fingers * pitch + 1) * GATE_PITCH_UM * HALF_ROW_UM


def capacitor_um2(device):
    return device.value * 1e15 / CAPACITOR_FF_PER_UM2


def resistor_um2(device):
    squares = device.value / RESISTOR_OHM_PER_SQUARE + RESISTOR_END_SQUARES
    return squares * RESISTOR_WIDTH_UM ** 2 * RESISTOR_PITCH_FACTOR


def block_areas(devices):
    """{block: {transistors, capacitors, resistors, total}} in um2, block being the first level under the top."""
    blocks = {}
    for device in devices:
        block = device.path.split(".")[0] if "." in device.path else "top"
        entry = blocks.setdefault(block, {"transistors": 0.0, "capacitors": 0.0, "resistors": 0.0})
        if device.kind == "transistor":
            entry["transistors"] += transistor_um2(device) * TRANSISTOR_OVERHEAD
        elif device.kind == "capacitor":
            entry["capacitors"] += capacitor_um2(device)
        elif device.kind == "resistor":
            entry["resistors"] += resistor_um2(device)
    for entry in blocks.values():
        entry["total"] = entry["transistors"] + entry["capacitors"] + entry["resistors"]
    return {name: entry for name, entry in blocks.items() if entry["total"] > 0}


def estimate(paths=ANALOG, top=TOP):
    devices = netlist.flatten(netlist.subcircuits(paths), top)
    if not any(device.kind == "transistor" for device in devices):
        raise netlist.NetlistError(f"{top} holds no transistor")
    return devices, block_areas(devices)


def table(devices, blocks):
    fins = {}
    for device in devices:
        if device.kind == "transistor":
            block = device.path.split(".")[0]
            fins[block] = fins.get(block, 0) + device.nfin
    lines = ["| Instance | Fins | Transistors (um2) | Capacitors (um2) | Resistors (um2) | Total (um2) |",
             "|---|---|---|---|---|---|"]
    for name in sorted(blocks):
        entry = blocks[name]
        lines.append(f"| {name} | {fins.get(name, 0)} | {entry['transistors']:.1f} | {entry['capacitors']:.1f} | "
                     f"{entry['resistors']:.1f} | {entry['total']:.1f} |")
    total = sum(entry["total"] for entry in blocks.values())
    lines.append(f"| all | {sum(fins.values())} | | | | {total:.1f} |")
    return lines, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", type=Path, default=ANALOG)
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args()
    try:
        devices, blocks = estimate(args.netlists, args.top)
    except (netlist.NetlistError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    lines, total = table(devices, blocks)
    print("\n".join(lines))
    print(f"area_um2 = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
