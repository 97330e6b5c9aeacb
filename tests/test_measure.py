import math

import numpy as np
import pytest

from model import code, measure

VDD = 0.7
UI = 125e-12
PS = 1e-12
LAUNCH = 300 * PS
DELAY = 40 * PS
RISE = 8 * PS

BURST = code.burst(code.prbs7_symbols())
PAYLOAD = BURST.parts["payload"]
WINDOW = (LAUNCH + (PAYLOAD.start - 1) * UI, LAUNCH + (PAYLOAD.stop + 2) * UI)


def masks():
    return [state ^ previous for previous, state in zip([BURST.start] + BURST.states, BURST.states)]


def two_toggle_symbols():
    return [k for k in PAYLOAD if bin(masks()[k]).count("1") == 2]


def toggles():
    """(symbol, comparator, new bit) of every toggle of the burst."""
    return [(k, comparator, BURST.states[k] >> comparator & 1)
            for k, mask in enumerate(masks()) for comparator in range(3) if mask >> comparator & 1]


def nominal(k):
    return LAUNCH + k * UI + DELAY


def ramp_wave(time, initial, edges):
    """A rail-to-rail wave that crosses vdd/2 exactly at each edge time."""
    points = [(0.0, VDD * initial)]
    level = initial
    for t in sorted(edges):
        points += [(t - RISE / 2, VDD * level), (t + RISE / 2, VDD * (1 - level))]
        level = 1 - level
    x, y = zip(*points)
    return np.interp(time, x, y)


def lane(late=None, dropped=(), glitches=()):
    """Comparator outputs of the burst with toggles at nominal times.

    late maps a symbol, or a (symbol, comparator) toggle, to extra delay.
    dropped lists toggles that are left out, and glitches adds (start, stop,
    comparator) pulses.
    """
    late = late or {}
    time = np.arange(0.0, LAUNCH + (len(BURST.states) + 4) * UI, 1 * PS)
    edges = [[], [], []]
    for k, comparator, _ in toggles():
        if (k, comparator) in dropped:
            continue
        edges[comparator].append(nominal(k) + late.get(k, 0.0) + late.get((k, comparator), 0.0))
    for start, stop, comparator in glitches:
        edges[comparator] += [start, stop]
    outputs = [ramp_wave(time, BURST.start >> comparator & 1, edges[comparator]) for comparator in range(3)]
    return time, outputs


def transitions(time, outputs, symbols=PAYLOAD, window=WINDOW):
    return measure.comparator_transitions(time, outputs, VDD, BURST.states, BURST.start, symbols, window)


def clock_wave(time, transitions_found, delay):
    edges = []
    for first in transitions_found.first[:-1]:
        edges += [first + delay, first + delay + 30 * PS]
    return ramp_wave(time, 0, edges)


# Crossings

def test_crossings_rising_and_falling():
    time = np.array([0.0, 100.0, 200.0, 300.0]) * PS
    wave = np.array([0.0, VDD, VDD, 0.0])
    times, rising = measure.crossing_edges(time, wave, VDD / 2)
    assert times / PS == pytest.approx([50.0, 250.0])
    assert list(rising) == [True, False]
    assert measure.crossings(time, wave, VDD / 2) / PS == pytest.approx([50.0, 250.0])
    assert measure.crossings(time, wave, VDD / 2, direction=+1) / PS == pytest.approx([50.0])
    assert measure.crossings(time, wave, VDD / 2, direction=-1) / PS == pytest.approx([250.0])


def test_crossings_interpolate():
    time = np.array([0.0, 10.0, 20.0]) * PS
    wave = np.array([0.7, 0.6, 0.0])
    times, rising = measure.crossing_edges(time, wave, 0.35)
    assert times / PS == pytest.approx([10.0 + 10.0 * 0.25 / 0.6])
    assert list(rising) == [False]


def test_window_outside_record_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_edges(time, time, 1e-9, (0.0, 2e-9))


# Eye

def test_clean_lane_eye_is_one_ui():
    found = transitions(*lane())
    assert found.missing == 0 and found.glitches == 0
    assert found.first[0] == pytest.approx(nominal(PAYLOAD.start))
    assert found.first[-1] == pytest.approx(nominal(PAYLOAD.stop))
    assert measure.eye_ps(found) == pytest.approx(125.0, abs=1e-6)
    assert measure.eye_ui(found) == pytest.approx(1.0)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_settle_is_picked(order):
    doubles = two_toggle_symbols()
    worst, other = (doubles[0], doubles[-1]) if order == "first" else (doubles[-1], doubles[0])
    late = {(worst, masks()[worst].bit_length() - 1): 25 * PS,
            (other, masks()[other].bit_length() - 1): 10 * PS}
    found = transitions(*lane(late))
    settle = found.settle / PS
    assert settle[worst - PAYLOAD.start] == pytest.approx(25.0)
    assert settle[other - PAYLOAD.start] == pytest.approx(10.0)
    assert measure.eye_ps(found) == pytest.approx(100.0, abs=1e-6)
    assert measure.eye_ui(found) == pytest.approx(0.8)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_spacing_is_picked(order):
    # A late symbol shortens the spacing to the symbol after it
    early, final = PAYLOAD.start, PAYLOAD.stop - 1
    late = {early: 15 * PS, final: 5 * PS} if order == "first" else {early: 5 * PS, final: 15 * PS}
    found = transitions(*lane(late))
    assert measure.eye_ps(found) == pytest.approx(110.0, abs=1e-6)


def test_eye_combines_settle_and_spacing():
    doubles = two_toggle_symbols()
    settle_symbol = doubles[len(doubles) // 2]
    late = {(settle_symbol, masks()[settle_symbol].bit_length() - 1): 25 * PS, PAYLOAD.start + 3: 15 * PS}
    assert settle_symbol not in (PAYLOAD.start + 3, PAYLOAD.start + 4)
    found = transitions(*lane(late))
    assert measure.eye_ps(found) == pytest.approx(85.0, abs=1e-6)


def test_wide_window():
    time, outputs = lane()
    found = transitions(time, outputs, window=(0.0, time[-1]))
    assert found.missing == 0 and found.glitches == 0
    assert measure.eye_ps(found) == pytest.approx(125.0, abs=1e-6)


def test_window_cutting_the_range_reports_missing():
    time, outputs = lane()
    cut = (WINDOW[0], nominal(PAYLOAD.stop - 10))
    found = transitions(time, outputs, window=cut)
    assert found.missing > 10
    assert measure.eye_ps(found) == -math.inf


def test_glitch_moves_latest_transition():
    k = next(k for k in PAYLOAD if masks()[k] == 0b011 and not masks()[k + 1] & 0b100)
    start = nominal(k)
    found = transitions(*lane(glitches=[(start + 40 * PS, start + 60 * PS, 2)]))
    assert found.glitches == 1 and found.missing == 0
    assert found.settle[k - PAYLOAD.start] / PS == pytest.approx(60.0)
    assert measure.eye_ps(found) == pytest.approx(65.0, abs=1e-6)


def test_glitch_outside_window_is_ignored():
    after = WINDOW[1] + 200 * PS
    found = transitions(*lane(glitches=[(after, after + 20 * PS, 0)]))
    assert found.glitches == 0
    assert measure.eye_ps(found) == pytest.approx(125.0, abs=1e-6)


def test_missing_toggle_closes_eye():
    comparator = 1
    hit = [k for k, c, _ in toggles() if c == comparator and k in PAYLOAD]
    dropped = {(hit[20], comparator), (hit[21], comparator)}
    found = transitions(*lane(dropped=dropped))
    assert found.missing == 2
    assert measure.eye_ps(found) == -math.inf
    margins = measure.sampling_margins(found, [])
    assert margins.setup_ps == -math.inf and margins.hold_ps == -math.inf


def test_toggle_matching_skips_a_glitch_pair():
    times = np.array([1.1, 1.5, 1.6, 2.05, 2.9]) * UI
    rising = np.array([True, False, True, False, True])
    matched, unexplained = measure.match_toggles(times, rising, np.array([True, False, True]),
                                                 np.array([1.0, 2.0, 3.0]) * UI, np.ones(3, dtype=bool), UI)
    assert list(matched) == [0, 3, 4]
    assert list(unexplained) == [False, True, True, False, False]


def test_toggle_matching_needs_the_direction():
    matched, unexplained = measure.match_toggles(np.array([2.0]) * UI, np.array([False]), np.array([True]),
                                                 np.array([2.0]) * UI, np.ones(1, dtype=bool), UI)
    assert list(matched) == [-1]
    assert list(unexplained) == [True]


def test_toggle_matching_leaves_a_missing_toggle():
    matched, unexplained = measure.match_toggles(np.array([1.0, 3.0]) * UI, np.array([True, True]),
                                                 np.array([True, False, True]), np.array([1.0, 2.0, 3.0]) * UI,
                                                 np.ones(3, dtype=bool), UI)
    assert list(matched) == [0, -1, 1]
    assert not unexplained.any()


@pytest.mark.parametrize("required, matched, unexplained", [
    ([True, True, True], [0, 1, 2], [False, False, False]),
    ([True, False, True], [0, -1, 2], [False, True, False]),
])
def test_toggle_matching_skips_only_toggles_not_required(required, matched, unexplained):
    found, extra = measure.match_toggles(np.array([1.0, 3.5, 3.6]) * UI, np.array([True, False, True]),
                                         np.array([True, False, True]), np.array([1.0, 2.0, 3.0]) * UI,
                                         np.array(required), UI)
    assert list(found) == matched
    assert list(extra) == unexplained


def test_flat_outputs_fail_alignment():
    time, _ = lane()
    flat = [np.zeros_like(time)] * 3
    with pytest.raises(measure.MeasurementError):
        transitions(time, flat)


def test_inverted_outputs_fail_alignment():
    time, outputs = lane()
    with pytest.raises(measure.MeasurementError):
        transitions(time, [VDD - wave for wave in outputs])


def test_symbol_range_must_fit_states():
    time, outputs = lane()
    with pytest.raises(measure.MeasurementError):
        transitions(time, outputs, symbols=range(200, len(BURST.states)))


# Sampling margins

@pytest.mark.parametrize("order", ["first", "last"])
def test_margins(order):
    doubles = two_toggle_symbols()
    settle_symbol, spacing_symbol = (doubles[0], PAYLOAD.stop - 1) if order == "first" else \
        (doubles[-1], PAYLOAD.start)
    assert settle_symbol != spacing_symbol
    late = {(settle_symbol, masks()[settle_symbol].bit_length() - 1): 25 * PS, spacing_symbol: 15 * PS}
    time, outputs = lane(late)
    found = transitions(time, outputs)
    edges = measure.sampling_edges(time, clock_wave(time, found, 60 * PS), VDD, WINDOW)
    margins = measure.sampling_margins(found, edges)
    assert margins.setup_ps == pytest.approx(35.0, abs=1e-6)
    assert margins.hold_ps == pytest.approx(50.0, abs=1e-6)


def test_missing_sampling_edge_raises():
    time, outputs = lane()
    found = transitions(time, outputs)
    edges = measure.sampling_edges(time, clock_wave(time, found, 60 * PS), VDD, WINDOW)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margins(found, edges[:-1])


# Energy

def test_energy_per_bit_sign_and_value():
    time = np.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    current = np.full(4, -2e-3)
    assert measure.supply_charge(time, current, (1e-9, 3e-9)) == pytest.approx(4e-12)
    assert measure.energy_per_bit(time, current, 0.7, (1e-9, 3e-9), 4) == pytest.approx(0.7)


def test_energy_window_interpolates():
    time = np.array([0.0, 2.0]) * 1e-9
    current = np.array([0.0, -4e-3])
    # -2 mA at 1 ns and -3 mA at 1.5 ns
    assert measure.supply_charge(time, current, (1e-9, 1.5e-9)) == pytest.approx(1.25e-12)


def test_energy_wrong_sign_raises():
    time = np.array([0.0, 1.0]) * 1e-9
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.full(2, 1e-3), 0.7, (0.0, 1e-9), 2)


def test_energy_window_outside_record_raises():
    time = np.array([0.0, 1.0]) * 1e-9
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.full(2, -1e-3), 0.7, (0.0, 2e-9), 2)
