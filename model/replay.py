"""The lane's exact state sequence through the model, measured as the lane measures itself."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.signal

from . import code, measure
from .budget import BudgetError

LEAD_UIS = 48


@dataclass
class Replay:
    setup: float
    hold: float
    settle: float
    spacing: float
    glitches: int
    missing: int
    sampling_edge: float
    edge_spacing: float = math.nan
    edge_spacings: np.ndarray | None = None


def comparator_signals(pulses, states, lead=LEAD_UIS, levels=None):
    """The three read-pair signals for a state sequence, each state one UI, held before and after.

    Returns the time grid and a 3 x samples array. states[0] begins at
    pulses.start + lead UIs. Pulses at the pads go through their CTLE after
    the sum. levels are the comparators' decision levels at the CTLE output
    (V), taken off each signal so that every crossing is a decision.
    """
    states = list(states)
    key = (tuple(states), lead)
    if key not in pulses.sums:
        pulses.sums[key] = summed(pulses, states, lead)
    time, signals = pulses.sums[key]
    if levels is not None:
        try:
            levels = np.asarray(levels, float)
        except (TypeError, ValueError):
            raise BudgetError(f"decision levels must be numbers, not {levels!r}") from None
        if levels.shape != (3,) or not np.all(np.isfinite(levels)):
            raise BudgetError(f"give one finite decision level for each comparator, not {levels!r}")
        signals = signals - levels[:, None]
    return time, signals


def summed(pulses, states, lead):
    for state in states:
        code.pair_polarity(state)
    record_uis = len(pulses.time) // pulses.per_ui
    sequence = [states[0]] * lead + states + [states[-1]] * record_uis
    drive = np.zeros((3, len(sequence) * pulses.per_ui))
    for index, state in enumerate(sequence):
        pair, polarity = code.pair_polarity(state)
        drive[pair, index * pulses.per_ui] = polarity
    length = drive.shape[1]
    signals = np.zeros((3, length))
    for read in range(3):
        for driven in range(3):
            signals[read] += scipy.signal.fftconvolve(drive[driven], pulses.waves[driven, read])[:length]
    time = pulses.time[0] + np.arange(length) * pulses.step - lead * pulses.ui
    if pulses.after is not None:
        signals = pulses.after.filter(time, signals, settled=False)
    signals.flags.writeable = False
    return time, signals


def crossing_events(time, signals, law=None):
    """Each comparator's zero crossings behind the pole of its delay law: [(times, rising)], one per comparator."""
    if law is not None:
        signals = law.stage(time, signals)
    return [measure.crossing_edges(time, signal, 0.0) for signal in signals]


def swallowed(times, rising):
    """The crossings left when a delay has moved one past the next: such a pulse is lost, so both go."""
    kept = []
    for when, up in zip(times, rising):
        if kept and when <= kept[-1][0]:
            kept.pop()
        else:
            kept.append((when, up))
    return np.array([when for when, _ in kept]), np.array([up for _, up in kept], bool)


def outputs_from_events(time, signals, events):
    """Comparator outputs (+1 or -1) that switch at the given times, in the order of the crossings.

    Each switching is placed so that linear interpolation crosses zero
    exactly at its time.
    """
    step = time[1] - time[0]
    outputs = np.empty_like(signals)
    for read, (signal, (times, rising)) in enumerate(zip(signals, events)):
        times, rising = swallowed(times, rising)
        level = np.where(signal[0] >= 0, 1.0, -1.0)
        wave = np.full(len(time), level)
        for when, up in zip(times, rising):
            at = int(np.searchsorted(time, when, side="right"))
            wave[at:] = 1.0 if up else -1.0
            if 0 < at < len(time):
                fraction = (when - time[at - 1]) / step
                sign = 1.0 if up else -1.0
                wave[at - 1] = -sign * max(fraction, 1e-9)
                wave[at] = sign * max(1 - fraction, 1e-9)
        outputs[read] = wave
    return outputs


def delayed_outputs(time, signals, law, edges=None):
    """Comparator outputs (+1 or -1) that switch where the pole of the delay law crosses zero.

    This is the comparator's delay law less its constant part. With the
    clock path's edge law, each switching moves on by the data delay of its
    direction less their mean, which stands for `out` in place of `edge`.
    """
    events = crossing_events(time, signals, law)
    if edges is not None:
        middle = (edges.data_rise + edges.data_fall) / 2
        events = [(times + edges.data_delay(rising) - middle, rising) for times, rising in events]
    return outputs_from_events(time, signals, events)


def measured(time, outputs, pulses, burst):
    # symbol k of the burst is states[k + 1], sent LEAD_UIS + 1 UIs into the record
    origin = pulses.start + pulses.ui
    payload = burst.parts["payload"]
    window = (origin + (payload.start - 2) * pulses.ui, time[-1])
    return measure.comparator_transitions(time, list(outputs), 0.0, burst.states, burst.start, payload, window,
                                          pulses.ui)


@dataclass
class SymbolEdges:
    """What the one-shot sees of each measured symbol and the next: first `edge`, its direction, and the
    spacing of the second toggle (nan for a single toggle)."""
    first: np.ndarray
    rising: np.ndarray
    second: np.ndarray


def symbol_edges(events, first, tolerance=1e-12):
    """The direction of each first crossing and the spacing of the next crossing before the next symbol.

    Each first transition takes the nearest crossing within tolerance,
    because two crossings in one sample of the outputs move the measured one.
    """
    times = np.concatenate([found for found, _ in events])
    rising = np.concatenate([up for _, up in events])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    directions, seconds = np.zeros(len(first), bool), np.full(len(first), math.nan)
    for index, start in enumerate(first):
        at = int(np.argmin(np.abs(times - start)))
        if abs(times[at] - start) > tolerance:
            raise BudgetError(f"no crossing at the first transition {start * 1e12:.1f} ps")
        directions[index] = rising[at]
        end = first[index + 1] if index + 1 < len(first) else math.inf
        if at + 1 < len(times) and times[at + 1] < end - tolerance:
            seconds[index] = times[at + 1] - start
    return SymbolEdges(np.asarray(first, float), directions, seconds)


def transitions(pulses, burst, law=None, levels=None):
    """First and latest crossings of the burst's payload symbols, found as the lane finds them.

    With the comparator's delay law, the crossings are those of its pole.
    """
    states = [burst.start] + list(burst.states)
    time, signals = comparator_signals(pulses, states, levels=levels)
    if law is not None:
        signals = delayed_outputs(time, signals, law)
    return measured(time, signals, pulses, burst)


@dataclass
class LaneTiming:
    out: measure.Transitions
    edge: measure.Transitions
    seen: SymbolEdges | None


def lane_timing(pulses, burst, law, edges, levels=None):
    """The burst's payload at `out` and at `edge`, and what the one-shot sees of each symbol.

    At `out` each crossing moves on by the data delay of its direction less
    their mean. seen is None when a toggle is missing.
    """
    states = [burst.start] + list(burst.states)
    time, signals = comparator_signals(pulses, states, levels=levels)
    events = crossing_events(time, signals, law)
    at_edge = measured(time, outputs_from_events(time, signals, events), pulses, burst)
    at_out = measured(time, delayed_outputs(time, signals, law, edges), pulses, burst)
    if at_edge.missing or at_out.missing:
        return LaneTiming(at_out, at_edge, None)
    return LaneTiming(at_out, at_edge, symbol_edges(events, at_edge.first))


def sampling_edges(seen, edges, delay):
    """dclk of each measured symbol (one column per delay), with the data delay's mean taken off as it
    is from the crossings."""
    middle = (edges.data_rise + edges.data_fall) / 2
    return edges.sampling_edges(seen.first[:-1], seen.rising[:-1], seen.second[:-1], delay) - middle


def replay(pulses, burst, sampling_edge, supply=None, table_supply=None, delay_sensitivity=0.0, law=None,
           clock=None):
    """Setup and hold margins, L and N of the burst's payload, with no random terms.

    pulses are the pulse responses through the CTLE of the lane's eq, and
    sampling_edge is S at the trained code (s, counted at `out` from each
    symbol's first transition). When the lane's supply differs from the one
    the delay table was measured at, S moves by delay_sensitivity (s/V) times
    the difference. Each symbol is sampled at its own first crossing plus S,
    or, when the clock path has an edge law, at its own first `edge` plus
    the edge that the law gives it, with `out` one data delay of each
    crossing's direction behind `edge`.
    """
    if not math.isfinite(sampling_edge) or not 0 < sampling_edge < pulses.ui * 2:
        raise BudgetError(f"sampling edge {sampling_edge!r} s is not a time after the first transition")
    if supply is not None or table_supply is not None:
        if supply is None or table_supply is None or not (math.isfinite(supply) and math.isfinite(table_supply)):
            raise BudgetError("give both the lane's supply and the delay table's, in volts")
        sampling_edge += delay_sensitivity * (supply - table_supply)

    edges = clock.edges if clock is not None else None
    edge_spacing, edge_spacings = math.nan, None
    if edges is None:
        found = transitions(pulses, burst, law)
        sampled = found.first[:-1] + sampling_edge
    else:
        timing = lane_timing(pulses, burst, law, edges)
        found = timing.out
        if timing.seen is not None:
            sampled = sampling_edges(timing.seen, edges, clock.delay(sampling_edge))
        if not timing.edge.missing:
            edge_spacings = np.asarray(timing.edge.spacing, float)
            edge_spacing = float(np.min(edge_spacings))
    if found.missing:
        return Replay(-math.inf, -math.inf, math.inf, -math.inf, found.glitches, found.missing, sampling_edge)
    margins = measure.sampling_margins(found, sampled)
    return Replay(margins.setup_ps * 1e-12, margins.hold_ps * 1e-12, float(np.max(found.settle)),
                  float(np.min(found.spacing)), found.glitches, found.missing, sampling_edge, edge_spacing,
                  edge_spacings)


# the training pattern

TRAINING_PERIOD = 127
TRAINING_PERIODS = 6


@dataclass
class PatternTiming:
    """L and N of a pattern in seconds, shaped like a peak-distortion result for the pass table.

    With the clock path's edge law, sampled holds L and N for setup and hold,
    one per code, with each symbol's sampling edge folded in as its offset
    from the nominal edge.
    """
    settle: float
    spacing: float
    glitches: list
    missing: int
    sampled: tuple | None = None


def training_burst(periods=TRAINING_PERIODS):
    """The unframed PRBS7 training stream, one period of history and then the measured periods.

    The states come back to where they started after six periods, so six
    measured periods hold every position of the stream once.
    """
    symbols = code.prbs7_symbols(TRAINING_PERIOD) * (periods + 2)
    measured = range(TRAINING_PERIOD, TRAINING_PERIOD * (periods + 1))
    return code.Burst(symbols, {"payload": measured}, code.START, code.state_sequence(symbols, code.START), 0)


def pattern_timing(pulses, burst=None, law=None, clock=None, levels=None):
    """L and N over the training stream's symbols, as the lane measures them, with no random terms.

    With the clock path's edge law, L and N are taken at `edge`, as the
    one-shot sees them, and sampled holds those for setup and hold. levels
    are the comparators' decision levels at the CTLE output, zero if not
    given. A comparator with input offset Vos decides at gain times Vos.
    """
    burst = burst or training_burst()
    edges = clock.edges if clock is not None else None
    if edges is None:
        found = transitions(pulses, burst, law, levels)
        if found.missing:
            return PatternTiming(math.inf, -math.inf, [], found.missing)
        return PatternTiming(float(np.max(found.settle)), float(np.min(found.spacing)), [], 0)

    timing = lane_timing(pulses, burst, law, edges, levels)
    if timing.seen is None:
        return PatternTiming(math.inf, -math.inf, [], timing.out.missing or timing.edge.missing)

    # setup and hold of every symbol at every code, taken back to L and N at the nominal edge
    nominal = clock.sampling_edge()
    dclk = sampling_edges(timing.seen, edges, clock.delay(nominal))
    setup = np.min(dclk - timing.out.latest[:, None], axis=0)
    hold = np.min(timing.out.first[1:, None] - dclk, axis=0)
    return PatternTiming(float(np.max(timing.edge.settle)), float(np.min(timing.edge.spacing)), [], 0,
                         (nominal - setup, nominal + hold))
