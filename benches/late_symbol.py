"""A late symbol followed by a short dclk period, through the samplers and demux4."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from support import MeasurementError, crossings, pwl, spice  # noqa: E402
from model import code, cost  # noqa: E402

# We saw this timing in the transistor lane at ss_hot with 0.3 fF a net. A
# symbol whose dclk came 30 ps late was followed by one on time, so dclk was
# high 60 ps and low 32 ps.
NOMINAL = 125e-12
LATE = 30e-12
HIGH = 60e-12
LOW = 32e-12
CLOCK_EDGE = 10e-12
DATA_EDGE = 10e-12
SETUP = 40e-12  # from the data source's edge to dclk, 24 to 36 ps at the sampler pins
LEAD_IN = 3
EVENTS = 4  # one for each phase of the divide-by-4 ring
TRAIL = 5
FIRST_RISE = 200e-12
SWEEP_START = 44e-12
SWEEP_RESOLUTION = 3e-12
MIN_DATA_GAP = 15e-12  # no sampler decision this close to a data crossing
LANES = ("a", "b", "c")
SYM = [f"sym{bit}" for bit in range(12)]


def periods(low=LOW):
    """dclk periods: a few nominal ones, then a late symbol and a short period once for each ring phase.

    Each event is three periods long, so the four events meet the ring at its four phases.
    """
    event = [NOMINAL + LATE, HIGH + low, NOMINAL]
    return [NOMINAL] * LEAD_IN + event * EVENTS + [NOMINAL] * TRAIL


def rise_times(low=LOW):
    return FIRST_RISE + np.concatenate([[0.0], np.cumsum(periods(low))])


def clock_source(rises, supply):
    """The driver's input, inverted dclk with each edge centred on dclk's own."""
    points = [(0.0, supply)]
    for rise in rises:
        fall = rise + HIGH
        points += [(rise - CLOCK_EDGE / 2, supply), (rise + CLOCK_EDGE / 2, 0.0),
                   (fall - CLOCK_EDGE / 2, 0.0), (fall + CLOCK_EDGE / 2, supply)]
    return pwl(points)


def data_bits(count):
    """Three bits a symbol from PRBS7, lane a first."""
    bits = code.prbs7(3 * count)
    return [[bits[3 * symbol + lane] for lane in range(3)] for symbol in range(count)]


def data_source(rises, bits, lane, supply, invert=False):
    # The bench drivers invert twice, so the source has the data's own polarity.
    level = [supply * (bit[lane] ^ invert) for bit in bits]
    points = [(0.0, level[0])]
    for rise, value in zip(rises[1:], level[1:]):
        start = rise - SETUP - DATA_EDGE
        points += [(start, points[-1][1]), (start + DATA_EDGE, value)]
    return pwl(points)


def deck(rises, bits, supply):
    stop = rises[-1] + 2 * NOMINAL
    lines = [
        f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0",
        ".subckt bench_inv a y vdd vss nf=1 pf=1",
        "Nn y a vss vss nmos_lvt l=20n nfin={nf}", "Np y a vdd vdd pmos_lvt l=20n nfin={pf}",
        ".ends bench_inv",
        "* comparator output stand-in, as in the sampler_demux bench",
        ".subckt bench_driver source y vdd vss",
        "R1 source a 200", "x1 a b vdd vss bench_inv nf=1 pf=1", "x2 b y vdd vss bench_inv nf=2 pf=2",
        "Cw_a a vss {cwire}", "Cw_b b vss {cwire}", "Croute y vss 1f",
        ".ends bench_driver",
        "* dclk from an inverter of hold_delay's driver size",
        f"Vclock clock_n 0 {clock_source(rises, supply)}",
        "Nclock_p dclk clock_n vdd vdd pmos_slvt l=20n nfin=12",
        "Nclock_n dclk clock_n vss vss nmos_slvt l=20n nfin=10",
        "Cw_dclk dclk vss {cwire}",
    ]
    for index, lane in enumerate(LANES):
        lines += [
            f"Vd_{lane} source_d_{lane} 0 {data_source(rises, bits, index, supply)}",
            f"Vdb_{lane} source_db_{lane} 0 {data_source(rises, bits, index, supply, invert=True)}",
            f"xd_{lane} source_d_{lane} d_{lane} vdd vss bench_driver",
            f"xdb_{lane} source_db_{lane} db_{lane} vdd vss bench_driver",
            f"xs{lane} dclk d_{lane} db_{lane} q_{lane} qb_{lane} vdd vss sampler_sa",
            *(f"Cw_{net}_{lane} {net}_{lane} vss {{cwire}}" for net in ("d", "db", "q", "qb")),
        ]
    lines += ["xdemux dclk q_a q_b q_c " + " ".join(reversed(SYM)) + " sym_clk vdd vss demux4",
              "* logic inputs, 3 fins of gate"]
    for net in SYM + ["sym_clk"]:
        lines += [f"xload_{net} {net} load_{net} vdd vss bench_inv nf=1 pf=2", f"Cw_load_{net} {net} vss {{cwire}}"]
    return "\n".join(lines), stop


# measurement

def sampled_states(time, dclk, data, data_bar, vdd):
    """dclk rises and the 3-bit state at the sampler pins at each, with the nearest data crossing."""
    rises = crossings(time, dclk, vdd / 2, direction=1)
    if len(rises) == 0:
        raise MeasurementError("dclk never rose")
    states, gaps = [], []
    for rise in rises:
        state = 0
        for lane, (wave, wave_bar) in enumerate(zip(data, data_bar)):
            state |= int(np.interp(rise, time, wave) > np.interp(rise, time, wave_bar)) << lane
        states.append(state)
    for wave, wave_bar in zip(data, data_bar):
        flips = crossings(time, wave - wave_bar, 0.0)
        if len(flips):
            gaps.append(min(np.min(np.abs(flips - rise)) for rise in rises))
    return rises, states, min(gaps) if gaps else np.inf


def delivered_words(time, sym, sym_clk, vdd):
    """(sym_clk rise, 4 states) for each sym_clk fall, read at the fall."""
    rising = crossings(time, sym_clk, vdd / 2, direction=1)
    falling = crossings(time, sym_clk, vdd / 2, direction=-1)
    words = []
    for fall in falling:
        before = rising[rising < fall]
        if len(before) == 0:
            continue
        bits = [int(np.interp(fall, time, wave) > vdd / 2) for wave in sym]
        words.append((before[-1], [bits[3 * slot] | bits[3 * slot + 1] << 1 | bits[3 * slot + 2] << 2
                                   for slot in range(4)]))
    return words


def word_errors(rises, states, words, expected):
    """Wrong words and words checked.

    A word loaded at dclk rise m holds the states sampled at rises m-4 to m-1,
    oldest in sym2..sym0. Its sym_clk rises after rise m. A load edge that is
    not four rises after the previous one is a ring slip, and its word counts
    as wrong. Fewer than expected words checked raises.
    """
    wrong, checked, previous, lines = 0, 0, None, []
    for sym_clk_rise, word in words:
        load = int(np.searchsorted(rises, sym_clk_rise)) - 1
        if load < 4:
            continue
        want = list(states[load - 4:load])
        bad = word != want or (previous is not None and load - previous != 4)
        wrong += bad
        checked += 1
        lines.append(f"word loaded at {rises[load] * 1e12:.1f} ps: got {word}, sampled {want}"
                     f"{', wrong' if bad else ''}")
        previous = load
    if checked < expected:
        raise MeasurementError(f"only {checked} words checked, {expected} expected")
    return wrong, checked, lines


def expected_words(count):
    """Words that must reach a sym_clk fall: the loads from rise 4 to the third-last rise, whatever the ring phase."""
    return (count - 3 - 4) // 4


VECTORS = (["v(dclk)"] + [f"v(d_{lane})" for lane in LANES] + [f"v(db_{lane})" for lane in LANES]
           + [f"v({net})" for net in SYM] + ["v(sym_clk)"])


def late_symbol(name, low, supply):
    rises = rise_times(low)
    bits = data_bits(len(rises))
    body, stop = deck(rises, bits, supply)
    waves = spice.run(name, body, VECTORS, f"{stop * 1e12:.0f}p", step="0.5p", tmax="1.5p")
    time = waves["time"]
    measured, states, gap = sampled_states(time, waves["v(dclk)"], [waves[f"v(d_{lane})"] for lane in LANES],
                                           [waves[f"v(db_{lane})"] for lane in LANES], supply)
    if len(measured) != len(rises):
        raise MeasurementError(f"{name}: {len(measured)} dclk rises, {len(rises)} driven")
    if gap < MIN_DATA_GAP:
        raise MeasurementError(f"{name}: data crossed {gap * 1e12:.1f} ps from a dclk rise")
    words = delivered_words(time, [waves[f"v({net})"] for net in SYM], waves["v(sym_clk)"], supply)
    wrong, checked, lines = word_errors(measured, states, words, expected_words(len(rises)))
    return wrong, checked, lines, gap, np.diff(measured)


def shortest_low(supply):
    """Bisect the short period's low phase down to SWEEP_RESOLUTION.

    SWEEP_START must pass. A low phase of zero is taken as failing without a
    run, because dclk would then never fall.
    """
    passing, failing = SWEEP_START, 0.0
    wrong, *_ = late_symbol("late_symbol_start", passing, supply)
    print(f"low {passing * 1e12:.1f} ps: {wrong} words wrong")
    if wrong:
        raise MeasurementError(f"words wrong at the sweep's start, a {passing * 1e12:.1f} ps low phase")
    step = 0
    while passing - failing > SWEEP_RESOLUTION:
        low = (passing + failing) / 2
        wrong, *_ = late_symbol(f"late_symbol_sweep{step}", low, supply)
        print(f"low {low * 1e12:.1f} ps: {wrong} words wrong")
        if wrong:
            failing = low
        else:
            passing = low
        step += 1
    return passing, failing


def main():
    supply = spice.corner_parameter("vdd")
    if "--sweep" in sys.argv[1:]:
        passing, failing = shortest_low(supply)
        print(f"shortest_low_ps = {passing * 1e12:.2f}")
        print(f"failing_low_ps = {failing * 1e12:.2f}")
        print("\n".join(cost.report()))
        return

    wrong, checked, lines, gap, spacing = late_symbol("late_symbol", LOW, supply)
    print("\n".join(lines))
    print(f"words_wrong = {wrong}")
    print(f"words_checked = {checked}")
    print(f"shortest_period_ps = {spacing.min() * 1e12:.2f}")
    print(f"data_gap_ps = {gap * 1e12:.2f}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"late_symbol bench failed: {error}", file=sys.stderr)
        sys.exit(1)
