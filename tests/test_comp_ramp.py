import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "comp_ramp.py"
spec = importlib.util.spec_from_file_location("comp_ramp", BENCH)
comp_ramp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comp_ramp)

PS = 1e-12


def triangle():
    """Rises from 0 to 1 over 100 ps, falls back over the next 100 ps."""
    time = np.linspace(0, 200 * PS, 401)
    return time, np.where(time < 100 * PS, time / (100 * PS), 2 - time / (100 * PS))


def test_crossing_finds_each_direction():
    time, wave = triangle()
    assert comp_ramp.crossing(time, wave, 0.3, 0, 200 * PS, +1) == pytest.approx(30 * PS)
    assert comp_ramp.crossing(time, wave, 0.3, 0, 200 * PS, -1) == pytest.approx(170 * PS)


def test_crossing_takes_the_first_in_the_window():
    time, wave = triangle()
    assert comp_ramp.crossing(time, wave, 0.8, 50 * PS, 200 * PS, +1) == pytest.approx(80 * PS)
    assert comp_ramp.crossing(time, wave, 0.8, 90 * PS, 200 * PS, +1) is None


def test_crossing_without_samples_fails():
    time, wave = triangle()
    with pytest.raises(spice.SimulationError):
        comp_ramp.crossing(time, wave, 0.5, 300 * PS, 400 * PS, +1)


def test_ramp_cases_cross_zero_at_the_stated_slope():
    points, cases, stop = comp_ramp.ramp_cases()
    assert len(cases) == 2 * len(comp_ramp.SLOPES_MV_PER_PS) * len(comp_ramp.OVERDRIVES_MV)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) >= 0) and times[-1] <= stop
    for slope, overdrive, direction, start, end in cases:
        sense = 1 if direction == "rise" else -1
        assert np.interp(start, times, values) == pytest.approx(-sense * overdrive * 1e-3)
        assert np.interp(end, times, values) == pytest.approx(sense * overdrive * 1e-3)
        assert (end - start) == pytest.approx(2 * overdrive * 1e-3 / (slope * 1e9))
