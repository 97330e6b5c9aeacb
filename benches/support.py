"""Deck pieces and block measurements shared by the benches."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import budget, channel, code, corner, ctle, measure, spice  # noqa: E402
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


def bias_reference():
    # The wire capacitance also keeps the operating point from running away:
    # an ideal current source into a gate node has nothing else to hold it.
    return ["* bias_n reference, as bias_gen gives it",
            "Ibias vdd bias_n 20u", "Rbias vdd bias_n 1meg",
            "Nbias bias_n bias_n vss vss nmos_lvt l=20n nfin=4",
            "Cw_bias_n bias_n vss {cwire}", ".nodeset v(bias_n)=0.3"]


def dclk_loads():
    """Gate loads of three sampler clocks (8 fins each) and the demux clock (16 fins)."""
    lines = ["* dclk loads: sampler_sa and demux4 clock gates"]
    for name, fins in (("sample_a", 4), ("sample_b", 4), ("sample_c", 4), ("demux", 8)):
        lines += [f"N{name}_p {name} dclk vdd vdd pmos_lvt l=20n nfin={fins}",
                  f"N{name}_n {name} dclk vss vss nmos_lvt l=20n nfin={fins}",
                  f"Cw_{name} {name} vss {{cwire}}", f"Cw_dclk_{name} dclk vss {{cwire}}"]
    return lines


def rearm_load():
    """The precharge gate input of edge_oneshot."""
    return ["* rearm load: edge_oneshot precharge gate",
            "Nrearm_p rearm_load rearm vdd vdd pmos_slvt l=20n nfin=2",
            "Nrearm_n rearm_load rearm vss vss nmos_slvt l=20n nfin=8",
            "Cw_rearm rearm vss {cwire}", "Cw_rearm_load rearm_load vss {cwire}"]


# hold delay table

DELAY_SETTLE = 160e-12  # rclk low: the ramp empties and the decoder settles on the new code
DELAY_HIGH_BASE, DELAY_HIGH_STEP = 60e-12, 4.2e-12  # rclk falls after the delay of its code
DELAY_EDGE = 15e-12


def delay_deck(codes, supply):
    """One rclk pulse per code. Returns the deck body, the stop time and the rclk rise times."""
    time, rises = 20e-12, []
    rclk_drive = [(0.0, supply)]
    schedule = []
    for value in codes:
        schedule.append((time + 20e-12, value))
        time += DELAY_SETTLE
        rises.append(time)
        high = DELAY_HIGH_BASE + DELAY_HIGH_STEP * value
        rclk_drive += [(time, supply), (time + DELAY_EDGE, 0.0), (time + high, 0.0), (time + high + DELAY_EDGE, supply)]
        time += high + DELAY_EDGE
    stop = time + 60e-12
    body = [f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0",
            "* rclk from an inverter sized like the one-shot output",
            f"Vrclk rclk_drive 0 {pwl(rclk_drive)}",
            "Nrclk_p rclk rclk_drive vdd vdd pmos_slvt l=20n nfin=8",
            "Nrclk_n rclk rclk_drive vss vss nmos_slvt l=20n nfin=4",
            "Cw_rclk rclk vss {cwire}", "Cw_rclk_drive rclk_drive vss {cwire}"]
    body += code_sources(schedule, supply, start=codes[0])
    body += bias_reference()
    body += ["xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss hold_delay"]
    body += dclk_loads() + rearm_load()
    return "\n".join(body), f"{stop * 1e12:.0f}p", rises


def delays(name, codes, supply):
    """rclk rise to dclk rise at each code, in ps, from one transient."""
    body, stop, rises = delay_deck(codes, supply)
    # The end latches of hold_delay fail to converge at ff_cold with a 2 ps time step limit.
    waves = spice.run(name, body, ["v(rclk)", "v(dclk)"], stop, step="2p", tmax="1p", options="method=gear")
    time = waves["time"]
    rclk_up = crossings(time, waves["v(rclk)"], supply / 2, direction=1)
    rclk_down = crossings(time, waves["v(rclk)"], supply / 2, direction=-1)
    dclk_up = crossings(time, waves["v(dclk)"], supply / 2, direction=1)
    result = []
    for value, rise in zip(codes, rises):
        start = first_after(rclk_up, rise - 5e-12)
        end = first_after(rclk_down, start) if start is not None else None
        edge = first_after(dclk_up, start, end) if end is not None else None
        if edge is None:
            raise MeasurementError(f"{name}: no dclk edge while rclk was high at code {value}")
        result.append((edge - start) * 1e12)
    return result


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
    """comp_pair and bias_gen wired as in the comparator ramp bench, with eq strapped."""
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
        "* edge_oneshot input and sampler_sa inputs",
        "Nxor_n 0 edge 0 0 nmos_lvt l=20n nfin=2", "Nxor_p vdd edge vdd vdd pmos_lvt l=20n nfin=2",
        "Nsample_d 0 out 0 0 nmos_lvt l=20n nfin=8", "Nsample_db 0 outb 0 0 nmos_lvt l=20n nfin=8",
        *(f"Cw_{net} {net} 0 {{cwire}}" for net in ("edge", "out", "outb", "bias_n", "bias_gm"))])
    return body, stop


def comparator_steps(supply):
    """Differential input, CTLE output and edge crossings for input steps at each eq setting.

    One transient per eq carries steps of 100, 200 and 300 mV in both
    directions between the levels a pair can take. Returns {eq: StepRecord}.
    """
    records = {}
    for eq in range(4):
        body, stop = comparator_step_deck(eq, supply)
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

SUPPLY_STEP = 0.010
SUPPLY_PATTERN = [0, 31, 32, 31, 32]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def stage(text):
    """One line as each stage starts, so a long run can be followed."""
    print(f"stage: {text}", flush=True)


def supply_sensitivity(supply):
    """Mid-code delay shift per volt of supply (s/V), from the delay bench's short pattern."""
    nominal = delays("sensitivity_nominal", SUPPLY_PATTERN, supply)
    lowered = delays("sensitivity_low", SUPPLY_PATTERN, supply - SUPPLY_STEP)
    shift = max(abs(low - high) for low, high in zip(lowered[3:], nominal[3:]))
    return shift * 1e-12 / SUPPLY_STEP


def measure_blocks(supply):
    """The block figures the model takes at this corner, each from its own simulation here."""
    stage("comparator step responses, every eq")
    records = comparator_steps(supply)
    stage("hold delay table, 64 codes")
    table = np.array(delays("delay_table", list(range(64)), supply)) * 1e-12
    stage("hold delay supply sensitivity")
    sensitivity = supply_sensitivity(supply)
    stage("clock path, code 0 and one spacing sweep")
    timing = clock_path_timing(supply)
    clock = budget.ClockPath(table, timing["code0_edge_s"], timing["data_delay_s"], timing["catch_limit_s"],
                             timing["rearm_release_s"], timing["catch_code"], timing["pulse_delay_s"],
                             timing["pulse_width_s"], timing["set_time_s"])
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
SWEEP_CODES = range(25)  # S reaches 85 ps well inside this range at every corner
TARGET_EDGE = 85e-12
LATE_EDGE = 35e-12  # a second toggle of the same symbol, which must be masked
DATA_DELAY = 20e-12  # comparator edge to out/outb
ENABLE = 100e-12  # cdr_en is held low this long so the one-shot starts precharged
SPACING_HALF_WIDTH = 10  # spacing sweep, in 1 ps steps either side of the predicted limit


def comparators(events, supply):
    """Stand-ins for the three comparators: a 4+4 inverter gives edge, and 2+2
    inverters give out and outb one data delay later. events is [(time, input)];
    every event toggles that input. All inputs start low."""
    lines = ["* stand-in comparators, to be replaced by comp_pair"]
    for name in INPUTS:
        level, drive = 0, [(0.0, supply)]
        for time, which in sorted(events):
            if which == name:
                drive += [(time - EDGE / 2, supply * (1 - level)), (time + EDGE / 2, supply * level)]
                level = 1 - level
        late = [(time + DATA_DELAY, value) for time, value in drive[1:]]
        inverse = [(time, supply - value) for time, value in [(0.0, supply)] + late]
        lines += [f"Vedge_{name} drive_{name} 0 {pwl(drive)}",
                  f"N{name}_p {name} drive_{name} vdd vdd pmos_lvt l=20n nfin=4",
                  f"N{name}_n {name} drive_{name} vss vss nmos_lvt l=20n nfin=4",
                  f"Vout_{name} late_{name} 0 {pwl([(0.0, supply)] + late)}",
                  f"Nout_{name}_p out_{name} late_{name} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nout_{name}_n out_{name} late_{name} vss vss nmos_lvt l=20n nfin=2",
                  f"Voutb_{name} early_{name} 0 {pwl(inverse)}",
                  f"Noutb_{name}_p outb_{name} early_{name} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Noutb_{name}_n outb_{name} early_{name} vss vss nmos_lvt l=20n nfin=2",
                  f"Cw_{name} {name} vss {{cwire}}", f"Cw_out_{name} out_{name} vss {{cwire}}",
                  f"Cw_outb_{name} outb_{name} vss {{cwire}}"]
    return lines


def clock_path_deck(events, schedule, start_code, supply):
    body = [f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0",
            f"Venable enable_source 0 {pwl([(0.0, 0.0), (ENABLE, 0.0), (ENABLE + 10e-12, supply)])}",
            "Renable enable_source cdr_en 1k"]
    body += comparators(events, supply)
    body += code_sources(schedule, supply, start=start_code)
    body += bias_reference()
    body += ["* clock path",
             "xshot a b c rearm cdr_en rclk vdd vss edge_oneshot",
             "xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss hold_delay",
             "Cw_rclk rclk vss {cwire}", "Cw_rearm rearm vss {cwire}", "Cw_dclk dclk vss {cwire}",
             "* loads: the three samplers and demux4",
             "xsample_a dclk out_a outb_a q_a qb_a vdd vss sampler_sa",
             "xsample_b dclk out_b outb_b q_b qb_b vdd vss sampler_sa",
             "xsample_c dclk out_c outb_c q_c qb_c vdd vss sampler_sa",
             "xdemux dclk q_a q_b q_c " + " ".join(f"sym{bit}" for bit in range(11, -1, -1)) + " sym_clk vdd vss demux4"]
    for net in [f"{kind}_{name}" for kind in ("q", "qb") for name in INPUTS] + [f"sym{bit}" for bit in range(12)] + ["sym_clk"]:
        body.append(f"Cw_{net} {net} vss {{cwire}}")
    return "\n".join(body)


CLOCK_PATH_VECTORS = ["v(a)", "v(b)", "v(c)", "v(rclk)", "v(dclk)", "v(xshot.pre_n)"] + [
    f"v(xshot.x{name}.{node})" for name in INPUTS for node in ("in_t", "in_n", "r3", "f3")]


def simulate_clock_path(name, events, schedule, start_code, supply, stop):
    body = clock_path_deck(events, schedule, start_code, supply)
    waves = spice.run(name, body, CLOCK_PATH_VECTORS, f"{stop * 1e12:.0f}p", step="2p", options="method=gear",
                      includes=("analog/sampler_sa.sp", "analog/demux4.sp"))
    half = supply / 2
    up = {key: crossings(waves["time"], waves[key], half, direction=1) for key in waves if key != "time"}
    down = {key: crossings(waves["time"], waves[key], half, direction=-1) for key in waves if key != "time"}
    return up, down


def input_edge(up, down, name, near):
    """The crossing of input name closest after near - 5 ps, and its direction."""
    rise = first_after(up[f"v({name})"], near - 5e-12, near + 25e-12)
    fall = first_after(down[f"v({name})"], near - 5e-12, near + 25e-12)
    if rise is None and fall is None:
        raise MeasurementError(f"input {name} did not toggle near {near * 1e12:.0f} ps")
    if fall is None or (rise is not None and rise < fall):
        return rise, True
    return fall, False


def pulse_window(up, down, name, edge, rising):
    """Start and end of the set stack window that the edge opens (both gates above vdd/2)."""
    opening, closing = ("in_t", "r3") if rising else ("in_n", "f3")
    start = first_after(up[f"v(xshot.x{name}.{opening})"], edge - 2e-12)
    end = first_after(down[f"v(xshot.x{name}.{closing})"], edge)
    return start, end


def code_sweep(supply):
    """One symbol a code: a first edge and a second toggle LATE_EDGE later."""
    events, schedule, starts = [], [], []
    time = ENABLE + 150e-12
    for value in SWEEP_CODES:
        first, second = INPUTS[value % 3], INPUTS[(value + 1) % 3]
        events += [(time, first), (time + LATE_EDGE, second)]
        starts.append((value, time, first, second))
        period = 320e-12 + 6e-12 * value
        schedule.append((time + period - 150e-12, value + 1))
        time += period
    up, down = simulate_clock_path("clock_path_codes", events, schedule[:-1], SWEEP_CODES[0], supply, time)

    table, widths, pulse_delays = [], [], []
    for value, start, first, second in starts:
        edge, rising = input_edge(up, down, first, start)
        rclk = first_after(up["v(rclk)"], edge)
        dclk = first_after(up["v(dclk)"], edge)
        dclk_end = first_after(down["v(dclk)"], dclk) if dclk is not None else None
        release = first_after(up["v(xshot.pre_n)"], rclk) if rclk is not None else None
        if None in (rclk, dclk, dclk_end, release):
            raise MeasurementError(f"code {value}: the symbol produced no full clock cycle")
        if first_after(up["v(rclk)"], rclk + 1e-12, release) is not None:
            raise MeasurementError(f"code {value}: the toggle {LATE_EDGE * 1e12:.0f} ps after the first edge was not masked")
        for name, near in ((first, start), (second, start + LATE_EDGE)):
            toggle, direction = input_edge(up, down, name, near)
            opened, closed = pulse_window(up, down, name, toggle, direction)
            if opened is None or closed is None:
                raise MeasurementError(f"code {value}: no set pulse on input {name}")
            widths.append(closed - opened)
        pulse_delays.append(rclk - edge)
        table.append((value, dclk - edge, release - edge, dclk_end - dclk))
    return table, widths, pulse_delays


def spacing_sweep(supply, value, predicted, sample_edge):
    """Pairs of rising edges, a then b after a spacing. Each pair is followed by a
    symbol that returns both inputs low, so every pair starts from the same state."""
    spacings = [predicted + step * 1e-12 for step in range(-SPACING_HALF_WIDTH, SPACING_HALF_WIDTH + 1)]
    events, pairs = [], []
    time = ENABLE + 150e-12
    for spacing in spacings:
        events += [(time, "a"), (time + spacing, "b")]
        pairs.append((time, spacing))
        back = time + spacing + sample_edge + 200e-12
        events += [(back, "a"), (back, "b")]
        time = back + sample_edge + 200e-12
    up, down = simulate_clock_path("clock_path_spacing", events, [], value, supply, time)

    outcomes = []
    for start, spacing in pairs:
        edge, _ = input_edge(up, down, "a", start)
        second, rising = input_edge(up, down, "b", start + spacing)
        _, closed = pulse_window(up, down, "b", second, rising)
        rclk = first_after(up["v(rclk)"], edge, edge + 40e-12)
        release = first_after(up["v(xshot.pre_n)"], rclk, second + sample_edge) if rclk is not None else None
        if release is None:
            # the clock had stopped and waits for the stuck-set release
            outcomes.append((second - edge, "stalled", np.nan))
            continue
        again = first_after(up["v(rclk)"], rclk + 1e-12, second + sample_edge + 60e-12)
        expected = second + sample_edge
        sampled = first_after(up["v(dclk)"], expected - 8e-12, expected + 8e-12)
        if again is None:
            outcome = "masked"
        elif sampled is not None:
            outcome = "caught"
        else:
            outcome = "partial"
        outcomes.append((second - edge, outcome, closed - release))
    return outcomes
