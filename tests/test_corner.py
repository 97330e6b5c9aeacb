import numpy as np
import pytest

from model import budget, code, corner, ctle

from test_budget import TERMS, clock
from test_ctle import record_from

PS = 1e-12
UI = 125 * PS
START = 150 * PS
EDGE = 30 * PS
TIME = np.arange(0.0, 1500 * PS, 0.5 * PS)
NAMES = ("ab", "bc", "ca")


def responses():
    """No channel: one-UI trapezoids, 0.4 on the driven pair and -0.2 on the others."""
    shape = np.interp(TIME, [0, START, START + EDGE, START + UI, START + UI + EDGE, TIME[-1]], [0, 0, 1, 1, 0, 0])
    return {driven: {read: (0.4 if read == driven else -0.2) * shape for read in NAMES} for driven in NAMES}


@pytest.fixture(scope="module")
def result():
    records = {eq: record_from(ctle.Ctle(0.5, 3e9 * (1 + eq), (12e9 * (1 + eq), 60e9)), eq=eq) for eq in range(4)}
    return corner.run(records, TIME, responses(), clock(catch_limit=40 * PS), TERMS, echo=None)


def test_corner_gives_a_table_for_every_eq(result):
    assert len(result.fits) == 4 and len(result.distortions) == 4
    budget.check_pass_table(result.table)
    for eq, fit in enumerate(result.fits):
        assert fit.ctle.zero == pytest.approx(3e9 * (1 + eq), rel=0.02)


def test_corner_window_and_error_rate(result):
    eq, first, last, centre = result.window()
    assert result.table[eq][centre] == "pass"
    assert result.ber_log10(eq, centre) < -12


def test_corner_replay_matches_its_own_sampling_edge(result):
    burst = code.burst(code.prbs7_symbols(127))
    found = result.replay(burst, 0, 20)
    edge = result.clock.sampling_edge()[20]
    assert found.setup == pytest.approx(edge - found.settle, abs=0.05 * PS)
    assert found.hold == pytest.approx(found.spacing - edge, abs=0.05 * PS)
    with pytest.raises(budget.BudgetError):
        result.replay(burst, 4, 20)


def test_corner_needs_every_eq():
    records = {eq: record_from(ctle.Ctle(0.5, 3e9, (12e9, 60e9)), eq=eq) for eq in range(3)}
    with pytest.raises(ctle.CtleError):
        corner.run(records, TIME, responses(), clock(), TERMS, echo=None)
