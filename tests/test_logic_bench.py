import pytest

from tb import logic, stimulus


# The window rule the bench expects of the logic

def row(first, last, stall_from=64):
    return ["stall" if code >= stall_from else "pass" if first <= code <= last else "fail"
            for code in range(64)]


def test_expected_window_longest_run():
    table = [row(3, 8), row(10, 30), row(1, 0), row(40, 50)]
    assert stimulus.expected_window(table) == (10, 30, 1)
    assert stimulus.window_centre((10, 30, 1)) == 20
    assert stimulus.window_centre((10, 21, 1)) == 15


def test_expected_window_prefers_longer_in_both_orders():
    assert stimulus.expected_window([row(3, 8), row(10, 20), row(1, 0), row(1, 0)])[2] == 1
    assert stimulus.expected_window([row(10, 20), row(3, 8), row(1, 0), row(1, 0)])[2] == 0


def test_expected_window_ties_go_low():
    assert stimulus.expected_window([row(1, 0), row(30, 35), row(5, 10), row(1, 0)]) == (30, 35, 1)
    table = [row(1, 0), row(1, 0), row(1, 0), row(2, 4)]
    table[3][10:13] = ["pass"] * 3
    assert stimulus.expected_window(table) == (2, 4, 3)


def test_expected_window_splits_on_a_stall_and_ends_at_63():
    table = [row(1, 0), row(1, 0), row(1, 0), row(50, 63)]
    table[3][55] = "stall"
    assert stimulus.expected_window(table) == (56, 63, 3)
    assert stimulus.expected_window([row(1, 0)] * 4) is None


# The offset trim the bench expects of the logic

def test_expected_trim_is_the_trip_within_the_range():
    assert [stimulus.expected_trim(trip) for trip in (-1, 0, 1, 31, 62, 63)] == [0, 0, 1, 31, 62, 63]


def test_trips_are_checked():
    stimulus.check_trips((-1, 63, 17))
    stimulus.check_trips([0, 0, 0])
    for trips in ((1, 2), (1, 2, 3, 4), (64, 0, 0), (0, -2, 0), (0, 0, 1.5), (0, False, 0), None):
        with pytest.raises(stimulus.StimulusError):
            stimulus.check_trips(trips)


def test_training_stream_closes_and_holds_no_sync_word():
    states = stimulus.training_states()
    assert len(states) == stimulus.TRAINING_LENGTH
    stimulus.check_training_stream()


# The bench's reading of a simulator log

GOOD = """case reset_outputs at 0 ns
check reset_outputs.reset_known pass unknown=0
case train_tt at 100 ns
check train_tt.lock pass
check train_tt.trained_register fail read=8107 code=13 eq=1
summary checks=3 failures=1 cases=2 reset_unknown_outputs=0
tb.sv:700: $finish called at 825140000 (1ps)"""


def test_parse_counts_checks_and_misses():
    result = logic.parse(GOOD, "icarus")
    assert result["cases"] == ["reset_outputs", "train_tt"]
    assert result["checks"] == 3
    assert result["misses"] == ["icarus train_tt.trained_register read=8107 code=13 eq=1"]
    assert result["unknown"] == 0


def test_parse_refuses_a_broken_log():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("summary checks=3", "summary checks=4"), "icarus")
    with pytest.raises(logic.BenchError):
        logic.parse("\n".join(GOOD.splitlines()[:-2]), "icarus")
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD + "\nERROR: something broke", "icarus")
    with pytest.raises(logic.BenchError):
        logic.parse("summary checks=0 failures=0 cases=0 reset_unknown_outputs=0", "icarus")
