"""The comparator's CTLE as a rational transfer function fitted to measured step responses."""

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.optimize
import scipy.signal

from model import measure

AC_START, AC_STOP, AC_POINTS_PER_DECADE = 10e6, 300e9, 50
SMALLEST_STEP = 0.05
SMALLEST_OUTPUT = 5e-3
LARGEST_RESIDUAL = 0.05
LEAD_GRID = 0.05e-12


class CtleError(ValueError):
    pass


@dataclass
class StepRecord:
    """One transient of the comparator: differential input and CTLE output on a uniform grid."""
    time: np.ndarray
    input: np.ndarray
    output: np.ndarray
    edges: np.ndarray = field(default_factory=lambda: np.array([]))
    rising: np.ndarray | None = None
    eq: int | None = None


@dataclass
class Ctle:
    """H(s) = gain (1 + s/wz) / prod(1 + s/wp), with the zero and poles in Hz.

    With a finite limit (V) the degenerated pair's current saturates. The
    pair drives limit tanh(u / limit) into the degeneration, which sets the
    zero and the first pole, and into the loads behind the second pole, so
    the small-signal response is still H(s) while large steps peak less.
    """
    gain: float
    zero: float
    poles: tuple
    limit: float = math.inf

    def __post_init__(self):
        self.poles = tuple(float(pole) for pole in self.poles)
        values = (self.gain, self.zero) + self.poles
        if not all(math.isfinite(value) for value in values) or self.zero <= 0 or min(self.poles, default=1) <= 0:
            raise CtleError(f"not a usable CTLE: gain {self.gain}, zero {self.zero} Hz, poles {self.poles} Hz")
        if not self.limit > 0:
            raise CtleError(f"not a usable CTLE: limit {self.limit} V")
        if self.limited and (len(self.poles) != 2 or self.poles[0] <= self.zero):
            raise CtleError(f"a limiting CTLE needs two poles, the first above the zero, not {self.poles} Hz")

    @property
    def limited(self):
        return math.isfinite(self.limit)

    def small_signal(self):
        return Ctle(self.gain, self.zero, self.poles)

    def system(self):
        numerator = self.gain * np.array([1 / (2 * np.pi * self.zero), 1.0])
        denominator = np.array([1.0])
        for pole in self.poles:
            denominator = np.polymul(denominator, [1 / (2 * np.pi * pole), 1.0])
        return scipy.signal.lti(numerator, denominator)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        value = self.gain * (1 + s / (2 * np.pi * self.zero))
        for pole in self.poles:
            value = value / (1 + s / (2 * np.pi * pole))
        return value

    def filter(self, time, wave, settled=True):
        """The CTLE output for an input on a uniform grid, taken as linear between samples.

        With settled the filter starts in its steady state for the first
        input value, as the comparator does after its operating point.
        """
        time, wave = np.asarray(time, float), np.asarray(wave, float)
        if self.limited:
            return limited_filter(self, time, wave, settled)
        system = self.system()
        numerator, denominator, _ = scipy.signal.cont2discrete((system.num, system.den), time[1] - time[0],
                                                              method="foh")
        numerator = np.atleast_1d(np.squeeze(numerator))
        if not settled:
            return scipy.signal.lfilter(numerator, denominator, wave)
        start = scipy.signal.lfilter_zi(numerator, denominator) * wave[0]
        return scipy.signal.lfilter(numerator, denominator, wave, zi=start)[0]

    def summary(self):
        poles = ", ".join(f"{pole / 1e9:.2f}" for pole in self.poles)
        limit = f", limit {self.limit * 1e3:.0f} mV" if self.limited else ""
        return f"gain {self.gain:.4f}, zero {self.zero / 1e9:.3f} GHz, poles {poles} GHz{limit}"


def limited_filter(ctle, time, wave, settled=True):
    """The limiting CTLE's output for one wave or a stack of waves (last axis time)."""
    stacked = np.atleast_2d(wave)
    result = integrate(time, stacked, *[np.full(len(stacked), value) for value in limited_terms(ctle, time)],
                       settled)
    return result if np.ndim(wave) > 1 else result[0]


def limited_terms(ctle, time):
    """Transconductance, feedback, per-step factors of the degeneration and load, and the limit."""
    step = time[1] - time[0]
    first, output_pole = ctle.poles
    transconductance = ctle.gain * first / ctle.zero
    feedback = (first / ctle.zero - 1) / transconductance
    return (transconductance, feedback, -math.expm1(-2 * np.pi * ctle.zero * step),
            -math.expm1(-2 * np.pi * output_pole * step), ctle.limit)


def integrate(time, stacked, transconductance, feedback, degeneration, load, limit, settled=True):
    """The pair, its degeneration and its loads stepped through each row of stacked, one set of terms a row.

    Each step takes the pair's drive at the middle of the step, with the
    degeneration predicted half a step on, so the small-signal result stays
    within about 1 mV of the exact linear filter at a 0.5 ps grid.
    """
    def drive(difference):
        return limit * np.tanh(transconductance * difference / limit)

    # steady state for the first input, found by bisection on the degeneration
    start = stacked[:, 0]
    if settled:
        low, high = np.minimum(start, 0.0), np.maximum(start, 0.0)
        for _ in range(60):
            middle = (low + high) / 2
            below = middle - feedback * drive(start - middle) < 0
            low, high = np.where(below, middle, low), np.where(below, high, middle)
        source = (low + high) / 2
        current = drive(start - source)
        output = current.copy()
    else:
        source = np.zeros_like(start)
        current = drive(start)
        output = np.zeros_like(start)

    rows = [integrate_row(wave, *terms) for wave, *terms in
            zip(stacked.tolist(), transconductance, feedback, degeneration, load, limit, source, current, output)]
    return np.array(rows)


def integrate_row(wave, transconductance, feedback, degeneration, load, limit, source, current, output):
    # Plain floats, because numpy's overhead on a few values a step costs about 30 times as much.
    gain = transconductance / limit
    half = 0.5 * degeneration
    tanh = math.tanh
    result = [output]
    append = result.append
    previous = wave[0]
    for value in wave[1:]:
        current = limit * tanh(gain * (0.5 * (previous + value) - source - half * (feedback * current - source)))
        source += degeneration * (feedback * current - source)
        output += load * (current - output)
        append(output)
        previous = value
    return result


# fitting

def check_record(record):
    """Raises CtleError unless the record holds at least one clear input step on a uniform grid."""
    name = f"eq {record.eq} " if record.eq is not None else ""
    arrays = [np.asarray(value, float) for value in (record.time, record.input, record.output)]
    time, wave, output = arrays
    if any(array.ndim != 1 for array in arrays) or not len(time) == len(wave) == len(output):
        raise CtleError(f"{name}step record: time, input and output must be 1-D and of equal length, "
                        f"not {[array.shape for array in arrays]}")
    if len(time) < 100:
        raise CtleError(f"{name}step record: {len(time)} points is too short to fit")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise CtleError(f"{name}step record: a value is not finite")
    spacing = np.diff(time)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-3 * spacing.mean():
        raise CtleError(f"{name}step record: the time grid is not uniform and increasing")
    if np.ptp(wave) < SMALLEST_STEP:
        raise CtleError(f"{name}step record: the input moves {np.ptp(wave) * 1e3:.1f} mV, no step to fit")
    if np.ptp(output) < SMALLEST_OUTPUT:
        raise CtleError(f"{name}step record: the output does not move")
    return time, wave, output


@dataclass
class Fit:
    ctle: Ctle
    offset: float
    residual_rms: float
    residual_relative: float
    eq: int | None = None

    def report(self):
        name = f"eq {self.eq}: " if self.eq is not None else ""
        return (f"{name}{self.ctle.summary()}, output offset {self.offset * 1e3:+.2f} mV, "
                f"residual {self.residual_rms * 1e3:.2f} mV rms ({self.residual_relative * 100:.2f}% of the swing)")


def fit_ctle(record, poles=2, echo=print, limiting=True):
    """Least-squares fit of gain, zero and poles to every step of one record jointly.

    A zero and two poles is the form we expect: Rs and Cs give the zero, the
    degenerated pair the first pole and the 2 kOhm loads the second. The
    linear fit then starts a second one with the pair's current limit, which
    the larger steps reach.
    """
    time, wave, output = check_record(record)

    def model(parameters):
        gain, zero, offset, *pole_list = parameters
        ctle = Ctle(gain, zero * 1e9, [pole * 1e9 for pole in pole_list])
        return ctle.filter(time, wave) + offset * 1e-3

    def residual(parameters):
        return model(parameters) - output

    # starting gain from the held levels
    held = np.abs(np.gradient(wave, time)) < 1e-3 * np.max(np.abs(np.gradient(wave, time)))
    gain = float(np.polyfit(wave[held], output[held], 1)[0]) if held.sum() > 10 else np.ptp(output) / np.ptp(wave)

    # a few starting points, because the zero and first pole trade against each other
    lower = [-10.0, 0.05, -500.0] + [0.1] * poles
    upper = [10.0, 100.0, 500.0] + [2000.0] * poles
    best = None
    for zero, first in ((2.0, 8.0), (1.0, 5.0), (4.0, 15.0)):
        start = [gain, zero, 0.0] + [first * 4 ** k for k in range(poles)]
        result = scipy.optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=200)
        if best is None or result.cost < best.cost:
            best = result

    gain, zero, offset, *pole_list = best.x
    ctle = Ctle(gain, zero * 1e9, sorted(pole * 1e9 for pole in pole_list))
    error = best.fun
    if poles == 2 and limiting:
        ctle, offset, error = fit_limit(ctle, offset, time, wave, output)
    rms = float(np.sqrt(np.mean(error ** 2)))
    fit = Fit(ctle, offset * 1e-3, rms, rms / float(np.ptp(output)), record.eq)
    if echo:
        echo(f"CTLE fit {fit.report()}")
    if fit.residual_relative > LARGEST_RESIDUAL:
        raise CtleError(f"the CTLE fit misses the record by {fit.residual_relative * 100:.1f}% of its swing, "
                        f"more than {LARGEST_RESIDUAL * 100:.0f}%")
    return fit


def fit_limit(linear, offset, time, wave, output):
    """Refit gain, zero, poles and offset (mV) with the current limit, from the linear fit.

    The fit runs on a 1 ps grid to halve its cost, and the residual is taken
    on the record's own grid. The limit is fitted as its inverse, so that a
    record with no limiting leaves it at zero, which is the linear filter.
    """
    every = max(1, int(round(1e-12 / (time[1] - time[0]))))
    coarse_time, coarse_wave, coarse_output = time[::every], wave[::every], output[::every]

    def build(parameters):
        gain, zero, ratio, second, inverse = parameters[:5]
        return Ctle(gain, zero * 1e9, (zero * ratio * 1e9, second * 1e9), 1 / inverse if inverse > 0 else math.inf)

    def outputs(sets):
        ctles = [build(parameters) for parameters in sets]
        terms = np.array([limited_terms(ctle, coarse_time) for ctle in ctles]).T
        stacked = np.broadcast_to(coarse_wave, (len(sets), len(coarse_wave)))
        offsets = np.array([parameters[5] for parameters in sets])[:, None] * 1e-3
        return integrate(coarse_time, stacked, *terms) + offsets - coarse_output

    def residual(parameters):
        return outputs([parameters])[0]

    # every column of the Jacobian in one pass, because each pass is a loop over time
    def jacobian(parameters):
        steps = 1e-6 * np.maximum(np.abs(parameters), 1e-3)
        steps = np.where(parameters + steps > upper, -steps, steps)
        sets = [parameters] + [parameters + np.eye(len(parameters))[k] * steps[k] for k in range(len(parameters))]
        errors = outputs(sets)
        return ((errors[1:] - errors[0]) / steps[:, None]).T

    first, second = linear.poles
    lower = np.array([0.01, 0.05, 1.01, 1.0, 0.0, -500.0])
    upper = np.array([10.0, 100.0, 100.0, 2000.0, 100.0, 500.0])
    start = np.clip([linear.gain, linear.zero / 1e9, first / linear.zero, second / 1e9, 1.0, offset], lower, upper)
    result = scipy.optimize.least_squares(residual, start, jac=jacobian, bounds=(lower, upper), x_scale="jac",
                                          max_nfev=60)
    best = result.x
    error = build(best).filter(time, wave) + best[5] * 1e-3 - output
    linear_error = linear.filter(time, wave) + offset * 1e-3 - output
    if np.mean(error ** 2) >= np.mean(linear_error ** 2):
        return linear, offset, linear_error
    return build(best), best[5], error


# check against the AC bench

def ac_figures(ctle):
    """Peaking and zero as the comparator's AC bench defines them, on its frequency grid."""
    decades = math.log10(AC_STOP / AC_START)
    frequency = AC_START * 10 ** (np.arange(round(decades * AC_POINTS_PER_DECADE) + 1) / AC_POINTS_PER_DECADE)
    gain = 20 * np.log10(np.abs(ctle.response(frequency)))
    level = gain[0] + 3
    above = np.flatnonzero(gain >= level)
    if not above.size:
        raise CtleError(f"the CTLE never rises 3 dB over its DC gain ({ctle.summary()})")
    k = above[0]
    zero = frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (level - gain[k - 1]) / (gain[k] - gain[k - 1])
    return {"peaking_db": float(gain.max() - gain[0]), "zero_ghz": float(zero / 1e9)}


def compare_with_ac(ctle, figures, eq):
    """Fitted against printed peaking (dB) and zero (GHz) for one eq setting."""
    wanted = [f"peaking_db_eq{eq}", f"zero_ghz_eq{eq}"]
    missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise CtleError(f"the AC figures lack {', '.join(missing)}")
    fitted = ac_figures(ctle)
    return {"peaking_db_fit": fitted["peaking_db"], "peaking_db_ac": figures[wanted[0]],
            "peaking_error_db": fitted["peaking_db"] - figures[wanted[0]],
            "zero_ghz_fit": fitted["zero_ghz"], "zero_ghz_ac": figures[wanted[1]],
            "zero_error_ghz": fitted["zero_ghz"] - figures[wanted[1]]}


# crossing lead on a ramp

def ramp_lead(ctle, start=-0.2, slope=1.5e9, grid=LEAD_GRID):
    """How far the CTLE output crosses zero ahead of its input on a ramp, in seconds.

    The input holds start (V) until the filter has settled, then ramps at
    slope (V/s) through zero, so the input crosses at -start / slope.
    """
    if start == 0 or slope == 0 or np.sign(start) == np.sign(slope):
        raise CtleError("the ramp must start away from zero and run towards it")
    crossing = -start / slope
    stop = crossing + 10 / (2 * np.pi * min(ctle.zero, *ctle.poles)) + 200e-12
    time = np.arange(0.0, stop, grid)
    wave = start + slope * time
    output = ctle.filter(time, wave)
    sign = np.sign(output[0])
    after = np.flatnonzero(np.sign(output) != sign)
    if not after.size:
        raise CtleError("the CTLE output never crossed zero on the ramp")
    k = after[0]
    crossed = time[k - 1] + grid * output[k - 1] / (output[k - 1] - output[k])
    return crossing - crossed


def lead_lag_lead(zero, pole, start=-0.2, slope=1.5e9):
    """Closed form of ramp_lead for (1 + s/wz) / (1 + s/wp).

    The output crosses at t with t + (tz - tp)(1 - exp(-t/tp)) = T0, where T0
    is the input's crossing. We solve it in picoseconds, because brentq's
    default tolerance is 2e-12 in absolute terms.
    """
    zero_time, pole_time = 1e12 / (2 * np.pi * zero), 1e12 / (2 * np.pi * pole)
    crossing = -start / slope * 1e12
    output_crossing = scipy.optimize.brentq(
        lambda t: t + (zero_time - pole_time) * (1 - np.exp(-t / pole_time)) - crossing, 0.0, crossing, xtol=1e-9)
    return (crossing - output_crossing) * 1e-12


# comparator delay behind the fitted CTLE

@dataclass
class DelayLaw:
    """The comparator behind its CTLE: one pole, then a fixed delay.

    The level shift and mirror after the CTLE settle with time_constant (s),
    and `edge` switches when that pole's output crosses zero, offset (s)
    later. A ramp at the CTLE output therefore comes one time constant
    behind its own crossing whatever its slope, a crossing that follows soon
    after the one before comes sooner, and an excursion through zero that is
    short against the time constant is lost. spread, the range of what is
    left over on the step records, is in s.
    """
    offset: float
    time_constant: float
    spread: float = 0.0

    def __post_init__(self):
        values = (self.offset, self.time_constant, self.spread)
        if not all(math.isfinite(value) for value in values) or self.time_constant < 0 or self.spread < 0:
            raise CtleError(f"not a usable delay law: offset {self.offset} s, time constant "
                            f"{self.time_constant} s, spread {self.spread} s")

    def stage(self, time, signals):
        """The pole's output for signals on a uniform grid (last axis time), settled at the first value.

        Each signal is taken as linear between samples, so the result is
        exact at the samples.
        """
        time, signals = np.asarray(time, float), np.asarray(signals, float)
        if self.time_constant == 0:
            return signals
        step = time[1] - time[0]
        decay = math.exp(-step / self.time_constant)
        share = self.time_constant * (1 - decay) / step
        numerator, denominator = [1 - share, share - decay], [1.0, -decay]
        start = scipy.signal.lfilter_zi(numerator, denominator) * signals[..., :1]
        return scipy.signal.lfilter(numerator, denominator, signals, axis=-1, zi=start)[0]


def edge_delays(law, ctle, record, search=60e-12, output=None):
    """Delays of each `edge` behind the zero crossings of the law's pole, driven by output (the fitted
    CTLE's by default).

    Each edge is paired with the nearest earlier crossing within search
    seconds, in the same direction when the record gives the edges'
    directions. An edge with none raises.
    """
    time, wave, _ = check_record(record)
    if output is None:
        output = ctle.filter(time, wave)
    zeros, upward = measure.crossing_edges(time, law.stage(time, output), 0.0)
    edges = np.asarray(record.edges, float)
    if not edges.size:
        raise CtleError("the record holds no edge crossings")
    rising = None if record.rising is None else np.asarray(record.rising, bool)
    if rising is not None and rising.shape != edges.shape:
        raise CtleError("the record's edge directions do not match its edges")
    delays = []
    for index, edge in enumerate(edges):
        candidates = (zeros <= edge) & (zeros > edge - search)
        if rising is not None:
            candidates &= upward == rising[index]
        if not candidates.any():
            raise CtleError(f"edge at {edge * 1e12:.1f} ps has no CTLE crossing behind the comparator's pole in "
                            f"the {search * 1e12:.0f} ps before it")
        delays.append(edge - zeros[candidates][-1])
    return np.array(delays)


def delay_after_ctle(ctle, record, search=60e-12):
    """`edge` crossing less the fitted CTLE's crossing, for every edge the record holds."""
    return edge_delays(DelayLaw(0.0, 0.0), ctle, record, search)


LONGEST_TIME_CONSTANT = 50e-12


def delay_law(fits, records):
    """The pole and delay behind the CTLE, fitted to every eq setting's steps at once, with each setting's
    spread behind its fitted CTLE.

    The stages after the CTLE are the same at every eq setting, so one time
    constant serves them all. It is fitted to the measured CTLE output, which
    is what those stages see, by least squares on the spread of the delays.
    Returns one law an eq setting.
    """
    records = [records[eq] for eq in range(len(fits))]
    if sum(np.size(record.edges) for record in records) < 3:
        raise CtleError("the delay law needs three or more edges")

    def delays(time_constant, fitted=False):
        law = DelayLaw(0.0, time_constant)
        return [edge_delays(law, fit.ctle, record, output=None if fitted else record.output)
                for fit, record in zip(fits, records)]

    def scatter(time_constant):
        # a long time constant can swallow a short glitch that the comparator did pass
        try:
            return float(np.var(np.concatenate(delays(time_constant))))
        except CtleError:
            return math.inf

    # every edge needs a CTLE crossing before it, or this raises
    delays(0.0)

    # The spread can have a shallow second minimum in the time constant, so a coarse scan comes first.
    grid = np.linspace(0.0, LONGEST_TIME_CONSTANT, 26)
    best = grid[int(np.argmin([scatter(value) for value in grid]))]
    found = scipy.optimize.minimize_scalar(scatter, bounds=(max(best - 2e-12, 0.0), best + 2e-12), method="bounded",
                                           options={"xatol": 1e-15})
    time_constant = float(found.x) if found.fun <= scatter(best) else float(best)
    return [DelayLaw(float(np.mean(behind)), time_constant, float(np.ptp(behind)))
            for behind in delays(time_constant, fitted=True)]


def residual_spreads(fits, records):
    """Spread of `edge` behind the fitted CTLE over the steps of each eq setting's record (s)."""
    return [float(np.ptp(delay_after_ctle(fit.ctle, records[eq]))) for eq, fit in enumerate(fits)]


def fit_ctles(records, echo=print):
    """The fit for every eq setting 0 to 3; a missing setting raises."""
    missing = [eq for eq in range(4) if eq not in records]
    if missing:
        raise CtleError(f"no step record for eq {', '.join(map(str, missing))}")
    return [fit_ctle(records[eq], echo=echo) for eq in range(4)]
