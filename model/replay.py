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


def comparator_signals(pulses, states, lead=LEAD_UIS):
    """The three read-pair signals for a state sequence, each state one UI, held before and after.

    Returns the time grid and a 3 x samples array. states[0] begins at
    pulses.start + lead UIs.
    """
    states = list(states)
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
    return time, signals


def delayed_outputs(time, signals, law):
    """Comparator outputs (+1 or -1) that switch law.lag(slope) after each zero crossing of the signals.

    This is the comparator's delay law less its constant part. Each
    switching is placed so that linear interpolation crosses zero exactly
    at the delayed time.
    """
    step = time[1] - time[0]
    outputs = np.empty_like(signals)
    for read, signal in enumerate(signals):
        times, rising = measure.crossing_edges(time, signal, 0.0)
        slopes = np.abs(np.interp(times, time, np.gradient(signal, step)))
        delayed = times + law.lag(slopes)
        order = np.argsort(delayed, kind="stable")
        delayed, rising = delayed[order], rising[order]
        level = np.where(signal[0] >= 0, 1.0, -1.0)
        wave = np.full(len(time), level)
        for when, up in zip(delayed, rising):
            at = int(np.searchsorted(time, when, side="right"))
            wave[at:] = 1.0 if up else -1.0
            if 0 < at < len(time):
                fraction = (when - time[at - 1]) / step
                sign = 1.0 if up else -1.0
                wave[at - 1] = -sign * max(fraction, 1e-9)
                wave[at] = sign * max(1 - fraction, 1e-9)
        outputs[read] = wave
    return outputs


def transitions(pulses, burst, law=None):
    """First and latest crossings of the burst's payload symbols, found as the lane finds them.

    With the comparator's delay law, each crossing is delayed by its lag.
    """
    states = [burst.start] + list(burst.states)
    time, signals = comparator_signals(pulses, states)
    if law is not None:
        signals = delayed_outputs(time, signals, law)

    # symbol k of the burst is states[k + 1], sent LEAD_UIS + 1 UIs into the record
    origin = pulses.start + pulses.ui
    payload = burst.parts["payload"]
    window = (origin + (payload.start - 2) * pulses.ui, time[-1])
    return measure.comparator_transitions(time, list(signals), 0.0, burst.states, burst.start, payload, window,
                                          pulses.ui)


def replay(pulses, burst, sampling_edge, supply=None, table_supply=None, delay_sensitivity=0.0, law=None):
    """Setup and hold margins, L and N of the burst's payload, with no random terms.

    pulses are the pulse responses through the CTLE of the lane's eq, and
    sampling_edge is S at the trained code (s, counted at `out` from each
    symbol's first transition). When the lane's supply differs from the one
    the delay table was measured at, S moves by delay_sensitivity (s/V) times
    the difference. Each symbol is sampled at its own first crossing plus S.
    """
    if not math.isfinite(sampling_edge) or not 0 < sampling_edge < pulses.ui * 2:
        raise BudgetError(f"sampling edge {sampling_edge!r} s is not a time after the first transition")
    if supply is not None or table_supply is not None:
        if supply is None or table_supply is None or not (math.isfinite(supply) and math.isfinite(table_supply)):
            raise BudgetError("give both the lane's supply and the delay table's, in volts")
        sampling_edge += delay_sensitivity * (supply - table_supply)

    found = transitions(pulses, burst, law)
    if found.missing:
        return Replay(-math.inf, -math.inf, math.inf, -math.inf, found.glitches, found.missing, sampling_edge)
    edges = found.first[:-1] + sampling_edge
    margins = measure.sampling_margins(found, edges)
    return Replay(margins.setup_ps * 1e-12, margins.hold_ps * 1e-12, float(np.max(found.settle)),
                  float(np.min(found.spacing)), found.glitches, found.missing, sampling_edge)


# the training pattern

TRAINING_PERIOD = 127
TRAINING_PERIODS = 6


@dataclass
class PatternTiming:
    """L and N of a pattern in seconds, shaped like a peak-distortion result for the pass table."""
    settle: float
    spacing: float
    glitches: list
    missing: int


def training_burst(periods=TRAINING_PERIODS):
    """The unframed PRBS7 training stream, one period of history and then the measured periods.

    The states come back to where they started after six periods, so six
    measured periods hold every position of the stream once.
    """
    symbols = code.prbs7_symbols(TRAINING_PERIOD) * (periods + 2)
    measured = range(TRAINING_PERIOD, TRAINING_PERIOD * (periods + 1))
    return code.Burst(symbols, {"payload": measured}, code.START, code.state_sequence(symbols, code.START), 0)


def pattern_timing(pulses, burst=None, law=None):
    """L and N over the training stream's symbols, as the lane measures them, with no random terms."""
    found = transitions(pulses, burst or training_burst(), law)
    if found.missing:
        return PatternTiming(math.inf, -math.inf, [], found.missing)
    return PatternTiming(float(np.max(found.settle)), float(np.min(found.spacing)), [], 0)
