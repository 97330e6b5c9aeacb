"""Sampling-edge budget, the pass table the logic trains on, and the error-rate estimate."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.special
import scipy.stats

CODES = 64
EQ_SETTINGS = 4
PASS, FAIL, STALL = "pass", "fail", "stall"
COMPARATOR_BUDGET = 4e-12


class BudgetError(ValueError):
    pass


@dataclass
class Terms:
    """Timing taken off the setup, hold and catch margins, in seconds unless named otherwise.

    comparator_spread: the comparator's delay behind the fitted CTLE varies
    with slope and overdrive. corner.run puts in the spread measured on the
    step records, and the 4 ps budget is the default.
    supply_ripple: 10 mV (V), the supply step of the specification's
    delay-shift row, times the delay's supply sensitivity.
    aperture: 2.5 ps, the sampler's setup plus hold at tt (-5.2 and 7.7 ps
    in the sampler_demux run).
    """
    comparator_spread: float = COMPARATOR_BUDGET
    supply_ripple: float = 0.010
    delay_sensitivity: float = 0.0
    aperture: float = 2.5e-12

    def total(self):
        values = (self.comparator_spread, self.supply_ripple, self.delay_sensitivity, self.aperture)
        if not all(math.isfinite(value) for value in values) or min(values) < 0:
            raise BudgetError(f"budget terms must be finite and not negative: {self}")
        return self.catch_total() + self.aperture

    def catch_total(self):
        """The terms of the catch margin. The one-shot sees `edge`, not the sampler, so no aperture."""
        values = (self.comparator_spread, self.supply_ripple, self.delay_sensitivity)
        if not all(math.isfinite(value) for value in values) or min(values) < 0:
            raise BudgetError(f"budget terms must be finite and not negative: {self}")
        return self.comparator_spread + self.supply_ripple * abs(self.delay_sensitivity)


def check_table(delay_table):
    table = np.asarray(delay_table, float)
    if table.shape != (CODES,):
        raise BudgetError(f"the hold-delay table needs {CODES} delays, not shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BudgetError("a hold-delay table entry is not finite")
    if np.any(table > 1e-9) or np.any(table <= 0):
        raise BudgetError("hold-delay table entries must be in seconds (0 to 1 ns)")
    return table


def check_time(name, value, low=-1e-9, high=1e-9):
    if value is None or not math.isfinite(value) or not low <= value <= high:
        raise BudgetError(f"{name} = {value!r} is not a time in seconds between {low:g} and {high:g}")
    return float(value)


def sampling_edge(delay_table, code0_edge, data_delay):
    """S(k), the sampling edge counted from the symbol's first transition at `out`, for every code.

    code0_edge is first `edge` to dclk at code 0, and data_delay is `edge` to `out`.
    """
    table = check_table(delay_table)
    code0_edge = check_time("code0_edge", code0_edge, 0)
    data_delay = check_time("data_delay", data_delay, 0)
    return code0_edge + table - table[0] - data_delay


def check_points(name, points):
    points = np.array(points, float).reshape(-1, 2) if len(points) else np.empty((0, 2))
    if not len(points) or not np.all(np.isfinite(points)):
        raise BudgetError(f"{name} needs one or more finite (time, shift) points")
    if np.any(np.abs(points) > 1e-9):
        raise BudgetError(f"{name} points must be in seconds")
    return points[np.argsort(points[:, 0], kind="stable")]


@dataclass
class EdgeLaw:
    """How each symbol's sampling edge and data delay move with its own edges and the clock before it (s).

    sample_rise and sample_fall are first `edge` to dclk at code 0 for a single rising or falling toggle,
    and data_rise and data_fall are `edge` to `out` in each direction. second holds points of (spacing
    of the second toggle at `edge`, shift against a single toggle of the same direction), and recovery
    points of (gap from the previous dclk to this first `edge`, shift). Between points a shift is
    interpolated, and outside them it is held at the nearest point.
    """
    sample_rise: float
    sample_fall: float
    data_rise: float
    data_fall: float
    second: np.ndarray
    recovery: np.ndarray

    def __post_init__(self):
        for name in ("sample_rise", "sample_fall", "data_rise", "data_fall"):
            setattr(self, name, check_time(name, getattr(self, name), 0))
        self.second = check_points("second", self.second)
        self.recovery = check_points("recovery", self.recovery)

    def data_delay(self, rising):
        return np.where(rising, self.data_rise, self.data_fall)

    def sample(self, rising, second, gap):
        """First `edge` to dclk at code 0; second is nan for a single toggle."""
        second = np.asarray(second, float)
        shift = np.where(np.isfinite(second), np.interp(np.nan_to_num(second), *self.second.T), 0.0)
        return (np.where(rising, self.sample_rise, self.sample_fall) + shift
                + np.interp(gap, *self.recovery.T))

    def sampling_edges(self, firsts, rising, seconds, delay):
        """dclk of each symbol from its first `edge` time, with delay (t_k - t_0) added.

        delay may be an array of codes, which gives one column per code. The
        symbols go in order, because each gap counts from the dclk before.
        """
        delay = np.asarray(delay, float)
        edges = np.empty((len(firsts),) + delay.shape)
        previous = np.full(delay.shape, -math.inf)
        for index, (first, up, second) in enumerate(zip(firsts, rising, seconds)):
            edges[index] = previous = first + self.sample(up, second, first - previous) + delay
        return edges

    def bounds(self):
        """Earliest and latest first `edge` to dclk at code 0 over every direction, spacing and gap."""
        shifts = [(min(0.0, points[:, 1].min()), max(0.0, points[:, 1].max())) for points in (self.second,
                                                                                            self.recovery)]
        earliest = min(self.sample_rise, self.sample_fall) + sum(low for low, _ in shifts)
        latest = max(self.sample_rise, self.sample_fall) + sum(high for _, high in shifts)
        return earliest, latest


@dataclass
class ClockPath:
    """What the clock-path and delay benches measure at a corner, all in seconds.

    catch_limit and rearm_release are counted from the first `edge` at
    reference_code. Both move with the delay table from code to code, by the
    share of each step that the release follows: the release at code 0
    (release_code0) and at reference_code give that share, and without
    release_code0 it is one.
    """
    delay_table: np.ndarray
    code0_edge: float
    data_delay: float
    catch_limit: float
    rearm_release: float
    reference_code: int
    pulse_delay: float
    pulse_width: float
    set_time: float
    release_code0: float | None = None
    edges: EdgeLaw | None = None

    def __post_init__(self):
        self.delay_table = check_table(self.delay_table)
        for name in ("code0_edge", "data_delay", "catch_limit", "rearm_release", "pulse_delay", "pulse_width",
                     "set_time"):
            setattr(self, name, check_time(name, getattr(self, name), 0))
        if not 0 <= self.reference_code < CODES:
            raise BudgetError(f"reference code {self.reference_code} is outside 0..{CODES - 1}")
        self.release_share = 1.0
        if self.release_code0 is not None:
            self.release_code0 = check_time("release_code0", self.release_code0, 0)
            span = self.delay_table[self.reference_code] - self.delay_table[0]
            if self.reference_code == 0 or span <= 0:
                raise BudgetError("the release share needs a reference code above 0")
            self.release_share = (self.rearm_release - self.release_code0) / span
            if not 0 < self.release_share <= 1.5:
                raise BudgetError(f"the release follows {self.release_share:.2f} of the delay steps, "
                                  "outside 0 to 1.5")

    def moved(self, value):
        return value + self.release_share * (self.delay_table - self.delay_table[self.reference_code])

    def sampling_edge(self):
        return sampling_edge(self.delay_table, self.code0_edge, self.data_delay)

    def delay(self, sampling_edge):
        """t_k - t_0 behind a sampling edge of the nominal law, which counts at `out`."""
        return sampling_edge - self.code0_edge + self.data_delay

    def catch(self):
        return self.moved(self.catch_limit)

    def release(self):
        return self.moved(self.rearm_release)


@dataclass
class Margins:
    setup: np.ndarray
    hold: np.ndarray
    catch: np.ndarray
    stall: np.ndarray


def check_settle(settle):
    # a failing pattern comes as L = +inf, and fails every code
    if np.ndim(settle):
        return np.array([check_settle(value) for value in np.ravel(settle)]).reshape(np.shape(settle))
    return settle if settle == math.inf else check_time("L", settle, 0, 1e-9)


def check_spacing(spacing):
    if np.ndim(spacing):
        return np.array([check_spacing(value) for value in np.ravel(spacing)]).reshape(np.shape(spacing))
    return spacing if spacing == -math.inf else check_time("N", spacing, -1e-9, 1e-9)


def margins(settle, spacing, clock, terms, sampled=None):
    """Setup, hold and catch margins at every code, and the codes that stall the clock.

    settle is L and spacing N, both relative to the first transition. sampled
    gives L and N for setup and hold in its place, each one number or one per
    code, with the per-symbol sampling edge already folded in as its offset
    from the nominal one. Catch and stall follow `edge`, so they keep N.
    """
    settle, spacing = check_settle(settle), check_spacing(spacing)
    sampled_settle, sampled_spacing = (settle, spacing) if sampled is None else (check_settle(sampled[0]),
                                                                                 check_spacing(sampled[1]))
    taken = terms.total()
    edge = clock.sampling_edge()
    stall = clock.release() > spacing + clock.pulse_delay + clock.pulse_width - clock.set_time
    return Margins(edge - sampled_settle - taken, sampled_spacing - edge - taken,
                   spacing - clock.catch() - terms.catch_total(), stall)


def edge_bound(found, clock):
    """L and N of a peak-distortion result with the sampling edge and data delay at their worst.

    The nominal edge takes one data delay for every crossing and the code-0
    edge for every symbol. Setup is bounded by the latest data delay and the
    earliest edge, and hold by the earliest data delay and the latest edge.
    """
    if clock.edges is None:
        return None
    law = clock.edges
    earliest, latest = law.bounds()
    settle = found.settle + max(law.data_rise, law.data_fall) - clock.data_delay + clock.code0_edge - earliest
    spacing = found.spacing + min(law.data_rise, law.data_fall) - clock.data_delay + clock.code0_edge - latest
    return settle, spacing


def outcomes(found):
    result = []
    for setup, hold, catch, stall in zip(found.setup, found.hold, found.catch, found.stall):
        if stall:
            result.append(STALL)
        elif setup > 0 and hold > 0 and catch > 0:
            result.append(PASS)
        else:
            result.append(FAIL)
    return result


def pass_table(distortions, clock, terms, bound=False):
    """One list of 64 outcomes ("pass", "fail" or "stall") for each eq setting.

    distortions holds each eq's peak-distortion result (with settle and
    spacing in seconds, and glitches) or its training-stream timing, whose
    sampled L and N are one per code. With bound, as for peak distortion,
    the clock path's edge law comes in at its worst. A glitching eq fails at
    every code that does not stall.
    """
    if len(distortions) != EQ_SETTINGS:
        raise BudgetError(f"the pass table needs {EQ_SETTINGS} eq settings, not {len(distortions)}")
    table = []
    for found in distortions:
        sampled = edge_bound(found, clock) if bound else getattr(found, "sampled", None)
        row = outcomes(margins(found.settle, found.spacing, clock, terms, sampled))
        if found.glitches:
            row = [STALL if outcome == STALL else FAIL for outcome in row]
        table.append(row)
    return table


def check_pass_table(table):
    if len(table) != EQ_SETTINGS or any(len(row) != CODES for row in table):
        raise BudgetError(f"a pass table is {EQ_SETTINGS} lists of {CODES} outcomes")
    unknown = {outcome for row in table for outcome in row} - {PASS, FAIL, STALL}
    if unknown:
        raise BudgetError(f"unknown outcomes in the pass table: {sorted(unknown)}")


def window(table):
    """The longest run of passing codes over the eq settings (ties to the lower eq) and its centre.

    This is what the calibration does. Returns (eq, first code, last code,
    centre code rounded down); a table with no pass raises.
    """
    check_pass_table(table)
    best = None
    for eq, row in enumerate(table):
        start = None
        for value, outcome in enumerate(list(row) + [FAIL]):
            if outcome == PASS and start is None:
                start = value
            elif outcome != PASS and start is not None:
                length = value - start
                if best is None or length > best[2] - best[1] + 1:
                    best = (eq, start, value - 1)
                start = None
    if best is None:
        raise BudgetError("no code passes at any eq setting, so calibration must fail (cal_fail)")
    eq, first, last = best
    return eq, first, last, (first + last) // 2


# error rate

RANDOM_JITTER = 0.5e-12
INPUT_NOISE = 1.5e-3


def ber_log10(found, clock, terms, code, jitter=RANDOM_JITTER, noise=INPUT_NOISE):
    """Estimated log10 error rate per symbol at one code of one eq setting, over the enumerated histories.

    Every legal successor is taken as equally likely, so every enumerated
    sequence is too, and the estimate is the mean of their error
    probabilities. In each sequence the first, latest and next first crossings
    carry Gaussian random jitter (jitter, s rms) and input noise (noise, V rms
    at the pads, referred to the CTLE output through its DC gain and turned
    into timing through that crossing's own slope). The sampling edge follows
    the first crossing and adds jitter of its own. A first and latest
    crossing that are one pair's single crossing are one edge. A symbol is wrong when its
    latest crossing lands after the sampling edge, or the next first crossing
    before it or before the catch limit, each margin less the budget terms.
    The UIs before the enumerated history stay at their worst case, as in L
    and N, so they act as a fixed shift of every sequence's crossings. A
    glitching eq or a stalling code gives 0, every symbol wrong.
    """
    if not 0 <= code < CODES:
        raise BudgetError(f"code {code} is outside 0..{CODES - 1}")
    histories = getattr(found, "histories", None)
    if histories is None:
        raise BudgetError("the error-rate estimate needs the enumerated histories of peak_distortion")
    found_margins = margins(found.settle, found.spacing, clock, terms)
    if found.glitches or found_margins.stall[code]:
        return 0.0

    # timing spread of each crossing
    spreads = {}
    for name in ("first", "latest", "next"):
        slope = np.abs(np.asarray(getattr(histories, f"{name}_slope"), float))
        usable = ~histories.failing
        if np.any(~(slope[usable] > 0)):
            raise BudgetError(f"a {name} crossing has no slope to turn the input noise into timing")
        with np.errstate(divide="ignore"):
            spreads[name] = np.hypot(jitter, noise * abs(found.gain) / slope)

    # margins of each sequence and the chance that one of them fails
    taken = terms.total()
    with np.errstate(invalid="ignore"):
        settle, spacing = histories.settle, histories.spacing
    # a symbol that crosses once has one edge, so its noise does not open L
    apart = np.where(histories.one_edge, 0.0, spreads["latest"] ** 2 + spreads["first"] ** 2)
    setup = (clock.sampling_edge()[code] - settle - taken) / np.sqrt(apart + jitter ** 2)
    hold = (spacing - clock.sampling_edge()[code] - taken) / np.sqrt(
        spreads["next"] ** 2 + spreads["first"] ** 2 + jitter ** 2)
    catch = (spacing - clock.catch()[code] - terms.catch_total()) / np.hypot(spreads["next"], spreads["first"])
    with np.errstate(invalid="ignore"):
        logs = scipy.special.logsumexp([scipy.stats.norm.logsf(ratio) for ratio in (setup, hold, catch)], axis=0)
    logs = np.where(histories.failing, 0.0, np.minimum(logs, 0.0))
    mean = scipy.special.logsumexp(logs) - math.log(len(logs))
    return float(min(mean, 0.0) / math.log(10))


# model against lane

def margin_model_error_pct(setup_model, hold_model, setup_lane, hold_lane):
    """100 * the larger relative difference of the setup and hold margins, model against lane."""
    check_margins({"setup_model": setup_model, "hold_model": hold_model, "setup_lane": setup_lane,
                   "hold_lane": hold_lane})
    return 100 * max(abs(setup_model - setup_lane) / abs(setup_lane), abs(hold_model - hold_lane) / abs(hold_lane))


def catch_model_error_pct(catch_model, catch_lane):
    """100 * the relative difference of the catch margin, model against lane."""
    check_margins({"catch_model": catch_model, "catch_lane": catch_lane})
    return 100 * abs(catch_model - catch_lane) / abs(catch_lane)


def check_margins(values):
    bad = [name for name, value in values.items()
           if value is None or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value)]
    if bad:
        raise BudgetError(f"model agreement needs finite margins: {', '.join(bad)} missing or not finite")
    if any(value == 0 for name, value in values.items() if name.endswith("_lane")):
        raise BudgetError("a lane margin of zero leaves the agreement undefined")
