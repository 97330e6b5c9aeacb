import math
from pathlib import Path

import numpy as np
import pytest

from model import mismatch, netlist

CASE = Path(__file__).parent / "cases" / "area_small.sp"


def library():
    return netlist.subcircuits([CASE])


def test_sigma_scales_with_fins():
    devices = netlist.flatten(library(), "top")
    draws = [mismatch.draw(devices, seed) for seed in range(4000)]
    for path, fins in (("xone.Nn", 6), ("xone.Np", 3), ("xtwo.Nn", 1)):
        spread = np.std([found[path] for found in draws])
        assert spread == pytest.approx(15e-3 / math.sqrt(fins), rel=0.05)
    assert mismatch.sigma(4) == pytest.approx(7.5e-3)


def test_instances_differ_and_seeds_repeat():
    devices = netlist.flatten(library(), "top")
    first, again, other = (mismatch.draw(devices, seed) for seed in (3, 3, 4))
    assert first == again
    assert first != other
    assert first["xone.Np"] != first["xtwo.Np"]
    assert len(set(first.values())) == 4


def test_copies_carry_each_draw():
    name, text, shifts = mismatch.instance_copy(library(), "top", "ab", seed=7)
    assert name == "top_ab"
    assert text.count(".subckt") == 3 and text.count(".ends") == 3
    assert "xone a mid vdd vss leaf_ab_xone nf=6" in text
    assert "xtwo mid y vdd vss leaf_ab_xtwo" in text
    for path, value in shifts.items():
        assert f"delvtrand={value:.6e}" in text
    assert text.count("delvtrand=") == 4


def test_copies_flatten_to_the_same_devices(tmp_path):
    _, text, _ = mismatch.instance_copy(library(), "top", "bc", seed=1)
    path = tmp_path / "copy.sp"
    path.write_text(text)
    devices = netlist.flatten(netlist.subcircuits([path]), "top_bc")
    assert {device.path: device.nfin for device in devices if device.kind == "transistor"} == {
        "xone.Nn": 6, "xone.Np": 3, "xtwo.Nn": 1, "xtwo.Np": 3}


def test_excluded_group_keeps_its_threshold():
    _, text, shifts = mismatch.instance_copy(library(), "top", "ca", seed=2, exclude=[r"xone\..*"])
    assert set(shifts) == {"xtwo.Nn", "xtwo.Np"}
    assert text.count("delvtrand=") == 2


def test_missing_cell_and_no_transistors_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.instance_copy(library(), "nowhere", "ab", seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw([netlist.Device("r", "resistor", value=1.0)], 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma(0)


def test_trip_point_and_offset():
    sweep = np.linspace(-0.05, 0.05, 1001)
    # a gain of 20 about a trip at +12 mV, and a swapped copy that trips at -12 mV
    rising = np.clip(0.35 + 20 * (sweep - 0.012), 0, 0.7)
    falling = np.clip(0.35 - 20 * (sweep + 0.012), 0, 0.7)
    assert mismatch.trip_point(sweep, rising, 0.35) == pytest.approx(0.012, abs=1e-6)
    assert mismatch.trip_point(sweep, falling, 0.35) == pytest.approx(-0.012, abs=1e-6)
    # 2 mV of hysteresis each way averages out
    up = (sweep, np.clip(0.35 + 20 * (sweep - 0.014), 0, 0.7))
    down = (sweep[::-1], np.clip(0.35 + 20 * (sweep[::-1] - 0.010), 0, 0.7))
    centre, width = mismatch.offset(up, down, 0.35)
    assert centre == pytest.approx(0.012, abs=1e-6)
    assert width == pytest.approx(0.004, abs=1e-6)


def test_trip_point_refuses_bad_sweeps():
    sweep = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(mismatch.MismatchError):
        mismatch.trip_point(sweep, np.full(101, 0.7), 0.35)
    with pytest.raises(mismatch.MismatchError):
        mismatch.trip_point(sweep, 0.35 + 0.3 * np.sin(400 * sweep), 0.35)
    with pytest.raises(mismatch.MismatchError):
        mismatch.trip_point(sweep, np.linspace(0, 0.7, 100), 0.35)
    garbled = np.linspace(0, 0.7, 101)
    garbled[50] = np.nan
    with pytest.raises(mismatch.MismatchError):
        mismatch.trip_point(sweep, garbled, 0.35)


def test_worst_seed_in_both_orders():
    assert mismatch.worst([18.0, 12.5, 20.0]) == (1, 12.5)
    assert mismatch.worst([20.0, 12.5, 18.0]) == (1, 12.5)
    assert mismatch.worst([12.5, 20.0]) == (0, 12.5)
    assert mismatch.worst([20.0, 12.5]) == (1, 12.5)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst([])
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst([10.0, math.nan])


def currents(**changes):
    values = {"current_n_nominal": 6.6e-6, "current_n_shifted": 9.23e-6, "current_n_driven": 9.23e-6,
              "current_p_nominal": 5.0e-6, "current_p_shifted": 7.07e-6, "current_p_driven": 7.06e-6}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_threshold_check_passes_a_working_shift():
    lines = mismatch.threshold_check(currents())
    assert len(lines) == 2 and "+39.8%" in lines[0]


@pytest.mark.parametrize("changes", [
    {"current_n_shifted": 6.6e-6},                 # the draw did nothing
    {"current_p_shifted": 5.1e-6},                 # too little
    {"current_n_shifted": 4.34e-6},                # threshold moved the wrong way
    {"current_p_driven": 14.1e-6},                 # twice the gate shift
    {"current_n_driven": None},                    # not printed
    {"current_p_nominal": 0.0},                    # no current at all
])
def test_threshold_check_refuses(changes):
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_check(currents(**changes))
