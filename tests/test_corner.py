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


# comparator delay behind the CTLE, rising by a different amount over each eq's steps
SPREADS = (1.5 * PS, 3.0 * PS, 2.0 * PS, 2.5 * PS)


def filters():
    return [ctle.Ctle(0.5, 3e9 * (1 + eq), (12e9 * (1 + eq), 60e9)) for eq in range(4)]


def with_edges(record, filter_, spread, delay=15 * PS):
    output = filter_.filter(record.time, record.input)
    sign = output >= 0
    at = np.flatnonzero(sign[1:] != sign[:-1])
    zeros = record.time[at] + (record.time[1] - record.time[0]) * output[at] / (output[at] - output[at + 1])
    record.edges = zeros + delay + np.linspace(0, spread, len(zeros))
    record.rising = sign[at + 1]
    return record


def records():
    return {eq: with_edges(record_from(filter_, eq=eq), filter_, SPREADS[eq]) for eq, filter_ in enumerate(filters())}


PRINTED = []


@pytest.fixture(scope="module")
def result():
    return corner.run(records(), TIME, responses(), clock(catch_limit=40 * PS), TERMS, echo=PRINTED.append)


def test_corner_uses_the_measured_comparator_residual(result):
    assert result.residual_spreads == pytest.approx(SPREADS, abs=0.05 * PS)
    assert result.terms.comparator_spread == pytest.approx(3.0 * PS, abs=0.05 * PS)
    assert TERMS.comparator_spread == budget.COMPARATOR_BUDGET


def test_corner_prints_the_residual_against_its_budget(result):
    residual = [line for line in PRINTED if line.startswith("comparator residual")]
    assert len(residual) == 1 and "3.00 ps measured" in residual[0] and "budget 4.0 ps" in residual[0]


def test_corner_needs_the_edges_of_every_record():
    broken = records()
    broken[2].edges = np.array([])
    with pytest.raises(ctle.CtleError, match="no edge"):
        corner.run(broken, TIME, responses(), clock(), TERMS, echo=None)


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
    missing = records()
    del missing[3]
    with pytest.raises(ctle.CtleError):
        corner.run(missing, TIME, responses(), clock(), TERMS, echo=None)
