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

The lane's clock comes from the first crossing of each symbol, so a pattern
that delays the first crossing delays the sampling edge with it. We therefore
bound every symbol against its own history. ``peak_distortion`` enumerates
every legal sequence of five states before the cursor, the cursor and two
states after it, which is :math:`6 \times 4^7 = 98304` sequences. For each
one it superposes the pulse responses and finds, in that same sum, the first
crossing of the symbol, its latest crossing and the next symbol's first
crossing. With :math:`f`, :math:`l` and :math:`f'` those three times of
sequence :math:`h`:

.. math::

   L = \max_h \left( l_h - f_h \right), \qquad
   N = \min_h \left( f'_h - f_h \right)

where :math:`f'_h` already contains the UI. ISI that moves the first and
latest crossings of a symbol together is counted once. For example, with a
0.2 tail one UI long and 30 ps edges, the transition 001 to 010 crosses at
0.25 to 0.44 of the edge on B-C and 0.75 to 0.79 on A-B. Taken on their own
these give 16.1 ps, but no history reaches both ends, and the worst real
history (010 before) gives 15.0 ps.

We enumerate five states because the result stops moving there. With the
fits and pulse responses of the tt run below, eq 1 gave L 48.7, 48.5, 48.2
and 48.2 ps with four to seven states and N 90.0, 90.0, 89.7 and 89.5 ps,
while every further state costs four times the CPU.

The UIs further back are not enumerated. For each comparator and time sample
we add up each UI's largest magnitude over the six states, which at tt is
about 9 mV at the CTLE output. The early envelope adds this towards each
pair's new level and the late envelope takes it away. L takes the first
crossing from the early envelopes and the latest from the late ones. N takes
this symbol's first crossing from the late envelopes and the next symbol's
from the early ones, so L and N are both strict bounds over all histories. A
pair that keeps its bit must keep its sign over the whole UI in its late
envelope. If it can cross, the pattern fails at that eq and no code passes.

Each sequence also keeps the slopes of its three crossings, and whether its
first and latest crossings are the single crossing of one pair, for the
error-rate estimate.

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
one code and move with the table, by the share of each step that the release
follows between code 0 and that code (about half, because the rearm latch
trips early on the ramp). With the budget terms summed into
:math:`\Delta`, and :math:`\Delta_c` the same less the sampler aperture,
because the one-shot sees `edge` and no sampler:

.. math::

   \text{setup}(k) = S(k) - L - \Delta, \quad
   \text{hold}(k) = N - S(k) - \Delta, \quad
   \text{catch}(k) = N - C(k) - \Delta_c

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
     - measured
     - What is left of the comparator's delay behind the fitted CTLE once
       its delay law (below) is taken out. ``corner.run`` measures it on the
       step records and uses the largest spread over the eq settings. The
       4 ps budget is printed beside it.
   * - Supply ripple
     - 10 mV times the delay's supply sensitivity
     - The supply step of the specification's delay-shift row.
   * - Sampler aperture
     - 2.5 ps
     - Setup plus hold of the sampler at tt (-5.2 and 7.7 ps, sampler_demux
       run).

The stages after the CTLE take longer to switch on a slow crossing, so the
comparator's delay behind the fitted CTLE falls with the CTLE output's slope
s at the crossing. ``ctle.delay_law`` fits

.. math::

   d(s) = d_0 + \frac{k}{s}

to the step records by least squares, holding d at its value for the slowest
slope measured when a crossing is slower still. At ss_hot and eq 0, for
example, the steps give 18.3 ps plus 9.2 mV over the slope: 24.0 ps on a
1.6 mV/ps crossing and 19.0 ps on a 13 mV/ps one. The constant part cancels,
because every time counts from a first crossing, but the slope part makes a
slow latest crossing later than a fast first one. The training stream, the
replay and peak distortion all delay each crossing by :math:`k/s`.

Offset skew is not in the table, because the lane that the table trains has no
mismatch. The mismatch bench must add it.

Pass table
----------

``budget.pass_table`` returns four lists (eq 0 to 3) of 64 strings, each
"pass", "fail" or "stall", which is what the logic's training harness reads.

The table the logic trains on takes L and N from the PRBS7 training stream,
because that is what the logic counts errors on. ``replay.pattern_timing``
superposes the pulse responses for the unframed stream (one period of history,
then six periods, after which the states come back to where they started, so
every position of the stream is measured once) and measures L and N as the
lane does, with no random terms. The budget terms then come off as above. A
second table from the peak-distortion L and N gives the window that holds for
every history, and the model bench prints both. Trained on the worst-case
table, an ss_cold model run made before the delay law below was added found no
passing code at any eq (the comparator residual was then 8.1 ps and the catch
limit closed the window early), so the logic set cal_fail. With the delay law
eq 0 keeps a worst-case window of 3 codes there. An earlier ss_hot lane, trained on a
one-code worst-case window before the rearm was moved, had a setup margin of
6.0 ps. The error-rate estimate stays on peak distortion.
``budget.window`` does what the calibration does: it takes the longest run of
passing codes over all eq settings, ties to the lower eq, and its centre
rounded down. A table with no pass raises an error that names cal_fail,
because the logic must set cal_fail in that case.

Error-rate estimate
-------------------

``budget.ber_log10`` is an estimate, never a measured rate. It runs over the
same sequences as peak distortion. Every legal successor is taken as equally
likely, so every sequence is too, and the estimate is the mean of their error
probabilities. In each sequence the first, latest and next first crossings
carry Gaussian random jitter of 0.5 ps rms and 1.5 mV rms of input noise,
which is referred to the CTLE output through its DC gain and turned into
timing through that crossing's own slope. The sampling edge follows the first
crossing with jitter of its own. When the first and latest crossings are the
single crossing of one pair, they are one edge, and its noise does not count
against setup. A sequence fails when its latest crossing
lands after the sampling edge at the trained code, or its next first crossing
lands before that edge or before the catch limit, each margin less the budget
terms. The UIs behind the enumerated history stay at their worst case, as in L
and N, so they act as a fixed shift of every sequence's crossings. The result
is per symbol, which is within a factor of two of the bit rate.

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
     - ``ctle.residual_spreads`` on the comparator step responses

Results
-------

The model's figures at every corner, from the model bench in the clean-clone
CI run of 2026-12-20, are in the README's results tables and in
``runs/model.C.txt``. All are from the model with schematic blocks. The
points a reader needs:

- At the eq settings the logic chose, the training stream gives L of 43.9
  to 44.7 ps and N of 85.3 to 87.8 ps, and windows of 9 to 11 codes. Peak
  distortion over every history gives L of 47.7 to 51.6 ps and N of 73.4 to
  81.1 ps over all eq settings, so the window that holds for every history is
  0 to 8 codes wide. At ss_cold only eq 0 keeps one, of 3 codes.
- eq 0 at tt and eq 0 to 2 at ff_cold show a shallow re-crossing in the
  training stream, which the lane's measurement counts into L (over 150 ps),
  so those settings fail at every code.
- The comparator's delay law takes out most of the delay spread behind the
  fitted CTLE. What is left is 1.5 ps at ss_hot, 2.5 ps at tt, 3.7 ps at
  ss_cold and 4.0 ps at ff_cold, against the 4 ps budget.
- The replay of the lane's burst agrees with the lane within 6% at ff_cold
  but is 25 to 42% off at the other corners, because the lane's sampling
  edge moves 5 to 9 ps with the pattern (the one-shot's open R25) and the
  replay samples every symbol at one edge a code.
- The error-rate estimate at the trained setting is 1e-2.4 to 1e-6.3. It is
  set by symbols that toggle one pair whose only crossing is shallow, where
  1.5 mV of input noise becomes several picoseconds.

The bench costs 5.6 to 6.2 CPU minutes a corner, most of it in the block
measurements (steps, delay table, clock path) and the pulse responses.
