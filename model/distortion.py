"""Peak-distortion timing of the three comparators, relative to each symbol's first crossing."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import code

UI = 125e-12
PULSE_START = 50e-12
STATES = tuple(state for state in range(8) if code.is_legal(state))
PAIR_NAMES = ("ab", "bc", "ca")


class DistortionError(ValueError):
    pass


def successors(state):
    return sorted({code.next_state(state, symbol) for symbol in range(4)})


def predecessors(state):
    return [before for before in STATES if state in successors(before)]


# pulse responses

@dataclass
class Pulses:
    """Responses at the three read pairs to a one-UI pulse of each driven pair's + state.

    waves[driven, read] is sampled on a uniform time grid, and the pulse
    starts at start. gain is the DC gain between the pads and these waves.
    """
    time: np.ndarray
    waves: np.ndarray
    ui: float = UI
    start: float = PULSE_START
    gain: float = 1.0

    def __post_init__(self):
        self.time = np.asarray(self.time, float)
        self.waves = np.asarray(self.waves, float)
        if self.time.ndim != 1 or self.waves.shape != (3, 3, len(self.time)):
            raise DistortionError(f"pulse waves must be 3 x 3 x {len(self.time)}, not {self.waves.shape}")
        if not (np.all(np.isfinite(self.time)) and np.all(np.isfinite(self.waves))):
            raise DistortionError("a pulse response value is not finite")
        spacing = np.diff(self.time)
        if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing.mean():
            raise DistortionError("the pulse responses need a uniform, increasing time grid")
        ratio = self.ui / spacing.mean()
        if abs(ratio - round(ratio)) > 1e-6:
            raise DistortionError(f"the UI is {ratio:.4f} samples, not a whole number")
        self.step = float(spacing.mean())
        self.per_ui = int(round(ratio))
        if np.max(np.abs(self.waves)) == 0:
            raise DistortionError("the pulse responses are all zero")

    def shifted(self, driven, read, uis):
        """waves[driven, read] delayed by a whole number of UIs, zero outside the record."""
        wave = self.waves[driven, read]
        shift = uis * self.per_ui
        result = np.zeros_like(wave)
        if shift >= 0:
            result[shift:] = wave[:len(wave) - shift] if shift < len(wave) else []
        elif -shift < len(wave):
            result[:shift] = wave[-shift:]
        return result

    def contribution(self, state, read, uis):
        """What state, sent in UI uis, adds at the read pair."""
        pair, polarity = code.pair_polarity(state)
        return polarity * self.shifted(pair, read, uis)


def from_channel(time, responses, ctle=None, ui=UI, start=PULSE_START):
    """Pulses from channel.pair_pulse_responses, each read pair passed once through ctle if given."""
    waves = np.empty((3, 3, len(time)))
    for driven, driven_name in enumerate(PAIR_NAMES):
        for read, read_name in enumerate(PAIR_NAMES):
            try:
                wave = np.asarray(responses[driven_name][read_name], float)
            except KeyError:
                raise DistortionError(f"no pulse response from {driven_name} to {read_name}") from None
            if wave.shape != np.shape(time):
                raise DistortionError(f"pulse response {driven_name} to {read_name} has shape {wave.shape}, "
                                      f"time has {np.shape(time)}")
            waves[driven, read] = ctle.filter(time, wave, settled=False) if ctle is not None else wave
    return Pulses(time, waves, ui, start, ctle.gain if ctle is not None else 1.0)


# crossings of one envelope

def first_crossing(time, wave):
    """First time wave reaches zero from below; None when it starts at or above zero or never does."""
    if wave[0] >= 0:
        return None
    at = np.flatnonzero(wave >= 0)
    if not at.size:
        return None
    k = at[0]
    return time[k - 1] + (time[k] - time[k - 1]) * -wave[k - 1] / (wave[k] - wave[k - 1])


def last_crossing(time, wave):
    """Last time wave rises through zero; None when it ends below zero or never is below it."""
    if wave[-1] < 0:
        return None
    below = np.flatnonzero(wave < 0)
    if not below.size:
        return None
    k = below[-1]
    return time[k] + (time[k + 1] - time[k]) * -wave[k] / (wave[k + 1] - wave[k])


# peak distortion

@dataclass
class Crossing:
    comparator: int
    rising: bool
    earliest: float
    latest: float
    slope: float


@dataclass
class Transition:
    previous: int
    state: int
    crossings: list
    glitches: list

    @property
    def first_earliest(self):
        return min(crossing.earliest for crossing in self.crossings)

    @property
    def first_latest(self):
        return min(crossing.latest for crossing in self.crossings)

    @property
    def settle(self):
        """Latest transition after the first, bounded over histories."""
        return max(crossing.latest for crossing in self.crossings) - self.first_earliest


@dataclass
class Distortion:
    transitions: dict
    ui: float
    settle: float
    spacing: float
    worst_settle: tuple
    worst_spacing: tuple
    glitches: list = field(default_factory=list)
    gain: float = 1.0

    @property
    def eye(self):
        return -math.inf if self.glitches else self.spacing - self.settle

    def summary(self):
        text = (f"L {self.settle * 1e12:.1f} ps ({describe(*self.worst_settle)}), "
                f"N {self.spacing * 1e12:.1f} ps ({describe(*self.worst_spacing)}), "
                f"eye {self.eye * 1e12:.1f} ps")
        if self.glitches:
            text += f", {len(self.glitches)} glitching pairs, so the pattern fails"
        return text


def describe(*states):
    return " to ".join(f"{state:03b}" for state in states)


def bits(state):
    return [(state >> comparator) & 1 for comparator in range(3)]


def peak_distortion(pulses):
    """Earliest and latest crossing of every toggling comparator in every legal transition.

    The transition from previous to state puts previous in UI -1 and state in
    UI 0. Every other UI adds its own worst contribution, taken on its own
    over the states that may stand there (the four legal neighbours next to
    the cursor pair, any of the six further out). Neighbouring UIs need not
    form a legal sequence between themselves, so the bound can be pessimistic.
    L is the latest crossing less the earliest first crossing of a symbol, and
    N the earliest next first crossing less the latest first crossing.
    """
    time, per_ui, ui = pulses.time, pulses.per_ui, pulses.ui
    count = len(time)
    transitions_list = [(previous, state) for previous in STATES for state in successors(previous)]

    reach = range(-(count // per_ui) - 1, count // per_ui + 2)

    # window around the crossings of isolated steps (each state held long)
    cursors, steps = {}, {}
    centres = []
    for previous, state in transitions_list:
        for comparator in range(3):
            cursor = pulses.contribution(previous, comparator, -1) + pulses.contribution(state, comparator, 0)
            cursors[previous, state, comparator] = cursor
            step = sum(pulses.contribution(previous if m < 0 else state, comparator, m) for m in reach)
            steps[previous, state, comparator] = step
            if bits(previous)[comparator] != bits(state)[comparator]:
                sign = 1 if bits(state)[comparator] else -1
                crossed = first_crossing(time, sign * step)
                if crossed is None:
                    raise DistortionError(f"comparator {PAIR_NAMES[comparator]} never crosses in "
                                          f"{describe(previous, state)} even without ISI")
                centres.append(crossed)
    centre = int(round((np.mean(centres) - time[0]) / pulses.step))
    low, high = centre - per_ui // 2, centre - per_ui // 2 + per_ui
    if low < 0 or high > count:
        raise DistortionError("the pulse record does not hold a whole UI around the crossings")
    window = slice(low, high)
    span = time[window]

    # worst of the UIs that any state may fill
    far = [m for m in reach if m not in (-2, -1, 0, 1)]
    far_high = np.zeros((3, per_ui))
    far_low = np.zeros((3, per_ui))
    for comparator in range(3):
        for m in far:
            if not low - count < m * per_ui < high:
                continue
            options = np.array([pulses.contribution(state, comparator, m)[window] for state in STATES])
            far_high[comparator] += options.max(axis=0)
            far_low[comparator] += options.min(axis=0)

    # each transition with its own legal neighbours
    transitions = {}
    glitches = []
    for previous, state in transitions_list:
        crossings, glitching = [], []
        for comparator in range(3):
            near = [np.array([pulses.contribution(before, comparator, -2)[window]
                              for before in predecessors(previous)]),
                    np.array([pulses.contribution(after, comparator, 1)[window] for after in successors(state)])]
            cursor = cursors[previous, state, comparator][window]
            upper = cursor + far_high[comparator] + sum(options.max(axis=0) for options in near)
            lower = cursor + far_low[comparator] + sum(options.min(axis=0) for options in near)
            sign = 1 if bits(state)[comparator] else -1
            ahead, behind = (upper, lower) if sign > 0 else (-lower, -upper)
            if bits(previous)[comparator] == bits(state)[comparator]:
                if np.any(behind <= 0):
                    glitching.append(comparator)
                    glitches.append((previous, state, comparator))
                continue
            earliest = first_crossing(span, ahead)
            latest = last_crossing(span, behind)
            step = sign * steps[previous, state, comparator][window]
            at = first_crossing(span, step)
            slope = np.interp(at, span, np.gradient(step, pulses.step)) if at is not None else 0.0
            crossings.append(Crossing(comparator, sign > 0,
                                      -math.inf if earliest is None else earliest,
                                      math.inf if latest is None else latest, float(slope)))
        transitions[previous, state] = Transition(previous, state, crossings, glitching)

    worst_settle = max(transitions, key=lambda key: transitions[key].settle)
    spacings = {(previous, state, after): ui + transitions[state, after].first_earliest
                - transitions[previous, state].first_latest
                for previous, state in transitions for after in successors(state)}
    worst_spacing = min(spacings, key=spacings.get)
    return Distortion(transitions, ui, transitions[worst_settle].settle, spacings[worst_spacing],
                      worst_settle, worst_spacing, glitches, pulses.gain)


def smallest_slope(distortion):
    """Slowest crossing slope of an isolated step, over every toggling comparator (V/s)."""
    return min(crossing.slope for transition in distortion.transitions.values()
               for crossing in transition.crossings)


def distortion_per_eq(time, responses, ctles, echo=print):
    """Peak distortion through each eq setting's CTLE, printing L and N."""
    results = []
    for eq, ctle in enumerate(ctles):
        found = peak_distortion(from_channel(time, responses, ctle))
        if echo:
            echo(f"eq {eq}: {found.summary()}")
        results.append(found)
    return results
