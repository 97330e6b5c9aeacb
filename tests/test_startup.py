import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import startup  # noqa: E402
from support import MeasurementError  # noqa: E402

VDD = 0.7
NS = 1e-9
TIME = np.linspace(0, 10 * NS, 10001)
ENABLE = 0.5 * NS


def ramp(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * NS, values)


def enable_wave():
    return ramp([(0, 0), (0.49, 0), (0.51, VDD), (10, VDD)])


def waves(out_rise_ns, edge_fall_ns, gm_settle_ns):
    """out rises through 0.9 vdd at out_rise_ns, edge glitches and returns below
    0.1 vdd at edge_fall_ns, bias_gm falls from vdd to 0.45 V and enters the
    5 mV band at gm_settle_ns."""
    out = ramp([(0, 0), (out_rise_ns - 0.09, 0), (out_rise_ns + 0.01, VDD), (10, VDD)])
    edge = ramp([(0, 0), (1.0, 0), (1.1, VDD), (edge_fall_ns - 0.09, VDD), (edge_fall_ns + 0.01, 0), (10, 0)])
    gm = ramp([(0, VDD), (0.5, VDD), (gm_settle_ns, 0.455), (gm_settle_ns + 1, 0.45), (10, 0.45)])
    return {"time": TIME, "v(bias_en)": enable_wave(), "v(out_ab)": out, "v(edge_ab)": edge, "v(bias_gm)": gm}


LEVELS = {"v(out_ab)": True, "v(edge_ab)": False}


def test_settled_from_known_answers():
    wave = ramp([(0, 0), (2, 1), (10, 1)])
    assert startup.settled_from(TIME, wave, 0.9, 1.1) == pytest.approx(1.8 * NS, abs=1e-15)
    falling = ramp([(0, 1), (2, 0), (10, 0)])
    assert startup.settled_from(TIME, falling, -0.1, 0.25) == pytest.approx(1.5 * NS, abs=1e-15)
    assert startup.settled_from(TIME, np.full_like(TIME, 0.5), 0, 1) == 0.0
    assert startup.settled_from(TIME, wave, -0.1, 0.5) is None


def test_settled_from_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        startup.settled_from(TIME, TIME[:-1], 0, 1)
    broken = np.zeros_like(TIME)
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        startup.settled_from(TIME, broken, -1, 1)


def test_valid_from_reads_the_rail_given():
    out = waves(1.5, 2.0, 3.0)["v(out_ab)"]
    assert startup.valid_from(TIME, out, VDD, True) == pytest.approx(1.5 * NS, abs=1e-15)
    assert startup.valid_from(TIME, out, VDD, False) is None


def test_startup_times_takes_the_latest_output_in_either_order():
    valid, settle, late = startup.startup_times(waves(1.5, 2.5, 3.0), VDD, LEVELS)
    assert valid == pytest.approx(2.0 * NS, abs=1e-15)
    assert late == "v(edge_ab)"
    assert settle == pytest.approx(2.5 * NS, abs=1e-15)
    valid, _, late = startup.startup_times(waves(2.5, 1.5, 3.0), VDD, LEVELS)
    assert valid == pytest.approx(2.0 * NS, abs=1e-15)
    assert late == "v(out_ab)"


def test_startup_fails_on_an_output_that_never_settles():
    record = waves(1.5, 2.0, 3.0)
    record["v(out_ab)"] = np.where(TIME > 9 * NS, 0.0, record["v(out_ab)"])
    with pytest.raises(MeasurementError, match="out_ab"):
        startup.startup_times(record, VDD, LEVELS)


def test_startup_fails_when_the_stay_is_not_shown():
    with pytest.raises(MeasurementError):
        startup.startup_times(waves(8.5, 2.0, 3.0), VDD, LEVELS)
    with pytest.raises(MeasurementError, match="bias_gm"):
        startup.startup_times(waves(1.5, 2.0, 8.5), VDD, LEVELS)


def test_enable_must_rise_once():
    record = waves(1.5, 2.0, 3.0)
    record["v(bias_en)"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError):
        startup.startup_times(record, VDD, LEVELS)
    record["v(bias_en)"] = ramp([(0, 0), (0.5, VDD), (1, 0), (1.5, VDD), (10, VDD)])
    with pytest.raises(MeasurementError):
        startup.startup_times(record, VDD, LEVELS)


def test_expected_levels_follow_the_pair_sign():
    levels = startup.expected_levels(startup.STATES["high_ab"])
    assert levels["v(out_ab)"] and levels["v(edge_ab)"] and not levels["v(outb_ab)"]
    assert not levels["v(out_bc)"] and not levels["v(out_ca)"]
    opposite = startup.expected_levels(startup.STATES["low_ab"])
    assert all(opposite[net] != high for net, high in levels.items())
