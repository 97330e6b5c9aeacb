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


def margins(settle, spacing, clock, terms):
    """Setup, hold and catch margins at every code, and the codes that stall the clock.

    settle is L and spacing N, both relative to the first transition.
    """
    # a failing pattern comes as L = +inf or N = -inf, and fails every code
    if settle != math.inf:
        settle = check_time("L", settle, 0, 1e-9)
    if spacing != -math.inf:
        spacing = check_time("N", spacing, -1e-9, 1e-9)
    taken = terms.total()
    edge = clock.sampling_edge()
    stall = clock.release() > spacing + clock.pulse_delay + clock.pulse_width - clock.set_time
    return Margins(edge - settle - taken, spacing - edge - taken, spacing - clock.catch() - terms.catch_total(),
                   stall)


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


def pass_table(distortions, clock, terms):
    """One list of 64 outcomes ("pass", "fail" or "stall") for each eq setting.

    distortions holds each eq's peak-distortion result (with settle and
    spacing in seconds, and glitches). A glitching eq fails at every code
    that does not stall.
    """
    if len(distortions) != EQ_SETTINGS:
        raise BudgetError(f"the pass table needs {EQ_SETTINGS} eq settings, not {len(distortions)}")
    table = []
    for found in distortions:
        row = outcomes(margins(found.settle, found.spacing, clock, terms))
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
    values = {"setup_model": setup_model, "hold_model": hold_model, "setup_lane": setup_lane, "hold_lane": hold_lane}
    bad = [name for name, value in values.items()
           if value is None or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value)]
    if bad:
        raise BudgetError(f"model agreement needs finite margins: {', '.join(bad)} missing or not finite")
    if setup_lane == 0 or hold_lane == 0:
        raise BudgetError("a lane margin of zero leaves the agreement undefined")
    return 100 * max(abs(setup_model - setup_lane) / abs(setup_lane), abs(hold_model - hold_lane) / abs(hold_lane))
