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

The pair's tail current limits on the larger steps. At ss_cold and eq 0 the
300 mV steps peak at 161 mV where a linear filter with the same settled levels
gives 190 mV, while a 100 mV step overshoots more than the linear fit allows.
A linear fit splits the difference and comes out 1.5 to 3.7 dB short of the
small-signal peaking, which delays slow crossings (below). The fit
therefore goes on from the linear result to a pair that limits:

.. math::

   i = I \tanh\left(\frac{g_m\,(v_\text{in} - v_s)}{I}\right), \qquad
   \tau_z \frac{dv_s}{dt} = R_s\,i - v_s, \qquad
   \tau_o \frac{dv_\text{out}}{dt} = R_L\,i - v_\text{out}

with every current given as the output voltage it makes in the loads, so the
limit :math:`R_L I` is in volts. For small inputs this is H(s) above with
:math:`g_m R_L = K \omega_{p1} / \omega_z` and :math:`g_m R_s = \omega_{p1} /
\omega_z - 1`. ``Ctle`` holds the limit, and ``Ctle.filter`` steps these
equations on the record's grid, with the drive taken at the middle of each
step. The limit is fitted as its inverse, from a start of 1 V, and the
limiting fit is kept only when it lowers the residual. Fitted on the CI run's step records it
gives limits of 165 to 308 mV and residuals of 0.5 to 1.7 mV rms, against 1.8
to 5.5 mV for the linear fit. On a run outside CI of three comp_pair
instances at ss_cold and eq 0 (schematic), driven with the model's pad waves
of the lane's PRBS7 burst, the limiting fit follows the transistors' CTLE
output within 0.57 mV rms against 3.9 mV for the linear fit. Its crossings
at 1 V/ns and faster are within 1.2 ps of the transistors', while a few
slower ones still differ by up to 23 ps.

A limiting CTLE does not superpose. The replay and the training stream
therefore add up the pulse responses at the pads and pass each comparator's
sum through the CTLE. Peak distortion sums 98304 histories of CTLE outputs,
so it takes the CTLE's small-signal part, which peaks more than the large
steps do. In the offline rebuild it lets a pair that keeps its bit glitch at eq 2 and 3 at
ss_cold and at eq 3 at ss_hot, so no code passes there in the worst-case
table.

``ctle.compare_with_ac`` checks the small-signal part against comp_ac's
figures (table below, the fits from the CI run's step records and the
recorded comp_ac runs, both on the schematic).

.. list-table:: Peaking at eq 0 and 3, comp_ac against the fits
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - comp_ac (dB)
     - Linear fit (dB)
     - Limiting fit (dB)
     - Limit (mV)
   * - tt
     - 12.67, 12.42
     - 10.74, 9.80
     - 12.37, 11.50
     - 212, 221
   * - ss_hot
     - 12.40, 12.14
     - 10.91, 9.74
     - 12.12, 10.61
     - 264, 306
   * - ss_cold
     - 12.85, 12.57
     - 9.70, 8.92
     - 12.57, 11.67
     - 165, 168
   * - ff_cold
     - 12.47, 12.37
     - 10.50, 9.67
     - 12.13, 11.85
     - 185, 188

The zero agrees within 0.1 GHz in every case. The fit costs about 4 CPU
seconds an eq setting, of which the linear fit takes 2.

``ctle.compare_with_ac`` uses comp_ac's definitions of peaking_db_eqN and
zero_ghz_eqN (peak over DC gain, and 3 dB over DC on a 50 points a decade
grid). ``ctle.ramp_lead`` gives how far the fitted
CTLE's crossing leads the input on a linear ramp. For example, a 12 dB
lead-lag filter with its zero at 3.0 GHz (time constants 53.1 and 13.3 ps)
leads a -200 mV, 1.5 mV/ps ramp by 39.7 ps, which is their difference less a
decay of exp(-93.6 / 13.3). ``ctle.delay_after_ctle``
gives the delay from the fitted crossing to each `edge` crossing. The spread
of the delay behind the fitted CTLE and the comparator's pole (below) is the
comparator residual that the budget carries.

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
follows between code 0 and that code (about three quarters at tt, because the
rearm trips early on the ramp and the reset is a pulse of fixed width behind
it). The one-shot holds its reset while a set pulse is in flight, so R is read
only on symbols whose next first `edge` comes after the release. A
clock_path run at ss_cold with 0.3 fF whose catch sweep was moved to code
12 (a scratch copy, not recorded) found the catch limit 0.6 ps earlier than
the share measured up to code 8 predicts there. With the budget terms summed into
:math:`\Delta`, and :math:`\Delta_c` the same less the sampler aperture,
because the one-shot sees `edge` and no sampler:

.. math::

   \text{setup}(k) = S(k) - L - \Delta, \quad
   \text{hold}(k) = N - S(k) - \Delta, \quad
   \text{catch}(k) = N - C(k) - \Delta_c

A code passes when all three are positive. It stalls the clock when
:math:`R(k) > N + t_p + W - t_{set}`, because the next first edge is then
masked and the recovered clock stops or slips. Every other code fails.

S(k) above is the nominal edge, one a code. The lane's edge moves with the
symbol, and three things move it. A rising `edge` reaches `out` about 3 ps
later than a falling one, because the data delay depends on the direction.
A rising first edge is also sampled up to 2 ps later than a falling one
(except at ss_hot, where the two are within 0.3 ps). And a first edge that
comes soon after the previous dclk is sampled early, by up to 5 ps at
ss_hot when the gap is under 10 ps, because the clock path has not
recovered from the cycle before. A second toggle within about 10 ps of the
first pulls the edge 0.6 to 4.8 ps earlier as well, but in the PRBS7 lanes
all but a few second toggles come 21 to 48 ps after the first, where the
shift is within about 1 ps.

The clock path's runs measure all of this at the corner, and
``budget.EdgeLaw`` holds it. The code-0 run gives the data delay and the
single-toggle sampling edge in each direction, and the shift of each
two-toggle pattern against a single toggle of the same direction. Four
pairs appended to the spacing sweep give the recovery. Their second first
edge comes 2, 8, 16 and 30 ps after the first symbol's dclk, and the shift
is the second sampling edge less the first, with the difference of their
directions taken out. Between the measured points a shift is interpolated,
and outside them it is held at the nearest one. For symbol j with first
`edge` :math:`e_j`, direction :math:`r_j`, second toggle spacing
:math:`s_j` and gap :math:`g_j = e_j - \text{dclk}_{j-1}`, the sampling edge
is

.. math::

   \text{dclk}_j = e_j + S_r(r_j) + \Delta_2(s_j) + \Delta_g(g_j) + t_k - t_0

and each crossing reaches `out` one data delay of its own direction after
`edge`. The symbols go in order, because each gap counts from the dclk
before. The pass table, the training stream and the replay all use this
edge. The training stream folds each symbol's edge into L and N at every
code, as its offset from S(k). The peak-distortion table takes the law as a
bound, with the latest data delay and the earliest edge against setup and
the earliest data delay and the latest edge against hold. Catch and stall
stay on N at `edge`, because the one-shot sees `edge`.

.. list-table:: Edge law, clock-path decks on the schematic (code-0 run of the CI run, spacing deck with the recovery pairs rerun outside CI)
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - D rise (ps)
     - D fall (ps)
     - S_0 rise (ps)
     - S_0 fall (ps)
     - Recovery shift, gap (ps)
   * - tt
     - 20.8
     - 17.6
     - 49.4
     - 48.3
     - -3.8 at 1.8, -1.7 at 7.6, -0.6 at 15.1
   * - ss_hot
     - 26.2
     - 22.9
     - 56.6
     - 56.8
     - -3.6 at -0.4, -5.2 at 5.5, -2.2 at 13.0
   * - ss_cold
     - 24.0
     - 20.2
     - 54.5
     - 52.4
     - -4.7 at 0.0, -2.9 at 5.9, -1.1 at 13.4
   * - ff_cold
     - 17.3
     - 14.4
     - 44.8
     - 43.7
     - -1.7 at 3.8, -0.8 at 9.5, -0.3 at 17.2

At a gap of 26 to 30 ps the recovery shift is within 0.3 ps at every
corner. The four recovery pairs lengthen the spacing deck by about 0.9 ns.
In one model bench run at ss_hot with them, the clock-path stage took 111
CPU seconds against 90 in the CI run, and the whole bench 391 against 376.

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

The stages after the CTLE (level shift, mirror and the inverters) do not
follow the CTLE output at once. We model them as one pole with time constant
:math:`\tau`, behind which `edge` switches a fixed delay :math:`d_0` after the
pole's output crosses zero:

.. math::

   \tau \frac{dv_p}{dt} = v_\text{ctle} - v_p

A ramp at the CTLE output therefore reaches `edge` :math:`\tau + d_0` after
its own crossing, whatever its slope. A crossing that follows soon after the
one before comes sooner, because the pole's output has not gone far, and an
excursion through zero that is short against :math:`\tau` is lost, as the
comparator swallows it. The stages are the same at every eq setting, so
``ctle.delay_law`` fits one :math:`\tau` to the four step records at once,
driven by the measured CTLE output, by least squares on the spread of the
delays. :math:`d_0` and the residual are then taken behind each eq's fitted
CTLE. On the step records of the 0.3 fF lane runs :math:`\tau` is 5.1, 8.0,
6.1 and 3.4 ps at tt, ss_hot, ss_cold and ff_cold. The constant part cancels,
because every time counts from a first crossing. The training stream and the
replay pass each comparator's summed CTLE output through the pole, and peak
distortion passes the pulse responses through it behind the CTLE's
small-signal part, because the pole is linear.

The step records' crossings run at 4.6 to 15 V/ns at the CTLE output, while
the lane's run at 0.4 to 2.3 V/ns. An earlier law, :math:`d_0 + k/s` in the
slope s and fitted to each eq on its own, took its slope term from the fast
steps and from a few glitches through zero, and it kept glitches that the
comparator swallows. At ss_cold (0.3 fF) it put the latest crossing of the
lane's two-toggle symbols a median 5.7 ps late at `out`, and the pole brings
this to 3.3 ps. The rest is on slow crossings. Three comp_pair instances
with the lane's clock path, each driven through 50 Ohm with the model's pair
difference of that lane's burst (a run outside CI), reach `edge` within
1.2 ps rms of the lane, so neither the channel nor the supply explains it.
On those waves the delay of `edge` behind the transistors' own CTLE output
scatters by 4.3 ps rms with no pole, 2.3 ps behind a 6 ps pole and 2.2 ps
behind an 8 ps one, so the pole fitted on the steps holds there too. Against them the model
places crossings under 1 V/ns 2.7 ps late on average, of which 0.8 ps is the
fitted CTLE and the rest the pole, which lags a crossing that slows as it
nears zero by more than the comparator does. Crossings at 2 V/ns and faster
are within 0.4 ps.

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
lane does, with no random terms. Setup and hold then come from each symbol's
own sampling edge at every code, as above, and the budget terms come off. A
second table from the peak-distortion L and N, with the edge law as a bound,
gives the window that holds for every history, and the model bench prints
both. The bound stacks the worst direction, second toggle and recovery on
every history, so it is pessimistic. In the offline rebuild of the CI run's
blocks it leaves 1 to 5 codes at tt, ss_hot and ff_cold and none at
ss_cold. Trained on the worst-case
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
terms. The estimate takes the nominal edge S(k), not the edge law. The UIs
behind the enumerated history stay at their worst case, as in L
and N, so they act as a fixed shift of every sequence's crossings. The result
is per symbol, which is within a factor of two of the bit rate.

Replay for the agreement row
----------------------------

``replay.replay`` superposes the pulse responses for the lane's exact states
(``code.burst``), held before and after the burst, with no random terms. It
passes each comparator's CTLE output through the pole of the comparator's
law, finds the crossings at zero, and measures them with the lane's own
``measure.comparator_transitions`` twice. At `edge` it finds each symbol's
first edge, its direction and the spacing of the second toggle. At `out`
each crossing also moves by the data delay of its direction, and a pulse
that this turns inside out is dropped, as the comparator would swallow it.
Each payload symbol is sampled at its dclk from the edge law at the trained
code, moved by the supply sensitivity when the lane's supply differs from
the table's. Setup and hold are the worst over the 127 payload symbols, as
in the lane. The agreement figure is

.. math::

   \text{margin\_model\_error\_pct} = 100 \max\left(
   \frac{|\text{setup}_\text{model} - \text{setup}_\text{lane}|}{|\text{setup}_\text{lane}|},
   \frac{|\text{hold}_\text{model} - \text{hold}_\text{lane}|}{|\text{hold}_\text{lane}|}\right)

and ``budget.margin_model_error_pct`` raises when any margin is missing, not
finite or a lane margin is zero.

Mismatch
--------

Threshold mismatch is drawn at tt only, by the ``mismatch`` command bench
(``benches/mismatch.py``, with the draw in ``model/mismatch.py``). Every
transistor of the three comparators and of the hold delay gets its own
``delvtrand``, a normal draw with a sigma of 15 mV for a one-fin device,
divided by the square root of its fin count (an 80-fin input device gets
1.7 mV). ``model.netlist`` flattens the cell, the draw follows the sorted
device paths with numpy's generator, and each instance gets its own copy of
the cell and of every subcircuit below it, so the three comparators draw
independently. Comparator seed s draws comparator ab, bc and ca from the
generator seeds (s, 0), (s, 1) and (s, 2). The delay line's seed s draws from
(s, 0).

In this ngspice the OSDI BSIM-CMG lowers the threshold magnitude by
``delvtrand``, for NMOS and PMOS alike. The bench checks that first, on
one-fin slvt devices at half the supply. A 30 mV draw must move the drain
current by at least 20% and match a 30 mV gate shift within 2%, or the bench
fails. In the run below it moved the NMOS current by 24.9% and the PMOS
current by 28.0%, the same as the gate shift to the printed digits.

We find a comparator's input offset from a slow transient rather than a DC
sweep, because the DC sweep of the drawn comparators did not converge. The
pair difference starts at -150 mV about a 0.2 V common mode, ramps to
+150 mV over 1.5 ns and back over 1.5 ns, and `edge` is read at half the supply.
The offset is the mean of the two trips, which takes the comparator delay
out. All three comparators sit on the same inputs in one deck, with
bias_gen nominal. For the split of the offset, the first seeds are run
again with the input pair, the tails and then the second stage (every
device after the CTLE) left nominal in turn.

The model takes the offsets as decision levels. A comparator with input
offset Vos decides where its CTLE output crosses K Vos, with K the fitted DC
gain of the eq setting, so rising and falling crossings move in opposite
directions. ``replay.pattern_timing`` takes one level per comparator and
finds the training stream's crossings at those levels. The pulse responses,
the CTLE fits and the edge law are those of the nominal blocks, measured at
tt in the same run as the model bench measures them, and the delay table is
the drawn delay line's.
Each seed's pass table then goes through ``budget.window``, as the
calibration would, and the seed's margin is the worst of setup, hold and
catch at the chosen eq and centre code. ``mismatch.margin_ps`` is the worst
seed, and ``mismatch.nonmonotonic_steps`` the most non-monotonic steps of
the 64-code table over the delay seeds, each table from the delay bench's
deck with the drawn hold delay.

We use ten comparator seeds (1 to 10), two of them split by group, and one
delay seed (101), whose table the model takes in place of a nominal one. A
delay table costs about three CPU minutes, so more delay seeds do not fit.

Results
~~~~~~~

The figures below come from the CI run of 2026-12-20 on the comparator without
the offset trim (``runs/mismatch.tt.txt``), which gave the same figures as a
design run of ``signoff sim signoff/dhotrio.toml mismatch --corner tt``. The offsets are from the schematic alone. The
margins are from the model, fed with those offsets and with the blocks
measured in the same run (nominal comparators and clock path, the drawn delay
line's table).

.. list-table:: Offsets and calibrated margin per comparator seed (schematic offsets, model margins, tt)
   :header-rows: 1
   :widths: 8 14 14 14 18 14 14

   * - Seed
     - ab (mV)
     - bc (mV)
     - ca (mV)
     - Setting
     - Margin (ps)
     - Calibration
   * - 1
     - +70.00
     - -1.30
     - +62.12
     - eq 1, code 15
     - -71.32
     - fails
   * - 2
     - +39.90
     - -5.75
     - +10.67
     - eq 1, code 12
     - 6.26
     - passes
   * - 3
     - -10.70
     - -14.95
     - +26.15
     - eq 1, code 13
     - 13.88
     - passes
   * - 4
     - +15.95
     - -12.98
     - -22.36
     - eq 1, code 13
     - 9.88
     - passes
   * - 5
     - +4.36
     - +24.80
     - -107.40
     - eq 0, code 0
     - -398.06
     - fails
   * - 6
     - +23.96
     - -25.26
     - +8.30
     - eq 1, code 12
     - 9.81
     - passes
   * - 7
     - -32.74
     - +15.35
     - -13.86
     - eq 1, code 12
     - 8.50
     - passes
   * - 8
     - -16.93
     - +12.49
     - -10.21
     - eq 2, code 12
     - 12.72
     - passes
   * - 9
     - +43.65
     - -15.09
     - +29.63
     - eq 1, code 25
     - -32.78
     - fails
   * - 10
     - +26.42
     - +48.04
     - +53.83
     - eq 0, code 13
     - -24.07
     - fails

Over the 30 comparators the offset sigma is 34.2 mV and the largest offset
is 107.4 mV (seed 5, comparator ca), far above the 28 to 31 mV at 3 sigma
that the offset budget carried. The split on seeds 1 and 2 shows where it
comes from. Over those six comparators the sigma is 29.9 mV with every device
drawn, 29.8 mV with the input pair left nominal, 30.1 mV with the tails left
nominal and 5.6 mV with the second stage (level shift, mirror and the inverter
chain) left nominal. So the second stage sets almost all of it, because the
CTLE in front of it has a DC gain of about 0.35. Six comparators make a coarse
split. An offset trim at the CTLE sources must cover about 110 to 120 mV at
the input (design review M1).

Where no code passes, the setting is the one with the best worst-of-three
margin, which is then not positive. Without offsets the model calibrates to
eq 2, code 13, with a margin of 15.03 ps (15.69 ps with the nominal delay
table). mismatch_margin misses its 15 ps at every seed, the worst being seed
5 at -398.06 ps. The delay seed 101 gave a table from 35.40 ps at code 0 to
218.49 ps at code 63 with a smallest step of 2.400 ps and a mid-code shift of
0.30 ps for 10 mV, so no step is non-monotonic.

The design run of the bench took 823 CPU seconds against a budget of 600.
About 195 went to the 16 offset sweeps, 180 to the delay seed, 285 to the
nominal comparators, the clock path and the CTLE fits, and 160 to the margins
per seed. With each eq's summed training stream kept across seeds, two CI
runs took 674 and 729 CPU seconds. The
comparators need the clock path and CTLE fits of the model, so the bench
cannot drop them, and a sweep costs about 12 CPU seconds at the 1.5 ps step
it needs.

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
     - `edge` to `out`, mean over the clock path's code-0 run
   * - Edge law (data delay and S_0 by direction, second-toggle and
       recovery shifts)
     - s
     - The clock path's code-0 run and the recovery pairs after its spacing
       sweep
   * - Delay supply sensitivity
     - s/V
     - The delay bench's mid-code shift for 10 mV
   * - Comparator residual
     - s
     - ``ctle.residual_spreads`` on the comparator step responses

Results
-------

The model's figures at every corner, from the model bench in the clean-clone
CI run of 2026-12-20 on the comparator with its own data inverter and the
limiting CTLE fit, are in the README's results tables and in
``runs/model.C.txt``. All are from the model with schematic blocks. The
points a reader needs:

- At the eq settings the logic chose, the training stream gives L of 43.9
  to 44.7 ps and N of 88.0 to 89.5 ps, and windows of 9 to 13 codes. Peak
  distortion over every history gives L of 47.8 to 50.5 ps and N of 77.0 to
  82.1 ps where no pair glitches, and with the edge law as a bound the window
  that holds for every history is 0 to 7 codes wide.
- eq 0 at tt and eq 0 and 1 at ff_cold show a shallow re-crossing in the
  training stream, which the lane's measurement counts into L (over 150 ps),
  so those settings fail at every code. With the limiting fit's small-signal
  peaking, peak distortion finds a pair glitch at ss_hot eq 3 and ss_cold
  eq 2 and 3.
- The replay of the lane's burst agreed with the lane within 9.6, 10.7, 12.1
  and 11.9% at tt, ss_hot, ss_cold and ff_cold (row model_agreement, at most
  20%). Before the edge law it was 25 to 42% off at every corner but ff_cold,
  and with the edge law alone 45% off at ss_cold, on the earlier comparator
  (the offline tables below).
- The error-rate estimate at the trained setting is 1e-4.1 to 1e-9.0. It is
  set by symbols that toggle one pair whose only crossing is shallow, where
  1.5 mV of input noise becomes several picoseconds.

The bench costs 8.0 to 8.4 CPU minutes a corner in that run, most of it in the
block measurements: the comparator step decks with their real loads (about
100 s), the delay table (165 s) and the clock path with its recovery pairs
(133 s).

Earlier runs on the comparator before its data inverter, kept for the
record. In the CI run before the edge law the comparator's delay law left a
spread of 1.5 ps at ss_hot, 2.5 ps at tt, 3.7 ps at ss_cold and 4.0 ps at
ff_cold behind the linear fit, and 2.2, 2.7, 3.5 and 1.2 ps behind the
limiting fit on the same step records offline. Lane bench runs with the edge
law (``signoff sim``, schematic lane, trained on the model) gave
margin_model_error_pct of 11.3% at tt (code 13, eq 1), 14.5% at ss_hot (code
13, eq 0) and 45.1% at ss_cold (code 12, eq 0), each at 1287 to 1382 CPU
seconds.

One model bench run at ss_cold with the limiting CTLE fit (``signoff sim``,
schematic blocks) took 455 CPU seconds, of which the model stage took 44
against 28 in the CI run. Its training stream gives windows of 9, 8, 7 and 4
codes at eq 0 to 3, and the logic trained code 13 at eq 0 with lock, where
the CI run had trained code 12. The error-rate estimate there is 1e-4.1
against 1e-2.4 in the CI run, and the ber_estimate row still misses.

The agreement figures below replay each corner's lane from the CI run
offline, at that lane's code and eq. The blocks are the CI run's own step,
delay-table and code-0 clock-path records, and the spacing deck with the
recovery pairs was rerun outside CI on the same netlist and corner header. The
lane figures are the CI run's schematic lanes, and the model figures are from
the model with those schematic blocks and the limiting CTLE fit. Nothing was
retrained for this table. The last column gives the error with one edge a
code, then with the edge law and the linear CTLE fit, then as the model now
stands.

.. list-table:: Replay against the CI run's lanes (offline, model with schematic blocks)
   :header-rows: 1
   :widths: 14 12 14 14 14 14 18

   * - Corner
     - Code, eq
     - Lane setup (ps)
     - Model setup (ps)
     - Lane hold (ps)
     - Model hold (ps)
     - Error
   * - tt
     - 13, 1
     - 17.0
     - 14.6
     - 23.8
     - 26.1
     - 25.5%, 11.3%, 14.3%
   * - ss_hot
     - 12, 0
     - 16.1
     - 16.9
     - 26.1
     - 24.2
     - 41.9%, 12.2%, 7.4%
   * - ss_cold
     - 12, 0
     - 18.2
     - 16.3
     - 31.0
     - 27.1
     - 40.1%, 45.1%, 12.5%
   * - ff_cold
     - 13, 3
     - 18.2
     - 16.7
     - 23.3
     - 27.7
     - 6.0%, 11.2%, 19.1%

With the linear fit, the lane reached `edge` on slow crossings (CTLE output
under 1 V/ns) 6.9 ps earlier than the replay on average at ss_cold and 3.5 ps
at tt, and by up to 27 ps on single crossings, because the fit's peaking was
too low for the small inputs that such crossings see. Behind the limiting fit
the lane's `edge` crossings at ss_cold sit 0.5 ps late (rising) and 1.3 ps
early (falling) against the replay, with 1.9 to 2.1 ps rms and at most 6.9 ps,
and at ff_cold within 1.1 ps rms. At ff_cold the hold-limiting symbol has
moved, and the replay's hold is 4.4 ps above the lane's. At every corner the
lane also samples 1.4 to 1.8 ps later from the first `edge` than the edge law
does, which we have not traced.
