import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import late_symbol  # noqa: E402
from support import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
TIME = np.arange(0.0, 3000 * PS, 0.5 * PS)


def digital(changes, start=0):
    """A 0 or VDD wave with 4 ps edges centred on each change time."""
    wave = np.full(TIME.shape, float(start) * VDD)
    level = start
    for at in sorted(changes):
        level ^= 1
        ramp = np.clip((TIME - at) / (4 * PS) + 0.5, 0.0, 1.0)
        wave = wave + (1 if level else -1) * VDD * ramp
    return wave


def clock(rises, high=60 * PS):
    return digital([t for rise in rises for t in (rise, rise + high)])


RISES = 200 * PS + 125 * PS * np.arange(20)
STATES = [(3 * k + 1) % 8 for k in range(20)]


def data_waves(rises, states, lead=30 * PS):
    """d and db of each lane, each symbol's bits settled lead before its rise."""
    data, data_bar = [], []
    for lane in range(3):
        bits = [(state >> lane) & 1 for state in states]
        changes = [rise - lead for rise, bit, before in zip(rises[1:], bits[1:], bits) if bit != before]
        data.append(digital(changes, bits[0]))
        data_bar.append(digital(changes, 1 - bits[0]))
    return data, data_bar


def words_at(loads, states, rises, sym_clk_delay=70 * PS, word_override=None):
    """sym and sym_clk for words loaded at the given rise indices, as demux4 would give them."""
    sym_changes = [[] for _ in range(12)]
    sym_level = [0] * 12
    sym_clk_changes = []
    for number, load in enumerate(loads):
        word = list(states[load - 4:load])
        if word_override and number in word_override:
            word = word_override[number]
        at = rises[load] + 35 * PS
        for slot, state in enumerate(word):
            for lane in range(3):
                bit = 3 * slot + lane
                if (state >> lane) & 1 != sym_level[bit]:
                    sym_changes[bit].append(at)
                    sym_level[bit] ^= 1
        sym_clk_changes += [rises[load] + sym_clk_delay, rises[load + 2] + sym_clk_delay]
    return [digital(changes) for changes in sym_changes], digital(sym_clk_changes)


def errors(loads, word_override=None, expected=3):
    sym, sym_clk = words_at(loads, STATES, RISES, word_override=word_override)
    data, data_bar = data_waves(RISES, STATES)
    rises, states, _ = late_symbol.sampled_states(TIME, clock(RISES), data, data_bar, VDD)
    words = late_symbol.delivered_words(TIME, sym, sym_clk, VDD)
    wrong, checked, _ = late_symbol.word_errors(rises, states, words, expected)
    return wrong, checked


def test_sampled_states_and_rises_have_known_values():
    data, data_bar = data_waves(RISES, STATES, lead=30 * PS)
    rises, states, gap = late_symbol.sampled_states(TIME, clock(RISES), data, data_bar, VDD)
    assert rises == pytest.approx(RISES, abs=0.1 * PS)
    assert states == STATES
    assert gap == pytest.approx(30 * PS, abs=0.3 * PS)


def test_data_gap_is_the_nearest_crossing_in_either_lane_order():
    data, data_bar = data_waves(RISES, STATES, lead=30 * PS)
    close, close_bar = data_waves(RISES, STATES, lead=12 * PS)
    for order in ((0, 1), (1, 0)):
        lanes = [(data[0], data_bar[0]), (close[1], close_bar[1])]
        chosen = [lanes[index] for index in order]
        _, _, gap = late_symbol.sampled_states(TIME, clock(RISES), [c[0] for c in chosen], [c[1] for c in chosen], VDD)
        assert gap == pytest.approx(12 * PS, abs=0.3 * PS)


def test_every_word_right_gives_no_error():
    assert errors([4, 8, 12, 16]) == (0, 4)


def test_a_wrong_word_counts_once():
    assert errors([4, 8, 12, 16], word_override={1: [0, 0, 0, 0]}) == (1, 4)


def test_words_in_swapped_slot_order_are_wrong():
    swapped = list(reversed(STATES[4:8]))
    assert errors([4, 8, 12, 16], word_override={1: swapped}) == (1, 4)


def test_ring_slip_counts_even_with_matching_bits():
    # Loads five rises apart hold the right states for their own rise, but a symbol was lost.
    assert errors([4, 9, 13, 17]) == (1, 4)


def test_too_few_words_fails():
    with pytest.raises(MeasurementError):
        errors([4, 8], expected=3)


def test_flat_clock_fails():
    data, data_bar = data_waves(RISES, STATES)
    with pytest.raises(MeasurementError):
        late_symbol.sampled_states(TIME, np.zeros(TIME.shape), data, data_bar, VDD)


def test_schedule_has_the_late_and_short_periods_at_each_ring_phase():
    periods = late_symbol.periods(32 * PS)
    short = [index for index, period in enumerate(periods) if period < late_symbol.NOMINAL]
    assert len(short) == late_symbol.EVENTS
    assert {index % 4 for index in short} == {0, 1, 2, 3}
    assert all(periods[index] == pytest.approx(92 * PS) for index in short)
    assert all(periods[index - 1] == pytest.approx(155 * PS) for index in short)
