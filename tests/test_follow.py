import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import follow  # noqa: E402


def test_figures_read_as_numbers():
    text = "stage: lane\nsymbol_errors = 0\neye_ui = 0.41\nnote = text\n"
    found = follow.figures(text)
    assert found["symbol_errors"] == 0.0 and found["eye_ui"] == 0.41
    assert follow.math.isnan(found["note"])


def test_missing_and_garbled_figures_are_named():
    text = "symbol_errors = 0\neye_ui = nan\nsetup_margin_ps = oops\n"
    assert follow.missing(text, ["symbol_errors", "eye_ui", "setup_margin_ps", "hold_margin_ps"]) == [
        "eye_ui", "setup_margin_ps", "hold_margin_ps"]


def test_all_present():
    assert follow.missing("a = 1\nb = -2.5e-3\n", ["a", "b"]) == []
