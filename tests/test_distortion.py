import math

import numpy as np
import pytest

from model import code, distortion

PS = 1e-12
UI = 125 * PS
START = 150 * PS
EDGE = 30 * PS
TIME = np.arange(0.0, 1500 * PS, 0.5 * PS)

# Open-circuit drive of each state's pair, A-B, B-C, C-A: + state of pair d
# puts 0.4 on d and -0.2 on the other two
LEVEL = 0.4
OTHER = -0.2


def trapezoid(delay=0.0):
    corners = [0.0, START + delay, START + delay + EDGE, START + delay + UI, START + delay + UI + EDGE, TIME[-1]]
    return np.interp(TIME, corners, [0, 0, 1, 1, 0, 0])


def hand_pulses(tail):
    """Edges of EDGE with no channel, and a tail of the same shape one UI later, tail times the pulse."""
    shape = trapezoid() + tail * trapezoid(UI)
    waves = np.empty((3, 3, len(TIME)))
    for driven in range(3):
        for read in range(3):
            waves[driven, read] = (LEVEL if read == driven else OTHER) * shape
    return distortion.Pulses(TIME, waves, UI, START)


def pair_value(state, read):
    pair, polarity = code.pair_polarity(state)
    return polarity * (LEVEL if read == pair else OTHER)


def crossing_time(before, previous, state, read, tail):
    """Where the linear edge from one UI value to the next passes zero, by hand."""
    start = pair_value(previous, read) + tail * pair_value(before, read)
    end = pair_value(state, read) + tail * pair_value(previous, read)
    return START + EDGE * start / (start - end)


def hand_bounds(previous, state, tail):
    """Earliest and latest crossing of each toggling comparator, over the state two UIs back."""
    bounds = {}
    for read in range(3):
        if (previous >> read & 1) != (state >> read & 1):
            times = [crossing_time(before, previous, state, read, tail)
                     for before in distortion.predecessors(previous)]
            bounds[read] = (min(times), max(times))
    return bounds


@pytest.mark.parametrize("tail", [0.0, 0.2, -0.2])
def test_crossings_match_hand_calculation(tail):
    found = distortion.peak_distortion(hand_pulses(tail))
    assert not found.glitches
    for (previous, state), transition in found.transitions.items():
        bounds = hand_bounds(previous, state, tail)
        assert sorted(crossing.comparator for crossing in transition.crossings) == sorted(bounds)
        for crossing in transition.crossings:
            earliest, latest = bounds[crossing.comparator]
            assert crossing.earliest == pytest.approx(earliest, abs=0.01 * PS)
            assert crossing.latest == pytest.approx(latest, abs=0.01 * PS)
            assert crossing.rising == bool(state >> crossing.comparator & 1)


def test_known_crossings_of_one_transition():
    # 001 to 010 with a 0.2 tail: B-C rises at 0.25 to 0.4375 of the edge and
    # A-B falls at 0.75 to 0.7857 of it
    found = distortion.peak_distortion(hand_pulses(0.2))
    crossings = {crossing.comparator: crossing for crossing in found.transitions[0b001, 0b010].crossings}
    assert set(crossings) == {0, 1}
    assert crossings[1].earliest == pytest.approx(START + 0.25 * EDGE, abs=0.01 * PS)
    assert crossings[1].latest == pytest.approx(START + 0.4375 * EDGE, abs=0.01 * PS)
    assert crossings[0].earliest == pytest.approx(START + 0.75 * EDGE, abs=0.01 * PS)
    assert crossings[0].latest == pytest.approx(START + 0.44 / 0.56 * EDGE, abs=0.01 * PS)
    assert found.transitions[0b001, 0b010].settle == pytest.approx((0.44 / 0.56 - 0.25) * EDGE, abs=0.01 * PS)


def test_no_isi_gives_thirds_of_the_edge():
    found = distortion.peak_distortion(hand_pulses(0.0))
    assert found.settle == pytest.approx(EDGE / 3, abs=0.01 * PS)
    assert found.spacing == pytest.approx(UI + EDGE / 3 - EDGE / 2, abs=0.01 * PS)


@pytest.mark.parametrize("tail", [0.2, -0.2])
def test_settle_and_spacing_are_the_worst_over_transitions(tail):
    found = distortion.peak_distortion(hand_pulses(tail))
    settles, firsts = {}, {}
    for previous in distortion.STATES:
        for state in distortion.successors(previous):
            bounds = hand_bounds(previous, state, tail)
            earliest = [early for early, _ in bounds.values()]
            latest = [late for _, late in bounds.values()]
            settles[previous, state] = max(latest) - min(earliest)
            firsts[previous, state] = (min(earliest), min(latest))
    spacing = min(UI + firsts[state, after][0] - firsts[previous, state][1]
                  for previous, state in firsts for after in distortion.successors(state))
    assert found.settle == pytest.approx(max(settles.values()), abs=0.01 * PS)
    assert found.spacing == pytest.approx(spacing, abs=0.01 * PS)
    assert found.eye == pytest.approx(found.spacing - found.settle)
    assert settles[found.worst_settle] == pytest.approx(found.settle, abs=0.01 * PS)


def test_worst_transition_follows_the_tail_sign():
    # unequal settles, so the worst must move when the tail changes sign
    rising = distortion.peak_distortion(hand_pulses(0.2))
    falling = distortion.peak_distortion(hand_pulses(-0.2))
    assert rising.settle != pytest.approx(falling.settle, abs=0.5 * PS)
    for found in (rising, falling):
        assert found.settle == max(transition.settle for transition in found.transitions.values())


def test_pair_that_crosses_without_toggling_fails_the_pattern():
    found = distortion.peak_distortion(hand_pulses(-0.6))
    assert found.glitches
    assert found.eye == -math.inf
    assert "fails" in found.summary()


def test_glitch_names_a_pair_that_keeps_its_bit():
    for previous, state, comparator in distortion.peak_distortion(hand_pulses(-0.6)).glitches:
        assert (previous >> comparator & 1) == (state >> comparator & 1)


def test_legal_neighbours():
    for state in distortion.STATES:
        assert len(distortion.successors(state)) == 4
        assert len(distortion.predecessors(state)) == 4
        assert state not in distortion.successors(state)
        assert state ^ 0b111 not in distortion.successors(state)


# garbled pulse responses

def test_ui_must_be_whole_samples():
    pulses = hand_pulses(0.0)
    with pytest.raises(distortion.DistortionError, match="whole number"):
        distortion.Pulses(pulses.time, pulses.waves, 125.25 * PS, START)


@pytest.mark.parametrize("kind", ["nan", "shape", "zero", "uneven"])
def test_garbled_pulses_fail(kind):
    pulses = hand_pulses(0.0)
    time, waves = pulses.time.copy(), pulses.waves.copy()
    if kind == "nan":
        waves[1, 2, 400] = math.nan
    elif kind == "shape":
        waves = waves[:2]
    elif kind == "zero":
        waves[:] = 0
    elif kind == "uneven":
        time[100:] += 0.1 * PS
    with pytest.raises(distortion.DistortionError):
        distortion.Pulses(time, waves, UI, START)


def test_channel_responses_need_every_pair():
    responses = {driven: {read: np.zeros_like(TIME) for read in distortion.PAIR_NAMES}
                 for driven in distortion.PAIR_NAMES}
    del responses["bc"]["ca"]
    with pytest.raises(distortion.DistortionError, match="bc to ca"):
        distortion.from_channel(TIME, responses)
