"""Peak-distortion timing of the three comparators, relative to each symbol's first crossing."""

import math
from dataclasses import dataclass, field, replace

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
    A CTLE that limits does not superpose, so then the waves are the pads'
    and after holds the CTLE, which is applied to each summed signal.
    """
    time: np.ndarray
    waves: np.ndarray
    ui: float = UI
    start: float = PULSE_START
    gain: float = 1.0
    after: object = None
    # summed signals by state sequence, kept for the next caller of the same pulses
    sums: dict = field(default_factory=dict, repr=False, compare=False)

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
            linear = ctle is not None and not ctle.limited
            waves[driven, read] = ctle.filter(time, wave, settled=False) if linear else wave
    if ctle is not None and ctle.limited:
        return Pulses(time, waves, ui, start, ctle.gain, ctle)
    return Pulses(time, waves, ui, start, ctle.gain if ctle is not None else 1.0)


# crossings of a block of envelopes

def first_crossings(time, waves):
    """First time each wave (last axis) reaches zero from below, with its slope there (V/s).

    A wave that starts at or above zero, or never reaches it, gives nan.
    """
    above = waves >= 0
    index = np.argmax(above, axis=-1)
    valid = above.any(axis=-1) & ~above[..., 0]
    index = np.where(valid, index, 1)
    after = np.take_along_axis(waves, index[..., None], -1)[..., 0]
    before = np.take_along_axis(waves, index[..., None] - 1, -1)[..., 0]
    step = time[1] - time[0]
    rise = np.where(valid, after - before, 1.0)
    crossed = time[index - 1] + step * -before / rise
    return np.where(valid, crossed, np.nan), np.where(valid, rise / step, np.nan)


def crossing_count(waves):
    below = waves < 0
    return np.count_nonzero(below[..., 1:] != below[..., :-1], axis=-1)


def last_crossings(time, waves):
    """Last time each wave rises through zero and stays there, with its slope; nan where it ends below zero."""
    below = waves < 0
    index = waves.shape[-1] - 1 - np.argmax(below[..., ::-1], axis=-1)
    valid = below.any(axis=-1) & ~below[..., -1]
    index = np.where(valid, index, 0)
    before = np.take_along_axis(waves, index[..., None], -1)[..., 0]
    after = np.take_along_axis(waves, index[..., None] + 1, -1)[..., 0]
    step = time[1] - time[0]
    rise = np.where(valid, after - before, 1.0)
    crossed = time[index] + step * -before / rise
    return np.where(valid, crossed, np.nan), np.where(valid, rise / step, np.nan)


# peak distortion

# Five states before the cursor: at tt, L and N moved by 0.5 ps or less from
# five to seven, and every further state costs four times the run time.
HISTORY = 5
FOLLOWING = 2

# blocks of 4^6 sequences that share their first states
BLOCK_DEPTH = 6


@dataclass
class Crossing:
    """One toggling comparator of one transition, earliest and latest over its histories."""
    comparator: int
    rising: bool
    earliest: float
    latest: float


@dataclass
class Transition:
    previous: int
    state: int
    crossings: list
    glitches: list
    settle: float


@dataclass
class Histories:
    """Every enumerated sequence with its own crossings, times in s and slopes in V/s.

    states[:, history] is the cursor state, so states[:, history - 1] is the
    one before it and states[:, history + 1] the next. A sequence whose
    toggling pair does not cross inside its UI has nan crossings. first is
    the first crossing of the early envelopes and first_late that of the late
    ones, which N takes. one_edge
    marks sequences whose first and latest crossings are the single crossing
    of one pair in both envelopes, which the error-rate estimate counts as
    one edge.
    """
    states: np.ndarray
    history: int
    first: np.ndarray
    first_late: np.ndarray
    latest: np.ndarray
    next_first: np.ndarray
    first_slope: np.ndarray
    latest_slope: np.ndarray
    next_slope: np.ndarray
    glitching: np.ndarray
    one_edge: np.ndarray

    @property
    def failing(self):
        crossings = np.stack([self.first, self.first_late, self.latest, self.next_first])
        return self.glitching | ~np.all(np.isfinite(crossings), axis=0)

    @property
    def settle(self):
        return np.where(self.failing, math.inf, self.latest - self.first)

    @property
    def spacing(self):
        return np.where(self.failing, -math.inf, self.next_first - self.first_late)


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
    histories: Histories | None = None
    far_tail: float = 0.0

    @property
    def eye(self):
        return -math.inf if self.glitches else self.spacing - self.settle

    def summary(self):
        text = (f"L {self.settle * 1e12:.1f} ps ({describe(*self.worst_settle)}), "
                f"N {self.spacing * 1e12:.1f} ps ({describe(*self.worst_spacing)}), "
                f"eye {self.eye * 1e12:.1f} ps")
        if self.histories is not None:
            text += f", {len(self.histories.states)} sequences, far tail up to {self.far_tail * 1e3:.1f} mV"
        if self.glitches:
            text += f", {len(self.glitches)} glitching pairs, so the pattern fails"
        return text


def describe(*states):
    return " to ".join(f"{state:03b}" for state in states)


def bits(state):
    return [(state >> comparator) & 1 for comparator in range(3)]


def sequences(history=HISTORY, following=FOLLOWING):
    """Every legal run of history + 1 + following states, as indices into STATES."""
    successor_index = np.array([[STATES.index(after) for after in successors(state)] for state in STATES])
    runs = np.arange(len(STATES))[:, None]
    for _ in range(history + following):
        after = successor_index[runs[:, -1]]
        runs = np.concatenate([np.repeat(runs, after.shape[1], axis=0), after.reshape(-1, 1)], axis=1)
    return runs


def peak_distortion(pulses, history=HISTORY):
    """L and N over every legal history, each sequence's crossings taken from that one sequence.

    We enumerate every legal sequence of history states before the cursor,
    the cursor and two states after it, superpose the pulse responses for it,
    and take its first crossing, latest crossing and next first crossing from
    that same sum. L is the largest latest less first over the sequences, and
    N the smallest next first less first, so ISI that moves a symbol's first
    and latest crossings together is counted once, as in the lane, whose
    clock comes from that first crossing. The sums need pulses through a
    linear CTLE.

    The UIs before the enumerated history (and any after it that reach the
    window) are bounded per comparator and time sample by the sum of each
    UI's largest magnitude over the states. The early envelope adds that sum
    towards each pair's new level and the late envelope takes it away. L
    takes the first crossing from the early envelopes and the latest from the
    late ones. N takes this symbol's first crossing from the late envelopes
    and the next symbol's from the early ones. A pair that keeps its bit
    glitches if its late envelope reaches zero. So L is an upper bound and N
    a lower bound over all histories, and without a far tail both are exact.
    """
    if pulses.after is not None:
        raise DistortionError("peak distortion superposes pulses, so it needs a linear CTLE")
    if history < 1:
        raise DistortionError(f"the history must hold at least the state before the cursor, not {history}")
    time, per_ui, ui = pulses.time, pulses.per_ui, pulses.ui
    count = len(time)
    transitions_list = [(previous, state) for previous in STATES for state in successors(previous)]
    reach = range(-(count // per_ui) - 1, count // per_ui + 2)
    levels = np.array([[1 if bit else -1 for bit in bits(state)] for state in STATES], np.float32)

    # window centre from the crossings of isolated steps
    centres = []
    for previous, state in transitions_list:
        for comparator in range(3):
            if bits(previous)[comparator] == bits(state)[comparator]:
                continue
            step = sum(pulses.contribution(previous if m < 0 else state, comparator, m) for m in reach)
            sign = 1 if bits(state)[comparator] else -1
            above = np.flatnonzero(sign * step >= 0)
            if sign * step[0] >= 0 or not above.size:
                raise DistortionError(f"comparator {PAIR_NAMES[comparator]} never crosses in "
                                      f"{describe(previous, state)} even without ISI")
            centres.append(time[above[0]])
    centre = int(round((np.mean(centres) - time[0]) / pulses.step))
    low = centre - per_ui // 2
    high = low + 2 * per_ui
    if low < 1 or high > count:
        raise DistortionError("the pulse record does not hold the two UIs around the crossings")
    span = time[low:high]

    # enumerated positions and the far tail
    positions = range(-history, FOLLOWING + 1)
    contributions = np.array([[[pulses.contribution(state, comparator, m)[low:high] for comparator in range(3)]
                               for state in STATES] for m in positions], np.float32)
    far_tail = np.zeros((3, 2 * per_ui), np.float32)
    for m in reach:
        if m in positions or not low - count < m * per_ui < high:
            continue
        for comparator in range(3):
            options = np.array([pulses.contribution(state, comparator, m)[low:high] for state in STATES])
            far_tail[comparator] += np.abs(options).max(axis=0)

    runs = sequences(history)
    block = 4 ** min(runs.shape[1] - 1, BLOCK_DEPTH)
    cursor = history
    results = {name: np.empty((len(runs), 3)) for name in ("early", "early_slope", "late", "late_slope",
                                                           "first_late", "first_late_slope", "next", "next_slope")}
    glitch_pairs = np.zeros((len(runs), 3), bool)
    single = np.zeros((len(runs), 3), bool)
    for start in range(0, len(runs), block):
        chunk = runs[start:start + block]
        signal = superpose(contributions, chunk)

        # this symbol in the first UI of the span, the next in the second
        rows = slice(start, start + len(chunk))
        signed = levels[chunk[:, cursor]][:, :, None] * signal[..., :per_ui]
        early, late = signed + far_tail[:, :per_ui], signed - far_tail[:, :per_ui]
        results["early"][rows], results["early_slope"][rows] = first_crossings(span[:per_ui], early)
        results["late"][rows], results["late_slope"][rows] = last_crossings(span[:per_ui], late)
        results["first_late"][rows], results["first_late_slope"][rows] = first_crossings(span[:per_ui], late)
        single[rows] = (crossing_count(early) == 1) & (crossing_count(late) == 1)
        holding = levels[chunk[:, cursor - 1]] == levels[chunk[:, cursor]]
        glitch_pairs[rows] = holding & np.any(late <= 0, axis=-1)
        next_early = levels[chunk[:, cursor + 1]][:, :, None] * signal[..., per_ui:] + far_tail[:, per_ui:]
        results["next"][rows], results["next_slope"][rows] = first_crossings(span[per_ui:], next_early)

    # each symbol's crossings from its toggling pairs
    toggles = levels[runs[:, cursor - 1]] != levels[runs[:, cursor]]
    next_toggles = levels[runs[:, cursor]] != levels[runs[:, cursor + 1]]
    first, first_slope, first_pair = pick(results["early"], results["early_slope"], toggles, earliest=True)
    first_late, _, _ = pick(results["first_late"], results["first_late_slope"], toggles, earliest=True)
    latest, latest_slope, latest_pair = pick(results["late"], results["late_slope"], toggles, earliest=False)
    next_first, next_slope, _ = pick(results["next"], results["next_slope"], next_toggles, earliest=True)
    histories = Histories(np.array(STATES)[runs], history, first, first_late, latest, next_first, first_slope,
                          latest_slope,
                          next_slope, glitch_pairs.any(axis=1),
                          (first_pair == latest_pair) & single[np.arange(len(runs)), first_pair])
    return summarise(histories, results, toggles, glitch_pairs, ui, pulses.gain, float(far_tail.max()))


def superpose(contributions, chunk):
    """Signals of a block of sequences that share all but their last few states.

    The block is summed as a tree, each level adding one position to four
    copies of the level above, which costs about a third more than the last
    level alone instead of one pass a position.
    """
    positions = contributions.shape[0]
    shared = positions - round(math.log(len(chunk), 4))
    signal = sum(contributions[position, chunk[0, position]] for position in range(shared))[None]
    for position in range(shared, positions):
        states = chunk[::4 ** (positions - 1 - position), position]
        added = contributions[position, states].reshape(len(signal), 4, *signal.shape[1:])
        signal = (signal[:, None] + added).reshape(len(states), *signal.shape[1:])
    return signal


def pick(times, slopes, toggles, earliest):
    """The earliest (or latest) crossing over the toggling pairs of each sequence, its slope and its pair.

    A toggling pair that does not cross makes the sequence's result nan.
    """
    fill = math.inf if earliest else -math.inf
    candidates = np.where(toggles, times, fill)
    missing = np.any(toggles & np.isnan(times), axis=1)
    candidates = np.where(np.isnan(candidates), fill, candidates)
    index = np.argmin(candidates, axis=1) if earliest else np.argmax(candidates, axis=1)
    rows = np.arange(len(times))
    return (np.where(missing, np.nan, times[rows, index]), np.where(missing, np.nan, slopes[rows, index]),
            index.astype(np.int8))


def summarise(histories, results, toggles, glitch_pairs, ui, gain, far_tail):
    states, cursor = histories.states, histories.history
    settle, spacing = histories.settle, histories.spacing
    transitions, glitches = {}, []
    for previous in STATES:
        for state in successors(previous):
            rows = (states[:, cursor - 1] == previous) & (states[:, cursor] == state)
            crossings = []
            for comparator in np.flatnonzero(toggles[rows][0]):
                early, late = results["early"][rows, comparator], results["late"][rows, comparator]
                crossings.append(Crossing(int(comparator), bool(bits(state)[comparator]),
                                          -math.inf if np.any(np.isnan(early)) else float(early.min()),
                                          math.inf if np.any(np.isnan(late)) else float(late.max())))
            glitching = [int(comparator) for comparator in np.flatnonzero(glitch_pairs[rows].any(axis=0))]
            glitches += [(previous, state, comparator) for comparator in glitching]
            transitions[previous, state] = Transition(previous, state, crossings, glitching,
                                                      float(settle[rows].max()))
    worst_settle, worst_spacing = int(np.argmax(settle)), int(np.argmin(spacing))
    return Distortion(transitions, ui, float(settle[worst_settle]), float(spacing[worst_spacing]),
                      tuple(int(state) for state in states[worst_settle]),
                      tuple(int(state) for state in states[worst_spacing]), glitches, gain, histories, far_tail)


def distortion_per_eq(time, responses, ctles, echo=print, laws=None):
    """Peak distortion through each eq setting's CTLE, printing L and N.

    laws are the comparators' delay laws, one an eq setting, whose pole
    goes into the pulses behind the CTLE. A limiting CTLE is taken at small
    signal, because the histories are superposed.
    """
    results = []
    for eq, ctle in enumerate(ctles):
        linear = ctle.small_signal() if ctle.limited else ctle
        pulses = from_channel(time, responses, linear)
        if laws:
            pulses = replace(pulses, waves=laws[eq].stage(time, pulses.waves))
        found = peak_distortion(pulses)
        if echo:
            echo(f"eq {eq}: {found.summary()}")
        results.append(found)
    return results
