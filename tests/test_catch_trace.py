import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402

PS = 1e-12


def test_trace_names_each_side_closest_symbol_and_the_largest_shortfall(capsys):
    lane_spacing = np.array([95.0, 88.0, 92.0, 97.0]) * PS
    model_spacing = np.array([94.0, 89.0, 85.0, 96.0]) * PS
    lane.catch_trace(lane_spacing, model_spacing, 40)
    lines = capsys.readouterr().out.splitlines()
    assert "lane's closest next first edge follows symbol 41, lane 88.00 ps, model 89.00 ps" in lines[0]
    assert "model's closest next first edge follows symbol 42, lane 92.00 ps, model 85.00 ps" in lines[1]
    assert "mean -2.00 ps, from -7.00 to 1.00 ps" in lines[2]
    assert lines[3].endswith("symbol 42, lane 92.00 ps, model 85.00 ps")


def test_trace_refuses_unequal_lengths(capsys):
    lane.catch_trace(np.ones(4) * 90 * PS, np.ones(3) * 90 * PS, 0)
    assert "not compared" in capsys.readouterr().out
    lane.catch_trace(np.ones(4) * 90 * PS, None, 0)
    assert "gave no spacings" in capsys.readouterr().out
