import pytest

from tb import stimulus, training


def table(windows, stall_from=(40, 40, 40, 40)):
    return stimulus.table_from_windows(windows, list(stall_from))


NONE = (1, 0)


# Training through the RTL in Icarus

def test_window_centre_rounded_down(tmp_path):
    result = training.train(table([NONE, NONE, (10, 21), NONE]), tmp_path)
    assert result["lock"] and not result["cal_fail"]
    assert (result["code"], result["eq"]) == (15, 2)
    assert result["window"] == (10, 21, 2)
    assert result["errors"][2][10:22] == [0] * 12
    assert all(count > 0 for count in result["errors"][2][:10] + result["errors"][2][22:40])
    assert result["errors"][2][40:] == [None] * 24
    assert result["errors"][0][39] > 0 and result["errors"][0][40] is None
    assert result["trims"] == (31, 31, 31)


def test_ties_go_to_the_lower_eq(tmp_path):
    result = training.train(table([NONE, (20, 27), (1, 4), (5, 12)]), tmp_path)
    assert (result["code"], result["eq"], result["window"]) == (23, 1, (20, 27, 1))


def test_longer_window_wins_at_a_higher_eq(tmp_path):
    result = training.train(table([(5, 12), (1, 4), NONE, (20, 28)]), tmp_path)
    assert (result["code"], result["eq"], result["window"]) == (24, 3, (20, 28, 3))


def test_no_pass_gives_cal_fail(tmp_path):
    result = training.train(table([NONE] * 4, (20, 21, 22, 23)), tmp_path)
    assert not result["lock"] and result["cal_fail"]
    assert result["window"] is None
    assert (result["code"], result["eq"]) == (0, 0)
    assert result["errors"][3][22] > 0 and result["errors"][3][23] is None


def test_trims_found_at_both_ends_and_inside(tmp_path):
    windows = table([NONE, (12, 19), NONE, NONE])
    result = training.train(windows, tmp_path, trips=(-1, 62, 17))
    assert result["lock"] and result["trims"] == (0, 62, 17)
    result = training.train(windows, tmp_path, trips=(63, 0, 31))
    assert result["lock"] and result["trims"] == (63, 0, 31)
    assert (result["code"], result["eq"]) == (15, 1)


def test_failed_training_keeps_the_mid_trims(tmp_path):
    result = training.train(table([NONE] * 4, (20, 21, 22, 23)), tmp_path, trips=(5, 40, 63))
    assert result["cal_fail"] and result["trims"] == (32, 32, 32)


def test_garbled_trips_are_refused(tmp_path):
    good = table([NONE, (12, 19), NONE, NONE])
    for trips in ((31, 31), (31, 31, 31, 31), (31, 64, 31), (-2, 31, 31), (31, 31.0, 31),
                  (True, 31, 31), "31,31,31", None):
        with pytest.raises(stimulus.StimulusError):
            training.train(good, tmp_path, trips=trips)


def test_garbled_table_is_refused(tmp_path):
    good = table([NONE] * 4)
    with pytest.raises(stimulus.StimulusError):
        training.train(good[:3], tmp_path)
    bad = [row[:] for row in good]
    bad[1][7] = "passes"
    with pytest.raises(stimulus.StimulusError):
        training.train(bad, tmp_path)
    with pytest.raises(stimulus.StimulusError):
        training.train([row[:63] for row in good], tmp_path)


# The harness's reading of the bench log

FINAL = ("final hold_code=13 eq=1 lock=1 cal_fail=0 trained=810d window=1307 window_eq=8001 "
         "status=003b")
TRIMS = "trims ab=5 bc=62 ca=0 registers=3e05 0000"


def results(skip=None):
    return [f"result {eq} {code} {'timeout' if code > 50 else 0}"
            for eq in range(4) for code in range(64) if (eq, code) != skip]


def test_parse_reads_a_whole_log():
    result = training.parse("\n".join(results() + [FINAL, TRIMS]))
    assert (result["code"], result["eq"], result["window"]) == (13, 1, (7, 19, 1))
    assert result["trims"] == (5, 62, 0)
    assert result["errors"][2][50] == 0 and result["errors"][2][51] is None


def test_parse_refuses_missing_and_garbled_lines():
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results() + [TRIMS]))
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results() + [FINAL]))
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results(skip=(3, 63)) + [FINAL, TRIMS]))
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results() + ["result 1 2 lots", FINAL, TRIMS]))
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results() + [FINAL.replace("trained=810d", "trained=810e"), TRIMS]))
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results() + [FINAL, TRIMS, TRIMS]))
    with pytest.raises(training.TrainingError):
        training.parse("\n".join(results() + [FINAL, TRIMS.replace("ab=5 ", "ab=five ")]))


def test_parse_refuses_trims_that_disagree_with_the_registers():
    # ab and bc swapped in the register, then ca off by one
    for registers in ("053e 0000", "3e05 0001", "3e05 0100"):
        with pytest.raises(training.TrainingError):
            training.parse("\n".join(results() + [FINAL, TRIMS.replace("3e05 0000", registers)]))
