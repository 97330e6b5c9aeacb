"""Deck pieces and block measurements shared by the benches."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import budget, channel, code, corner, cost, ctle, measure, spice  # noqa: E402
from model.measure import MeasurementError, crossings  # noqa: E402,F401
from tb import training  # noqa: E402

UI = 125e-12
STAND_IN = Path(__file__).resolve().parent / "stand_in"


# sources

def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value:.5g}" for time, value in points) + ")"


def first_after(times, start, end=np.inf):
    later = times[(times > start) & (times < end)]
    return later[0] if len(later) else None


def code_sources(schedule, supply, start=0, edge=10e-12):
    """PWL sources for code5..code0 through 1 kOhm; schedule is [(time, code)]."""
    lines = []
    for bit in range(6):
        points = [(0.0, supply * ((start >> bit) & 1))]
        for time, value in schedule:
            points += [(time, points[-1][1]), (time + edge, supply * ((value >> bit) & 1))]
        lines += [f"Vcode{bit} code{bit}_source 0 {pwl(points)}", f"Rcode{bit} code{bit}_source code{bit} 1k"]
    return lines


def dclk_loads():
    """Gate loads of three sampler clocks (8 fins each) and the demux clock (16 fins)."""
    lines = ["* dclk loads: sampler_sa and demux4 clock gates"]
    for name, fins in (("sample_a", 4), ("sample_b", 4), ("sample_c", 4), ("demux", 8)):
        lines += [f"N{name}_p {name} dclk vdd vdd pmos_lvt l=20n nfin={fins}",
                  f"N{name}_n {name} dclk vss vss nmos_lvt l=20n nfin={fins}",
                  f"Cw_{name} {name} vss {{cwire}}", f"Cw_dclk_{name} dclk vss {{cwire}}"]
    return lines


# hold delay table

# The table runs on the product's own rearm loop: edge_oneshot makes rclk from
# one input toggled once a code, and the hold delay's rearm resets it. Each
# cycle is timed from the circuit, because a fixed schedule would wait for the
# slowest corner at every code. A count of dclk edges sets the code, and the
# next toggle follows the dclk by a settle time. The upper codes came out
# short after 50 ps, and a new row turns every column line around through its
# 1-fin drivers.
DELAY_SETTLES = (40e-12, 90e-12, 110e-12)  # codes below 32, codes from 32, the first code of a row
UPPER_CODES = 32
DELAY_RAMP = 100e-12  # supply ramp from 0 V
DELAY_ENABLE = 1510e-12  # cdr_en low until then: the one-shot starts precharged, and bias_n has settled
DELAY_START = DELAY_ENABLE + 60e-12  # first toggle, once the one-shot is armed
DELAY_STOP = 400e-12  # run length per code if the count never ends it
COUNT_GATE = (0.3, 0.7)  # of vdd: the count's two halves never track at once
SUPPLY_DROP = 0.010
SHIFT_PATTERN = [31, 32, 31, 32]


def steps(levels, width=0.1, at=0.5):
    """pwl() points that hold levels[k] for a count near k, moving to levels[k + 1] around k + at,
    and hold the end levels beyond."""
    points = [(-1.0, levels[0])]
    for index in range(len(levels) - 1):
        points += [(index + at - width / 2, levels[index]), (index + at + width / 2, levels[index + 1])]
    points.append((len(levels) + 1.0, levels[-1]))
    return ", ".join(f"{x:.6g}, {y:.5g}" for x, y in points)


def settle_classes(codes):
    """Index into DELAY_SETTLES of each code's settle time; the first code has none and gets 0.

    A new row, or a jump of more than one code, turns several column lines
    around and takes the longest settle.
    """
    classes = [0]
    for previous, value in zip(codes, codes[1:]):
        turned = value >> 3 != previous >> 3 or abs(value - previous) > 1
        classes.append(2 if turned else int(value >= UPPER_CODES))
    return classes


def delay_deck(codes, supply, bias_gm, lowered=None, cell="hold_delay"):
    """One edge_oneshot cycle per code. From the code at index lowered on, vdd sits 10 mV lower.

    bias_gm is bias_gen's operating point, from which the supply ramp starts it.

    Returns the deck body, the longest stop time and the condition that ends the run.
    """
    if not codes or any(not 0 <= value < 64 for value in codes):
        raise MeasurementError(f"the delay deck needs codes 0 to 63, got {codes}")
    count = len(codes)
    gate = [supply * level for level in COUNT_GATE]
    body = ["Vss vss 0 0"]

    # Supply ramped from 0 V, 10 mV lower from the cycle of code index lowered.
    # The operating point of bias, one-shot and hold delay together failed at
    # ss_cold, through gmin and source stepping, for some circuits and not others.
    # As in the clock-path bench, bias_gm starts at its operating point less vdd,
    # so the ramp carries it there through its decoupling capacitor.
    drop = [0.0] * count if lowered is None else [0.0] * lowered + [SUPPLY_DROP] * (count - lowered)
    body += [f"Vramp vdd_ramp 0 pwl(0 0 {DELAY_RAMP * 1e12:.0f}p {supply:.6g})",
             f".ic v(bias_gm)={bias_gm - supply:.5f}",
             f"Bvdd_level vdd_level 0 V = v(vdd_ramp) - pwl(v(count), {steps(drop)})",
             "Rvdd_level vdd_level vdd_slow 1k", "Cvdd_level vdd_slow 0 10f", "Evdd vdd 0 vdd_slow 0 1"]

    # dclk count: count_next follows count + 1 while dclk is low, count follows count_next while it is high.
    # The count is held at 0 until count_run rises, so that no dclk of the supply ramp is counted.
    low, high = (f"(1 {sign} tanh((v(dclk) - {level:.4g}) / 0.01)) / 2" for sign, level in zip("-+", gate))
    run_at = (DELAY_ENABLE - 10e-12) * 1e12
    body += [f"Vcount_run count_run 0 pwl(0 0 {run_at:.0f}p 0 {run_at + 5:.0f}p 1)",
             f"Bcount_next 0 count_next I = 1m * (v(count) + 1 - v(count_next)) * ({low} * v(count_run) + 1 - v(count_run))",
             f"Bcount 0 count I = 1m * ((v(count_next) - v(count)) * {high} * v(count_run) - v(count) * (1 - v(count_run)))",
             "Ccount_next count_next 0 1f", "Ccount count 0 1f", "Rcount count 0 1e12", "Rcount_next count_next 0 1e12",
             "Ecount count_copy 0 count 0 1"]
    for index, settle in enumerate(DELAY_SETTLES):
        body += [f"Rcount{index} count_copy count{index}_line 50",
                 f"Tcount{index} count{index}_line 0 count{index} 0 z0=50 td={settle * 1e12:.1f}p rel=10"]

    # code lines from the count
    for bit in range(6):
        levels = [supply * ((value >> bit) & 1) for value in codes]
        body += [f"Bcode{bit} code{bit}_source 0 V = pwl(v(count), {steps(levels)})",
                 f"Rcode{bit} code{bit}_source code{bit} 1k"]

    # Input toggle. The newest dclk is due once its copy through the code's own
    # settle line has arrived. The class moves late in the count's step, where
    # every line reads at least one count behind, so no toggle is lost or doubled.
    classes = settle_classes(codes)
    late = [f"pwl(v(count), {steps([float(kind == index) for kind in classes], at=0.75)}) * "
            f"pwl(v(count) - v(count{index}), -1, 0, 0.4, 0, 0.6, 1, {count + 1}, 1)"
            for index in range(len(DELAY_SETTLES))]
    due = f"(v(count) - {' - '.join(late)})"
    parity = [index % 2 for index in range(count + 1)]
    body += [f"Vstart start 0 pwl(0 0 {DELAY_START * 1e12:.0f}p 0 {DELAY_START * 1e12 + 5:.0f}p 1)",
             f"Bdrive drive_level 0 V = {supply:.6g} * pwl({due} + v(start), {steps(parity)})",
             "Rdrive drive_level drive 1k", "Cdrive drive 0 3f",
             "* input edge from an inverter sized like the comparator's edge output",
             "Nedge_p a drive vdd vdd pmos_lvt l=20n nfin=4", "Nedge_n a drive vss vss nmos_slvt l=20n nfin=8",
             "Cw_a a vss {cwire}",
             f"Venable enable_source 0 pwl(0 0 {DELAY_ENABLE * 1e12:.0f}p 0 {DELAY_ENABLE * 1e12 + 10:.0f}p {supply:.6g})",
             "Renable enable_source cdr_en 1k"]

    body += bias_lines()
    body += ["* the product's rearm loop, b and c held at rail levels as comparator outputs rest",
             "xshot a vdd vss rearm cdr_en rclk vdd vss edge_oneshot",
             f"xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss {cell}",
             "Cw_rclk rclk vss {cwire}", "Cw_rearm rearm vss {cwire}"]
    body += dclk_loads()
    stop = DELAY_START + DELAY_STOP * count
    return "\n".join(body), f"{stop * 1e12:.0f}p", f"v(count0) > {count - 0.5}"


# Trapezoidal, largest step 1.5 ps. The open-loop deck needed 1.2 ps at ff_cold,
# where its inverter held rclk high against the rearm. On the closed loop 1.5 ps
# runs at every corner and moves each code by about 0.1 ps, mostly as an offset.
DELAY_STEP = "1.5p"
DELAY_VECTORS = ["v(a)", "v(rclk)", "v(dclk)", "v(count0)"]


def cycle_delays(time, waves, levels, name="delay", after=0.0):
    """rclk rise to dclk rise of each input toggle's cycle, in ps.

    levels holds each cycle's crossing level. Each cycle runs from its toggle at
    `a` to the next one, and must hold exactly one rclk rise and fall and one
    dclk rise, in that order. Crossings of `a` before after (s) are the supply
    ramp's, not toggles.
    """
    if not levels:
        raise MeasurementError(f"{name}: no codes to measure")
    toggles = np.sort(np.concatenate([crossings(time, waves["v(a)"], levels[0], direction=direction)
                                      for direction in (1, -1)]))
    toggles = toggles[toggles >= after]
    if len(toggles) != len(levels):
        raise MeasurementError(f"{name}: {len(toggles)} input toggles for {len(levels)} codes")
    bounds = list(toggles) + [time[-1]]
    result = []
    for index, level in enumerate(levels):
        start, end = bounds[index], bounds[index + 1]
        found = {}
        for key, direction in (("rise", 1), ("fall", -1)):
            for net in ("rclk", "dclk"):
                edges = crossings(time, waves[f"v({net})"], level, direction=direction)
                found[net, key] = edges[(edges >= start) & (edges < end)]
        rises, falls, samples = found["rclk", "rise"], found["rclk", "fall"], found["dclk", "rise"]
        if len(rises) != 1 or len(samples) != 1:
            raise MeasurementError(f"{name}: cycle {index} gave {len(rises)} rclk and {len(samples)} dclk rises")
        if len(falls) != 1 or falls[0] < rises[0]:
            raise MeasurementError(f"{name}: rclk did not fall once after its rise in cycle {index}")
        if samples[0] < rises[0]:
            raise MeasurementError(f"{name}: dclk rose before rclk in cycle {index}")
        result.append((samples[0] - rises[0]) * 1e12)
    return result


def delays(name, codes, supply, lowered=None, cell="hold_delay", netlist=None):
    """rclk rise to dclk rise at each code, in ps, from one transient of the closed loop."""
    body, stop, until = delay_deck(codes, supply, bias_point(supply, f"{name}_bias"), lowered, cell)
    waves = spice.run(name, body, DELAY_VECTORS, stop, step=DELAY_STEP, tmax=DELAY_STEP, options="method=trap",
                      netlist=netlist, until=until, uic=True)
    levels = [(supply - SUPPLY_DROP if lowered is not None and index >= lowered else supply) / 2
              for index in range(len(codes))]
    return cycle_delays(waves["time"], waves, levels, name, after=DELAY_ENABLE)


def delay_table(supply, name="delay_table", cell="hold_delay", netlist=None):
    """The 64-code table and the mid-code shift for a 10 mV supply step, both in ps, from one transient.

    Codes 31 and 32 follow the table at vdd and again with vdd 10 mV lower.
    """
    measured = delays(name, list(range(64)) + SHIFT_PATTERN, supply, lowered=64 + 2, cell=cell, netlist=netlist)
    table, nominal, lowered = measured[:64], measured[64:66], measured[66:]
    return table, max(abs(low - high) for low, high in zip(lowered, nominal))


# comparator step responses

STEP_LEVELS_MV = (-100, 100, -200, -100, 200, 100, -100)  # +200, -300, +100, +300, -100, -200
STEP_HOLD = 400e-12
STEP_EDGE = 20e-12
STEP_LEAD_IN = 300e-12
STEP_COMMON_MODE = 0.2
STEP_VECTORS = ["v(inp)", "v(inn)", "v(xcomp.ctle_p)", "v(xcomp.ctle_n)", "v(edge)"]


def step_input(sign):
    """PWL of one input wire: the levels of STEP_LEVELS_MV, each held STEP_HOLD."""
    points = [(0.0, STEP_LEVELS_MV[0])]
    time = STEP_LEAD_IN
    for level in STEP_LEVELS_MV[1:]:
        points += [(time, points[-1][1]), (time + STEP_EDGE, level)]
        time += STEP_HOLD
    points.append((time, STEP_LEVELS_MV[-1]))
    return pwl([(at, STEP_COMMON_MODE + sign * level * 1e-3 / 2) for at, level in points]), time


def comparator_step_deck(eq, supply):
    """comp_pair and bias_gen wired and loaded as in the comparator ramp bench, with eq strapped."""
    wire_p, stop = step_input(+1)
    wire_n, _ = step_input(-1)
    eq1 = "vdd" if eq & 2 else "0"
    eq0 = "vdd" if eq & 1 else "0"
    body = "\n".join([
        f"Vsupply vdd 0 {supply:.6g}", f"Vsupply_bias vdd_bias 0 {supply:.6g}",
        "Ibench 0 ibias 20u", "Rbench ibias 0 1Meg",
        "Ren vdd bias_en 1k", f"Req1 eq1 {eq1} 1k", f"Req0 eq0 {eq0} 1k",
        f"Vwire_p wire_p 0 {wire_p}", f"Vwire_n wire_n 0 {wire_n}",
        "Rsource_p wire_p inp 50", "Rsource_n wire_n inn 50",
        "Xbias ibias bias_en bias_n bias_gm vdd_bias 0 bias_gen",
        "Xcomp inp inn bias_n bias_gm eq1 eq0 bias_en edge out outb vdd 0 comp_pair",
        *comparator_loads(f"{supply:.6g}")])
    return body, stop


def comparator_loads(supply):
    """A one-shot on edge and a sampler on out and outb, as the comparator sees them in the lane.

    The one-shot's other inputs rest low, and rclk through two inverters
    stands in for the hold delay's rearm, so the one-shot resets itself after
    every set and edge drives a dynamic node that falls and recovers. cdr_en
    rises only after the operating point, which does not converge with the
    one-shot free to rest set or armed. The sampler's clock rests low, so the
    comparator sees its precharged inner nodes. supply is the deck text of
    the supply voltage.
    """
    return [
        "* one-shot on edge",
        f"Vcdr_en cdr_en 0 pwl(0 0 20p 0 30p {supply})",
        "Xshot edge 0 0 rearm cdr_en rclk vdd 0 edge_oneshot",
        "Nrearm1_p rearm_n rclk vdd vdd pmos_slvt l=20n nfin=2", "Nrearm1_n rearm_n rclk 0 0 nmos_slvt l=20n nfin=2",
        "Nrearm2_p rearm rearm_n vdd vdd pmos_slvt l=20n nfin=4", "Nrearm2_n rearm rearm_n 0 0 nmos_slvt l=20n nfin=4",
        "* sampler on out and outb",
        "Xsample 0 out outb sample_q sample_qb vdd 0 sampler_sa",
        *(f"Cw_{net} {net} 0 {{cwire}}"
          for net in ("edge", "out", "outb", "rclk", "rearm", "rearm_n", "sample_q", "sample_qb", "bias_n",
                      "bias_gm"))]


def comparator_steps(supply):
    """Differential input, CTLE output and edge crossings for input steps at each eq setting.

    One transient per eq carries steps of 100, 200 and 300 mV in both
    directions between the levels a pair can take. Returns {eq: StepRecord}.
    """
    records = {}
    for eq in range(4):
        body, stop = comparator_step_deck(eq, supply)
        # Keep the 0.5 ps step. At 1 ps the ff_cold delay law's residual moved
        # by 0.06 ps, enough to cross its budget.
        waves = spice.run(f"comp_steps_eq{eq}", body, STEP_VECTORS, f"{stop * 1e12:.0f}p")
        time = waves["time"]
        grid = np.arange(0.0, time[-1], 0.5e-12)
        differential = np.interp(grid, time, waves["v(inp)"] - waves["v(inn)"])
        output = np.interp(grid, time, waves["v(xcomp.ctle_p)"] - waves["v(xcomp.ctle_n)"])
        edges, rising = measure.crossing_edges(time, waves["v(edge)"], supply / 2)
        records[eq] = ctle.StepRecord(grid, differential, output, edges, rising, eq=eq)
    return records


# lane deck

EDGE = 20e-12
# The first state is held 1 ns, and the run stops 1.75 ns after the end word
# starts, about 0.4 ns after the last payload word leaves demux4 at ss_cold.
# Against 3 ns and 2.5 ns this saves a tenth of the lane's time points and
# moved its figures by 0.07 ps at most at each corner.
SETTLE = 1.0e-9
RAMP = 0.5e-9
# Largest time step. At ff_cold a step of 2 ps let the Newton iterations of a
# comparator's fast edge fail (singular matrix, then "timestep too small" at
# 4 to 8.5 ns, with trap, gear, sparse, itl4, xmu and tolerance changes alike);
# with 1.5 ps the lane ran at all four corners, at about 17% more CPU. At tt
# and ss_hot 2 ps also moved the margins and N by up to 0.9 ps. See
# doc/failures.rst.
TMAX = "1.5p"
CHANNEL = 0.75e-9
WORD_OUT = 8
OPEN_CIRCUIT = (0.0, 0.2, 0.4)
COMPARATORS = ("ab", "bc", "ca")
SYM = [f"sym{bit}" for bit in range(12)]
LANE_VECTORS = ([f"v(xafe.out_{pair})" for pair in COMPARATORS] + [f"v(xafe.edge_{pair})" for pair in COMPARATORS]
                + ["v(xafe.dclk)"]
                + [f"v({name})" for name in SYM + ["sym_clk"]] + ["i(vboard)"])


def wire_pwl(levels, start):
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
        lines.append(f"vsrc_{wire} src_{wire} 0 pwl({wire_pwl(volts, SETTLE - UI)})")
    return "\n".join(lines)


def controls(hold_code, eq, pins=("code", "eq", "term_en", "bias_en", "cdr_en")):
    """Static controls from the board supply or ground through 1 kOhm; pins picks the groups."""
    bits = {}
    if "code" in pins:
        bits |= {f"code{bit}": (hold_code >> bit) & 1 for bit in range(6)}
    if "eq" in pins:
        bits |= {"eq1": (eq >> 1) & 1, "eq0": eq & 1}
    bits |= {name: 1 for name in ("term_en", "bias_en", "cdr_en") if name in pins}
    return "\n".join(f"rctl_{name} {'vdd_board' if level else 0} {name} 1k" for name, level in bits.items())


def lane_body(burst, hold_code, eq, control_lines=None):
    return "\n".join([
        transmitter(burst),
        "xtx src_a src_b src_c tx_a tx_b tx_c tx_trio",
        "xflex tx_a tx_b tx_c pad_a pad_b pad_c drop96_a drop96_b drop96_c drop108_a drop108_b drop108_c flex_trio",
        f"vboard vdd_board 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "xpackage vdd_board vdd vss rx_package",
        "vground vss 0 0",
        "xibias ibias vss bench_bias",
        control_lines if control_lines is not None else controls(hold_code, eq),
        "xafe pad_a pad_b pad_c term_en bias_en cdr_en ibias eq1 eq0 code5 code4 code3 code2 code1 code0",
        "+ " + " ".join(reversed(SYM)) + " sym_clk vdd vss rx_afe",
        *(f"Cload_{name} {name} vss 0.2f" for name in SYM + ["sym_clk"]),
    ])


def netlist_with_stand_ins(names, folder):
    """The cells' netlist with the named cells swapped for behavioural stand-ins (development only)."""
    _, given, _ = spice.environment()
    text = given.read_text()
    for name in names:
        text, count = re.subn(rf"(?ims)^\.subckt {name} .*?^\.ends[^\n]*\n", "", text)
        if count != 1:
            raise SystemExit(f"no .subckt {name} in the cells' netlist to stand in for")
        text += "\n" + (STAND_IN / f"{name}.sp").read_text()
    path = Path(folder) / "cells_stand_in.spice"
    path.write_text(text)
    return path


def simulate_lane(name, body, vectors, stop, netlist=None):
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
    return simulate_lane(name, lane_body(burst, hold_code, eq), LANE_VECTORS, stop, netlist)


# lane measurements

def received_states(waves, vdd):
    """States delivered by demux4, read at each sym_clk falling edge."""
    time = waves["time"]
    falling = crossings(time, waves["v(sym_clk)"], vdd / 2, direction=-1)
    words = []
    for instant in falling:
        bits = [np.interp(instant, time, waves[f"v({name})"]) > vdd / 2 for name in SYM]
        words.append(sum(int(bit) << index for index, bit in enumerate(bits)))
    return code.states_from_words(words)


def transitions(waves, burst, vdd, net="out"):
    """First and latest comparator transitions of the payload symbols, at the out (or edge) nets."""
    outputs = [waves[f"v(xafe.{net}_{pair})"] for pair in COMPARATORS]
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
        print(f"no payload received ({error})")
        return len(sent), 0
    errors = sum(got != want for got, want in zip(received, sent))
    return errors, len(received)


# training at the corner

def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def stage(text):
    """One line as each stage starts, so a long run can be followed."""
    print(f"stage: {text} (CPU {cost.cpu_seconds():.0f} s so far)", flush=True)


def measure_blocks(supply, delay=None):
    """The block figures the model takes at this corner, each from its own simulation here.

    delay, when given, is a table and shift already measured (ps), which the model takes in place of its own.
    """
    stage("comparator step responses, every eq")
    records = comparator_steps(supply)
    if delay is None:
        stage("hold delay table, 64 codes, and its supply shift")
        delay = delay_table(supply)
    table, shift = delay
    table, sensitivity = np.array(table) * 1e-12, shift * 1e-12 / SUPPLY_DROP
    stage("clock path, code 0 and one spacing sweep")
    timing = clock_path_timing(supply)
    edges = budget.EdgeLaw(timing["sample_rise_s"], timing["sample_fall_s"], timing["data_rise_s"],
                           timing["data_fall_s"], timing["second_shifts"], timing["recovery_shifts"])
    clock = budget.ClockPath(table, timing["code0_edge_s"], timing["data_delay_s"], timing["catch_limit_s"],
                             timing["rearm_release_s"], timing["catch_code"], timing["pulse_delay_s"],
                             timing["pulse_width_s"], timing["set_time_s"], timing["rearm_code0_s"], edges)
    return records, clock, sensitivity, timing


def train_at_corner(supply, folder):
    """Blocks measured, model run, and the real logic trained on the model's pass table in Icarus."""
    records, clock, sensitivity, timing = measure_blocks(supply)
    stage("channel pulse responses with the drops")
    pulse_time, responses = channel.pair_pulse_responses()
    stage("model: CTLE fits, peak distortion, pass table")
    terms = budget.Terms(delay_sensitivity=sensitivity)
    found = corner.run(records, pulse_time, responses, clock, terms, echo=lambda line: print(f"model: {line}"))
    stage("logic: training on the pass table in Icarus")
    trained = training.train(found.table, folder)
    return found, trained, timing


# clock path

INPUTS = ("a", "b", "c")
COMMON_MODE = 0.20
WEAK, STRONG = 0.10, 0.20
# A toggling input ramps over 60 ps, about the slope after the channel. A
# comparator that holds its sign while its difference falls from strong to weak
# glitched through zero on the CTLE peaking, even with 60 ps ramps, so those
# changes ramp over a whole symbol.
INPUT_RAMP = 60e-12
HOLD_RAMP = 120e-12
SUPPLY_RAMP = 100e-12
ENABLE = 510e-12  # cdr_en is held low this long, so the one-shot starts precharged
WARM_UP = (200e-12, 325e-12, 450e-12)
TARGET_EDGE = 85e-12  # sampling edge of the catch code, near the centre of the tt window
PROBE_CODE = 16
PATTERN_PERIOD = 125e-12
PROBE_SYMBOLS = 3
CODE_CHANGE = 70e-12  # after the last code-0 symbol, once its dclk has risen
SECOND_TOGGLES = (0.0, 20e-12, 40e-12)
PAIR_GAP = 125e-12  # from a pair's second toggle to the next pair's first
SPACING_STEP = 1.5e-12
SPACING_HALF_WIDTH = 6
CATCH_OFFSET = 8e-12  # the catch limit is about R - 8 ps
RECOVERY_GAPS = (2e-12, 8e-12, 16e-12, 30e-12)  # from a dclk to the next first edge, after the spacing sweep
EDGE_SEARCH = 100e-12  # comparator delay from its input ramp to edge, at most


def odd_comparator(state):
    """The comparator whose bit differs from the other two; it sees the strong difference."""
    ones = sum(state)
    if ones not in (1, 2):
        raise MeasurementError(f"state {state} is not a legal wire state")
    return state.index(1 if ones == 1 else 0)


def differences(state):
    """Pair differences (A-B, B-C, C-A) of a legal wire state, in volts."""
    odd = odd_comparator(state)
    return [(1 if bit else -1) * (STRONG if index == odd else WEAK) for index, bit in enumerate(state)]


def toggled(state, first, second=None):
    new = list(state)
    for index in (first, second):
        if index is not None:
            new[index] ^= 1
    return tuple(new)


def is_legal(state):
    return sum(state) in (1, 2)


def pattern_walk(start):
    """A legal symbol sequence in which every comparator fires first, rising and
    falling, alone and with a second toggle. The second toggle's delay takes
    each value of SECOND_TOGGLES in turn.

    Returns [(first, second, gap)], second None for a single toggle.
    """
    firsts = [(first, rising) for first in range(3) for rising in (True, False)]
    wanted = [(first, rising, gap) for index, (first, rising) in enumerate(firsts)
              for gap in (None, SECOND_TOGGLES[index % len(SECOND_TOGGLES)])]
    state, walk = tuple(start), []
    while wanted:
        for case in wanted:
            first, rising, gap = case
            if state[first] == int(rising):
                continue
            if gap is None:
                second = None
            else:
                odd = odd_comparator(state)
                second = odd if first != odd else (first + 1) % 3
            if is_legal(toggled(state, first, second)):
                wanted.remove(case)
                break
        else:
            # no wanted case fits this state: a filler toggle of a comparator that may fire alone
            first, second, gap = next(index for index in range(3) if is_legal(toggled(state, index))), None, None
        walk.append((first, second, gap))
        state = toggled(state, first, second)
    return walk


def symbol_list(start, walk, begin, period):
    """[(time, state, offsets)]: each symbol's new state and the input ramp start of each comparator."""
    symbols, state, time = [], tuple(start), begin
    for first, second, gap in walk:
        state = toggled(state, first, second)
        offsets = [0.0, 0.0, 0.0]
        if second is not None:
            offsets[second] = gap
        symbols.append((time, state, offsets))
        time += period
    return symbols, time


def comparator_sources(start, symbols):
    """Differential PWL inputs of the three comparators, through 50 Ohm about COMMON_MODE."""
    lines = ["* comparator inputs, as the wire differences give"]
    for index, name in enumerate(INPUTS):
        level = differences(start)[index]
        points = [(0.0, level)]
        for time, state, offsets in symbols:
            target = differences(state)[index]
            if target == level:
                continue
            begin = time + offsets[index]
            ramp = INPUT_RAMP if (target > 0) != (level > 0) else HOLD_RAMP
            # a ramp still running when the next change starts is cut short there
            (before, low), (after, high) = points[-2] if len(points) > 1 else points[-1], points[-1]
            if after > begin:
                points[-1] = (begin, low + (high - low) * (begin - before) / (after - before))
            else:
                points.append((begin, high))
            points.append((begin + ramp, target))
            level = target
        for side, sign in (("p", 1), ("n", -1)):
            wire = [(time, COMMON_MODE + sign * value / 2) for time, value in points]
            lines += [f"Vin_{name}{side} wire_{name}{side} 0 {pwl(wire)}",
                      f"Rin_{name}{side} wire_{name}{side} in_{name}{side} 50"]
    return lines


def bias_lines():
    return ["* bias, 20 uA bench current", "Ibench 0 ibias 20u", "Rbench ibias 0 1meg", "Rbias_en vdd bias_en 1k",
            "xbias ibias bias_en bias_n bias_gm vdd vss bias_gen",
            "Cw_bias_n bias_n vss {cwire}", "Cw_bias_gm bias_gm vss {cwire}"]


def comparator_lines(start, symbols):
    lines = ["* comparator controls, eq setting 1", "Rtrim1 eq1 vss 1k", "Rtrim0 eq0 vdd 1k"] + bias_lines()
    lines += comparator_sources(start, symbols)
    for name in INPUTS:
        lines += [f"xcomp_{name} in_{name}p in_{name}n bias_n bias_gm eq1 eq0 bias_en {name} out_{name} outb_{name} "
                  "vdd vss comp_pair",
                  f"Cw_{name} {name} vss {{cwire}}", f"Cw_out_{name} out_{name} vss {{cwire}}",
                  f"Cw_outb_{name} outb_{name} vss {{cwire}}"]
    return lines


def bias_point(supply, name="clock_path_bias"):
    """bias_gm at the operating point of bias_gen alone."""
    body = [f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0"] + bias_lines() + [
        ".control", "op", "let bias_gm_volts = v(bias_gm)", "print bias_gm_volts", ".endc"]
    figures = spice.run_deck(name, "\n".join(body))
    if "bias_gm_volts" not in figures:
        raise MeasurementError("the bias operating point printed no bias_gm")
    return figures["bias_gm_volts"]


def clock_path_deck(start, symbols, schedule, start_code, supply, bias_gm):
    # From 0 V bias_gen takes over 3 ns to start at ss_cold. bias_gm starts at its
    # operating point less vdd instead, so the supply ramp carries it close to that
    # point through its decoupling capacitor and the comparators work within 100 ps.
    body = [f"Vdd vdd 0 {pwl([(0.0, 0.0), (SUPPLY_RAMP, supply)])}", "Vss vss 0 0",
            f".ic v(bias_gm)={bias_gm - supply:.5f}",
            f"Venable enable_source 0 {pwl([(0.0, 0.0), (ENABLE, 0.0), (ENABLE + 10e-12, supply)])}",
            "Renable enable_source cdr_en 1k"] + comparator_lines(start, symbols)
    body += code_sources(schedule, supply, start=start_code)
    body += ["* clock path",
             "xshot a b c rearm cdr_en rclk vdd vss edge_oneshot",
             "xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss hold_delay",
             "Cw_rclk rclk vss {cwire}", "Cw_rearm rearm vss {cwire}", "Cw_dclk dclk vss {cwire}",
             "* loads: the three samplers and the first clock inverter of demux4",
             "xsample_a dclk out_a outb_a q_a qb_a vdd vss sampler_sa",
             "xsample_b dclk out_b outb_b q_b qb_b vdd vss sampler_sa",
             "xsample_c dclk out_c outb_c q_c qb_c vdd vss sampler_sa",
             "Ndemux_p demux_clk_n dclk vdd vdd pmos_lvt l=20n nfin=3",
             "Ndemux_n demux_clk_n dclk vss vss nmos_lvt l=20n nfin=3",
             "Cw_demux_clk_n demux_clk_n vss {cwire}"]
    for net in [f"{kind}_{name}" for kind in ("q", "qb") for name in INPUTS]:
        body.append(f"Cw_{net} {net} vss {{cwire}}")
    return "\n".join(body)


CLOCK_PATH_VECTORS = (["v(a)", "v(b)", "v(c)", "v(out_a)", "v(out_b)", "v(out_c)", "v(rclk)", "v(dclk)",
                       "v(xshot.pre_n)"]
                      + [f"v(xshot.x{name}.{node})" for name in INPUTS for node in ("in_t", "in_n", "r3", "f3")])


def simulate_clock_path(name, start, symbols, schedule, start_code, supply, stop, bias_gm, keep_waves=False):
    """Crossings of vdd/2 of every saved node: (up, down), each {vector: times}, and the waveforms if asked."""
    # The operating point of comparators, bias and clock path together does not
    # converge, so we ramp the supply from 0 V instead.
    body = clock_path_deck(start, symbols, schedule, start_code, supply, bias_gm)
    waves = spice.run(name, body, CLOCK_PATH_VECTORS, f"{stop * 1e12:.0f}p", step="0.5p", tmax=TMAX, uic=True)
    up, down = crossing_sets(waves, supply)
    return (up, down, waves) if keep_waves else (up, down)


def crossing_sets(waves, supply):
    half = supply / 2
    up = {key: crossings(waves["time"], waves[key], half, direction=1) for key in waves if key != "time"}
    down = {key: crossings(waves["time"], waves[key], half, direction=-1) for key in waves if key != "time"}
    return up, down


def comparator_edge(up, down, name, start):
    """The first crossing of edge node name within EDGE_SEARCH of its input ramp, and whether it rises."""
    rise = first_after(up[f"v({name})"], start, start + EDGE_SEARCH)
    fall = first_after(down[f"v({name})"], start, start + EDGE_SEARCH)
    if rise is None and fall is None:
        raise MeasurementError(f"comparator {name} did not toggle within {EDGE_SEARCH * 1e12:.0f} ps "
                               f"of its input at {start * 1e12:.0f} ps")
    if fall is None or (rise is not None and rise < fall):
        return rise, True
    return fall, False


def symbol_edges(up, down, previous, symbol, until=np.inf):
    """Edges of one symbol's toggling comparators: [(time, name, rising)], earliest first.

    A comparator that should hold must not cross before until (the next symbol) or EDGE_SEARCH.
    """
    time, state, offsets = symbol
    end = min(time + EDGE_SEARCH, until)
    for index in range(3):
        name = INPUTS[index]
        if state[index] == previous[index] and (first_after(up[f"v({name})"], time, end) is not None
                                                or first_after(down[f"v({name})"], time, end) is not None):
            raise MeasurementError(f"comparator {name} glitched in the symbol at {time * 1e12:.0f} ps")
    found = [comparator_edge(up, down, INPUTS[index], time + offsets[index]) + (INPUTS[index],)
             for index in range(3) if state[index] != previous[index]]
    return sorted((edge, name, rising) for edge, rising, name in found)


def pulse_window(up, down, name, edge, rising):
    """Start and end of the set stack window that an edge opens (both gates above vdd/2)."""
    opening, closing = ("in_t", "r3") if rising else ("in_n", "f3")
    start = first_after(up[f"v(xshot.x{name}.{opening})"], edge - 2e-12)
    end = first_after(down[f"v(xshot.x{name}.{closing})"], edge)
    if start is None or end is None:
        raise MeasurementError(f"no set pulse on input {name} after {edge * 1e12:.1f} ps")
    return start, end


def clock_cycle(up, down, edge, limit):
    """rclk rise (before limit), then dclk rise, dclk fall and precharge release that follow a first edge."""
    rclk = first_after(up["v(rclk)"], edge, limit)
    if rclk is None:
        return None, None, None, None
    dclk = first_after(up["v(dclk)"], rclk)
    dclk_end = first_after(down["v(dclk)"], dclk) if dclk is not None else None
    release = first_after(up["v(xshot.pre_n)"], rclk)
    return rclk, dclk, dclk_end, release


def symbol_timing(up, down, start, symbols, count=None):
    """Per symbol (the first count only, if given): first edge and its direction, t_p, sampling edge,
    release, dclk high time, data delay, set pulse widths and the second toggle's spacing (nan for one
    toggle). A symbol's clock cycle must begin before the next first edge."""
    firsts, befores, previous = [], [], tuple(start)
    for index, symbol in enumerate(symbols):
        until = symbols[index + 1][0] if index + 1 < len(symbols) else np.inf
        firsts.append(symbol_edges(up, down, previous, symbol, until))
        befores.append(previous)
        previous = symbol[1]
    rows = []
    for index, edges in enumerate(firsts[:count]):
        edge, name, rising = edges[0]
        limit = firsts[index + 1][0][0] if index + 1 < len(firsts) else edge + 2 * EDGE_SEARCH
        rclk, dclk, dclk_end, release = clock_cycle(up, down, edge, limit)
        if None in (rclk, dclk, dclk_end, release):
            raise MeasurementError(f"the symbol at {symbols[index][0] * 1e12:.0f} ps produced no full clock cycle")
        out = first_after((up if rising else down)[f"v(out_{name})"], edge, edge + EDGE_SEARCH)
        if out is None:
            raise MeasurementError(f"out_{name} did not follow edge {name} at {edge * 1e12:.1f} ps")
        widths = []
        for time, other, direction in edges:
            opened, closed = pulse_window(up, down, other, time, direction)
            widths.append(closed - opened)
        rows.append({"edge": edge, "pulse_delay": rclk - edge, "sample": dclk - edge, "release": release - edge,
                     "dclk_high": dclk_end - dclk, "data_delay": out - edge, "widths": widths, "rising": rising,
                     "second": edges[1][0] - edge if len(edges) > 1 else np.nan, "name": name,
                     "before": befores[index]})
    return rows


def matched_symbol(rows, reference):
    """The first row that is the same kind of symbol as reference: a single toggle of the same
    comparator, the same way, from the same wire state."""
    if not np.isnan(reference["second"]):
        raise MeasurementError("the reference symbol is not a single toggle")
    kind = (reference["name"], reference["rising"], tuple(reference["before"]))
    for row in rows:
        if np.isnan(row["second"]) and (row["name"], row["rising"], tuple(row["before"])) == kind:
            return row
    raise MeasurementError(f"no single toggle of {kind[0]} {'rising' if kind[1] else 'falling'} from {kind[2]} "
                           "among the code-0 symbols")


def table_check(edges, table):
    """Sampling-edge step from code 0 to the centre code less the delay table's step, in ps.

    edges and table are (code 0, centre code) pairs, in ps: the clock path's sampling edges of one
    kind of symbol, and rclk to dclk on the delay deck.
    """
    try:
        values = [float(value) for value in (*edges, *table)]
    except (TypeError, ValueError):
        values = []
    if len(edges) != 2 or len(table) != 2 or len(values) != 4 or not all(np.isfinite(values)):
        raise MeasurementError(f"the table check needs two edges and two delays, got {edges} and {table}")
    return (values[1] - values[0]) - (values[3] - values[2])


def catch_outcome(again, sampled, release):
    """again: rclk rose again or dclk rose early; sampled: dclk rose one sampling edge after the second edge."""
    if release is None:
        return "stalled"
    if sampled is not None:
        return "caught"
    return "partial" if again is not None else "masked"


def spacing_pairs(up, down, start, symbols, sample_edge):
    """Outcome of each pair of symbols (the second one's first edge at a set spacing):
    [(spacing at edge, outcome, set pulse overlap beyond the release)]."""
    outcomes, previous = [], tuple(start)
    for index in range(0, len(symbols) - 1, 2):
        first, second = symbols[index], symbols[index + 1]
        following = symbols[index + 2][0] if index + 2 < len(symbols) else np.inf
        edge, _, _ = symbol_edges(up, down, previous, first, second[0])[0]
        later, name, rising = symbol_edges(up, down, first[1], second, following)[0]
        previous = second[1]
        _, closed = pulse_window(up, down, name, later, rising)
        rclk = first_after(up["v(rclk)"], edge, edge + 40e-12)
        release = first_after(up["v(xshot.pre_n)"], rclk, later + sample_edge) if rclk is not None else None
        # the clock had stopped and waits for the stuck-set release
        if release is None:
            outcomes.append((later - edge, "stalled", np.nan))
            continue
        # A set that straddles the release can leave rclk high, and the hold delay
        # then samples the second symbol from its own retry, so dclk decides.
        expected = later + sample_edge
        sampled = first_after(up["v(dclk)"], expected - 8e-12, expected + 8e-12)
        end = min(expected + 60e-12, following)
        again = (first_after(up["v(rclk)"], rclk + 1e-12, end)
                 or first_after(up["v(dclk)"], edge + sample_edge + 1e-12, expected - 8e-12))
        outcomes.append((later - edge, catch_outcome(again, sampled, release), closed - release))
    return outcomes


def edge_law(rows, recovery_rows):
    """Sampling edge and data delay by direction, and the shifts from a second toggle and from a short gap
    after the previous dclk.

    rows are the code-0 symbols, recovery_rows the symbols of the recovery pairs
    in order. Each pair's shift is the second symbol's sampling edge less the
    first one's, with the difference of their directions taken out.
    """
    singles = {rising: [row["sample"] for row in rows if row["rising"] == rising and np.isnan(row["second"])]
               for rising in (True, False)}
    delays = {rising: [row["data_delay"] for row in rows if row["rising"] == rising] for rising in (True, False)}
    if not all(singles.values()) or not all(delays.values()):
        raise MeasurementError("the code-0 patterns need a single rising and a single falling first edge")
    sample = {rising: float(np.mean(values)) for rising, values in singles.items()}
    second = [(row["second"], row["sample"] - sample[row["rising"]]) for row in rows if not np.isnan(row["second"])]
    if not second or len(recovery_rows) < 2 or len(recovery_rows) % 2:
        raise MeasurementError("the edge law needs two-toggle symbols and whole recovery pairs")
    recovery = []
    for first, later in zip(recovery_rows[::2], recovery_rows[1::2]):
        gap = later["edge"] - first["edge"] - first["sample"]
        shift = later["sample"] - first["sample"] - (sample[later["rising"]] - sample[first["rising"]])
        recovery.append((gap, shift))
    return {"sample_rise_s": sample[True], "sample_fall_s": sample[False],
            "data_rise_s": float(np.mean(delays[True])), "data_fall_s": float(np.mean(delays[False])),
            "second_shifts": second, "recovery_shifts": recovery}


def catch_limits(outcomes):
    """Largest spacing masked with every shorter one masked, and shortest caught with every longer one caught."""
    ordered = sorted(outcomes, key=lambda row: row[0])
    kinds = [kind for _, kind, _ in ordered]
    if not kinds or kinds[0] != "masked" or kinds[-1] != "caught":
        found = ", ".join(f"{spacing * 1e12:.1f} ps {kind}" for spacing, kind, _ in ordered)
        raise MeasurementError(f"the spacing sweep does not run from masked to caught ({found})")
    masked = max(index for index in range(len(kinds)) if all(kind == "masked" for kind in kinds[:index + 1]))
    caught = min(index for index in range(len(kinds)) if all(kind == "caught" for kind in kinds[index:]))
    return ordered[masked], ordered[caught]


def single_walk(start, count):
    """count single toggles, each of the next comparator that may fire alone."""
    walk, state, index = [], tuple(start), 0
    while len(walk) < count:
        if is_legal(toggled(state, index % 3)):
            walk.append((index % 3, None, None))
            state = toggled(state, index % 3)
        index += 1
    return walk


def spacing_walk(start, offsets, begin):
    """Single-toggle symbol pairs, the second at the given input offset after the first.

    The second symbol toggles the comparator that was strong before the first, whose
    difference is then shrinking, so short spacings at edge can be reached.
    """
    symbols, state, time = [], tuple(start), begin
    for offset in offsets:
        odd = odd_comparator(state)
        first = next(index for index in range(3) if index != odd)
        for index, delay in ((first, 0.0), (odd, offset)):
            state = toggled(state, index)
            time += delay
            symbols.append((time, state, [0.0, 0.0, 0.0]))
        time += PAIR_GAP
    return symbols, time


def clock_path_timing(supply):
    """Code-0 timing with every input pattern, then one spacing sweep at the code nearest TARGET_EDGE.

    Times are in seconds, from the first comparator `edge` of a symbol.
    """
    # In the lane every symbol changes all three pair differences. After a longer
    # steady state the CTLE peaking makes a comparator whose difference falls from
    # strong to weak glitch through zero, so a few symbols are sent while cdr_en is
    # still low, and no comparator then holds its input for more than 125 ps.
    origin = (0, 1, 0)
    warm_up, _ = symbol_list(origin, single_walk(origin, len(WARM_UP)), WARM_UP[0], WARM_UP[1] - WARM_UP[0])
    start = warm_up[-1][1]
    begin = WARM_UP[-1] + PATTERN_PERIOD

    # code 0 over the patterns, then the probe code
    patterns, time = symbol_list(start, pattern_walk(start), begin, PATTERN_PERIOD)
    probe_start = patterns[-1][1]
    probes, stop = symbol_list(probe_start, single_walk(probe_start, PROBE_SYMBOLS), time, PATTERN_PERIOD)
    schedule = [(patterns[-1][0] + CODE_CHANGE, PROBE_CODE)]
    bias_gm = bias_point(supply)
    up, down = simulate_clock_path("clock_path_code0", origin, warm_up + patterns + probes, schedule, 0, supply,
                                   stop + 100e-12, bias_gm)
    code0 = symbol_timing(up, down, start, patterns + probes[:1], count=len(patterns))
    # the first symbol after the code change is not used
    probe = symbol_timing(up, down, probe_start, probes)[1:]
    edge0 = np.mean([row["sample"] for row in code0])
    step = (np.mean([row["sample"] for row in probe]) - edge0) / PROBE_CODE
    if step <= 0:
        raise MeasurementError(f"code {PROBE_CODE} samples no later than code 0")
    catch_code = int(np.clip(round((TARGET_EDGE - edge0) / step), 0, 63))
    # at code 0 the release can wait for the dynamic node, so it is taken from the probe code
    release = np.mean([row["release"] for row in probe]) + step * (catch_code - PROBE_CODE)

    # spacing sweep at the catch code, at input offsets around the predicted limit
    spacings = [release - CATCH_OFFSET + SPACING_STEP * index
                for index in range(-SPACING_HALF_WIDTH, SPACING_HALF_WIDTH + 1)]

    # A first edge soon after the previous dclk is sampled early (about 5 ps at
    # ss_hot within 10 ps), so pairs with those gaps follow the sweep.
    predicted = edge0 + step * catch_code
    pairs, stop = spacing_walk(start, spacings + [predicted + gap for gap in RECOVERY_GAPS], begin)
    up, down = simulate_clock_path("clock_path_spacing", origin, warm_up + pairs, [], catch_code, supply,
                                   stop + 100e-12, bias_gm)
    sweep = 2 * len(spacings)
    centre = symbol_timing(up, down, start, pairs, count=1)[0]
    outcomes = spacing_pairs(up, down, start, pairs[:sweep], centre["sample"])
    masked, caught = catch_limits(outcomes)
    recovery = symbol_timing(up, down, pairs[sweep - 1][1], pairs[sweep:])
    law = edge_law(code0, recovery)
    kinds = [kind for _, kind, _ in outcomes]
    catch_sweep = [(offset, spacing, kind) for offset, (spacing, kind, _) in zip(spacings, outcomes)]

    samples = [row["sample"] for row in code0]
    widths = [width for row in code0 for width in row["widths"]]
    return {
        "code0_edge_s": max(samples),
        "edge_spread_s": max(samples) - min(samples),
        "data_delay_s": float(np.mean([row["data_delay"] for row in code0])),
        "catch_code": catch_code,
        "catch_limit_s": caught[0],
        "masked_limit_s": masked[0],
        # The reset holds while a set pulse is in flight, so a release is read
        # only where the next first edge comes after it: on the single toggles
        # at code 0 and on the first symbol of each recovery pair.
        "rearm_release_s": float(np.mean([row["release"] for row in recovery[::2]])),
        "centre_edge_s": centre["sample"],
        "rearm_code0_s": max(row["release"] for row in code0 if np.isnan(row["second"])),
        "pulse_delay_s": max(row["pulse_delay"] for row in code0),
        "pulse_width_s": max(widths),
        "pulse_width_min_s": min(widths),
        "set_time_s": caught[2],
        "dclk_high_min_s": min(row["dclk_high"] for row in code0),
        "partial_spacings": kinds.count("partial"),
        "stalled_spacings": kinds.count("stalled"),
        "outcomes": outcomes,
        "sweep": catch_sweep,
        "deck": {"origin": origin, "warm_up": warm_up, "start": start, "begin": begin, "bias_gm": bias_gm},
        "code0_rows": code0,
        "centre_row": centre,
    } | law


# straddle sweep

STRADDLE_STEP = 0.5e-12
STRADDLE_REACH = 1.5e-12  # beyond the last masked and the first caught spacing of the catch sweep
MID_BAND = (0.2, 0.8)  # of vdd: rclk between these is neither set nor armed


def pair_outcome(rclk, dclk):
    """Outcome of one symbol pair from the swings of rclk and dclk over its window.

    masked: one whole rclk and dclk cycle; caught: two of each; stalled: rclk
    still set when the window ends; partial: anything else.
    """
    kinds = [kind for _, kind in rclk] + [kind for _, kind in dclk]
    if rclk and rclk[-1][1] in ("rise", "unfinished"):
        return "stalled"
    if any(kind.startswith("partial") or kind == "unfinished" for kind in kinds):
        return "partial"
    rises = ([kind for _, kind in rclk].count("rise"), [kind for _, kind in dclk].count("rise"))
    return {(1, 1): "masked", (2, 2): "caught"}.get(rises, "partial")


def pair_windows(firsts, end):
    """(start, stop) of each pair's window: from its first edge to the next pair's, the last to end
    (which may be infinite, for the end of the record).

    Swings are found over the whole record and each is counted in the window
    where it crosses the middle (or returns, for a partial one). A window
    that cut the record instead would leave the dclk of a caught second
    symbol, often still falling as the next pair begins, unfinished.
    """
    bounds = list(firsts) + [end]
    if not firsts or any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasurementError("pair windows need first edges in time order, before the end of the record")
    return list(zip(bounds[:-1], bounds[1:]))


def straddle_offsets(sweep):
    """Input offsets in STRADDLE_STEP steps from STRADDLE_REACH below the last masked spacing of the catch
    sweep to STRADDLE_REACH beyond the first caught one."""
    masked, caught = catch_limits([(spacing, kind, None) for _, spacing, kind in sweep])
    offset = {spacing: value for value, spacing, _ in sweep}
    low, high = offset[masked[0]] - STRADDLE_REACH, offset[caught[0]] + STRADDLE_REACH
    return list(np.arange(low, high + STRADDLE_STEP / 2, STRADDLE_STEP))


def straddle_sweep(supply, timing):
    """The next first edge stepped across the one-shot's release at the catch code.

    Returns the outcome and lateness of each pair, the counts, and the
    longest time rclk rests inside MID_BAND over the whole sweep.
    """
    deck = timing["deck"]
    pairs, stop = spacing_walk(deck["start"], straddle_offsets(timing["sweep"]), deck["begin"])
    up, down, waves = simulate_clock_path("clock_path_straddle", deck["origin"], deck["warm_up"] + pairs, [],
                                          timing["catch_code"], supply, stop + 100e-12, deck["bias_gm"],
                                          keep_waves=True)
    time = waves["time"]
    low, high = MID_BAND[0] * supply, MID_BAND[1] * supply
    firsts, previous = [], tuple(deck["start"])
    for index in range(0, len(pairs), 2):
        first, second = pairs[index], pairs[index + 1]
        following = pairs[index + 2][0] if index + 2 < len(pairs) else stop
        edge, _, _ = symbol_edges(up, down, previous, first, second[0])[0]
        later, _, _ = symbol_edges(up, down, first[1], second, following)[0]
        firsts.append((edge, later))
        previous = second[1]

    settled = time >= pairs[0][0]
    found = {net: measure.swings(time[settled], waves[f"v({net})"][settled], low, high) for net in ("rclk", "dclk")}
    rows = []
    for (edge, later), (start, end) in zip(firsts, pair_windows([edge for edge, _ in firsts], np.inf)):
        rclk, dclk = ([(at, kind) for at, kind in found[net] if start <= at < end] for net in ("rclk", "dclk"))
        outcome = pair_outcome(rclk, dclk)
        rises = [at for at, kind in dclk if kind == "rise"]
        late = rises[1] - later - timing["centre_edge_s"] if outcome == "caught" else np.nan
        rows.append((later - edge, outcome, late))
    kinds = [outcome for _, outcome, _ in rows]
    return {"rows": rows, "partial": kinds.count("partial"), "stalled": kinds.count("stalled"),
            "caught": kinds.count("caught"),
            "latest_catch_s": max((late for _, _, late in rows if not np.isnan(late)), default=np.nan),
            "mid_level_s": measure.longest_between(time[settled], waves["v(rclk)"][settled], low, high)}
