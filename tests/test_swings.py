import numpy as np
import pytest

from model import measure

VDD = 0.7
PS = 1e-12
LOW, HIGH = 0.2 * VDD, 0.8 * VDD


def trace(points, step=0.25 * PS):
    """A piecewise-linear wave through (ps, volts) points, sampled every step."""
    times = np.array([at for at, _ in points]) * PS
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, [volts for _, volts in points])


def test_whole_rise_and_fall_are_timed_at_mid_swing():
    time, wave = trace([(0, 0), (10, 0), (20, VDD), (60, VDD), (80, 0), (100, 0)])
    found = measure.swings(time, wave, LOW, HIGH)
    assert [kind for _, kind in found] == ["rise", "fall"]
    assert [at / PS for at, _ in found] == pytest.approx([15.0, 70.0], abs=0.01)


def test_partial_rise_and_partial_fall():
    time, wave = trace([(0, 0), (10, 0), (15, 0.4), (20, 0), (30, 0), (40, VDD), (50, VDD), (55, 0.3), (60, VDD),
                        (70, VDD)])
    kinds = [kind for _, kind in measure.swings(time, wave, LOW, HIGH)]
    assert kinds == ["partial rise", "rise", "partial fall"]


def test_a_dip_that_stays_above_the_high_band_is_no_swing():
    time, wave = trace([(0, VDD), (10, VDD), (15, 0.6), (20, VDD), (30, VDD)])
    assert measure.swings(time, wave, LOW, HIGH) == []


def test_a_wave_resting_between_the_bands_is_unfinished():
    time, wave = trace([(0, 0), (10, 0), (15, 0.35), (40, 0.35)])
    assert [kind for _, kind in measure.swings(time, wave, LOW, HIGH)] == ["unfinished"]


def test_swing_bands_must_be_ordered():
    time, wave = trace([(0, 0), (10, VDD)])
    with pytest.raises(measure.MeasurementError):
        measure.swings(time, wave, HIGH, LOW)


def test_swings_need_matching_samples():
    with pytest.raises(measure.MeasurementError):
        measure.swings(np.arange(4.0), np.arange(3.0), LOW, HIGH)


def test_longest_rest_between_the_bands():
    # the rest at 0.35 V, with the 3 ps of each edge that lead into it and out of it
    time, wave = trace([(0, 0), (10, 0), (20, VDD), (40, VDD), (45, 0.35), (70, 0.35), (75, 0), (90, 0)])
    assert measure.longest_between(time, wave, LOW, HIGH) / PS == pytest.approx(3.0 + 25.0 + 3.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_rest_picks_the_longer_of_two(order):
    rests = [(0.3, 8), (0.4, 20)][::order]
    points, at = [(0, 0)], 10
    for volts, length in rests:
        points += [(at, 0), (at + 1, volts), (at + 1 + length, volts), (at + 2 + length, 0)]
        at += length + 20
    time, wave = trace(points)
    assert measure.longest_between(time, wave, LOW, HIGH) / PS == pytest.approx(21.0, abs=0.3)


def test_longest_rest_of_clean_edges_is_their_transition():
    time, wave = trace([(0, 0), (10, 0), (20, VDD), (30, VDD)])
    assert measure.longest_between(time, wave, LOW, HIGH) / PS == pytest.approx(6.0, abs=0.01)


def test_longest_rest_needs_a_wave():
    with pytest.raises(measure.MeasurementError):
        measure.longest_between(np.array([0.0]), np.array([0.3]), LOW, HIGH)
