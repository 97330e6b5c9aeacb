"""Eye, sampling margins and energy of the lane from its waveforms."""

import math
from dataclasses import dataclass

import numpy as np

UI = 125e-12

# Alignment costs, in UI of timing error for a matched toggle
GLITCH_COST = 1.0
MISSING_COST = 20.0
MIN_ALIGNED = 0.5
PHASES = 16


class MeasurementError(RuntimeError):
    pass


# Crossings

def crossing_edges(time, wave, level):
    """Times where wave crosses level, linearly interpolated, and whether each rises."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasurementError("time and wave must be one-dimensional and of equal length")
    above = wave >= level
    at = np.flatnonzero(above[1:] != above[:-1])
    before, after = wave[at], wave[at + 1]
    fraction = (level - before) / (after - before)
    return time[at] + fraction * (time[at + 1] - time[at]), above[at + 1]


def crossings(time, wave, level, direction=0):
    """Crossing times of level, rising only for direction +1, falling only for -1."""
    times, rising = crossing_edges(time, wave, level)
    if direction > 0:
        return times[rising]
    if direction < 0:
        return times[~rising]
    return times


def check_window(time, window):
    start, stop = window
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g}..{stop:.4g} s is not inside the record "
                               f"{time[0]:.4g}..{time[-1]:.4g} s")


def edges_in(time, wave, level, window):
    check_window(np.asarray(time, float), window)
    times, rising = crossing_edges(time, wave, level)
    keep = (times >= window[0]) & (times <= window[1])
    return times[keep], rising[keep]


# Symbol clock

def toggle_masks(states, start):
    """Comparators toggled by each symbol, as a 3-bit mask."""
    return [state ^ previous for previous, state in zip([start] + list(states), states)]


def symbol_clock(events, states, start, ui):
    """Nominal transition time of symbol 0, fitted to the crossings.

    events holds (time, comparator, rising). Each trial phase puts every
    crossing in a whole-UI slot, and the slot offset that gives the most
    crossings a toggle of their own comparator and direction wins.
    """
    if not events:
        raise MeasurementError("no comparator crossings in the window")
    masks = toggle_masks(states, start)
    groups = []
    for comparator in range(3):
        for rising in (False, True):
            times = np.array([t for t, owner, edge in events if owner == comparator and bool(edge) == rising])
            expected = np.array([k for k, mask in enumerate(masks) if mask >> comparator & 1 and
                                 bool(states[k] >> comparator & 1) == rising], dtype=int)
            groups.append((times, expected))

    best = (-1, 0, 0.0, 0)
    for phase in np.arange(PHASES) * ui / PHASES:
        offsets = np.concatenate([(expected[None, :] - np.rint((times[:, None] - phase) / ui)).ravel()
                                  for times, expected in groups]).astype(int)
        if not offsets.size:
            continue
        values, counts = np.unique(offsets, return_counts=True)
        order = np.argsort(counts)[::-1]
        runner_up = counts[order[1]] if len(order) > 1 else 0
        if counts[order[0]] > best[0]:
            best = (counts[order[0]], runner_up, phase, values[order[0]])

    votes, runner_up, phase, offset = best
    if votes < MIN_ALIGNED * len(events):
        raise MeasurementError("the crossings do not follow the sent state sequence")
    if runner_up == votes:
        raise MeasurementError("the crossings fit the sent sequence at two offsets")

    # Centre the clock on the crossings that fit
    residuals = []
    for times, expected in groups:
        slots = np.rint((times - phase) / ui).astype(int)
        fits = np.isin(slots + offset, expected)
        residuals += list(times[fits] - (phase + slots[fits] * ui))
    return phase + float(np.mean(residuals)) - offset * ui


# Alignment of one comparator

def match_toggles(times, rising, wanted, nominal, required, ui):
    """Match crossings to expected toggles in time order.

    Returns the crossing index of each toggle (-1 when missing) and a mask of
    the crossings that no toggle explains.
    """
    toggles, count = len(wanted), len(times)
    # Plain lists and floats, because numpy scalar indexing made this loop most
    # of the model's Python time. The arithmetic and its order are unchanged.
    times, nominal = [float(value) for value in times], [float(value) for value in nominal]
    rising, wanted = [bool(value) for value in rising], [bool(value) for value in wanted]
    skip = [MISSING_COST if value else 0.0 for value in required]
    ui = float(ui)
    cost = [[math.inf] * (count + 1) for _ in range(toggles + 1)]
    move = [[0] * (count + 1) for _ in range(toggles + 1)]
    cost[0][0] = 0.0
    for i in range(toggles + 1):
        row, below = cost[i], cost[i + 1] if i < toggles else None
        moves, moves_below = move[i], move[i + 1] if i < toggles else None
        for j in range(count + 1):
            here = row[j]
            if i < toggles:
                skipped = here + skip[i]
                if skipped < below[j]:
                    below[j], moves_below[j] = skipped, 1
            if j < count:
                extra = here + GLITCH_COST
                if extra < row[j + 1]:
                    row[j + 1], moves[j + 1] = extra, 2
            if i < toggles and j < count and rising[j] == wanted[i]:
                paired = here + abs(times[j] - nominal[i]) / ui
                if paired < below[j + 1]:
                    below[j + 1], moves_below[j + 1] = paired, 3

    matched = np.full(toggles, -1)
    unexplained = np.zeros(count, dtype=bool)
    i, j = toggles, count
    while i or j:
        step = move[i][j]
        if step == 3:
            i, j = i - 1, j - 1
            matched[i] = j
        elif step == 1:
            i -= 1
        else:
            j -= 1
            unexplained[j] = True
    return matched, unexplained


# Transitions per symbol

@dataclass
class Transitions:
    symbols: range
    first: np.ndarray
    latest: np.ndarray
    glitches: int
    missing: int

    @property
    def settle(self):
        """L_k, latest less first transition of each measured symbol."""
        return self.latest - self.first[:-1]

    @property
    def spacing(self):
        """N_k, next symbol's first transition less this one's."""
        return np.diff(self.first)


def comparator_transitions(time, outputs, vdd, states, start, symbols, window, ui=UI):
    """First and latest comparator transition of every symbol in symbols.

    outputs are the ab, bc and ca comparator outputs, high when the comparator
    bit is 1. states[k] is the state sent by symbol k and start the state held
    before symbol 0. The first transition of symbols.stop is found as well,
    so states must reach it. A missing toggle sets that symbol's latest (or
    first) transition to infinity.
    """
    time = np.asarray(time, float)
    states = list(states)
    first_symbol, last_symbol = symbols.start, symbols.stop
    if len(outputs) != 3:
        raise MeasurementError("three comparator outputs are needed, ab, bc and ca")
    if not 0 <= first_symbol < last_symbol < len(states):
        raise MeasurementError(f"symbols {first_symbol}..{last_symbol} do not fit {len(states)} sent states")

    found = [edges_in(time, wave, vdd / 2, window) for wave in outputs]
    events = [(t, comparator, rising) for comparator, (times, edges) in enumerate(found)
              for t, rising in zip(times, edges)]
    nominal = symbol_clock(events, states, start, ui) + ui * np.arange(len(states))

    masks = toggle_masks(states, start)
    span = range(first_symbol, last_symbol + 1)
    hits = {k: [] for k in span}
    incomplete = set()
    extras = []
    for comparator, (times, rising) in enumerate(found):
        toggled = [k for k, mask in enumerate(masks) if mask >> comparator & 1 and
                   (first_symbol <= k < last_symbol or
                    window[0] - 2 * ui <= nominal[k] <= window[1] + 2 * ui)]
        wanted = [states[k] >> comparator & 1 for k in toggled]
        required = [first_symbol <= k < last_symbol for k in toggled]
        matched, unexplained = match_toggles(times, rising, wanted, nominal[toggled],
                                             required, ui)
        for k, index in zip(toggled, matched):
            if index >= 0 and k in span:
                hits[k].append(times[index])
            elif index < 0 and first_symbol <= k < last_symbol:
                incomplete.add(k)
        extras.append(times[unexplained])

    missing = sum(bin(masks[k]).count("1") - len(hits[k]) for k in incomplete)
    first = np.array([min(hits[k], default=math.inf) for k in span])
    if not hits[last_symbol]:
        missing += 1

    latest = np.array([max(hits[k], default=math.inf) for k in span[:-1]])
    latest[np.array([k - first_symbol for k in incomplete], dtype=int)] = math.inf

    # Glitches
    glitches = 0
    for times in extras:
        owned = 0
        for t in times:
            owner = glitch_owner(first, t)
            if owner is not None:
                latest[owner] = max(latest[owner], t)
                owned += 1
        glitches += (owned + 1) // 2
    return Transitions(symbols, first, latest, glitches, missing)


def glitch_owner(first, t):
    """Index of the measured symbol whose span holds t, or None."""
    started = np.flatnonzero(first <= t)
    if not started.size or started[-1] >= len(first) - 1:
        return None
    return int(started[-1])


# Eye

def eye_width(transitions):
    """min N_k - max L_k in seconds, minus infinity when a toggle is missing."""
    if transitions.missing:
        return -math.inf
    return float(np.min(transitions.spacing) - np.max(transitions.settle))


def eye_ps(transitions):
    return eye_width(transitions) * 1e12


def eye_ui(transitions, ui=UI):
    return eye_width(transitions) / ui


# Sampling margins

@dataclass
class Margins:
    setup_ps: float
    hold_ps: float
    edges: np.ndarray


def sampling_edges(time, clock, vdd, window):
    """Rising crossings of the sampler clock at vdd/2 inside the window."""
    times, rising = edges_in(time, clock, vdd / 2, window)
    return times[rising]


def sampling_margins(transitions, edges):
    """Worst setup and hold of the sampling edges against the measured symbols.

    Each symbol takes the first edge after its own first transition and after
    the edge of the symbol before. Margins are minus infinity when a toggle is
    missing, and a symbol left without an edge raises.
    """
    edges = np.sort(np.asarray(edges, float))
    count = len(transitions.latest)
    if transitions.missing:
        return Margins(-math.inf, -math.inf, np.full(count, math.nan))

    taken = np.empty(count)
    previous = -math.inf
    for index in range(count):
        after = edges[(edges > transitions.first[index]) & (edges > previous)]
        if not after.size:
            symbol = transitions.symbols.start + index
            raise MeasurementError(f"no sampling edge after the first transition of symbol {symbol}")
        taken[index] = previous = after[0]

    setup = taken - transitions.latest
    hold = transitions.first[1:] - taken
    return Margins(float(np.min(setup)) * 1e12, float(np.min(hold)) * 1e12, taken)


# Clock swings

def swings(time, wave, low, high):
    """Each excursion of wave from one rail band to the other or back.

    Returns [(time, kind)], kind 'rise', 'fall', 'partial rise' (left the low
    band and fell back) or 'partial fall', timed at the middle of low and high
    for a whole swing and at the return for a partial one. A wave that ends
    between the bands adds 'unfinished' at its last sample.
    """
    time, wave = sampled_wave(time, wave)
    if not low < high:
        raise MeasurementError(f"the low band edge {low:.3g} is not below the high one {high:.3g}")
    band = np.where(wave <= low, -1, np.where(wave >= high, 1, 0))
    middle = (low + high) / 2
    found, rail, left = [], int(band[0]), None
    for index in range(1, band.size):
        if band[index] == band[index - 1]:
            continue
        if band[index] != 0 and rail == 0:
            rail = band[index]
        elif band[index] != 0 and band[index] != rail:
            start = left if left is not None else index - 1
            at = crossings(time[start:index + 1], wave[start:index + 1], middle)[0]
            found.append((at, "rise" if band[index] > 0 else "fall"))
            rail = band[index]
        elif band[index] != 0:
            found.append((time[index], "partial rise" if rail < 0 else "partial fall"))
        if band[index] == 0:
            left = index - 1
        elif band[index - 1] != 0:
            left = None
    if band[-1] == 0 and rail != 0:
        found.append((time[-1], "unfinished"))
    return found


def sampled_wave(time, wave):
    """time and wave as arrays, checked to be one record of two samples or more."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and wave must be one-dimensional, of equal length and longer than one sample")
    return time, wave


def longest_between(time, wave, low, high):
    """Longest continuous time that wave spends strictly between low and high, in seconds."""
    time, wave = sampled_wave(time, wave)
    inside = (wave > low) & (wave < high)
    longest, index = 0.0, 0
    while index < wave.size:
        if not inside[index]:
            index += 1
            continue
        end = index
        while end + 1 < wave.size and inside[end + 1]:
            end += 1
        begin = time[0] if index == 0 else band_exit(time, wave, low, high, index, index - 1)
        finish = time[-1] if end == wave.size - 1 else band_exit(time, wave, low, high, end, end + 1)
        longest = max(longest, finish - begin)
        index = end + 1
    return longest


def band_exit(time, wave, low, high, inside, outside):
    """Where the wave crosses the band edge between an inside and an outside sample."""
    level = low if wave[outside] <= low else high
    fraction = (level - wave[inside]) / (wave[outside] - wave[inside])
    return time[inside] + fraction * (time[outside] - time[inside])


# Energy

def supply_charge(time, current, window):
    """Charge delivered by a supply over the window, in coulombs.

    current is ngspice's i(vsource), which is negative while the source
    delivers, so the integral is negated.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    check_window(time, window)
    start, stop = window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return -float(np.trapezoid(np.interp(points, time, current), points))


def energy_per_bit(time, current, vdd, window, bits):
    """Supply energy over the window per bit carried, in pJ/bit."""
    if bits <= 0:
        raise MeasurementError(f"{bits} bits carried")
    charge = supply_charge(time, current, window)
    if charge <= 0:
        raise MeasurementError(f"the supply delivered {charge:.3g} C, so its current sign is wrong")
    return charge * vdd / bits * 1e12


# Trip levels

def trip_input(sweep, output, level):
    """The swept input at which output crosses level, linearly interpolated.

    The output of a DC sweep of an inverter must cross level exactly once;
    none, several, unequal or non-finite arrays raise.
    """
    sweep, output = sampled_wave(sweep, output)
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise MeasurementError("the sweep or its output is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError("the sweep does not rise")
    above = output > level
    at = np.flatnonzero(above[1:] != above[:-1])
    if at.size != 1:
        raise MeasurementError(f"the output crosses {level:.4g} V {at.size} times over the sweep, not once")
    at = int(at[0])
    fraction = (level - output[at]) / (output[at + 1] - output[at])
    return float(sweep[at] + fraction * (sweep[at + 1] - sweep[at]))


def root_sum_square(contributions):
    """Root-sum-square of each device's own shift of a figure, {device: shift} or a list of shifts."""
    values = list(contributions.values()) if isinstance(contributions, dict) else list(contributions)
    if not values:
        raise MeasurementError("no shifts to take the root-sum-square of")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"a shift is not finite: {values}")
    return math.sqrt(sum(value * value for value in values))


def margin_sigma(nominal, shifted):
    """Sigma of a margin from its nominal value and its value with each device shifted by its own sigma.

    shifted maps each device to the margin with that device alone shifted;
    the sigma is the root-sum-square of the changes.
    """
    if not math.isfinite(nominal):
        raise MeasurementError(f"the nominal margin is not finite ({nominal})")
    if not shifted:
        raise MeasurementError("no device was shifted")
    return root_sum_square({device: value - nominal for device, value in shifted.items()})


def levels_at(time, wave, times):
    """The wave's level at each of times, linearly interpolated; a time outside the record raises."""
    time, wave = sampled_wave(time, wave)
    times = np.asarray(times, float)
    if times.ndim != 1 or not times.size:
        raise MeasurementError("no times to read the wave at")
    if not (np.all(np.isfinite(times)) and np.all(times >= time[0]) and np.all(times <= time[-1])):
        raise MeasurementError(f"a time is outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    return [float(value) for value in np.interp(times, time, wave)]


def lowest_restored(time, dyn, releases):
    """(index, level) of the release at which dyn is lowest: the least level a reset restored dyn to.

    releases are the times at which the reset ends (pre_n back through vdd/2).
    """
    levels = levels_at(time, dyn, releases)
    index = int(np.argmin(levels))
    return index, levels[index]


def balance_level(sweep, current, above):
    """The first swept level above a given one where current falls through zero.

    current is what a forced node takes from its source at each level,
    positive while the circuit pulls the node down. Where it turns negative
    the circuit holds the node up on its own: the balance of a keeper
    against a pull-down. None found, or arrays that do not match, raise.
    """
    sweep, current = sampled_wave(sweep, current)
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(current))):
        raise MeasurementError("the sweep or the current is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError("the sweep does not rise")
    # samples of exactly zero current are left out, so a fall through a zero sample counts once and a
    # current that only reaches zero at the end of the sweep counts as none
    sweep, current = sweep[current != 0], current[current != 0]
    falls = np.flatnonzero((current[:-1] > 0) & (current[1:] < 0) & (sweep[1:] > above))
    if not falls.size:
        raise MeasurementError(f"the current does not fall through zero above {above:.4g} V")
    at = int(falls[0])
    fraction = current[at] / (current[at] - current[at + 1])
    return float(sweep[at] + fraction * (sweep[at + 1] - sweep[at]))
