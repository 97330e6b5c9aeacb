import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import budget, code, replay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import support  # noqa: E402
from test_budget import replay_pulses as pulses  # noqa: E402

PS = 1e-12
NAN = math.nan
TABLE = (30 + 3 * np.arange(64)) * PS
TERMS = budget.Terms(comparator_spread=4 * PS, supply_ripple=0.01, delay_sensitivity=0.0, aperture=1 * PS)


def law(sample_rise=50 * PS, sample_fall=50 * PS, data_rise=20 * PS, data_fall=20 * PS, second=((0.0, 0.0),),
        recovery=((0.0, 0.0),)):
    return budget.EdgeLaw(sample_rise, sample_fall, data_rise, data_fall, np.array(second) * PS if second else [],
                          np.array(recovery) * PS if recovery else [])


def clock(edges=None):
    return budget.ClockPath(TABLE, 50 * PS, 20 * PS, 70 * PS, 78 * PS, 10, 14 * PS, 10 * PS, 4 * PS, edges=edges)




def replayed(edges):
    # nominal S of 60 ps is code0_edge 50 + delay 30 - data_delay 20, which gives setup 50 and hold 60
    burst = code.burst(code.prbs7_symbols(127))
    result = replay.replay(pulses(), burst, 60 * PS, clock=clock(edges))
    return result.setup / PS, result.hold / PS


# the law itself

def test_sampling_edges_follow_direction_second_toggle_and_gap():
    edges = law(sample_rise=50 * PS, sample_fall=48 * PS, second=[(10, -1)], recovery=[(0, -5), (20, 0)])
    firsts = np.array([0.0, 100, 187]) * PS
    found = edges.sampling_edges(firsts, [True, False, True], [NAN, 10 * PS, NAN], np.array([30, 40]) * PS)
    # at 30 ps: 0 + 50 + 30, then a 20 ps gap, 100 + 48 - 1 + 30, then a 10 ps gap, 187 + 50 - 2.5 + 30
    assert found[:, 0] / PS == pytest.approx([80, 177, 264.5])
    # at 40 ps the second symbol comes 10 ps after the first dclk
    assert found[:, 1] / PS == pytest.approx([90, 184.5, 187 + 50 - 5 * (20 - 2.5) / 20 + 40])


@pytest.mark.parametrize("rise, fall", [(50, 47), (47, 50)])
def test_bounds_take_the_worst_direction_in_either_order(rise, fall):
    edges = law(sample_rise=rise * PS, sample_fall=fall * PS, second=[(10, -2), (30, 1)], recovery=[(0, -4), (20, 0)])
    earliest, latest = edges.bounds()
    assert earliest / PS == pytest.approx(47 - 2 - 4)
    assert latest / PS == pytest.approx(50 + 1)


@pytest.mark.parametrize("change", [{"second": []}, {"recovery": [(NAN, 0)]}, {"second": [(10e12, 0)]},
                                    {"data_rise": -1 * PS}, {"sample_fall": NAN}])
def test_garbled_edge_law_fails(change):
    with pytest.raises(budget.BudgetError):
        law(**change)


# the replay with the law

def test_replay_with_a_neutral_law_matches_one_edge_a_code():
    assert replayed(law()) == pytest.approx((50, 60), abs=0.02)


def test_recovery_shift_moves_every_edge():
    # every gap is held at the one point, so every symbol is sampled 3 ps early
    assert replayed(law(recovery=[(0, -3)])) == pytest.approx((47, 63), abs=0.02)


def test_second_toggle_shift_moves_only_two_toggle_symbols():
    # the second toggle comes 10 ps after the first, halfway between the points
    assert replayed(law(second=[(5, -2), (15, -6)])) == pytest.approx((46, 60), abs=0.02)


@pytest.mark.parametrize("rise, fall", [(22, 18), (18, 22)])
def test_data_delay_by_direction_in_either_order(rise, fall):
    # two toggles go opposite ways, so one latest crossing comes 2 ps late at `out`
    # and one next first crossing 2 ps early, whichever direction is slower
    assert replayed(law(data_rise=rise * PS, data_fall=fall * PS)) == pytest.approx((48, 58), abs=0.02)


@pytest.mark.parametrize("rise, fall", [(52, 50), (50, 52)])
def test_sampling_edge_by_direction_in_either_order(rise, fall):
    assert replayed(law(sample_rise=rise * PS, sample_fall=fall * PS)) == pytest.approx((50, 58), abs=0.02)


def test_symbol_edges_give_direction_and_second_spacing():
    events = [(np.array([100, 330]) * PS, np.array([True, False])), (np.array([110, 500]) * PS,
                                                                     np.array([False, True]))]
    seen = replay.symbol_edges(events, np.array([100, 330, 500]) * PS)
    assert list(seen.rising) == [True, False, True]
    assert seen.second / PS == pytest.approx([10, NAN, NAN], nan_ok=True)
    with pytest.raises(budget.BudgetError):
        replay.symbol_edges(events, np.array([100, 250]) * PS)


# the pass table with the law

def test_training_stream_with_a_neutral_law_gives_the_nominal_table():
    found = replay.pattern_timing(pulses(), clock=clock(law()))
    settle, spacing = found.sampled
    assert settle / PS == pytest.approx(np.full(64, 10), abs=0.02)
    assert spacing / PS == pytest.approx(np.full(64, 120), abs=0.02)
    plain = replay.pattern_timing(pulses())
    assert budget.pass_table([found] * 4, clock(law()), TERMS) == budget.pass_table([plain] * 4, clock(), TERMS)


def test_training_stream_takes_the_recovery_shift_at_each_code():
    # the edge moves 3 ps a code, so at high codes the next first edge comes soon after dclk
    edges = law(recovery=[(0, -6), (40, 0)])
    settle, spacing = replay.pattern_timing(pulses(), clock=clock(edges)).sampled
    assert np.all(np.diff(settle) >= -1e-15) and settle[0] / PS == pytest.approx(10, abs=0.02)
    assert settle[-1] > settle[0] + 1 * PS


def test_bound_widens_peak_distortion_by_the_worst_edge_and_delay():
    peak = type("Peak", (), {"settle": 40 * PS, "spacing": 90 * PS})()
    edges = law(sample_rise=52 * PS, sample_fall=49 * PS, data_rise=22 * PS, data_fall=17 * PS,
                recovery=[(0, -3), (20, 0)])
    settle, spacing = budget.edge_bound(peak, clock(edges))
    # L: 40 + (22 - 20) + (50 - 46); N: 90 + (17 - 20) + (50 - 52)
    assert settle / PS == pytest.approx(46)
    assert spacing / PS == pytest.approx(85)
    assert budget.edge_bound(peak, clock()) is None


def test_garbled_sampled_timing_fails():
    with pytest.raises(budget.BudgetError):
        budget.margins(40 * PS, 90 * PS, clock(), TERMS, (np.full(64, NAN), np.full(64, 90 * PS)))


# the law from the clock path's rows

def row(rising, sample, data_delay=19 * PS, second=NAN, edge=0.0):
    return {"rising": rising, "sample": sample, "data_delay": data_delay, "second": second, "edge": edge}


def test_edge_law_from_rows_by_hand():
    rows = [row(True, 50 * PS, 21 * PS), row(False, 48 * PS, 18 * PS), row(True, 51 * PS, 21 * PS),
            row(False, 45 * PS, 18 * PS, second=10 * PS)]
    # a rising first edge sampled 50 ps after it, then a falling one 5 ps after that dclk, sampled 46 ps after
    pairs = [row(True, 50 * PS, edge=1000 * PS), row(False, 46 * PS, edge=1055 * PS)]
    found = support.edge_law(rows, pairs)
    assert found["sample_rise_s"] / PS == pytest.approx(50.5)
    assert found["sample_fall_s"] / PS == pytest.approx(48)
    assert found["data_rise_s"] / PS == pytest.approx(21)
    assert found["data_fall_s"] / PS == pytest.approx(18)
    assert np.ravel(found["second_shifts"]) / PS == pytest.approx([10, -3])
    # 46 - 50 less the 2.5 ps that a falling edge is sampled earlier anyway
    assert np.ravel(found["recovery_shifts"]) / PS == pytest.approx([5, -1.5])


@pytest.mark.parametrize("rows, pairs", [
    ([row(True, 50 * PS), row(True, 45 * PS, second=10 * PS)], [row(True, 50 * PS), row(True, 50 * PS)]),
    ([row(True, 50 * PS), row(False, 48 * PS)], [row(True, 50 * PS), row(True, 50 * PS)]),
    ([row(True, 50 * PS), row(False, 48 * PS), row(False, 45 * PS, second=10 * PS)], [row(True, 50 * PS)]),
])
def test_edge_law_needs_every_case(rows, pairs):
    with pytest.raises(support.MeasurementError):
        support.edge_law(rows, pairs)


def test_replay_gives_the_spacing_at_edge_for_the_catch_margin():
    # equal data delays move out and edge alike, so edge's N is out's N, 60 ps of hold after S of 60 ps
    burst = code.burst(code.prbs7_symbols(127))
    result = replay.replay(pulses(), burst, 60 * PS, clock=clock(law()))
    assert result.edge_spacing / PS == pytest.approx(120, abs=0.05)
    assert result.edge_spacing == pytest.approx(result.spacing, abs=0.01 * PS)
    # a data delay 4 ps longer on rising edges leaves edge where it was and moves out
    later = replay.replay(pulses(), burst, 60 * PS, clock=clock(law(data_rise=24 * PS, data_fall=16 * PS)))
    assert later.edge_spacing == pytest.approx(result.edge_spacing, abs=0.01 * PS)
    assert later.spacing != pytest.approx(result.spacing, abs=1 * PS)


def test_replay_without_an_edge_law_has_no_spacing_at_edge():
    burst = code.burst(code.prbs7_symbols(127))
    assert math.isnan(replay.replay(pulses(), burst, 60 * PS).edge_spacing)
