import math

import numpy as np
import pytest

from model import ctle, measure

PS = 1e-12
GRID = 0.5 * PS
LEVELS = (-0.1, 0.1, -0.2, -0.1, 0.2, 0.1, -0.1)
KNOWN = ctle.Ctle(0.48, 2.3e9, (8.4e9, 60e9))

# A 12 dB lead-lag filter: zero 3.0 GHz, pole 10^(12/20) times higher
LEAD_LAG_ZERO = 3.0e9
LEAD_LAG_POLE = 3.0e9 * 10 ** (12 / 20)


def step_input(levels=LEVELS, hold=400 * PS, lead_in=300 * PS, edge=20 * PS):
    time = np.arange(0.0, lead_in + hold * (len(levels) - 1), GRID)
    corners_t, corners_v = [0.0], [levels[0]]
    at = lead_in
    for level in levels[1:]:
        corners_t += [at, at + edge]
        corners_v += [corners_v[-1], level]
        at += hold
    return time, np.interp(time, corners_t, corners_v)


def record_from(filter_, levels=LEVELS, eq=1):
    time, wave = step_input(levels)
    return ctle.StepRecord(time, wave, filter_.filter(time, wave), eq=eq)


# fit

def test_fit_recovers_known_ctle():
    fit = ctle.fit_ctle(record_from(KNOWN), echo=None)
    assert fit.ctle.gain == pytest.approx(KNOWN.gain, rel=0.01)
    assert fit.ctle.zero == pytest.approx(KNOWN.zero, rel=0.01)
    assert fit.ctle.poles[0] == pytest.approx(KNOWN.poles[0], rel=0.01)
    assert fit.ctle.poles[1] == pytest.approx(KNOWN.poles[1], rel=0.05)
    assert fit.residual_relative < 1e-3


def test_fit_reports_its_residual():
    lines = []
    ctle.fit_ctle(record_from(KNOWN), echo=lines.append)
    assert len(lines) == 1 and "residual" in lines[0] and "eq 1" in lines[0]


def test_fit_of_doubled_gain_and_halved_zero_differs():
    other = ctle.Ctle(2 * KNOWN.gain, KNOWN.zero / 2, KNOWN.poles)
    fit = ctle.fit_ctle(record_from(other), echo=None)
    assert fit.ctle.gain == pytest.approx(2 * KNOWN.gain, rel=0.01)
    assert fit.ctle.zero == pytest.approx(KNOWN.zero / 2, rel=0.01)


def test_fit_records_for_every_eq():
    records = {eq: record_from(KNOWN, eq=eq) for eq in range(4)}
    assert len(ctle.fit_ctles(records, echo=None)) == 4
    del records[2]
    with pytest.raises(ctle.CtleError, match="eq 2"):
        ctle.fit_ctles(records, echo=None)


# garbled records

def garbled(kind):
    record = record_from(KNOWN)
    if kind == "short output":
        record.output = record.output[:-10]
    elif kind == "two-dimensional":
        record.input = np.stack([record.input, record.input])
    elif kind == "nan":
        record.output = record.output.copy()
        record.output[1000] = math.nan
    elif kind == "no step":
        record.input = np.full_like(record.input, -0.1)
    elif kind == "dead output":
        record.output = np.zeros_like(record.output)
    elif kind == "uneven grid":
        record.time = record.time.copy()
        record.time[500:] += 0.2 * PS
    elif kind == "unrelated output":
        record.output = 0.1 * np.sin(2 * np.pi * record.time / 70e-12)
    elif kind == "empty":
        record = ctle.StepRecord(np.array([]), np.array([]), np.array([]))
    return record


@pytest.mark.parametrize("kind", ["short output", "two-dimensional", "nan", "no step", "dead output",
                                  "uneven grid", "unrelated output", "empty"])
def test_garbled_step_record_fails(kind):
    with pytest.raises(ctle.CtleError):
        ctle.fit_ctle(garbled(kind), echo=None)


# check against the AC bench

def test_ac_figures_of_a_lead_lag():
    figures = ctle.ac_figures(ctle.Ctle(0.5, LEAD_LAG_ZERO, (LEAD_LAG_POLE,)))
    assert figures["peaking_db"] == pytest.approx(12.0, abs=0.05)
    # 3 dB over DC lies where 1 + x^2 = 10^0.3 (1 + x^2 / k^2), with x = f / fz
    # and k = 3.98, so at x = 1.067
    assert figures["zero_ghz"] == pytest.approx(3.0 * 1.067, rel=0.002)


def test_compare_with_ac_reports_differences():
    printed = {"peaking_db_eq2": 11.0, "zero_ghz_eq2": 2.5}
    result = ctle.compare_with_ac(ctle.Ctle(0.5, LEAD_LAG_ZERO, (LEAD_LAG_POLE,)), printed, 2)
    assert result["peaking_error_db"] == pytest.approx(1.0, abs=0.05)
    assert result["zero_error_ghz"] == pytest.approx(result["zero_ghz_fit"] - 2.5)


@pytest.mark.parametrize("printed", [{}, {"peaking_db_eq0": 12.0}, {"peaking_db_eq0": math.nan, "zero_ghz_eq0": 2.0}])
def test_compare_with_ac_needs_both_figures(printed):
    with pytest.raises(ctle.CtleError):
        ctle.compare_with_ac(KNOWN, printed, 0)


# lead on a ramp

def test_lead_lag_leads_the_ramp_by_about_39p5_ps():
    # -200 mV, 1.5 mV/ps: the input crosses at 133.3 ps. By hand, tz = 53.05 ps
    # and tp = 13.33 ps, so the output crosses tz - tp = 39.7 ps early, less
    # exp(-93.6 / 13.33) of that.
    lead_lag = ctle.Ctle(0.5, LEAD_LAG_ZERO, (LEAD_LAG_POLE,))
    lead = ctle.ramp_lead(lead_lag, start=-0.2, slope=1.5e9)
    assert lead == pytest.approx(ctle.lead_lag_lead(LEAD_LAG_ZERO, LEAD_LAG_POLE), abs=0.02 * PS)
    assert lead == pytest.approx(39.69 * PS, abs=0.02 * PS)
    assert lead == pytest.approx(39.5 * PS, abs=0.5 * PS)


def test_fitted_lead_lag_keeps_its_lead():
    lead_lag = ctle.Ctle(0.5, LEAD_LAG_ZERO, (LEAD_LAG_POLE,))
    fit = ctle.fit_ctle(record_from(lead_lag), echo=None)
    assert ctle.ramp_lead(fit.ctle) == pytest.approx(39.69 * PS, abs=0.3 * PS)


def test_lead_moves_with_the_zero():
    slow = ctle.ramp_lead(ctle.Ctle(0.5, LEAD_LAG_ZERO / 2, (LEAD_LAG_POLE / 2,)))
    assert slow == pytest.approx(ctle.lead_lag_lead(LEAD_LAG_ZERO / 2, LEAD_LAG_POLE / 2), abs=0.05 * PS)
    assert slow > 70 * PS


def test_ramp_must_run_towards_zero():
    with pytest.raises(ctle.CtleError):
        ctle.ramp_lead(KNOWN, start=-0.2, slope=-1.5e9)


# comparator delay behind the fit

def test_delay_after_ctle_finds_a_known_delay():
    record = record_from(KNOWN)
    output = KNOWN.filter(record.time, record.input)
    sign = output >= 0
    at = np.flatnonzero(sign[1:] != sign[:-1])
    zeros = record.time[at] + GRID * output[at] / (output[at] - output[at + 1])
    record.edges = zeros + 15 * PS + np.linspace(0, 3 * PS, len(zeros))
    record.rising = sign[at + 1]
    delays = ctle.delay_after_ctle(KNOWN, record)
    assert np.ptp(delays) == pytest.approx(3 * PS, abs=0.05 * PS)
    assert delays.min() == pytest.approx(15 * PS, abs=0.05 * PS)


def test_delay_after_ctle_keeps_edge_directions_apart():
    # the -200 to -100 mV step glitches through zero and back within a few ps
    record = record_from(KNOWN)
    output = KNOWN.filter(record.time, record.input)
    sign = output >= 0
    at = np.flatnonzero(sign[1:] != sign[:-1])
    assert len(at) > 6
    zeros = record.time[at] + GRID * output[at] / (output[at] - output[at + 1])
    record.edges = zeros + 15 * PS
    record.rising = ~sign[at + 1]
    with pytest.raises(ctle.CtleError):
        ctle.delay_after_ctle(KNOWN, record)


def test_delay_after_ctle_needs_edges():
    with pytest.raises(ctle.CtleError):
        ctle.delay_after_ctle(KNOWN, record_from(KNOWN))


def pole_edges(record, time_constant, delay=15 * PS):
    """Edges a fixed delay behind the zero crossings of a one-pole filter on the record's CTLE output."""
    law = ctle.DelayLaw(0.0, time_constant)
    zeros, rising = measure.crossing_edges(record.time, law.stage(record.time, record.output), 0.0)
    return record_with_edges(record, zeros + delay, rising)


@pytest.mark.parametrize("time_constant", [4 * PS, 8 * PS])
def test_delay_law_recovers_a_known_pole(time_constant):
    records = {eq: pole_edges(record_from(KNOWN, eq=eq), time_constant) for eq in range(4)}
    fits = [ctle.Fit(KNOWN, 0.0, 0.0, 0.0, eq) for eq in range(4)]
    laws = ctle.delay_law(fits, records)
    assert len(laws) == 4
    for law in laws:
        assert law.time_constant == pytest.approx(time_constant, abs=0.1 * PS)
        assert law.offset == pytest.approx(15 * PS, abs=0.1 * PS)
        assert law.spread < 0.2 * PS


def test_delay_law_without_a_pole():
    record = record_from(KNOWN)
    zeros, rising = measure.crossing_edges(record.time, record.output, 0.0)
    laws = ctle.delay_law([ctle.Fit(KNOWN, 0.0, 0.0, 0.0, 1)], {0: record_with_edges(record, zeros + 15 * PS, rising)})
    assert laws[0].time_constant < 0.3 * PS and laws[0].spread < 0.1 * PS


def test_delay_law_needs_edges():
    with pytest.raises(ctle.CtleError, match="edge"):
        ctle.delay_law([ctle.Fit(KNOWN, 0.0, 0.0, 0.0, 1)], {0: record_from(KNOWN)})


def test_pole_lags_a_ramp_by_its_time_constant_whatever_the_slope():
    time = np.arange(0.0, 600 * PS, GRID)
    law = ctle.DelayLaw(0.0, 6 * PS)
    for slope, crossing in ((1e9, 300 * PS), (8e9, 200 * PS)):
        ramp = np.clip((time - crossing) * slope, -0.4, 0.4)
        zeros, rising = measure.crossing_edges(time, law.stage(time, ramp), 0.0)
        assert zeros == pytest.approx([crossing + 6 * PS], abs=0.01 * PS) and list(rising) == [True]


def test_pole_loses_a_short_excursion_through_zero():
    # 20 mV below zero for 3 ps out of a 50 mV level
    time = np.arange(0.0, 300 * PS, GRID)
    wave = np.where((time >= 100 * PS) & (time < 103 * PS), -0.02, 0.05)
    assert len(measure.crossing_edges(time, wave, 0.0)[0]) == 2
    assert len(measure.crossing_edges(time, ctle.DelayLaw(0.0, 6 * PS).stage(time, wave), 0.0)[0]) == 0


def test_pole_starts_settled_and_filters_every_row():
    time = np.arange(0.0, 100 * PS, GRID)
    rows = np.array([np.full(len(time), 0.1), np.full(len(time), -0.2)])
    assert ctle.DelayLaw(0.0, 6 * PS).stage(time, rows) == pytest.approx(rows)


@pytest.mark.parametrize("values", [(15 * PS, -1 * PS, 0.0), (math.nan, 6 * PS, 0.0), (15 * PS, 6 * PS, -1 * PS)])
def test_garbled_delay_law_fails(values):
    with pytest.raises(ctle.CtleError):
        ctle.DelayLaw(*values)


def record_with_edges(record, edges, rising=None):
    return ctle.StepRecord(record.time, record.input, record.output, edges,
                           record.rising if rising is None else rising, record.eq)


# limiting pair

LIMITING = ctle.Ctle(0.3, 2.0e9, (8.0e9, 60e9), 0.12)


def held_input(level, length=2000):
    time = np.arange(length) * GRID
    return time, np.full(length, level)


def test_large_limit_follows_the_linear_filter():
    time, wave = step_input()
    loose = ctle.Ctle(KNOWN.gain, KNOWN.zero, KNOWN.poles, 100.0)
    assert np.max(np.abs(loose.filter(time, wave) - KNOWN.filter(time, wave))) < 1e-3
    assert loose.small_signal() == KNOWN


def test_held_level_matches_the_pair_by_hand():
    # A held output z needs u = limit artanh(z / limit) / gm across the pair
    # and z (gm Rs) / gm on the degeneration, with gm = gain p1 / z0 = 1.2
    # and gm Rs = p1 / z0 - 1 = 3.
    for output in (0.03, -0.09):
        pair = 0.12 * math.atanh(output / 0.12) / 1.2
        level = pair + 3 * output / 1.2
        time, wave = held_input(level)
        assert LIMITING.filter(time, wave)[-1] == pytest.approx(output, abs=1e-6)


def test_limit_holds_the_peak_of_a_large_step():
    time, wave = step_input((-0.3, 0.3))
    limited, linear = LIMITING.filter(time, wave), LIMITING.small_signal().filter(time, wave)
    assert np.max(linear) > 0.25
    assert 0.9 * 0.12 < np.max(limited) <= 0.12
    small_time, small = step_input((-0.01, 0.01))
    assert np.max(LIMITING.filter(small_time, small)) == pytest.approx(
        np.max(LIMITING.small_signal().filter(small_time, small)), rel=0.01)


def test_limiting_filter_takes_a_stack_of_waves():
    time, wave = step_input()
    stacked = LIMITING.filter(time, np.stack([wave, -wave]), settled=False)
    assert np.allclose(stacked[0], LIMITING.filter(time, wave, settled=False))
    assert np.allclose(stacked[1], -stacked[0])


@pytest.mark.parametrize("limit", [math.nan, 0.0, -0.1])
def test_limit_must_be_positive(limit):
    with pytest.raises(ctle.CtleError):
        ctle.Ctle(0.3, 2.0e9, (8.0e9, 60e9), limit)


@pytest.mark.parametrize("poles", [(8.0e9,), (8.0e9, 60e9, 90e9), (1.5e9, 60e9)])
def test_limiting_form_needs_two_poles_above_the_zero(poles):
    with pytest.raises(ctle.CtleError):
        ctle.Ctle(0.3, 2.0e9, poles, 0.12)


@pytest.fixture(scope="module")
def limited_fits():
    """Fits of two limits, 90 and 180 mV, given in both orders."""
    levels = (-0.1, 0.1, -0.2, -0.1, 0.2, 0.1, -0.1, 0.2, -0.2)
    fits = {}
    for limit in (0.18, 0.09):
        made = ctle.Ctle(0.3, 2.0e9, (8.0e9, 60e9), limit)
        fits[limit] = ctle.fit_ctle(record_from(made, levels), echo=None)
    return fits


def test_fit_recovers_the_limit(limited_fits):
    for limit, fit in limited_fits.items():
        assert fit.ctle.limit == pytest.approx(limit, rel=0.05)
        assert fit.ctle.zero == pytest.approx(2.0e9, rel=0.05)
        assert fit.ctle.poles[0] == pytest.approx(8.0e9, rel=0.05)
        assert fit.residual_relative < 2e-3
    assert limited_fits[0.09].ctle.limit < limited_fits[0.18].ctle.limit


def test_linear_record_keeps_a_linear_fit():
    fit = ctle.fit_ctle(record_from(KNOWN), echo=None)
    assert not fit.ctle.limited or fit.ctle.limit > 10


def test_small_signal_part_goes_to_the_ac_check(limited_fits):
    fitted = ctle.ac_figures(limited_fits[0.09].ctle.small_signal())
    made = ctle.ac_figures(ctle.Ctle(0.3, 2.0e9, (8.0e9, 60e9)))
    assert fitted["peaking_db"] == pytest.approx(made["peaking_db"], abs=0.2)
    assert fitted["zero_ghz"] == pytest.approx(made["zero_ghz"], rel=0.03)
