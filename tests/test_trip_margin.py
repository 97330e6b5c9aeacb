"""The one-shot's trip measurements: trip levels, the loop's balance, sigmas and the restored level."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure, mismatch, netlist
from model.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trip_margin  # noqa: E402

VDD = 0.7
SWEEP = np.linspace(0.0, VDD, 701)


def inverter(trip, gain=40.0):
    """An inverter's DC output against SWEEP, through vdd/2 at the trip."""
    return VDD / (1 + np.exp(gain * (SWEEP - trip)))


# trip levels

def test_trip_input_known_answers():
    assert measure.trip_input(SWEEP, inverter(0.418), VDD / 2) == pytest.approx(0.418, abs=1e-4)
    # rclk leaves its low band (20% of vdd) below its own middle
    low_band = measure.trip_input(SWEEP, VDD - inverter(0.40), 0.2 * VDD)
    assert low_band < 0.40
    assert low_band == pytest.approx(0.40 - math.log(4) / 40, abs=1e-4)


def test_trip_input_refuses_garbled_sweeps():
    with pytest.raises(MeasurementError):
        measure.trip_input(SWEEP, np.full_like(SWEEP, 0.1), VDD / 2)  # never crosses
    with pytest.raises(MeasurementError):
        measure.trip_input(SWEEP, VDD / 2 + 0.2 * np.sin(40 * SWEEP), VDD / 2)  # crosses many times
    with pytest.raises(MeasurementError):
        measure.trip_input(SWEEP[:-1], inverter(0.4), VDD / 2)
    with pytest.raises(MeasurementError):
        measure.trip_input(SWEEP[::-1], inverter(0.4), VDD / 2)
    output = inverter(0.4)
    output[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.trip_input(SWEEP, output, VDD / 2)
    with pytest.raises(MeasurementError):
        measure.trip_input([], [], VDD / 2)


# the loop's balance

def loop_current(balance):
    """What a forced dyn takes from its source: positive (Nfb wins) below the balance, negative above."""
    return 1e-6 * np.tanh((balance - SWEEP) / 0.01) * SWEEP * (VDD - SWEEP)


def test_balance_known_answer_above_the_trip():
    current = loop_current(0.424)
    assert measure.balance_level(SWEEP, current, 0.418) == pytest.approx(0.424, abs=2e-4)
    # a leak that turns the current positive again near vdd is above the first fall and ignored
    current[-5:] = 1e-12
    assert measure.balance_level(SWEEP, current, 0.418) == pytest.approx(0.424, abs=2e-4)


def test_balance_catches_a_swapped_sign():
    # a current of the wrong sign rises through zero and never falls: no balance
    with pytest.raises(MeasurementError):
        measure.balance_level(SWEEP, -loop_current(0.424), 0.418)


def test_balance_below_the_given_level_is_not_taken():
    with pytest.raises(MeasurementError):
        measure.balance_level(SWEEP, loop_current(0.40), 0.45)


def test_balance_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        measure.balance_level(SWEEP, loop_current(0.424)[:-2], 0.418)
    current = loop_current(0.424)
    current[10] = np.inf
    with pytest.raises(MeasurementError):
        measure.balance_level(SWEEP, current, 0.418)


# sigmas

def test_root_sum_square_known_answer():
    assert measure.root_sum_square([3e-3, -4e-3]) == pytest.approx(5e-3)
    assert measure.root_sum_square({"a": 5e-3, "b": 12e-3}) == pytest.approx(13e-3)


def test_margin_sigma_known_answer_and_factor_of_two():
    nominal = 30e-3
    shifted = {"Nsense_p": 35.4e-3, "Nsense_n": 24.4e-3, "Nout_p": 26.8e-3, "Nout_n": 31.9e-3}
    expected = math.sqrt(5.4 ** 2 + 5.6 ** 2 + 3.2 ** 2 + 1.9 ** 2) * 1e-3
    assert measure.margin_sigma(nominal, shifted) == pytest.approx(expected)
    # a shift of two sigma on each device would read twice the sigma: the bench must shift by one
    doubled = {name: nominal + 2 * (value - nominal) for name, value in shifted.items()}
    assert measure.margin_sigma(nominal, doubled) == pytest.approx(2 * expected)
    # the sign of each change does not matter, the size of each does
    swapped = {name: nominal - (value - nominal) for name, value in shifted.items()}
    assert measure.margin_sigma(nominal, swapped) == pytest.approx(expected)


def test_sigmas_refuse_missing_or_garbled_shifts():
    with pytest.raises(MeasurementError):
        measure.root_sum_square([])
    with pytest.raises(MeasurementError):
        measure.margin_sigma(30e-3, {})
    with pytest.raises(MeasurementError):
        measure.margin_sigma(30e-3, {"Nsense_n": float("nan")})
    with pytest.raises(MeasurementError):
        measure.margin_sigma(float("inf"), {"Nsense_n": 25e-3})


def test_one_sigma_per_device():
    assert mismatch.sigma(1) == pytest.approx(15e-3)
    assert mismatch.sigma(4) == pytest.approx(7.5e-3)


# the restored level

def restored_record():
    """dyn over three resets, released at 100, 200 and 300 ps with dyn at 0.60, 0.52 and 0.66 V."""
    time = np.arange(0.0, 400e-12, 0.5e-12)
    dyn = np.zeros_like(time)
    for release, level in ((100e-12, 0.60), (200e-12, 0.52), (300e-12, 0.66)):
        rising = (time > release - 10e-12) & (time <= release)
        dyn[rising] = level * (time[rising] - release + 10e-12) / 10e-12
        dyn[(time > release) & (time < release + 20e-12)] = level
    return time, dyn


def test_lowest_restored_in_both_orders():
    time, dyn = restored_record()
    index, level = measure.lowest_restored(time, dyn, [100e-12, 200e-12, 300e-12])
    assert (index, level) == (1, pytest.approx(0.52))
    index, level = measure.lowest_restored(time, dyn, [300e-12, 200e-12, 100e-12])
    assert (index, level) == (1, pytest.approx(0.52))
    index, level = measure.lowest_restored(time, dyn, [300e-12, 100e-12])
    assert (index, level) == (1, pytest.approx(0.60))


def test_lowest_restored_interpolates_and_refuses_garbled_times():
    time, dyn = restored_record()
    assert measure.levels_at(time, dyn, [195e-12])[0] == pytest.approx(0.26, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.lowest_restored(time, dyn, [])
    with pytest.raises(MeasurementError):
        measure.lowest_restored(time, dyn, [500e-12])
    with pytest.raises(MeasurementError):
        measure.lowest_restored(time, dyn, [float("nan")])
    with pytest.raises(MeasurementError):
        measure.lowest_restored(time[:-1], dyn, [100e-12])


def test_worst_seed_in_both_orders():
    margins = [31e-3, 12e-3, 25e-3]
    assert mismatch.worst(margins) == (1, pytest.approx(12e-3))
    assert mismatch.worst(margins[::-1]) == (1, pytest.approx(12e-3))
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst([])
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst([31e-3, float("nan")])


# the bench's reading of the netlist and of a pair

ONESHOT = """
.subckt edge_oneshot a b c rearm cdr_en rclk vdd vss
Nkeep dyn held vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nfb_a dyn held fbs vss nmos_slvt l=20n nfin=5
Nfb_b fbs pre_n vss vss nmos_slvt l=20n nfin=5
Nsense_p held dyn vdd vdd pmos_slvt l=20n nfin=3
Nsense_n held dyn vss vss nmos_lvt l=20n nfin=1
Nout_p rclk dyn vdd vdd pmos_slvt l=20n nfin=12
Nout_n rclk dyn vss vss nmos_slvt l=20n nfin=4
Nreset rclk reset vss vss nmos_slvt l=20n nfin=8
Cw_held held vss {cwire}
.ends edge_oneshot
"""


def library(tmp_path, text=ONESHOT):
    path = tmp_path / "edge_oneshot.sp"
    path.write_text(text)
    return netlist.subcircuits([path])


def test_devices_come_from_the_netlist(tmp_path):
    found = trip_margin.product_devices(library(tmp_path))
    assert list(found) == list(trip_margin.DEVICES)
    assert trip_margin.fins(found["Nout_p"]) == 12
    assert trip_margin.fins(found["Nsense_n"]) == 1


def test_a_missing_or_moved_device_raises(tmp_path):
    with pytest.raises(MeasurementError):
        trip_margin.product_devices(library(tmp_path, ONESHOT.replace("Nsense_n held", "Nother held")))
    with pytest.raises(MeasurementError):
        trip_margin.product_devices(library(tmp_path, ONESHOT.replace("Nout_n rclk dyn", "Nout_n rclk held")))


def test_copies_tie_unknown_nodes_off_and_carry_the_shift(tmp_path):
    found = library(tmp_path)
    words = trip_margin.device_lines(found["edge_oneshot"])["Nreset"]
    line = trip_margin.copy_device(words, "Nreset_x", {"rclk": "rclk_x"})
    assert line.split()[:5] == ["Nreset_x", "rclk_x", "vss", "vss", "vss"]
    shifted = trip_margin.copy_device(trip_margin.device_lines(found["edge_oneshot"])["Nkeep"], "Nkeep_x",
                                      {"dyn": "dyn_x", "held": "held_x", "vdd": "vdd"}, 15e-3)
    assert shifted.startswith("Nkeep_x dyn_x held_x vdd vdd pmos_lvt")
    assert shifted.endswith("delvtrand=1.500000e-02")
    loads = trip_margin.inside_loads(found, "held", {"held": "held_x", "dyn": "dyn_x"}, "x")
    assert loads == ["Cw_held_x held_x vss {cwire}"]


def test_pair_outcomes():
    assert trip_margin.pair_kind([(1e-12, "rise"), (2e-12, "fall")]) == "masked"
    assert trip_margin.pair_kind([(1e-12, "rise"), (2e-12, "fall"), (3e-12, "rise"), (4e-12, "fall")]) == "caught"
    # a third rise is a set that no edge made
    three = [(t * 1e-12, kind) for t, kind in enumerate(["rise", "fall"] * 3)]
    assert trip_margin.pair_kind(three) == "partial"
    assert trip_margin.pair_kind([(1e-12, "rise"), (2e-12, "partial fall")]) == "partial"
    assert trip_margin.pair_kind([(1e-12, "rise"), (2e-12, "unfinished")]) == "partial"
    assert trip_margin.pair_kind([]) == "partial"


def test_parallel_trip_devices_and_a_longer_completion_stack_are_taken(tmp_path):
    text = ONESHOT.replace("Nfb_b fbs pre_n vss vss nmos_slvt l=20n nfin=5",
                           "Nfb_b fbs pre_n fbs2 vss nmos_slvt l=20n nfin=7\n"
                           "Nfb_c fbs2 fb_en vss vss nmos_slvt l=20n nfin=7")
    text = text.replace("Nsense_n held", "Nsense_pl held dyn vdd vdd pmos_lvt l=20n nfin=1\nNsense_n held")
    found = trip_margin.product_devices(library(tmp_path, text))
    assert {"Nfb_c", "Nsense_pl"} <= set(found)
    assert trip_margin.stack_nodes(found) == ["fbs", "fbs2"]
    lines = trip_margin.copy_lines(library(tmp_path, text), "x", {"Nsense_pl": 15e-3})
    assert "Nfb_c_x fbs2_x vdd vss vss nmos_slvt l=20n nfin=7" in lines
    assert any(line.startswith("Nsense_pl_x held_x dyn_x vdd vdd") and "delvtrand" in line for line in lines)


def test_a_broken_completion_stack_raises(tmp_path):
    text = ONESHOT.replace("Nfb_b fbs pre_n vss vss", "Nfb_b other pre_n vss vss")
    with pytest.raises(MeasurementError):
        trip_margin.product_devices(library(tmp_path, text))
