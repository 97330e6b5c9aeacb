import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import support  # noqa: E402

PS = 1e-12
START = (0, 1, 0)
NODES = ["v(a)", "v(b)", "v(c)", "v(out_a)", "v(out_b)", "v(out_c)", "v(rclk)", "v(dclk)", "v(xshot.pre_n)"] + [
    f"v(xshot.x{name}.{node})" for name in "abc" for node in ("in_t", "in_n", "r3", "f3")]


def empty():
    return {node: [] for node in NODES}, {node: [] for node in NODES}


def add_edge(up, down, name, time, rising, width=11 * PS, data_delay=19 * PS):
    """A comparator edge with its out copy and the set pulse that it opens."""
    (up if rising else down)[f"v({name})"].append(time)
    (up if rising else down)[f"v(out_{name})"].append(time + data_delay)
    opening, closing = ("in_t", "r3") if rising else ("in_n", "f3")
    up[f"v(xshot.x{name}.{opening})"].append(time + 1 * PS)
    down[f"v(xshot.x{name}.{closing})"].append(time + 1 * PS + width)


def add_cycle(up, down, edge, pulse=14 * PS, sample=51 * PS, release=60 * PS, high=40 * PS):
    up["v(rclk)"].append(edge + pulse)
    up["v(dclk)"].append(edge + sample)
    down["v(dclk)"].append(edge + sample + high)
    up["v(xshot.pre_n)"].append(edge + release)


def frozen(up, down):
    return ({key: np.array(sorted(value)) for key, value in up.items()},
            {key: np.array(sorted(value)) for key, value in down.items()})


def test_differences_follow_the_wires():
    assert support.differences((1, 0, 0)) == pytest.approx([0.2, -0.1, -0.1])
    assert support.differences((1, 1, 0)) == pytest.approx([0.1, 0.1, -0.2])
    assert sum(support.differences((0, 1, 1))) == pytest.approx(0.0)
    with pytest.raises(support.MeasurementError):
        support.differences((1, 1, 1))


def test_pattern_walk_is_legal_and_covers_every_first_edge():
    state, seen = START, set()
    for first, second, gap in support.pattern_walk(START):
        rising = state[first] == 0
        state = support.toggled(state, first, second)
        assert support.is_legal(state)
        seen.add((first, rising, second is not None))
        if second is not None:
            assert gap in support.SECOND_TOGGLES
    assert seen == {(first, rising, double) for first in range(3) for rising in (True, False)
                    for double in (True, False)}


def test_symbol_timing_of_a_rising_and_a_falling_first_edge():
    up, down = empty()
    # a rises alone, then a falls with c 20 ps later
    add_edge(up, down, "a", 1030 * PS, True)
    add_cycle(up, down, 1030 * PS)
    add_edge(up, down, "a", 1160 * PS, False, width=9 * PS, data_delay=21 * PS)
    add_edge(up, down, "c", 1180 * PS, True)
    add_cycle(up, down, 1160 * PS, pulse=15 * PS, sample=53 * PS, release=63 * PS)
    symbols = [(1000 * PS, (1, 1, 0), [0.0, 0.0, 0.0]), (1125 * PS, (0, 1, 1), [0.0, 0.0, 20 * PS])]
    rows = support.symbol_timing(*frozen(up, down), START, symbols)
    assert rows[0]["sample"] == pytest.approx(51 * PS)
    assert rows[0]["pulse_delay"] == pytest.approx(14 * PS)
    assert rows[0]["release"] == pytest.approx(60 * PS)
    assert rows[0]["data_delay"] == pytest.approx(19 * PS)
    assert rows[0]["widths"] == pytest.approx([11 * PS])
    assert rows[1]["sample"] == pytest.approx(53 * PS)
    assert rows[1]["data_delay"] == pytest.approx(21 * PS)
    assert rows[1]["widths"] == pytest.approx([9 * PS, 11 * PS])


def test_symbol_without_a_sampling_edge_fails():
    up, down = empty()
    add_edge(up, down, "a", 1030 * PS, True)
    up["v(rclk)"].append(1044 * PS)
    up["v(xshot.pre_n)"].append(1090 * PS)
    with pytest.raises(support.MeasurementError):
        support.symbol_timing(*frozen(up, down), START, [(1000 * PS, (1, 1, 0), [0.0] * 3)])


def test_glitch_of_a_holding_comparator_fails():
    up, down = empty()
    add_edge(up, down, "a", 1030 * PS, True)
    add_cycle(up, down, 1030 * PS)
    down["v(c)"].append(1040 * PS)
    up["v(c)"].append(1060 * PS)
    with pytest.raises(support.MeasurementError, match="glitched"):
        support.symbol_timing(*frozen(up, down), START, [(1000 * PS, (1, 1, 0), [0.0] * 3)])


def test_comparator_that_never_toggles_fails():
    up, down = empty()
    with pytest.raises(support.MeasurementError):
        support.symbol_timing(*frozen(up, down), START, [(1000 * PS, (1, 1, 0), [0.0] * 3)])


def spacing_case(kind):
    """One pair: a rises at 1030 ps, b falls 70 ps later, with the clock doing what kind says."""
    up, down = empty()
    add_edge(up, down, "a", 1030 * PS, True)
    add_edge(up, down, "b", 1100 * PS, False)
    up["v(rclk)"].append(1044 * PS)
    up["v(dclk)"].append(1081 * PS)
    down["v(dclk)"].append(1121 * PS)
    if kind != "stalled":
        up["v(xshot.pre_n)"].append(1090 * PS)
    if kind in ("caught", "partial"):
        up["v(rclk)"].append(1114 * PS)
    if kind in ("caught", "straddle"):
        up["v(dclk)"].append(1151 * PS)
    symbols = [(1000 * PS, (1, 1, 0), [0.0] * 3), (1070 * PS, (1, 0, 0), [0.0] * 3)]
    return support.spacing_pairs(*frozen(up, down), START, symbols, 51 * PS)


@pytest.mark.parametrize("kind", ["masked", "caught", "partial", "stalled", "straddle"])
def test_spacing_outcomes(kind):
    (spacing, outcome, overlap), = spacing_case(kind)
    assert spacing == pytest.approx(70 * PS)
    # a set that straddles the release keeps rclk high and is sampled by the retry
    assert outcome == ("caught" if kind == "straddle" else kind)
    if kind != "stalled":
        # b's set pulse closes at 1100 + 1 + 11 ps, the release is at 1090 ps
        assert overlap == pytest.approx(22 * PS)


def test_catch_limits_in_either_order():
    rows = [(70 * PS, "masked", 0.0), (71 * PS, "masked", 1 * PS), (72 * PS, "partial", 2 * PS),
            (73 * PS, "caught", 3.5 * PS), (74 * PS, "caught", 4.5 * PS)]
    for order in (rows, rows[::-1]):
        masked, caught = support.catch_limits(order)
        assert masked[0] == pytest.approx(71 * PS)
        assert caught[0] == pytest.approx(73 * PS)
        assert caught[2] == pytest.approx(3.5 * PS)


def test_catch_limits_need_both_ends():
    with pytest.raises(support.MeasurementError):
        support.catch_limits([(70 * PS, "caught", 0.0), (74 * PS, "caught", 0.0)])
    with pytest.raises(support.MeasurementError):
        support.catch_limits([(70 * PS, "masked", 0.0), (74 * PS, "stalled", np.nan)])
    with pytest.raises(support.MeasurementError):
        support.catch_limits([])


def test_settle_classes_mark_row_starts_and_upper_codes():
    assert support.settle_classes([6, 7, 8, 9, 31, 32, 33, 31]) == [0, 0, 2, 0, 2, 2, 1, 2]
    assert support.settle_classes([0]) == [0]
    assert support.settle_classes([0, 7, 6, 40, 41]) == [0, 2, 0, 2, 1]


def test_steps_hold_each_level_near_its_count():
    points = [float(value) for value in support.steps([0.0, 0.7, 0.0], at=0.75).split(", ")]
    counts, levels = points[0::2], points[1::2]
    assert np.interp([0.0, 0.6, 1.0, 1.6, 2.0, 5.0], counts, levels) == pytest.approx([0, 0, 0.7, 0.7, 0, 0])
    assert np.interp(0.75, counts, levels) == pytest.approx(0.35)


def test_delay_deck_lowers_vdd_from_its_cycle_and_closes_the_loop():
    body, stop, until = support.delay_deck([6, 7, 8, 9], 0.7, 0.45, lowered=2)
    supply = next(line for line in body.split("\n") if line.startswith("Bvdd_level"))
    points = [float(value) for value in supply.split("pwl(v(count), ")[1].rstrip(")").split(", ")]
    assert np.interp([0, 1, 2, 3, 4], points[0::2], points[1::2]) == pytest.approx([0, 0, 0.01, 0.01, 0.01])
    assert until == "v(count0) > 3.5"
    assert "xshot a vdd vss rearm cdr_en rclk vdd vss edge_oneshot" in body
    assert not any(line.startswith("Vrclk") for line in body.split("\n"))
    plain = support.delay_deck([6, 7], 0.7, 0.45)[0]
    assert "0.01" not in next(line for line in plain.split("\n") if line.startswith("Bvdd_level"))


@pytest.mark.parametrize("codes", [[], [64], [3, -1]])
def test_delay_deck_refuses_codes_off_the_table(codes):
    with pytest.raises(support.MeasurementError):
        support.delay_deck(codes, 0.7, 0.45)


def pulses(time, edges, width=8 * PS):
    """A 0 to 0.7 V waveform that rises at each (start, end) pair's start and falls at its end."""
    level = np.zeros_like(time)
    for start, end in edges:
        level += np.clip((time - start) / width + 0.5, 0, 1) - np.clip((time - end) / width + 0.5, 0, 1)
    return 0.7 * level


def cycle_waves(toggles, rclk, dclk):
    time = np.arange(0, 1000 * PS, 0.25 * PS)
    edges = list(zip(toggles[0::2], toggles[1::2] + [2000 * PS]))
    return time, {"v(a)": pulses(time, edges), "v(rclk)": pulses(time, rclk), "v(dclk)": pulses(time, dclk)}


def test_cycle_delays_of_a_rising_and_a_falling_toggle():
    time, waves = cycle_waves([100 * PS, 400 * PS], [(115 * PS, 150 * PS), (416 * PS, 460 * PS)],
                              [(160 * PS, 190 * PS), (481 * PS, 520 * PS)])
    assert support.cycle_delays(time, waves, [0.35, 0.35]) == pytest.approx([45, 65], abs=0.01)


@pytest.mark.parametrize("rclk, dclk", [
    ([(115 * PS, 150 * PS), (416 * PS, 460 * PS)], [(160 * PS, 190 * PS)]),
    ([(115 * PS, 150 * PS), (416 * PS, 460 * PS)], [(160 * PS, 190 * PS), (330 * PS, 350 * PS), (481 * PS, 520 * PS)]),
    ([(115 * PS, 150 * PS), (200 * PS, 230 * PS), (416 * PS, 460 * PS)], [(160 * PS, 190 * PS), (481 * PS, 520 * PS)]),
    ([(115 * PS, 150 * PS), (416 * PS, 2000 * PS)], [(160 * PS, 190 * PS), (481 * PS, 520 * PS)]),
    ([(115 * PS, 150 * PS), (490 * PS, 520 * PS)], [(160 * PS, 190 * PS), (470 * PS, 500 * PS)]),
])
def test_cycle_delays_need_one_whole_cycle_a_toggle(rclk, dclk):
    time, waves = cycle_waves([100 * PS, 400 * PS], rclk, dclk)
    with pytest.raises(support.MeasurementError):
        support.cycle_delays(time, waves, [0.35, 0.35])


def test_cycle_delays_skip_the_supply_ramp():
    time, waves = cycle_waves([100 * PS, 400 * PS, 700 * PS], [(415 * PS, 450 * PS), (716 * PS, 760 * PS)],
                              [(460 * PS, 490 * PS), (781 * PS, 820 * PS)])
    with pytest.raises(support.MeasurementError):
        support.cycle_delays(time, waves, [0.35, 0.35])
    assert support.cycle_delays(time, waves, [0.35, 0.35], after=300 * PS) == pytest.approx([45, 65], abs=0.01)


def test_delay_deck_ramps_the_supply_from_the_bias_point():
    lines = support.delay_deck([6, 7], 0.7, 0.45)[0].split("\n")
    assert ".ic v(bias_gm)=-0.25000" in lines
    assert next(line for line in lines if line.startswith("Vramp")).endswith("pwl(0 0 100p 0.7)")


def test_cycle_delays_need_a_toggle_a_code():
    time, waves = cycle_waves([100 * PS, 400 * PS], [(115 * PS, 150 * PS), (416 * PS, 460 * PS)],
                              [(160 * PS, 190 * PS), (481 * PS, 520 * PS)])
    with pytest.raises(support.MeasurementError):
        support.cycle_delays(time, waves, [0.35, 0.35, 0.35])
    with pytest.raises(support.MeasurementError):
        support.cycle_delays(time, waves, [])


def row(name, rising, before, sample, second=np.nan):
    return {"name": name, "rising": rising, "before": before, "sample": sample, "second": second}


def test_matched_symbol_takes_the_same_kind_only():
    centre = row("a", False, (1, 0, 1), 85 * PS)
    rows = [row("a", False, (1, 0, 1), 48 * PS, second=20 * PS), row("a", True, (0, 0, 1), 49 * PS),
            row("b", False, (1, 0, 1), 51 * PS), row("a", False, (1, 1, 0), 52 * PS),
            row("a", False, (1, 0, 1), 50 * PS), row("a", False, (1, 0, 1), 47 * PS)]
    assert support.matched_symbol(rows, centre)["sample"] == pytest.approx(50 * PS)
    with pytest.raises(support.MeasurementError):
        support.matched_symbol(rows[:4], centre)
    with pytest.raises(support.MeasurementError):
        support.matched_symbol(rows, row("a", False, (1, 0, 1), 85 * PS, second=10 * PS))


def test_table_check_is_the_edge_step_less_the_table_step():
    assert support.table_check((50.0, 85.0), (35.0, 69.5)) == pytest.approx(0.5)
    assert support.table_check((50.0, 85.0), (35.0, 70.5)) == pytest.approx(-0.5)
    # a table step of half the edge step, or the same step the other way, is far off
    assert support.table_check((50.0, 85.0), (35.0, 52.5)) == pytest.approx(17.5)
    assert support.table_check((85.0, 50.0), (35.0, 70.0)) == pytest.approx(-70.0)


@pytest.mark.parametrize("edges, table", [((50.0, np.nan), (35.0, 70.0)), ((50.0,), (35.0, 70.0)),
                                          ((50.0, 85.0), (35.0, None)), ((50.0, 85.0), ("x", 70.0)),
                                          ((50.0, 85.0, 90.0), (35.0,))])
def test_table_check_refuses_missing_or_garbled_figures(edges, table):
    with pytest.raises(support.MeasurementError):
        support.table_check(edges, table)


def swing(*kinds, start=1000 * PS, step=20 * PS):
    return [(start + index * step, kind) for index, kind in enumerate(kinds)]


@pytest.mark.parametrize("rclk, dclk, expected", [
    (swing("rise", "fall"), swing("rise", "fall"), "masked"),
    (swing("rise", "fall", "rise", "fall"), swing("rise", "fall", "rise", "fall"), "caught"),
    (swing("rise", "fall", "rise"), swing("rise", "fall", "rise", "fall"), "stalled"),
    (swing("rise", "unfinished"), swing("rise", "fall"), "stalled"),
    (swing("rise", "partial fall", "fall"), swing("rise", "fall"), "partial"),
    (swing("rise", "fall"), swing("rise", "fall", "partial rise"), "partial"),
    (swing("rise", "fall", "rise", "fall"), swing("rise", "fall"), "partial"),
    (swing("rise", "fall"), swing("rise", "fall", "rise", "fall"), "partial"),
])
def test_pair_outcome(rclk, dclk, expected):
    assert support.pair_outcome(rclk, dclk) == expected


def test_straddle_offsets_reach_past_both_catch_limits_in_either_order():
    sweep = [(60 * PS, 66 * PS, "masked"), (61.5 * PS, 67.5 * PS, "masked"), (63 * PS, 69 * PS, "caught"),
             (64.5 * PS, 70.5 * PS, "caught")]
    for order in (sweep, sweep[::-1]):
        offsets = np.array(support.straddle_offsets(order)) / PS
        assert offsets[0] == pytest.approx(61.5 - support.STRADDLE_REACH / PS)
        assert offsets[-1] == pytest.approx(63 + support.STRADDLE_REACH / PS)
        assert np.diff(offsets) == pytest.approx(support.STRADDLE_STEP / PS)


def test_straddle_offsets_need_a_masked_and_a_caught_spacing():
    with pytest.raises(support.MeasurementError):
        support.straddle_offsets([(60 * PS, 66 * PS, "caught"), (61.5 * PS, 67.5 * PS, "caught")])


def test_pair_windows_run_from_first_edge_to_first_edge():
    windows = support.pair_windows([100 * PS, 300 * PS, 520 * PS], 700 * PS)
    assert (np.array(windows).ravel() / PS) == pytest.approx([100, 300, 300, 520, 520, 700])
    assert support.pair_windows([100 * PS, 300 * PS], np.inf)[-1] == (300 * PS, np.inf)


@pytest.mark.parametrize("firsts, end", [([], 700 * PS), ([300 * PS, 100 * PS], 700 * PS),
                                         ([100 * PS, 300 * PS], 250 * PS)])
def test_pair_windows_need_ordered_edges_before_the_end(firsts, end):
    with pytest.raises(support.MeasurementError):
        support.pair_windows(firsts, end)
