#!/usr/bin/env python3
"""PRBS7 lane: blocks at the corner, hold code from their figures, then the transistor lane."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import code, cost, measure, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay as delay_bench  # noqa: E402

UI = 125e-12
EDGE = 20e-12
SETTLE = 3.0e-9
RAMP = 0.5e-9
# Largest time step. At ff_cold a step of 2 ps let the Newton iterations of a
# comparator's fast edge fail (singular matrix, then "timestep too small" at
# 4 to 8.5 ns, with trap, gear, sparse, itl4, xmu and tolerance changes alike);
# with 1.5 ps the lane ran at all four corners, at about 17% more CPU. See
# doc/failures.rst.
TMAX = "1.5p"
CHANNEL = 1.5e-9
WORD_OUT = 8
OPEN_CIRCUIT = (0.0, 0.2, 0.4)
COMPARATORS = ("ab", "bc", "ca")
SYM = [f"sym{bit}" for bit in range(12)]
STAND_IN = Path(__file__).resolve().parent / "stand_in"


# transmitter

def pwl(levels, start):
    """PWL points of one wire: each symbol's level, with 20 ps edges at the symbol boundaries."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * UI
            points += [(boundary, levels[index - 1]), (boundary + EDGE, levels[index])]
    return " ".join(f"{time:.4e} {volts:.3f}" for time, volts in points)


def transmitter(burst):
    wires = code.wire_levels([burst.start] + list(burst.states))
    lines = []
    for wire, levels in zip("abc", wires):
        volts = [OPEN_CIRCUIT[level] for level in levels]
        lines.append(f"vsrc_{wire} src_{wire} 0 pwl({pwl(volts, SETTLE - UI)})")
    return "\n".join(lines)


# decks

def controls(hold_code, eq):
    """Static controls from the board supply or ground through 1 kOhm."""
    bits = {f"code{bit}": (hold_code >> bit) & 1 for bit in range(6)}
    bits |= {"eq1": (eq >> 1) & 1, "eq0": eq & 1, "term_en": 1, "bias_en": 1, "cdr_en": 1}
    return "\n".join(f"rctl_{name} {'vdd_board' if level else 0} {name} 1k" for name, level in bits.items())


def lane_body(burst, hold_code, eq):
    return "\n".join([
        transmitter(burst),
        "xtx src_a src_b src_c tx_a tx_b tx_c tx_trio",
        "xflex tx_a tx_b tx_c pad_a pad_b pad_c drop96_a drop96_b drop96_c drop108_a drop108_b drop108_c flex_trio",
        f"vboard vdd_board 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "xpackage vdd_board vdd vss rx_package",
        "vground vss 0 0",
        "xibias ibias vss bench_bias",
        controls(hold_code, eq),
        "xafe pad_a pad_b pad_c term_en bias_en cdr_en ibias eq1 eq0 code5 code4 code3 code2 code1 code0",
        "+ " + " ".join(reversed(SYM)) + " sym_clk vdd vss rx_afe",
        *(f"Cload_{name} {name} vss 0.2f" for name in SYM + ["sym_clk"]),
    ])


VECTORS = [f"v(xafe.out_{pair})" for pair in COMPARATORS] + ["v(xafe.dclk)"] + [f"v({name})" for name in SYM + ["sym_clk"]] + ["i(vboard)"]


def netlist_with_stand_ins(names, folder):
    """The cells' netlist with the named cells swapped for behavioural stand-ins (development only)."""
    _, given, _ = spice.environment()
    text = given.read_text()
    for name in names:
        text, count = re.subn(rf"(?ims)^\.subckt {name} .*?^\.ends[^\n]*\n", "", text)
        if count != 1:
            raise SystemExit(f"lane: no .subckt {name} in the cells' netlist to stand in for")
        text += "\n" + (STAND_IN / f"{name}.sp").read_text()
    path = Path(folder) / "cells_stand_in.spice"
    path.write_text(text)
    return path


def simulate(name, body, vectors, stop, netlist=None):
    """One transient of a lane body (channel and rx_afe) up to stop seconds."""
    # The operating point of the whole lane does not converge (BSIM-CMG needs
    # gmin stepping and the T lines are singular at DC), so we skip it and
    # ramp the board supply from 0 V instead.
    return spice.run(name, body, vectors, f"{stop * 1e12:.0f}p", includes=["benches/channel.sp", "analog/rx_afe.sp"],
                     step="0.5p", tmax=TMAX, netlist=netlist, uic=True)


def run_lane(name, burst, hold_code, eq, netlist=None, symbols=None):
    """Run the lane until the given number of symbols has reached the receiver and left demux4."""
    symbols = symbols or len(burst.symbols)
    stop = SETTLE + symbols * UI + CHANNEL
    return simulate(name, lane_body(burst, hold_code, eq), VECTORS, stop, netlist)


# measurements

def received_states(waves, vdd):
    """States delivered by demux4, read at each sym_clk falling edge."""
    time = waves["time"]
    falling = measure.crossings(time, waves["v(sym_clk)"], vdd / 2, direction=-1)
    words = []
    for instant in falling:
        bits = [np.interp(instant, time, waves[f"v({name})"]) > vdd / 2 for name in SYM]
        words.append(sum(int(bit) << index for index, bit in enumerate(bits)))
    return code.states_from_words(words)


def choose_eq():
    """The eq setting whose CTLE zero lies nearest 2 GHz at this corner, from the comparator's AC bench."""
    figures = spice.run_deck("eq_choice", spice.deck_body("benches/comp_ac.sp"))
    zeros = [figures[f"zero_ghz_eq{setting}"] for setting in range(4)]
    return int(np.argmin(np.abs(np.array(zeros) - 2.0))), zeros


def transitions(waves, burst, vdd):
    """First and latest comparator transitions of the payload symbols, at the out nets."""
    outputs = [waves[f"v(xafe.out_{pair})"] for pair in COMPARATORS]
    payload = burst.parts["payload"]
    window = (SETTLE + (payload.start - 2) * UI, waves["time"][-1])
    return measure.comparator_transitions(waves["time"], outputs, vdd, burst.states, burst.start, payload, window)


def sampling(waves, found, vdd):
    window = (found.first[0] - UI, found.first[-1] + UI)
    edges = measure.sampling_edges(waves["time"], waves["v(xafe.dclk)"], vdd, window)
    return measure.sampling_margins(found, edges)


def compare(waves, burst, vdd):
    """Symbol errors and symbols compared over exactly the payload."""
    sent = burst.payload
    try:
        received, _ = code.receive(received_states(waves, vdd), count=len(sent))
    except code.CodeError as error:
        print(f"lane: no payload received ({error})")
        return len(sent), 0
    errors = sum(got != want for got, want in zip(received, sent))
    return errors, len(received)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default=os.environ.get("DHOTRIO_STAND_IN", ""),
                        help="comma-separated cells to replace with behavioural stand-ins (development only)")
    parser.add_argument("--code", type=int, help="hold code for a development run, in place of the chooser")
    parser.add_argument("--eq", type=int, help="eq setting for a development run, in place of the chooser")
    args = parser.parse_args()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    vdd = spice.corner_parameter("vdd")
    _, _, folder = spice.environment()
    netlist = netlist_with_stand_ins(stand_ins, folder) if stand_ins else None
    burst = code.burst(code.prbs7_symbols(127))
    eq, zeros = (args.eq, None) if args.eq is not None else choose_eq()

    # hold code from the clock path's code-0 edge and the comparator outputs
    table = None
    if args.code is None:
        table = np.array(delay_bench.delays("delay_table", list(range(64)), vdd)) * 1e-12
        first = run_lane("lane_code0", burst, 0, eq, netlist, burst.parts["payload"].stop + 2)
        found = transitions(first, burst, vdd)
        code0 = sampling(first, found, vdd)
        settle, spacing = np.max(found.settle), np.min(found.spacing)
        offset = float(np.mean(code0.edges - found.first[:-1]))
        centre = (settle + spacing) / 2
        hold_code = int(np.argmin(np.abs(offset + (table - table[0]) - centre)))
    else:
        hold_code = args.code

    waves = run_lane("lane", burst, hold_code, eq, netlist, burst.parts["end"].start + WORD_OUT)
    errors, checked = compare(waves, burst, vdd)
    found = transitions(waves, burst, vdd)
    margins = sampling(waves, found, vdd)
    window = (found.first[0], found.first[-1])
    try:
        energy = measure.energy_per_bit(waves["time"], waves["i(vboard)"], vdd, window, 2 * len(burst.payload))
    except measure.MeasurementError as error:
        print(f"lane: energy not measured ({error})")
        energy = math.nan

    prefix = "dev_" if stand_ins else ""
    figures = {
        "symbol_errors": errors,
        "symbols_checked": checked,
        "eye_ui": measure.eye_ui(found),
        "setup_margin_ps": margins.setup_ps,
        "hold_margin_ps": margins.hold_ps,
        "energy_pj_per_bit": energy,
        "l_ps": float(np.max(found.settle)) * 1e12,
        "n_ps": float(np.min(found.spacing)) * 1e12,
        "hold_code": hold_code,
        "eq_setting": eq,
        "glitches": found.glitches,
        "missing_toggles": found.missing,
    }
    if zeros is not None:
        figures["eq_zero_ghz"] = zeros[eq]
    if table is not None:
        figures |= {"code0_edge_ps": offset * 1e12, "step_ps": float(np.mean(np.diff(table))) * 1e12}
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{prefix}{name} = {value:.6g}")
        else:
            print(f"lane: {name} not measured, {value}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    main()
