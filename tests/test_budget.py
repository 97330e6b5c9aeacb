import math
from types import SimpleNamespace

import numpy as np
import pytest
import scipy.stats

from model import budget, code, ctle, distortion, replay

PS = 1e-12

# A linear delay table, 3 ps a code from 30 ps, so S(k) = 50 + 3k - 20 = 30 + 3k ps
# at `out`. The catch limit and release move with it from code 10.
TABLE = (30 + 3 * np.arange(64)) * PS
TERMS = budget.Terms(comparator_spread=4 * PS, supply_ripple=0.01, delay_sensitivity=0.0, aperture=1 * PS)


def clock(**changes):
    values = dict(delay_table=TABLE, code0_edge=50 * PS, data_delay=20 * PS, catch_limit=70 * PS,
                  rearm_release=78 * PS, reference_code=10, pulse_delay=14 * PS, pulse_width=10 * PS,
                  set_time=4 * PS)
    return budget.ClockPath(**(values | changes))


def found(settle=40.5 * PS, spacing=94.5 * PS, glitches=()):
    return SimpleNamespace(settle=settle, spacing=spacing, glitches=list(glitches))


# By hand, with L 40.5 ps, N 94.5 ps and 5 ps of terms (4 ps on catch, which has no aperture):
#   setup 3k - 15.5 > 0 from code 6, hold 59.5 - 3k > 0 up to code 19,
#   catch limit 40 + 3k, so catch 50.5 - 3k > 0 up to code 16,
#   release 48 + 3k past N + t_p + W - t_set = 114.5 stalls from code 23.

def test_sampling_edge_counts_from_out():
    edge = budget.sampling_edge(TABLE, 50 * PS, 20 * PS)
    assert edge[0] == pytest.approx(30 * PS)
    assert edge[20] == pytest.approx(90 * PS)


def test_margins_by_hand():
    margins = budget.margins(40.5 * PS, 94.5 * PS, clock(), TERMS)
    assert margins.setup[12] == pytest.approx(20.5 * PS)
    assert margins.hold[12] == pytest.approx(23.5 * PS)
    assert margins.catch[12] == pytest.approx(14.5 * PS)
    assert not margins.stall[22] and margins.stall[23]


def test_release_share_moves_catch_and_release_by_part_of_each_step():
    # release 63 ps at code 0 and 78 ps at code 10 (30 ps of table): half a step a code
    half = clock(release_code0=63 * PS)
    assert half.release_share == pytest.approx(0.5)
    assert half.release()[20] == pytest.approx(93 * PS)
    assert half.catch()[0] == pytest.approx(55 * PS)
    assert clock().release()[20] == pytest.approx(108 * PS)


def test_release_share_refuses_a_release_that_runs_backwards():
    with pytest.raises(budget.BudgetError, match="follows"):
        clock(release_code0=90 * PS)


def test_pass_table_outcomes_at_known_codes():
    table = budget.pass_table([found()] * 4, clock(), TERMS)
    assert len(table) == 4 and all(len(row) == 64 for row in table)
    row = table[0]
    assert row[5] == "fail"    # setup -0.5 ps
    assert row[6] == "pass"
    assert row[16] == "pass"
    assert row[17] == "fail"   # catch -0.5 ps
    assert row[22] == "fail"
    assert row[23] == "stall"
    assert row[63] == "stall"


def test_hold_limits_the_window_when_the_catch_limit_is_early():
    # catch limit 10 + 3k, so catch 79.5 - 3k > 0 up to code 26
    row = budget.pass_table([found()] * 4, clock(catch_limit=40 * PS), TERMS)[0]
    assert row[19] == "pass"
    assert row[20] == "fail"   # hold -0.5 ps


def test_catch_limit_fails_a_code_that_setup_and_hold_pass():
    margins = budget.margins(40.5 * PS, 94.5 * PS, clock(), TERMS)
    assert margins.setup[18] > 0 and margins.hold[18] > 0 and margins.catch[18] < 0
    assert budget.pass_table([found()] * 4, clock(), TERMS)[0][18] == "fail"


def test_glitching_eq_never_passes():
    table = budget.pass_table([found(glitches=[(1, 2, 2)])] + [found()] * 3, clock(), TERMS)
    assert "pass" not in table[0]
    assert table[0][23] == "stall"
    assert "pass" in table[1]


def test_terms_come_off_both_sides():
    wide = budget.margins(40.5 * PS, 94.5 * PS, clock(), budget.Terms(0.0, 0.0, 0.0, 0.0))
    narrow = budget.margins(40.5 * PS, 94.5 * PS, clock(), budget.Terms(4 * PS, 0.01, 100e-12, 1 * PS))
    assert np.allclose(wide.setup - narrow.setup, 6 * PS)
    assert np.allclose(wide.hold - narrow.hold, 6 * PS)
    assert np.allclose(wide.catch - narrow.catch, 6 * PS)


@pytest.mark.parametrize("change", [{"delay_table": TABLE[:63]}, {"delay_table": TABLE * 1e12},
                                    {"code0_edge": math.nan}, {"reference_code": 64},
                                    {"pulse_width": None}])
def test_garbled_clock_inputs_fail(change):
    with pytest.raises(budget.BudgetError):
        clock(**change)


# window

def test_window_picks_the_longest_run_and_its_centre():
    table = budget.pass_table([found()] * 4, clock(), TERMS)
    assert budget.window(table) == (0, 6, 16, 11)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_window_takes_the_longer_run_in_either_order(order):
    table = [["fail"] * 64 for _ in range(4)]
    short, long = order
    table[short][10:14] = ["pass"] * 4
    table[long][30:37] = ["pass"] * 7
    assert budget.window(table) == (long, 30, 36, 33)


def test_window_ties_go_to_the_lower_eq():
    table = [["fail"] * 64 for _ in range(4)]
    table[3][5:10] = ["pass"] * 5
    table[1][40:45] = ["pass"] * 5
    assert budget.window(table)[0] == 1


def test_table_with_no_pass_fails_clearly():
    table = [["fail"] * 60 + ["stall"] * 4 for _ in range(4)]
    with pytest.raises(budget.BudgetError, match="no code passes"):
        budget.window(table)


def test_model_with_no_pass_gives_a_table_with_no_pass():
    table = budget.pass_table([found(settle=60 * PS, spacing=70 * PS)] * 4, clock(), TERMS)
    assert all("pass" not in row for row in table)
    with pytest.raises(budget.BudgetError, match="cal_fail"):
        budget.window(table)


@pytest.mark.parametrize("table", [[["pass"] * 64] * 3, [["pass"] * 63] * 4, [["pass"] * 63 + ["maybe"]] * 4])
def test_malformed_table_fails(table):
    with pytest.raises(budget.BudgetError):
        budget.window(table)


# error rate

def enumerated(settles, spacings, slopes=(1e9, 1e9, 1e9), gain=0.5, one_edge=False):
    """A peak-distortion result holding only its sequences: first crossing at 0, settles and spacings in s."""
    settles, spacings = np.asarray(settles, float), np.asarray(spacings, float)
    count = len(settles)
    first_slope, latest_slope, next_slope = (np.broadcast_to(np.asarray(slope, float), (count,)) for slope in slopes)
    histories = distortion.Histories(np.zeros((count, 4), int), 1, np.zeros(count), np.zeros(count), settles,
                                     spacings,
                                     first_slope, latest_slope, next_slope, np.zeros(count, bool),
                                     np.full(count, one_edge))
    return distortion.Distortion({}, 125 * PS, float(np.nanmax(settles)), float(np.nanmin(spacings)), (), (), [],
                                 gain, histories)


def sequence_error(setup, hold, catch, first=1e9, latest=1e9, following=1e9, gain=0.5):
    """By hand: the chance that one sequence fails, margins in s and slopes in V/s."""
    def spread(slope):
        return math.hypot(0.5e-12, 1.5e-3 * gain / slope)

    return (scipy.stats.norm.sf(setup / math.sqrt(spread(latest) ** 2 + spread(first) ** 2 + 0.25e-24))
            + scipy.stats.norm.sf(hold / math.sqrt(spread(following) ** 2 + spread(first) ** 2 + 0.25e-24))
            + scipy.stats.norm.sf(catch / math.hypot(spread(following), spread(first))))


# At code 12 with the early catch limit, S = 66 and C = 46 ps, and 5 ps of terms (4 on catch):
# L 40.5 and N 94.5 ps give setup 20.5, hold 23.5 and catch 44.5 ps.

def test_ber_estimate_by_hand():
    expected = sequence_error(20.5 * PS, 23.5 * PS, 44.5 * PS)
    found = budget.ber_log10(enumerated([40.5 * PS], [94.5 * PS]), clock(catch_limit=40 * PS), TERMS, 12)
    assert found == pytest.approx(math.log10(expected), abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ber_estimate_is_the_mean_over_sequences(order):
    settles = np.array([40.5, 44.5]) * PS
    spacings = np.array([94.5, 96.5]) * PS
    expected = (sequence_error(20.5 * PS, 23.5 * PS, 44.5 * PS) + sequence_error(16.5 * PS, 25.5 * PS, 46.5 * PS)) / 2
    found = budget.ber_log10(enumerated(settles[list(order)], spacings[list(order)]), clock(catch_limit=40 * PS),
                             TERMS, 12)
    assert found == pytest.approx(math.log10(expected), abs=0.01)
    worst_only = math.log10(sequence_error(16.5 * PS, 23.5 * PS, 44.5 * PS))
    assert found < worst_only - 0.2


@pytest.mark.parametrize("slow, other", [("latest", "next"), ("next", "latest")])
def test_ber_estimate_uses_each_crossing_slope(slow, other):
    # a slow crossing widens only its own side, and setup (20.5 ps) and hold
    # (23.5 ps) differ, so a swap of the two slopes shows
    slopes = {"latest": (1e9, 0.2e9, 1e9), "next": (1e9, 1e9, 0.2e9)}
    early = clock(catch_limit=40 * PS)
    found = budget.ber_log10(enumerated([40.5 * PS], [94.5 * PS], slopes[slow]), early, TERMS, 12)
    assert found == pytest.approx(math.log10(sequence_error(20.5 * PS, 23.5 * PS, 44.5 * PS, *slopes[slow])),
                                  abs=0.01)
    swapped = math.log10(sequence_error(20.5 * PS, 23.5 * PS, 44.5 * PS, *slopes[other]))
    assert abs(found - swapped) > 0.5


def test_single_crossing_keeps_its_noise_out_of_setup():
    # one edge sets both the first and the latest crossing, so only the
    # sampling edge's own jitter (0.5 ps) meets the 20.5 ps setup margin
    early = clock(catch_limit=40 * PS)
    slow = (0.2e9, 0.2e9, 1e9)
    one = budget.ber_log10(enumerated([40.5 * PS], [94.5 * PS], slow, one_edge=True), early, TERMS, 12)
    two = budget.ber_log10(enumerated([40.5 * PS], [94.5 * PS], slow), early, TERMS, 12)
    hold_and_catch = sequence_error(math.inf, 23.5 * PS, 44.5 * PS, *slow)
    assert one == pytest.approx(math.log10(hold_and_catch + scipy.stats.norm.sf(41)), abs=0.01)
    assert two == pytest.approx(math.log10(sequence_error(20.5 * PS, 23.5 * PS, 44.5 * PS, *slow)), abs=0.01)
    assert two > one + 0.3


def test_ber_estimate_rises_with_noise_and_fails_without_margin():
    early = clock(catch_limit=40 * PS)
    found = enumerated([40.5 * PS], [94.5 * PS])
    quiet = budget.ber_log10(found, early, TERMS, 12, noise=0.75e-3)
    loud = budget.ber_log10(found, early, TERMS, 12, noise=3e-3)
    assert quiet < loud - 5
    assert budget.ber_log10(found, early, TERMS, 5) > -1
    assert budget.ber_log10(found, early, TERMS, 40) == 0.0


def test_sequence_that_never_crosses_counts_as_an_error():
    found = enumerated([40.5 * PS, math.nan], [94.5 * PS, 94.5 * PS])
    assert budget.ber_log10(found, clock(catch_limit=40 * PS), TERMS, 12) == pytest.approx(math.log10(0.5), abs=1e-3)


def test_ber_estimate_needs_a_slope():
    with pytest.raises(budget.BudgetError):
        budget.ber_log10(enumerated([40.5 * PS], [94.5 * PS], (1e9, 0.0, 1e9)), clock(), TERMS, 12)


def test_ber_estimate_needs_the_histories():
    with pytest.raises(budget.BudgetError):
        budget.ber_log10(found(), clock(), TERMS, 12)


# agreement

def test_agreement_is_the_larger_relative_error():
    assert budget.margin_model_error_pct(24.0, 18.0, 24.0, 20.0) == pytest.approx(10.0)
    assert budget.margin_model_error_pct(18.0, 24.0, 20.0, 24.0) == pytest.approx(10.0)


def test_agreement_catches_a_factor_of_two():
    assert budget.margin_model_error_pct(50.0, 20.0, 25.0, 20.0) == pytest.approx(100.0)
    assert budget.margin_model_error_pct(25.0, 10.0, 25.0, 20.0) == pytest.approx(50.0)


@pytest.mark.parametrize("values", [(None, 20.0, 25.0, 20.0), (25.0, math.nan, 25.0, 20.0),
                                    (25.0, 20.0, math.inf, 20.0), (25.0, 20.0, 25.0, "20"),
                                    (25.0, 20.0, 0.0, 20.0)])
def test_agreement_refuses_missing_margins(values):
    with pytest.raises(budget.BudgetError):
        budget.margin_model_error_pct(*values)



def test_catch_agreement_is_relative_to_the_lane_in_either_order():
    assert budget.catch_model_error_pct(13.6, 16.8) == pytest.approx(100 * 3.2 / 16.8)
    assert budget.catch_model_error_pct(16.8, 13.6) == pytest.approx(100 * 3.2 / 13.6)


def test_catch_agreement_catches_a_factor_of_two():
    assert budget.catch_model_error_pct(30.0, 15.0) == pytest.approx(100.0)
    assert budget.catch_model_error_pct(7.5, 15.0) == pytest.approx(50.0)


@pytest.mark.parametrize("values", [(None, 15.0), (15.0, math.nan), (math.inf, 15.0), ("15", 15.0), (15.0, 0.0)])
def test_catch_agreement_refuses_missing_margins(values):
    with pytest.raises(budget.BudgetError):
        budget.catch_model_error_pct(*values)

# replay

def replay_pulses():
    # two-toggle symbols cross at 1/3 and 2/3 of the 30 ps edge, one-toggle symbols at 1/2
    edge, ui, start = 30 * PS, 125 * PS, 150 * PS
    time = np.arange(0.0, 1500 * PS, 0.5 * PS)
    shape = np.interp(time, [0, start, start + edge, start + ui, start + ui + edge, time[-1]], [0, 0, 1, 1, 0, 0])
    waves = np.array([[(0.4 if read == driven else -0.2) * shape for read in range(3)] for driven in range(3)])
    return distortion.Pulses(time, waves, ui, start)


def test_replay_without_isi_by_hand():
    # two-toggle symbols cross at 1/3 and 2/3 of the 30 ps edge, one-toggle
    # symbols at 1/2, so L = 10 ps and N = 125 + 10 - 15 = 120 ps
    burst = code.burst(code.prbs7_symbols(127))
    result = replay.replay(replay_pulses(), burst, 60 * PS)
    assert result.settle == pytest.approx(10 * PS, abs=0.02 * PS)
    assert result.spacing == pytest.approx(120 * PS, abs=0.02 * PS)
    assert result.setup == pytest.approx(50 * PS, abs=0.02 * PS)
    assert result.hold == pytest.approx(60 * PS, abs=0.02 * PS)
    assert result.glitches == 0 and result.missing == 0


def test_training_stream_timing_without_isi_by_hand():
    # the same crossings as the burst above, over six periods of the stream
    found = replay.pattern_timing(replay_pulses())
    assert found.settle == pytest.approx(10 * PS, abs=0.02 * PS)
    assert found.spacing == pytest.approx(120 * PS, abs=0.02 * PS)
    assert found.missing == 0


def test_training_stream_holds_every_position_once():
    burst = replay.training_burst()
    measured = burst.parts["payload"]
    assert len(measured) == 6 * 127
    assert burst.states[measured.start - 1] == burst.states[measured.stop - 1]
    assert burst.symbols[measured.start:measured.start + 127] == code.prbs7_symbols(127)


def test_pass_table_follows_the_training_stream():
    # a stream with L 40.5 and N 94.5 ps gives the same table as peak distortion would
    stream = replay.PatternTiming(40.5 * PS, 94.5 * PS, [], 0)
    assert budget.pass_table([stream] * 4, clock(), TERMS) == budget.pass_table([found()] * 4, clock(), TERMS)
    missing = replay.PatternTiming(math.inf, -math.inf, [], 3)
    assert budget.PASS not in budget.pass_table([missing] * 4, clock(), TERMS)[0]


@pytest.mark.parametrize("edge", [20 * PS, 100 * PS])
def test_replay_margins_follow_the_sampling_edge(edge):
    burst = code.burst(code.prbs7_symbols(127))
    result = replay.replay(replay_pulses(), burst, edge)
    assert result.setup == pytest.approx(edge - 10 * PS, abs=0.02 * PS)
    assert result.hold == pytest.approx(120 * PS - edge, abs=0.02 * PS)


def test_replay_moves_the_edge_with_supply():
    burst = code.burst(code.prbs7_symbols(127))
    result = replay.replay(replay_pulses(), burst, 60 * PS, supply=0.69, table_supply=0.70,
                           delay_sensitivity=-100e-12)
    assert result.sampling_edge == pytest.approx(61 * PS)
    assert result.setup == pytest.approx(51 * PS, abs=0.02 * PS)


@pytest.mark.parametrize("arguments", [{"sampling_edge": math.nan}, {"sampling_edge": -5 * PS},
                                       {"sampling_edge": 60 * PS, "supply": 0.7}])
def test_replay_refuses_bad_inputs(arguments):
    with pytest.raises(budget.BudgetError):
        replay.replay(replay_pulses(), code.burst(code.prbs7_symbols(127)), **arguments)


def test_failing_pattern_fails_every_code():
    table = budget.pass_table([found(settle=math.inf), found(spacing=-math.inf)] + [found()] * 2, clock(), TERMS)
    assert "pass" not in table[0] and "pass" not in table[1]
    assert "pass" in table[2]


def test_unknown_settle_raises():
    with pytest.raises(budget.BudgetError):
        budget.margins(math.nan, 94.5 * PS, clock(), TERMS)


def test_delayed_outputs_follow_the_comparator_pole():
    # ramps of 2 and 8 mV/ps through zero at 150 and 400 ps come out one 4 ps time constant later,
    # and a 3 ps dip through zero at 300 ps is lost
    time = np.arange(0.0, 600 * PS, 0.5 * PS)
    wave = np.where(time < 250 * PS, np.clip((time - 150 * PS) * 2e9, -0.2, 0.2),
                    np.clip(-(time - 400 * PS) * 8e9, -0.2, 0.2))
    wave = np.where((time >= 300 * PS) & (time < 303 * PS), -0.02, wave)
    outputs = replay.delayed_outputs(time, wave[None, :], ctle.DelayLaw(15 * PS, 4 * PS))
    crossings, rising = measure_crossings(time, outputs[0])
    assert crossings == pytest.approx([154 * PS, 404 * PS], abs=0.01 * PS)
    assert list(rising) == [True, False]


def measure_crossings(time, wave):
    from model import measure
    return measure.crossing_edges(time, wave, 0.0)
