Receiver model
==============

The receiver takes its clock from the first comparator edge of every symbol,
so its timing depends on the pattern. We therefore model timing relative to
that recovered first edge. The model takes the channel's pulse responses and
the comparator's CTLE, both from ngspice at the corner, and gives three
things: the pass table that the logic trains on, an error-rate estimate at the
trained setting, and a replay of the lane's own symbols for the agreement row.
The code is in ``model/`` (``ctle``, ``distortion``, ``budget``, ``replay`` and
``corner``), and its tests are in ``tests/``.

Pulse responses and the CTLE
----------------------------

``channel.pair_pulse_responses`` drives a one-UI state pulse on each wire pair
through the bench transmitter and flex with its drops, and reads all three
pair differences at the far pads. A state is one driven pair with a polarity,
so these nine waves describe any symbol sequence by superposition.

Each read pair then goes once through the comparator's CTLE. We fit the CTLE
as

.. math::

   H(s) = K \frac{1 + s/\omega_z}{(1 + s/\omega_{p1})(1 + s/\omega_{p2})}

to measured step responses. Rs and Cs give the zero, the degenerated pair the
first pole and the 2 kOhm loads the second. ``comparator_steps`` in the
benches' support module runs comp_pair with bias_gen, wired as in the
comparator ramp bench, once per eq setting. The differential input visits
-100, +100, -200, -100, +200, +100 and -100 mV, each held 400 ps with 20 ps
edges, which gives steps of 100, 200 and 300 mV in both directions. The output
is v(xcomp.ctle_p) - v(xcomp.ctle_n). The fit minimises the squared error over
the whole transient, so the six steps of one eq are fitted jointly, and the
fit prints its residual.

``ctle.compare_with_ac`` checks the fit against comp_ac's peaking_db_eqN and
zero_ghz_eqN, using the same definitions (peak over DC gain, and 3 dB over DC
on a 50 points a decade grid). ``ctle.ramp_lead`` gives how far the fitted
CTLE's crossing leads the input on a linear ramp. For example, a 12 dB
lead-lag filter with its zero at 3.0 GHz (time constants 53.1 and 13.3 ps)
leads a -200 mV, 1.5 mV/ps ramp by 39.7 ps, which is their difference less a
decay of exp(-93.6 / 13.3). ``ctle.delay_after_ctle``
gives the delay from the fitted crossing to each `edge` crossing, and its
spread is the comparator residual that the budget carries.

Peak distortion
---------------

For every legal transition (previous state in UI -1, new state in UI 0), we
look at each comparator inside one UI around its crossings. Every other UI adds
its own worst contribution, taken over the states that may stand there: the
four legal neighbours next to the cursor pair and any of the six further out.
This gives an upper and a lower envelope of each pair signal. For a rising
comparator the earliest crossing is where the upper envelope first reaches
zero, and the latest is where the lower envelope last leaves it (falling is the
mirror). Neighbouring UIs need not form a legal sequence between themselves,
so the bound can be pessimistic.

With :math:`e_r` and :math:`l_r` the earliest and latest crossing of toggling
comparator :math:`r`:

.. math::

   L = \max_{a \to b} \left( \max_r l_r - \min_r e_r \right), \qquad
   N = \min_{a \to b \to c} \left( T + \min_{r'} e_{r'}(b \to c) - \min_r l_r(a \to b) \right)

where :math:`T` is the UI. The second term of L is a bound on the first
crossing, and :math:`\min_r l_r` is the latest the first crossing can come.
A pair that does not toggle must keep its sign over the whole UI in both
envelopes. If it can cross, the pattern fails at that eq and no code passes.

Sampling edge and margins
-------------------------

All times count from the symbol's first transition. The sampler sees `out`,
one data delay D after `edge`, so at code k the sampling edge is

.. math::

   S(k) = S_0 + t_k - t_0 - D

where :math:`t_k` is the hold-delay table (rclk rise to dclk rise) and
:math:`S_0` the clock path's code-0 edge from the first `edge` to dclk. The
one-shot catches a next first `edge` only if it comes at least the catch limit
C after this symbol's first `edge`. C and the rearm release R are measured at
one code and move with the table. With the budget terms summed into
:math:`\Delta`:

.. math::

   \text{setup}(k) = S(k) - L - \Delta, \quad
   \text{hold}(k) = N - S(k) - \Delta, \quad
   \text{catch}(k) = N - C(k) - \Delta

A code passes when all three are positive. It stalls the clock when
:math:`R(k) > N + t_p + W - t_{set}`, because the next first edge is then
masked and the recovered clock stops or slips. Every other code fails.

.. list-table:: Budget terms
   :header-rows: 1
   :widths: 25 15 60

   * - Term
     - Value
     - Reason
   * - Comparator residual
     - 4 ps
     - The comparator's delay behind the fitted CTLE varies with slope and
       overdrive. We hold it to its budget until the ramp bench measures it
       against the fit at the corner.
   * - Supply ripple
     - 10 mV times the delay's supply sensitivity
     - The supply step of the specification's delay-shift row.
   * - Sampler aperture
     - 2.5 ps
     - Setup plus hold of the sampler at tt (-5.2 and 7.7 ps, sampler_demux
       run).

Offset skew is not in the table, because the lane that the table trains has no
mismatch. The mismatch bench must add it.

Pass table
----------

``budget.pass_table`` returns four lists (eq 0 to 3) of 64 strings, each
"pass", "fail" or "stall", which is what the logic's training harness reads.
``budget.window`` does what the calibration does: it takes the longest run of
passing codes over all eq settings, ties to the lower eq, and its centre
rounded down. A table with no pass raises an error that names cal_fail,
because the logic must set cal_fail in that case.

Error-rate estimate
-------------------

``budget.ber_log10`` is an estimate, never a measured rate. It assumes
Gaussian random jitter of 0.5 ps rms on every edge that sets a margin (the
first and latest crossing, the next first crossing and the sampling edge) and
1.5 mV rms of input noise. The noise is referred to the CTLE output through its
DC gain and turned into timing through the slowest crossing slope of an
isolated step. It is applied to the peak-distortion margins less the budget
terms, so the estimate stands for the worst history, and it counts a symbol as
wrong when setup, hold or catch fails. The result is per symbol, which is
within a factor of two of the bit rate.

Replay for the agreement row
----------------------------

``replay.replay`` superposes the pulse responses for the lane's exact states
(``code.burst``), held before and after the burst, with no random terms. It
finds every comparator crossing at zero and measures them with the lane's own
``measure.comparator_transitions``. Each payload symbol is sampled at its first
crossing plus S at the trained code, moved by the supply sensitivity when the
lane's supply differs from the table's. Setup and hold are the worst over the
127 payload symbols, as in the lane. The agreement figure is

.. math::

   \text{margin\_model\_error\_pct} = 100 \max\left(
   \frac{|\text{setup}_\text{model} - \text{setup}_\text{lane}|}{|\text{setup}_\text{lane}|},
   \frac{|\text{hold}_\text{model} - \text{hold}_\text{lane}|}{|\text{hold}_\text{lane}|}\right)

and ``budget.margin_model_error_pct`` raises when any margin is missing, not
finite or a lane margin is zero.

Inputs
------

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Input
     - Unit
     - Source at the corner
   * - Pair pulse responses
     - V
     - ``channel.pair_pulse_responses``, ngspice transient of benches/channel.sp
   * - Comparator step responses
     - V
     - ``comparator_steps(supply)``, four transients of comp_pair and bias_gen
   * - Hold-delay table
     - s
     - ``support.delays`` over codes 0 to 63
   * - Code-0 edge S0, rearm release R, catch limit C, t_p, W, t_set
     - s
     - The clock path's code-0 run and spacing sweep
   * - Data delay D
     - s
     - `edge` to `out`, comparator ramp bench
   * - Delay supply sensitivity
     - s/V
     - The delay bench's mid-code shift for 10 mV
   * - Comparator residual
     - s
     - 4 ps budget, or ``ctle.delay_after_ctle`` on ramps

Results at tt
-------------

These figures are from the model, at tt, with schematic blocks. The step
responses and pulse responses come from one ``signoff sim`` run at tt through
a temporary command bench, the delay table from a second such run of
``support.delays``, and the clock-path figures from the recorded clock_path
run, which drives the clock path with stand-in comparators. The ``model`` bench
that will run this at every corner is not built yet, so no other corner has
been run.

.. list-table:: Model at tt, schematic blocks
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - eq 0
     - eq 1
     - eq 2
     - eq 3
   * - Fitted zero, first and second pole (GHz)
     - 2.29, 8.40, 67.0
     - 1.85, 6.72, 67.2
     - 1.54, 5.60, 67.3
     - 1.33, 4.83, 67.5
   * - Fitted DC gain
     - 0.476
     - 0.477
     - 0.475
     - 0.475
   * - Fit residual, rms (share of the output swing)
     - 3.6 mV (0.65%)
     - 4.5 mV (0.78%)
     - 5.4 mV (0.90%)
     - 6.2 mV (1.02%)
   * - Peaking, fit against comp_ac (dB)
     - 10.32 / 11.57
     - 10.44 / 11.97
     - 10.57 / 12.33
     - 10.66 / 12.59
   * - Zero, fit against comp_ac (GHz)
     - 2.476 / 2.450
     - 1.999 / 1.998
     - 1.663 / 1.677
     - 1.434 / 1.457
   * - Fitted CTLE's lead on a -200 mV, 1.5 mV/ps ramp (ps)
     - 47.6
     - 57.4
     - 65.4
     - 70.8
   * - `edge` after the fitted crossing, over the steps (ps)
     - 17.5 to 22.4
     - 17.5 to 22.7
     - 17.5 to 22.6
     - 17.4 to 22.4
   * - Peak distortion L / N (ps)
     - 51.0 / 77.4
     - 51.3 / 77.3
     - 52.3 / 74.6, glitch
     - 55.0 / 71.2, glitch
   * - Replay of the PRBS7 burst, L / N (ps)
     - 43.7 / 88.3
     - 43.1 / 89.1
     - 42.8 / 86.8
     - 43.1 / 84.5
   * - Replay at code 13, setup / hold (ps)
     - 24.3 / 20.3
     - 25.0 / 21.0
     - 25.3 / 18.7
     - 25.0 / 16.4
   * - Pass table
     - no pass, stall from 17
     - no pass, stall from 17
     - no pass, stall from 16
     - no pass, stall from 15

The four step transients cost 36.6 and 38.7 CPU seconds in two runs with the
same figures, and the whole model run 81 and 87.
Without the CTLE the peak-distortion bound is L 67.4 ps and N 68.1 ps, and the
replay of the PRBS7 burst gives L 42.0 ps and N 93.6 ps.

Three results need attention. First, the joint fit peaks 1.3 to 1.9 dB under
the AC figure while the zero agrees within 0.03 GHz. Fitted alone, the 100 mV
steps of eq 1 peak at 11.7 dB and the 300 mV steps at 9.5 to 10.2 dB, so the
CTLE compresses on large steps and the fit averages over them. Second, no code
passes at tt. The peak-distortion eye is 26 ps at eq 0 and 1, the catch limit
sits 12.4 ps after the sampling edge at every code, and each margin loses 6.7
ps of budget terms. That leaves a window of 0.2 to 0.6 ps, narrower than one
code step. The worst-case pattern is much harsher than the PRBS7, whose replay
gives an eye of about 46 ps. Third, the spread of `edge` behind the fitted
CTLE over these steps is 5.0 to 5.2 ps against the 4 ps budget.

The replay at the lane's setting (eq 1, code 13) gives setup 25.0 ps and hold
21.0 ps against 24.9 and 24.6 ps in the recorded tt lane run, which is a
margin_model_error_pct of 14.8%. Most of it is N, 89.1 ps in the model against
92.6 ps in the lane. The replay also finds three shallow re-crossings (about
4 mV at the CTLE output) that the lane's comparators did not show.
