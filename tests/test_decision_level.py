import numpy as np
import pytest

from model import code, measure, replay
from model.budget import BudgetError
from test_budget import replay_pulses

PS = 1e-12


def crossings(levels, read):
    states = [code.START] + list(code.state_sequence(code.prbs7_symbols(40), code.START))
    time, signals = replay.comparator_signals(replay_pulses(), states, levels=levels)
    # the record opens on empty pulses, so only crossings after the first state count
    times, rising = measure.crossing_edges(time, signals[read], 0.0)
    return times[times > 0], rising[times > 0]


@pytest.mark.parametrize("sign", [1, -1])
def test_level_moves_rising_and_falling_crossings_apart(sign):
    # Edges take 30 ps between levels of 0.4 and -0.2 V, so a 60 mV level moves
    # a 0.6 V change by 3 ps and a 0.4 V change by 4.5 ps, later when rising.
    before, _ = crossings(None, 1)
    after, rising = crossings([0.0, sign * 0.06, 0.0], 1)
    assert len(before) == len(after) > 10
    shift = (after - before) / PS
    assert set(np.round(shift[rising] * sign, 2)) <= {3.0, 4.5}
    assert set(np.round(shift[~rising] * sign, 2)) <= {-3.0, -4.5}
    assert rising.any() and (~rising).any()
    untouched, _ = crossings([0.0, sign * 0.06, 0.0], 0)
    assert np.allclose(untouched, crossings(None, 0)[0])


def test_training_stream_timing_with_levels():
    # Two-toggle symbols move their 1/3 and 2/3 crossings 3 ps apart or
    # together, so L grows from 10 to 16 ps. The first crossings then run from
    # 7 to 19.5 ps, so N falls from 120 to 112.5 ps.
    nominal = replay.pattern_timing(replay_pulses(), levels=[0.0, 0.0, 0.0])
    assert nominal.settle == pytest.approx(10 * PS, abs=0.02 * PS)
    for level in (0.06, -0.06):
        found = replay.pattern_timing(replay_pulses(), levels=[level] * 3)
        assert found.settle == pytest.approx(16 * PS, abs=0.02 * PS)
        assert found.spacing == pytest.approx(112.5 * PS, abs=0.02 * PS)


@pytest.mark.parametrize("levels", [[0.0, 0.0], [0.0, np.nan, 0.0], "zero"])
def test_garbled_levels_fail(levels):
    with pytest.raises(BudgetError):
        replay.pattern_timing(replay_pulses(), levels=levels)
