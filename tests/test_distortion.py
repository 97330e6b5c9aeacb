import math

import numpy as np
import pytest

from model import code, ctle, distortion, replay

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
    for read in toggling(previous, state):
        times = [crossing_time(before, previous, state, read, tail) for before in distortion.predecessors(previous)]
        bounds[read] = (min(times), max(times))
    return bounds


def toggling(previous, state):
    return [read for read in range(3) if (previous >> read & 1) != (state >> read & 1)]


def hand_histories(tail):
    """Settle of every (before, previous, state) and spacing of every (before, previous, state, after)."""
    def crossings(before, previous, state):
        return [crossing_time(before, previous, state, read, tail) for read in toggling(previous, state)]

    settles, spacings = {}, {}
    for previous in distortion.STATES:
        for before in distortion.predecessors(previous):
            for state in distortion.successors(previous):
                times = crossings(before, previous, state)
                settles[before, previous, state] = max(times) - min(times)
                for after in distortion.successors(state):
                    spacings[before, previous, state, after] = UI + min(crossings(previous, state, after)) - min(times)
    return settles, spacings


# A one-UI tail reaches the cursor from two UIs back at most, so two states of
# history make the enumeration exact and keep these tests fast.
EXACT = 2


@pytest.mark.parametrize("tail", [0.0, 0.2, -0.2])
def test_crossings_match_hand_calculation(tail):
    found = distortion.peak_distortion(hand_pulses(tail), EXACT)
    assert not found.glitches
    for (previous, state), transition in found.transitions.items():
        bounds = hand_bounds(previous, state, tail)
        assert sorted(crossing.comparator for crossing in transition.crossings) == sorted(bounds)
        for crossing in transition.crossings:
            earliest, latest = bounds[crossing.comparator]
            assert crossing.earliest == pytest.approx(earliest, abs=0.01 * PS)
            assert crossing.latest == pytest.approx(latest, abs=0.01 * PS)
            assert crossing.rising == bool(state >> crossing.comparator & 1)


def test_history_bound_against_independent_bound():
    # 001 to 010 with a 0.2 tail: B-C rises at 0.25 to 0.4375 of the edge and
    # A-B falls at 0.75 to 0.7857 of it. Bounded on their own they give a
    # settle of 0.5357 of the edge, but no one history reaches both ends: the
    # worst (010 before) crosses at 0.25 and 0.75.
    found = distortion.peak_distortion(hand_pulses(0.2))
    crossings = {crossing.comparator: crossing for crossing in found.transitions[0b001, 0b010].crossings}
    assert set(crossings) == {0, 1}
    assert crossings[1].earliest == pytest.approx(START + 0.25 * EDGE, abs=0.01 * PS)
    assert crossings[1].latest == pytest.approx(START + 0.4375 * EDGE, abs=0.01 * PS)
    assert crossings[0].earliest == pytest.approx(START + 0.75 * EDGE, abs=0.01 * PS)
    assert crossings[0].latest == pytest.approx(START + 0.44 / 0.56 * EDGE, abs=0.01 * PS)
    independent = crossings[0].latest - crossings[1].earliest
    assert independent == pytest.approx((0.44 / 0.56 - 0.25) * EDGE, abs=0.01 * PS)
    assert found.transitions[0b001, 0b010].settle == pytest.approx(0.5 * EDGE, abs=0.01 * PS)


def test_common_isi_leaves_the_history_settle_unchanged():
    # A symbol that toggles one comparator has one crossing, so any ISI moves
    # its first and latest crossing alike: its settle stays zero, while the
    # independent bound takes the spread of that crossing over the histories.
    found = distortion.peak_distortion(hand_pulses(0.2), EXACT)
    one_toggle = [key for key, transition in found.transitions.items() if len(transition.crossings) == 1]
    assert len(one_toggle) == 12
    for key in one_toggle:
        crossing = found.transitions[key].crossings[0]
        assert crossing.latest - crossing.earliest > 1 * PS
        assert found.transitions[key].settle == pytest.approx(0.0, abs=0.01 * PS)


def test_one_edge_marks_symbols_that_toggle_one_pair():
    found = distortion.peak_distortion(hand_pulses(0.2), EXACT)
    states, cursor = found.histories.states, found.histories.history
    toggled = [len(toggling(int(previous), int(state))) for previous, state in states[:, cursor - 1:cursor + 1]]
    assert np.array_equal(found.histories.one_edge, np.array(toggled) == 1)


def test_no_isi_gives_thirds_of_the_edge():
    found = distortion.peak_distortion(hand_pulses(0.0))
    assert found.settle == pytest.approx(EDGE / 3, abs=0.01 * PS)
    assert found.spacing == pytest.approx(UI + EDGE / 3 - EDGE / 2, abs=0.01 * PS)
    assert len(found.histories.states) == 6 * 4 ** (distortion.HISTORY + 2)


@pytest.mark.parametrize("tail", [0.2, -0.2])
def test_settle_and_spacing_are_the_worst_over_histories(tail):
    found = distortion.peak_distortion(hand_pulses(tail), EXACT)
    settles, spacings = hand_histories(tail)
    assert found.settle == pytest.approx(max(settles.values()), abs=0.01 * PS)
    assert found.spacing == pytest.approx(min(spacings.values()), abs=0.01 * PS)
    assert found.eye == pytest.approx(found.spacing - found.settle)
    cursor = found.histories.history
    assert settles[found.worst_settle[cursor - 2:cursor + 1]] == pytest.approx(found.settle, abs=0.01 * PS)
    assert spacings[found.worst_spacing[cursor - 2:cursor + 2]] == pytest.approx(found.spacing, abs=0.01 * PS)


def test_every_sequence_is_legal_and_counted_once():
    found = distortion.peak_distortion(hand_pulses(0.2), EXACT)
    states = found.histories.states
    assert states.shape == (6 * 4 ** (EXACT + 2), EXACT + 3)
    assert len({tuple(row) for row in states}) == len(states)
    for row in states.tolist():
        assert all(after in distortion.successors(before) for before, after in zip(row[:-1], row[1:]))


def test_worst_transition_follows_the_tail_sign():
    # unequal settles, so the worst must move when the tail changes sign
    rising = distortion.peak_distortion(hand_pulses(0.2), EXACT)
    falling = distortion.peak_distortion(hand_pulses(-0.2), EXACT)
    assert rising.settle != pytest.approx(falling.settle, abs=0.5 * PS)
    for found in (rising, falling):
        assert found.settle == max(transition.settle for transition in found.transitions.values())
        assert found.settle == pytest.approx(found.histories.settle.max())
        assert found.spacing == pytest.approx(found.histories.spacing.min())


def test_pair_that_crosses_without_toggling_fails_the_pattern():
    found = distortion.peak_distortion(hand_pulses(-0.6), EXACT)
    assert found.glitches
    assert found.eye == -math.inf
    assert "fails" in found.summary()


def test_glitch_names_a_pair_that_keeps_its_bit():
    for previous, state, comparator in distortion.peak_distortion(hand_pulses(-0.6), EXACT).glitches:
        assert (previous >> comparator & 1) == (state >> comparator & 1)


# the UIs before the enumerated history

def far_pulses(height):
    """No tail, and a flat box three UIs after the pulse, over the cursor's edge from three UIs back.

    With two states of history the box of UI -3 is far and lies over the
    cursor's edge, and the box of UI -2 lies over the next symbol's edge.
    """
    box = np.where((TIME >= START + 3 * UI - 10 * PS) & (TIME <= START + 3 * UI + EDGE + 10 * PS), 1.0, 0.0)
    shape = trapezoid() + height * box
    waves = np.array([[(LEVEL if read == driven else OTHER) * shape for read in range(3)] for driven in range(3)])
    return distortion.Pulses(TIME, waves, UI, START)


def test_far_tail_pushes_the_first_crossing_early_and_the_latest_late():
    # far tail F = 0.05 * 0.4 = 0.02 V. A two-toggle symbol (-0.2 to 0.4 and
    # 0.4 to -0.2) crosses first at (0.2 - F) / 0.6 and last at (0.4 + F) / 0.6
    # of the edge, so L = 0.4 of the edge. A one-toggle symbol gives 5F = 0.1.
    found = distortion.peak_distortion(far_pulses(0.05), EXACT)
    assert found.far_tail == pytest.approx(0.02, abs=1e-6)
    assert not found.glitches
    assert found.settle == pytest.approx(0.4 * EDGE, abs=0.01 * PS)
    one_toggle = [transition.settle for transition in found.transitions.values() if len(transition.crossings) == 1]
    assert max(one_toggle) == pytest.approx(0.1 * EDGE, abs=0.01 * PS)


def test_far_tail_spacing_takes_the_first_crossing_late_and_the_next_early():
    # symbol 0 from its late envelope, the next symbol with the box of UI -2
    # (enumerated, 0.05 of that state) and no far tail
    found = distortion.peak_distortion(far_pulses(0.05), EXACT)

    def crossing(start, end):
        return EDGE * start / (start - end)

    spacings = []
    for previous in distortion.STATES:
        for before in distortion.predecessors(previous):
            for state in distortion.successors(previous):
                first = min(crossing(level * pair_value(previous, read) - 0.02, level * pair_value(state, read) - 0.02)
                            for read in toggling(previous, state)
                            for level in [1 if state >> read & 1 else -1])
                for after in distortion.successors(state):
                    following = min(crossing(pair_value(state, read) + 0.05 * pair_value(before, read),
                                             pair_value(after, read) + 0.05 * pair_value(before, read))
                                    for read in toggling(state, after))
                    spacings.append(UI + following - first)
    assert found.spacing == pytest.approx(min(spacings), abs=0.01 * PS)


def test_far_tail_can_glitch_a_pair_that_keeps_its_bit():
    # 0.6 * 0.4 = 0.24 V pushes a weak pair held at 0.2 V through zero
    found = distortion.peak_distortion(far_pulses(0.6), EXACT)
    assert found.glitches
    assert found.eye == -math.inf
    for previous, state, comparator in found.glitches:
        assert (previous >> comparator & 1) == (state >> comparator & 1)


def test_enumerating_the_far_state_tightens_the_bound():
    # No one state pushes both toggling pairs by 0.4 * 0.05. The worst (weak
    # levels of 0.2 on both) pushes each by 0.01 V, so L = 0.22 / 0.6 of the edge.
    bounded = distortion.peak_distortion(far_pulses(0.05), EXACT)
    enumerated = distortion.peak_distortion(far_pulses(0.05), EXACT + 1)
    assert enumerated.far_tail == 0.0
    assert bounded.settle == pytest.approx(0.24 / 0.6 * EDGE, abs=0.01 * PS)
    assert enumerated.settle == pytest.approx(0.22 / 0.6 * EDGE, abs=0.01 * PS)


def test_pair_that_never_crosses_raises():
    pulses = hand_pulses(0.0)
    waves = pulses.waves.copy()
    waves[:, 1] = 0.0
    with pytest.raises(distortion.DistortionError, match="never crosses"):
        distortion.peak_distortion(distortion.Pulses(TIME, waves, UI, START), EXACT)


def test_history_needs_the_previous_state():
    with pytest.raises(distortion.DistortionError):
        distortion.peak_distortion(hand_pulses(0.0), 0)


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


def test_comparator_pole_moves_ramp_crossings_together():
    # every crossing of the hand pulses lies on a 30 ps edge, so a 3 ps pole
    # delays each by about 3 ps and L and N stay put
    plain = distortion.peak_distortion(hand_pulses(0.2), EXACT)
    pulses = hand_pulses(0.2)
    law = ctle.DelayLaw(15 * PS, 3 * PS)
    slowed = distortion.peak_distortion(distortion.Pulses(TIME, law.stage(TIME, pulses.waves), UI, START), EXACT)
    assert slowed.settle == pytest.approx(plain.settle, abs=0.2 * PS)
    assert slowed.spacing == pytest.approx(plain.spacing, abs=0.2 * PS)
    first = np.nanmin(slowed.histories.first) - np.nanmin(plain.histories.first)
    assert first == pytest.approx(3 * PS, abs=0.3 * PS)


def test_distortion_per_eq_puts_the_pole_into_the_pulses(monkeypatch):
    seen = []
    monkeypatch.setattr(distortion, "peak_distortion", lambda pulses: seen.append(pulses) or "done")
    law = ctle.DelayLaw(15 * PS, 5 * PS)
    linear = ctle.Ctle(0.3, 2.0e9, (8.0e9, 60e9))
    distortion.distortion_per_eq(TIME, hand_responses(), [linear], echo=None, laws=[law])
    expected = law.stage(TIME, distortion.from_channel(TIME, hand_responses(), linear).waves)
    assert np.allclose(seen[0].waves, expected)


# a CTLE that limits

LIMITING = ctle.Ctle(0.3, 2.0e9, (8.0e9, 60e9), 0.05)


def hand_responses():
    shape = 0.2 * trapezoid()
    return {driven: {read: shape * (1.0 if read == driven else -0.5) for read in distortion.PAIR_NAMES}
            for driven in distortion.PAIR_NAMES}


def test_limiting_ctle_goes_after_the_sum():
    pulses = distortion.from_channel(TIME, hand_responses(), LIMITING, UI, START)
    assert pulses.after is LIMITING and pulses.gain == LIMITING.gain
    assert np.max(pulses.waves) == pytest.approx(0.2)
    states = [1, 2, 4, 3, 6, 5, 1]
    assert all(state in distortion.STATES for state in states)
    time, limited = replay.comparator_signals(pulses, states)
    _, raw = replay.comparator_signals(distortion.from_channel(TIME, hand_responses(), None, UI, START), states)
    assert np.allclose(limited, LIMITING.filter(time, raw, settled=False))
    linear = distortion.from_channel(TIME, hand_responses(), LIMITING.small_signal(), UI, START)
    _, summed = replay.comparator_signals(linear, states)
    assert np.max(np.abs(summed)) > 0.06 > np.max(np.abs(limited))


def test_peak_distortion_refuses_pulses_before_a_limiting_ctle():
    with pytest.raises(distortion.DistortionError, match="linear"):
        distortion.peak_distortion(distortion.from_channel(TIME, hand_responses(), LIMITING, UI, START), EXACT)


def test_peak_distortion_takes_a_limiting_ctle_at_small_signal(monkeypatch):
    seen = []
    monkeypatch.setattr(distortion, "peak_distortion", lambda pulses: seen.append(pulses) or "done")
    distortion.distortion_per_eq(TIME, hand_responses(), [LIMITING], echo=None)
    assert seen[0].after is None
    small = distortion.from_channel(TIME, hand_responses(), LIMITING.small_signal())
    assert np.allclose(seen[0].waves, small.waves)
