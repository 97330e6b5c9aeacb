"""One corner through the model: CTLE fits, training-pattern timing and peak distortion per eq, pass tables,
error rate and replay."""

from dataclasses import dataclass, replace

import numpy as np

from . import budget, ctle, distortion, replay


@dataclass
class Corner:
    fits: list
    distortions: list
    patterns: list
    table: list
    worst_table: list
    clock: budget.ClockPath
    terms: budget.Terms
    pulse_time: np.ndarray
    responses: dict
    residual_spreads: list
    laws: list

    def window(self):
        return budget.window(self.table)

    def ber_log10(self, eq, code):
        return budget.ber_log10(self.distortions[eq], self.clock, self.terms, code)

    def replay(self, burst, eq, code, supply=None, table_supply=None):
        """The lane's burst at its eq and trained code, with no random terms."""
        if eq not in range(budget.EQ_SETTINGS) or code not in range(budget.CODES):
            raise budget.BudgetError(f"eq {eq} or code {code} is out of range")
        pulses = distortion.from_channel(self.pulse_time, self.responses, self.fits[eq].ctle)
        return replay.replay(pulses, burst, self.clock.sampling_edge()[code], supply, table_supply,
                             self.terms.delay_sensitivity, self.laws[eq], self.clock)


def run(records, pulse_time, responses, clock, terms, echo=print):
    """records are comparator_steps' output, and pulse_time and responses channel.pair_pulse_responses'.

    The comparator residual in terms is replaced by the spread measured on
    the step records, the largest over the eq settings. Its constant part
    cancels, because every time counts from a first crossing of one eq.
    """
    fits = ctle.fit_ctles(records, echo=echo)
    laws = ctle.delay_law(fits, records)
    spreads = [law.spread for law in laws]
    terms = replace(terms, comparator_spread=max(spreads))
    if echo:
        echo(f"comparator pole behind the CTLE {laws[0].time_constant * 1e12:.2f} ps, every eq")
        for eq, law in enumerate(laws):
            echo(f"eq {eq}: comparator delay {law.offset * 1e12:.2f} ps, residual {law.spread * 1e12:.2f} ps")
        echo(f"comparator residual {max(spreads) * 1e12:.2f} ps measured, budget "
             f"{budget.COMPARATOR_BUDGET * 1e12:.1f} ps")
    distortions = distortion.distortion_per_eq(pulse_time, responses, [fit.ctle for fit in fits], echo=echo,
                                               laws=laws)

    # The logic counts errors on the PRBS7 training stream, so the table it
    # trains on follows that stream. Peak distortion gives the window that
    # holds for every history.
    patterns = [replay.pattern_timing(distortion.from_channel(pulse_time, responses, fit.ctle), law=law,
                                      clock=clock)
                for fit, law in zip(fits, laws)]
    table = budget.pass_table(patterns, clock, terms)
    worst_table = budget.pass_table(distortions, clock, terms, bound=True)
    if echo:
        for eq, found in enumerate(patterns):
            echo(f"eq {eq}: training stream L {found.settle * 1e12:.1f} ps, N {found.spacing * 1e12:.1f} ps")
        for name, rows in (("training stream", table), ("every history", worst_table)):
            for eq, row in enumerate(rows):
                echo(f"eq {eq}, {name}: {describe_row(row)}")
    return Corner(fits, distortions, patterns, table, worst_table, clock, terms, pulse_time, responses, spreads,
                  laws)


def describe_row(row):
    passing = [code for code, outcome in enumerate(row) if outcome == budget.PASS]
    stalls = [code for code, outcome in enumerate(row) if outcome == budget.STALL]
    span = f"codes {passing[0]} to {passing[-1]}" if passing else "no code"
    return f"{span} pass ({len(passing)} codes), stall from code {stalls[0] if stalls else 'none'}"
