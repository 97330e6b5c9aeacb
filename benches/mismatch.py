#!/usr/bin/env python3
"""Threshold mismatch at tt: comparator offsets through the model's calibration, and the hold delay table."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import support  # noqa: E402
from model import budget, channel, corner, cost, distortion, mismatch, netlist, replay, spice  # noqa: E402

# A comparator sweep costs about 10 CPU seconds and a delay seed about three
# CPU minutes, and the nominal blocks for the model about five, so the
# comparators get ten seeds, two of them split by group, and the delay line one.
# The model takes the drawn delay table in place of a nominal one.
COMPARATOR_SEEDS = range(1, 11)
SPLIT_SEEDS = range(1, 3)
DELAY_SEEDS = (101,)
COMPARATORS = support.COMPARATORS

# offset search
COMMON_MODE = 0.2
# beyond the largest offset of the first run (109 mV), at 0.2 mV/ps
SWEEP_LIMIT = 0.15
# Most draws stopped on "timestep too small" at a 5 ps largest step.
SWEEP_START, SWEEP_TIME, SWEEP_TMAX = 600e-12, 1.5e-9, "1.5p"

# groups for the offset split, as paths inside comp_pair
GROUPS = {
    "pair": [r"Ninp", r"Ninn"],
    "tails": [r"Ntailp", r"Ntailn"],
    "second_stage": [r"N(shift|sink|mirror|link|gate|diode|tia|gain|edge|data|split|pass|out|keep).*"],
}


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise support.MeasurementError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}")


def cells_with(name, texts):
    """The cells' netlist with the drawn copies added, written to the run folder."""
    _, given, folder = spice.environment()
    path = folder / f"{name}_cells.spice"
    path.write_text(given.read_text() + "\n\n" + "\n\n".join(texts) + "\n")
    return path


def library():
    _, given, _ = spice.environment()
    return netlist.subcircuits([given])


def threshold_check(supply):
    figures = spice.run_deck("mismatch_threshold_check", mismatch.threshold_check_deck(supply))
    for line in mismatch.threshold_check(figures):
        print(f"threshold check: {line}")


# comparator offsets

def offset_deck(supply, cells, bias_gm):
    # The chain's keepers and pass gates leave a DC sweep without convergence
    # near the trip, so the difference ramps slowly up and down in a transient
    # instead. The mean of the two trips takes out the comparator delay. The
    # operating point of three comparators failed as well, so the supply ramps
    # from 0 V as in the clock path bench. Trapezoidal steps stopped on
    # "timestep too small" in the falling ramp, and gear ran through.
    ramp = [(0.0, -SWEEP_LIMIT), (SWEEP_START, -SWEEP_LIMIT), (SWEEP_START + SWEEP_TIME, SWEEP_LIMIT),
            (SWEEP_START + 2 * SWEEP_TIME, -SWEEP_LIMIT)]
    lines = [f"Vsupply vdd 0 {support.pwl([(0.0, 0.0), (support.SUPPLY_RAMP, supply)])}",
             f".ic v(bias_gm)={bias_gm - supply:.5f}", "Ibench 0 ibias 20u", "Rbench ibias 0 1Meg",
             "Ren vdd bias_en 1k", "Req1 eq1 0 1k", "Req0 eq0 vdd 1k",
             f"Vdifference difference 0 {support.pwl(ramp)}",
             f"Binp inp 0 V={COMMON_MODE}+v(difference)/2", f"Binn inn 0 V={COMMON_MODE}-v(difference)/2",
             "Xbias ibias bias_en bias_n bias_gm vdd 0 bias_gen",
             "Cw_ibias ibias 0 {cwire}", "Cw_bias_n bias_n 0 {cwire}", "Cw_bias_gm bias_gm 0 {cwire}"]
    for name, cell in zip(COMPARATORS, cells):
        lines += [f"Xcomp_{name} inp inn bias_n bias_gm eq1 eq0 bias_en edge_{name} out_{name} outb_{name} "
                  f"vdd 0 {cell}", f"Cw_edge_{name} edge_{name} 0 {{cwire}}"]
    return "\n".join(lines)


def offsets(name, supply, bias_gm, seed, exclude=()):
    """Input offset of each of the three drawn comparators, in volts, from one ramp up and one down."""
    copies = [mismatch.instance_copy(library(), "comp_pair", f"{pair}_{name}", (seed, index), exclude)
              for index, pair in enumerate(COMPARATORS)]
    cells = cells_with(name, [text for _, text, _ in copies])
    vectors = ["v(difference)"] + [f"v(edge_{pair})" for pair in COMPARATORS]
    stop = SWEEP_START + 2 * SWEEP_TIME
    body = offset_deck(supply, [cell for cell, _, _ in copies], bias_gm)
    waves = spice.run(name, body, vectors, f"{stop * 1e12:.0f}p", step="1p", tmax=SWEEP_TMAX, netlist=cells,
                      uic=True, options="method=gear")
    time = waves["time"]
    turn = SWEEP_START + SWEEP_TIME
    up = (time >= SWEEP_START) & (time <= turn)
    down = time >= turn
    found = []
    for pair in COMPARATORS:
        edge = waves[f"v(edge_{pair})"]
        try:
            centre, _ = mismatch.offset((waves["v(difference)"][up], edge[up]),
                                        (waves["v(difference)"][down], edge[down]), supply / 2)
        except mismatch.MismatchError as error:
            raise mismatch.MismatchError(f"{name}, comparator {pair}: {error}") from None
        found.append(centre)
    return found


# hold delay

def delay_seed(seed, supply):
    """The drawn line's table and supply shift (ps), its non-monotonic steps and its smallest step."""
    name = f"mismatch_delay_{seed}"
    cell, text, _ = mismatch.instance_copy(library(), "hold_delay", f"seed{seed}", (seed, 0))
    table, shift = support.delay_table(supply, name, cell, cells_with(name, [text]))
    steps = np.diff(table)
    return (table, shift), int(np.sum(steps <= 0)), float(steps.min())


# model

def eq_pulses(found):
    """Each eq's pulses, made once, so that every seed reuses their summed training stream."""
    return [distortion.from_channel(found.pulse_time, found.responses, fit.ctle) for fit in found.fits]


def calibrated_margin(found, pulses_per_eq, levels):
    """Eq, code and the worst of setup, hold and catch at the code the calibration picks, in seconds."""
    patterns = [replay.pattern_timing(pulses, law=law, clock=found.clock,
                                      levels=[fit.ctle.gain * level for level in levels])
                for fit, law, pulses in zip(found.fits, found.laws, pulses_per_eq)]
    return pattern_margin(found, patterns)


def pattern_margin(found, patterns):
    """The calibration's eq, code and worst of setup, hold and catch for one training-stream timing per eq.

    With no passing code at any eq, the calibration fails, and the seed's
    margin is the best worst-of-three over every code, which is then not positive.
    """
    rows = []
    table = budget.pass_table(patterns, found.clock, found.terms)
    for pattern in patterns:
        if pattern.missing:
            rows.append(np.full(budget.CODES, -math.inf))
            continue
        margins = budget.margins(pattern.settle, pattern.spacing, found.clock, found.terms, pattern.sampled)
        rows.append(np.minimum(np.minimum(margins.setup, margins.hold), margins.catch))
    try:
        eq, _, _, code = budget.window(table)
    except budget.BudgetError:
        eq, code = np.unravel_index(np.argmax(rows), (len(rows), budget.CODES))
        return int(eq), int(code), float(rows[eq][code]), False
    return eq, code, float(rows[eq][code]), True


def main():
    supply = spice.corner_parameter("vdd")
    if support.corner_name() != "tt":
        raise support.MeasurementError(f"mismatch is drawn at tt, not at {support.corner_name()}")
    print(f"sigma: {mismatch.SIGMA_ONE_FIN * 1e3:.0f} mV for one fin, over the root of the fin count")
    print(f"comparator seeds {COMPARATOR_SEEDS.start} to {COMPARATOR_SEEDS.stop - 1}, "
          f"(offset split on seeds {SPLIT_SEEDS.start} to {SPLIT_SEEDS.stop - 1}), "
          f"delay seeds {', '.join(map(str, DELAY_SEEDS))}")
    support.stage("delvtrand threshold check")
    threshold_check(supply)

    support.stage("comparator offsets per seed, and with each group left nominal")
    bias_gm = support.bias_point(supply)
    drawn = {seed: offsets(f"mismatch_offset_{seed}", supply, bias_gm, seed) for seed in COMPARATOR_SEEDS}
    split = {group: [value for seed in SPLIT_SEEDS
                     for value in offsets(f"mismatch_offset_{seed}_no_{group}", supply, bias_gm, seed, patterns)]
             for group, patterns in GROUPS.items()}
    every = [value for seed in COMPARATOR_SEEDS for value in drawn[seed]]

    support.stage("hold delay table per delay seed")
    delay_steps, delay_tables = {}, {}
    for seed in DELAY_SEEDS:
        delay_tables[seed], count, smallest = delay_seed(seed, supply)
        table, shift = delay_tables[seed]
        delay_steps[seed] = count
        print(f"delay seed {seed}: code 0 {table[0]:.2f} ps, code 63 {table[-1]:.2f} ps, "
              f"smallest step {smallest:.3f} ps, {count} non-monotonic steps, mid-code shift {shift:.2f} ps")

    support.stage(f"nominal comparators and clock path for the model, delay seed {DELAY_SEEDS[0]}'s table")
    records, clock, sensitivity, _ = support.measure_blocks(supply, delay_tables[DELAY_SEEDS[0]])
    pulse_time, responses = channel.pair_pulse_responses()
    found = corner.run(records, pulse_time, responses, clock, budget.Terms(delay_sensitivity=sensitivity),
                       echo=lambda line: print(f"model: {line}"))
    # the model's own training-stream timing has no offsets
    eq, code, nominal, passed = pattern_margin(found, found.patterns)
    pulses_per_eq = eq_pulses(found)
    print(f"no offsets: eq {eq}, code {code}, margin {nominal * 1e12:.2f} ps")

    support.stage("model margin per comparator seed")
    margins = []
    for seed in COMPARATOR_SEEDS:
        eq, code, margin, passed = calibrated_margin(found, pulses_per_eq, drawn[seed])
        margins.append(margin)
        values = ", ".join(f"{pair} {value * 1e3:+.2f} mV" for pair, value in zip(COMPARATORS, drawn[seed]))
        print(f"seed {seed}: offsets {values}; eq {eq}, code {code}, margin {margin * 1e12:.2f} ps"
              + ("" if passed else " (no code passes, calibration fails)"))
    index, worst = mismatch.worst(margins)
    seed = list(COMPARATOR_SEEDS)[index]
    print(f"worst comparator seed {seed}")

    sigma = float(np.std(every))
    same = [value for seed in SPLIT_SEEDS for value in drawn[seed]]
    print(f"offset sigma over {len(every)} comparators: {sigma * 1e3:.2f} mV; over the {len(same)} of the split "
          f"{np.std(same) * 1e3:.2f} mV, "
          + ", ".join(f"without {group} {np.std(values) * 1e3:.2f} mV" for group, values in split.items()))
    figure("offset_sigma_mv", sigma * 1e3)
    for group, values in split.items():
        figure(f"offset_sigma_no_{group}_mv", float(np.std(values)) * 1e3)
    figure("offset_max_mv", float(np.max(np.abs(every))) * 1e3)
    figure("margin_nominal_ps", nominal * 1e12)
    figure("margin_ps", worst * 1e12)
    figure("worst_seed", seed)
    figure("nonmonotonic_steps", max(delay_steps.values()))
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, support.MeasurementError, budget.BudgetError, mismatch.MismatchError,
            netlist.NetlistError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
