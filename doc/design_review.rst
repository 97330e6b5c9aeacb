Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only
the requirements and the plan and who worked concrete cases through it. Each
finding below was fixed in the plan. A second reading of the plan added C1 to
C3, a review of the first lane added R18 to R25, T1 was found while
training was brought up, and M1 came from the first mismatch run. R26 and
R27 came from the review of the trained lane, R28 from the review of the
doubled wire loads, and R36 from the review of the one-shot with a held
reset. The trial
circuit for M1 was then reviewed by a reader who had no part in it, by reading
and arithmetic and a numpy Monte Carlo of the logic's search, with no circuit
simulated, which found M2 to M7. R37 came from a reading of the clock core
and its benches after the one-shot with a held reset landed. The last column says which test or run covers the
finding and whether it exists yet. Results quoted here are from the schematic
at tt unless a row says otherwise; the runs are named in the README's results
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Past the rearm limit a set pulse straddles the end of the rearm, rclk
       drops for about 10 ps, a starved delay swallows the gap, dclk stays high
       and every recovered clock stops during the code sweep.
     - blocks the product
     - Precharge-dominant dynamic one-shot; hold_delay delays only the rising
       edge so a short low gap always reaches dclk; stuck-set release after the
       code-63 delay plus 2 UI; cdr_en pulsed low at every code change and a
       refclk watchdog in the logic.
     - ``make hold-code-steps`` (codes 1, 4, 6, 10, 63, 1 behind the channel,
       cdr_en high, dclk in every 4-UI window), tt recorded. The logic
       bench's corner and stall_timeout cases stop sym_clk past a code and
       check that the refclk time-out fails it (``doc/logic.rst``).
   * - R2
     - The code-0 sampling edge landed at 87 to 108 ps at ss, after the next
       symbol's first edge, and the rearm inequality was written wrongly.
     - blocks the hold margin
     - Dynamic OR one-shot with one inverter to rclk, a self-timed precharge
       pulse as the rearm, a fixed data delay D of 15 to 25 ps, and the bounds
       L + t_p + W < R < N + t_p + W - t_set.
     - ``clock_path`` bench (code-0 edge, R, shortest spacing caught, latest
       spacing masked), driven by three comp_pair instances and recorded at
       all four corners, with rows of the project's own. No spacing is
       partial or stalled at any of the four corners (3 partial at ff,
       100 C, 0.665 V, a crossed corner, open). The code-0 edge is 49.5 ps at
       tt, 54.6 ps at ss_cold and 57.6 ps at ss_hot, over the 55 ps budget
       there (open); doubled cwire not run. Lane setup and hold margins at both
       slow corners are printed by every signoff run.
   * - R3
     - Through the two unterminated drops the latest transition of a symbol
       waits for the stub echo, so L and N were 36 to 48 and 87 to 99 ps
       against the plan's 25 and 110.
     - blocks the product
     - Budgets of L and N are placeholders until the model gives them per
       corner with the drops in.
     - The lane prints L and N over the 127 payload symbols with the drops in,
       at every corner, and the ``model`` bench prints L and N per eq over
       every history and over the training stream at every corner.
   * - R4
     - With a fixed bias current the mid-code delay moves 2.6 ps per 10 mV at
       ss (limit 1.5).
     - blocks delay_supply
     - The ramp current is a plain mirror of the bench current, because on
       this delay topology (a ramp receiver that trips at a fraction of vdd)
       the planned vdd/R share raised the shift to 1.3 to 1.5 ps.
     - ``delay`` bench prints supply_shift_ps at codes 31 and 32; row
       delay_supply at both slow corners. Met: 0.10 to 0.38 ps at all four
       corners in the signoff run.
   * - R5
     - A 16-fin input pair and a 4 mV/ps crossing slope underestimated offset
       skew; the delay spread was budgeted for a 40 ps edge.
     - degrades margin
     - Input pair of 36 fins or more; offset skew carried in the model; delay
       spread of at most 4 ps over 1.5 to 8 mV/ps.
     - ``comp_ramp`` bench over slopes and overdrives at all four corners,
       row comp_delay_spread, pending at 6.79 ps (ss_hot) and 5.09 ps
       (ss_cold) in the clean-clone CI run of 2026-12-21. The ``mismatch``
       bench carries the offsets through the model (row mismatch_margin,
       pending until the offset trim).
   * - R6
     - A half-ratio tail mirror as the planted comparator fault slows every
       edge alike, so training absorbs it and nothing fails.
     - blocks sign-off
     - The planted fault is an input pair left at one fin, which closes the
       weak eye and drops mismatch_margin.
     - Not built yet (the fault needs the model and the mismatch bench).
   * - R35
     - A one-fin input pair has a 3-sigma offset near 64 mV, inside the
       offset trim's range, so once the trim lands mismatch_margin may pass
       the planted copy for some seeds.
     - blocks sign-off
     - The comparator's fault is aimed at something the trim cannot absorb,
       or at a row that reads the untrimmed offset, and the trim is never
       narrowed to catch it.
     - Not built yet: the fault comes with the trim. The other three planted
       faults are in ``tests/faults/`` and signoff's faults check caught each
       in the clean-clone CI run of 2026-12-21.
   * - R7
     - When the line stops, the last symbols wait in the data-clocked pipeline
       for the next burst.
     - blocks the invariant
     - Bursts end with an end word and 32 flush symbols, then the last state
       is held.
     - The lane sends the flush and compares exactly the 127 payload symbols.
       The logic bench's burst_offsets case ends bursts at each of the 16
       word offsets from each of the 4 demux phases.
   * - R8
     - Word-clock flops stop with word_valid and sync-found set, and a
       synchronised clear can't arrive on a stopped clock.
     - blocks the invariant
     - Asynchronous clear through idle and every cdr_en pulse, released on
       refclk one cycle before cdr_en rises, because a release through a
       synchroniser on word_clk would lose the sync word behind a one-word
       preamble; sync-found as an event of the current wake.
     - Logic bench, wake_phases and sync_missing cases.
   * - R9
     - Idle during the sweep left hold_code at a sweep value past the rearm
       limit, and wake reused it.
     - blocks the product
     - Sweep register apart from the trained register and flag; idle during
       training restores the trained setting.
     - Logic bench, idle_in_sweep and no_window cases.
   * - R10
     - Peak distortion and the 127-symbol lane measure different windows, 30
       to 100% apart.
     - blocks model_agreement
     - The model replays the lane's exact sequence, code and supply for the
       agreement row.
     - ``model.replay`` of the lane's burst, printed by the lane as
       margin_model_error_pct at every corner; tests/test_budget.py and
       tests/test_edge_law.py check the replay by hand. See R20 for how the
       row stands.
   * - R11
     - With only an inner drop terminated, the two-thirds crossings wait for
       the open-end echo and a third of the states are wrong.
     - limits the product
     - The rows are held at the far drop; termination enable is a register of
       its own; the datasheet states the inner-drop result.
     - Make target for lanes at the 96 and 108 mm drops, not built yet.
   * - R12
     - Block tables, mismatch seeds in series and faults at every corner
       pushed CI past 30 minutes.
     - degrades the CI aim
     - One delay table a transient, short benches for faults, a CPU budget
       per bench.
     - CI prints each bench's CPU time and the whole run's wall time. The
       clean-clone runs of 2026-12-20: 2098 s and 2197 s in all, lane 31 to
       34 CPU minutes a corner, delay 4.3 to 5.0.
   * - R13
     - With the drops in and ideal comparators the eye at the pads is 0.385
       UI, under the 0.40 UI row.
     - blocks the eye row
     - The comparator's first stage is a CTLE of 12 to 13 dB with its zero
       near 2 GHz.
     - ``comp_ac`` bench prints peaking, zero and poles per eq setting at all
       four corners, rows comp_peaking_eq0 to comp_peaking_eq3 and
       comp_pole_eq0 to comp_pole_eq3, met; lane eye at both slow corners in
       every signoff run.
   * - R14
     - The CTLE's output common mode sits near 0.2 V, where an inverter's
       NMOS is off.
     - blocks the product
     - A second PMOS-input stage with NMOS loads lifts the level to the
       inverter trip point.
     - ``comp_dc`` bench over every legal pair of wire levels and crossing
       common modes, with each amplifying device's Vds - Vdsat, at all four
       corners, row comp_dc_decisions, met.
   * - R15
     - Read as delay spread, the CTLE's intended lead of 35 to 45 ps failed
       the 4 ps budget, and the model would have applied the CTLE twice.
     - blocks model_agreement
     - The spread is the transistor comparator less the model's CTLE on the
       same ramps.
     - ``comp_ramp`` prints the raw lead at tt. The difference from the model
       waits for the model.
   * - R16
     - With bench-current tails, gm Rs and the peaking rise at ss_cold to the
       glitching case; the RC spread moves the zero by 32%.
     - blocks the eye row
     - Constant-gm tail bias with a resistor of the kind of Rs, and a 2-bit
       zero trim (eq) that training chooses.
     - ``comp_ac`` per eq setting at all four corners, rows comp_zero_eq0
       and comp_zero_eq3, met; the lane picks the eq setting whose zero is
       nearest 2 GHz at its corner.
   * - R17
     - Tail and second-stage mismatch add about 24 and 10 to 16 mV at 3
       sigma to the input-pair offset.
     - degrades margin
     - The budget is the honest sum, carried into the model as skew; an
       offset trim follows only if the model shows the margin missing.
     - ``mismatch`` bench and mismatch_margin (the split is printed by the
       bench); the offsets called for the trim of M1.
   * - C1
     - Every 32-bit value is a legal payload word, so a payload word equal
       to the end word cut the burst short; 127 symbols also end mid-word.
     - blocks the invariant
     - A length word follows the sync word and the payload is padded to
       whole words, so the receiver ends the payload by count and never by
       matching the end word.
     - ``tests/test_code.py`` receives a payload that holds the end word. The
       logic bench's end_word_payload case sends payload words equal to the
       end, sync and length words through the aligner.
   * - C2
     - A code that passes the sweep by chance was written to the trained
       register before the final check failed, so the good code was lost and
       later wakes reused the bad one.
     - blocks the product
     - The candidate code and eq stay in the sweep register during the check;
       the trained register and flag are written only after a clean check,
       otherwise cal_fail is set and both are left unchanged.
     - Logic bench, check_fails case.
   * - C3
     - An abandoned retraining restored hold_code but left eq where the
       sweep had put it, so wake reused the old code with the wrong eq.
     - blocks the eye row
     - hold_code and eq are restored together from the trained register when
       a sweep is abandoned or fails, and on every wake.
     - Logic bench, abandon_restores_both case, checking both outputs.
   * - R18
     - The word path's clear was released through a synchroniser on
       word_clk, which waits two word clocks (17 to 32 symbols), so the sync
       word behind a one-word preamble was lost after every wake.
     - blocks the product
     - The clear is released on refclk one cycle before cdr_en rises; while
       cdr_en is low the one-shot is held precharged.
     - Logic bench, wake case at each of the 16 divider phases behind a
       one-word preamble, in Icarus and Verilator (``logic`` bench, rows
       logic_failures and logic_cases).
   * - R19
     - The one-shot's catch limit, not the sampler, closed the window: at tt
       the catch margin was 12.1 ps where the hold margin was 24.6 ps, because
       the sampler sees `out` one data delay later.
     - blocks the product
     - The rearm latch trips low on the ramp and a run latch keeps the ramp
       going, so the release leads the sampling edge by 10.4 to 17.0 ps over
       the corners (about D - 2 was aimed at, not reached at tt and the slow
       corners). The model moves the catch limit by the share of each delay
       step that the release follows, and takes no sampler aperture off the
       catch margin.
     - ``clock_path`` prints catch_to_sample_ps at every corner; the lane
       prints catch_margin_ps at the trained code, row catch_margin at both
       slow corners.
   * - R20
     - The lane's sampling edge moved 4.1 ps over the symbols at ss_hot,
       which a model with one edge a code cannot follow.
     - blocks model_agreement
     - Traced symbol by symbol in the lanes: the data delay depends on the
       edge's direction (about 3 ps), a rising first edge is sampled up to
       2 ps later than a falling one, and a first edge within 10 ps of the
       previous dclk is sampled up to 5 ps early (ss_hot). Two toggles close
       together (R25) move it as well but are rare in PRBS7. The clock
       path's runs measure all four at the corner (``budget.EdgeLaw``), and
       the pass table, training stream and replay sample each symbol at its
       own edge. The CTLE fit also takes the input pair's current limit,
       which the slow single crossings needed.
     - ``tests/test_edge_law.py`` and ``tests/test_ctle.py``; the lane
       prints edge_spread_ps (row edge_spread) and margin_model_error_pct
       (row model_agreement) at all four corners.
   * - R21
     - The delay table and the planned lane bench did not fit the CPU
       budget.
     - degrades CI
     - The delay table and its supply shift run in one transient, the clock
       path is measured at code 0 and in one spacing sweep, and the lane runs
       one transistor lane. Every bench prints its CPU seconds and CI prints
       them per bench.
     - ``.ci/bench_times.py`` in every CI run; the lane and model benches
       print their CPU at each stage. The model bench (about 8 CPU minutes a
       corner) and the lane (about 22) are still over the plan's 4 and 18.
   * - R22
     - The eye row failed at ss_hot with the CTLE peaking 10.5 to 11.3 dB.
     - blocks the eye row
     - Peaking of 12.1 to 12.9 dB at every corner and eq (1 kOhm loads, an
       80-fin input pair, a wider zero trim), and eq chosen by the trained
       window. The data path has its own inverter on tia2, so `out` no longer
       waits on the one-shot's load, and the comparator benches carry the
       one-shot and a sampler as loads.
     - comp_ac rows of the project's own at every corner; eye_width, met at
       ss_cold (0.417 UI at eq 0) and open at ss_hot, where the model with
       the comparator as a pole behind its CTLE trains eq 1 (0.365 UI;
       0.383 at eq 0 before).
   * - R23
     - The design benches never ran in CI, and the clock path was driven by
       stand-in inverters.
     - blocks the hold margin
     - Rows of the project's own on comp_ac, comp_dc, comp_ramp, clock_path
       and startup; the clock path is driven by three comp_pair instances at
       1.5 ps steps.
     - Those rows at every corner in every signoff run.
   * - R24
     - The lane's code and eq came from a chooser in the bench, not from the
       logic.
     - blocks the product
     - The lane and model benches measure the blocks, run the model, and run
       the real RTL in Icarus on the pass table (``tb/training.py``); the
       lane then runs one transistor lane at the code and eq read back.
     - The lane prints hold_code, eq_setting and lock, row trained_lock at
       every corner.
   * - R25
     - The one-shot's dynamic node was still at about 0.16 V 12 ps after
       rclk rose, so the first edge to dclk varied with the pattern.
     - degrades margin
     - Wider pass devices for rising inputs and a rebalanced precharge; a
       stronger keeper fixed the node but moved the release 4 to 6 ps
       later, so it was not kept. Open.
     - ``clock_path`` edge_spread_ps (row clock_edge_spread) and the lane's
       edge_spread_ps (row edge_spread) at both slow corners, on
       signoff/pending.
   * - R26
     - A set that straddles the one-shot's release leaves dyn and rclk at
       their balance point, about 0.4 V, and the retried rearm cannot start
       a precharge because done stays low. The clock stops at tt with
       0.3 fF on every local net and at ff, 100 C, 0.665 V.
     - blocks the product
     - A one-shot whose reset is a pulse of fixed width, held only while a
       set pulse is in flight so that the release never cuts one, whose set
       is finished by a pull-down once a sense inverter trips, and whose
       stuck timer counts rclk resting part-way as set. Built (note below).
     - The straddle sweep of ``clock_path`` (0.5 ps steps across the
       release): rows clock_straddle_partial, clock_straddle_stalled and
       clock_rclk_mid_level at every corner, and their wire_ rows at
       0.3 fF, with the catch sweep's partial and stalled spacings. At
       0.3 fF rclk still rests part-way for more than 10 ps at tt and
       ss_hot, on signoff/pending.
   * - R27
     - The sampling edge moves 7 to 12 ps with the pattern, because two
       toggles discharge the shared node faster and a first edge soon
       after the previous dclk comes early.
     - degrades margin
     - The regenerating state of R26, so that the trip does not depend on
       how many stacks open. The trip is now the sense inverter's, but the
       discharge to it still runs faster with two stacks open, and the
       spread did not fall (clock_edge_spread 4.9 ps at ss_hot and 4.3 ps
       at ss_cold, lane edge_spread 10.9 and 3.3 ps).
     - Rows clock_edge_spread and edge_spread at both slow corners, on
       signoff/pending.
   * - R28
     - The model read the catch margin and the eye 3 to 5 ps lower than the
       lanes at the same code and eq, so the doubled-load rows, which are
       model figures, failed where the lanes passed, and the agreement row,
       which compares setup and hold, did not see it.
     - blocks the doubled-load gates
     - The lane prints the model's catch margin beside its own and traces
       the symbol that sets it. The trace found the comparator's delay law
       fitted on fast steps and stretched to the lane's slow crossings, and
       the model now takes the stages after the CTLE as one pole fitted on
       the step records (``doc/model.rst``).
     - Rows catch_agreement and model_agreement at every corner, and the
       model's wire_ margin rows at 0.3 fF at both slow corners.
   * - R36
     - The one-shot's sense trip and rclk's low band sat at the same level of
       dyn: held crossed vdd/2 at 0.418 V and rclk left 20% of vdd at
       0.416 V at tt (0.13 mV apart at ff_cold, 5 mV the wrong way at ff,
       100 C, 0.665 V), against 8.7 mV of threshold sigma, so on many dies
       a dip lifted rclk part-way before Nfb could finish the set. The trip
       also has a ceiling: a reset restored dyn only to 0.47 to 0.55 V, and
       a sense trip near that lets Nfb finish a set that no edge made.
     - causes partial cycles
     - The sense trip at least three sigma (root-sum-square of each device
       shifted by its own sigma) above rclk's low-band exit, and the loop of
       held, keeper and Nfb balancing at least three sigma below the lowest
       dyn at a release, at every corner and crossing. Output-side fixes
       cost the code-0 edge more than its row had left, so the trip was
       raised (5-fin slvt and 1-fin lvt Nsense_p) and the ceiling with it
       (20-fin Npre); ``doc/failures.rst``, Sense trip on rclk's low-band
       exit.
     - The ``trip_margin`` bench at every corner and crossing: both trips
       from a DC sweep of copies of the product's devices with their loads,
       each device shifted by its own sigma, ten fixed seeds, and a
       caught-set transient of the one-shot for the restored level. Rows
       trip_low_margin and trip_high_margin (3 sigma; 3.50 to 4.26 and 12.5
       to 25.8 on the schematic), trip_caught_partial and
       trip_seed_caught_partial (0), with the straddle and catch sweeps of
       ``clock_path``.
   * - R37
     - The hold delay's table was measured with an rclk the product does not
       make. The delay deck drove rclk from a PWL inverter held high for
       50 ps plus 3.5 ps a code and loaded the rearm with gates only, while
       in the product the rearm pulls rclk down (Nreset_a) as the ramp
       trips. At each delay end of the deck rclk was still high, so the
       rearm, the retry marker and the early reset passed through states
       the product never reaches. The table feeds the binding delay rows and
       the model's per-code edges. At ss_hot the steps became 4.68 and
       1.37 ps with the held reset, and 5.40 ps at 0.3 fF, all at code 56 on
       that deck (``doc/failures.rst``, Delay table measured on an open
       rearm loop).
     - mismeasures binding rows
     - The delay deck closes the loop. edge_oneshot makes rclk from one
       input toggled once a code through an inverter, the hold delay's rearm
       resets it, and bias_gen gives bias_n from the bench current. Each
       toggle follows the previous dclk by a settle time, so every cycle
       ends as in the product.
     - The delay rows on the closed deck at every corner, and clock_path's
       table check (rows table_check and wire_table_check, within 1 ps at
       every corner at 0.15 and 0.3 fF): the sampling-edge step of one kind
       of single toggle from code 0 to the centre code, less the closed
       deck's step at the same two codes. Figures in the README (The delay
       bench).
   * - R38
     - CPU minutes depend on the host. The same commit, with identical
       figures, took 1293 CPU seconds for the tt lane on one host and 165 on
       another, and the whole sign-off 191 to 240 CPU minutes against 33.
       The Icarus logic bench differed only 1.5 times, so the sum in tt lanes
       of the same run was 8.8 to 8.9 on the first host and 9.7 on the
       second. A budget in minutes measured on a fast host can pass and still
       miss CI's 120 minutes on a slow 2-core machine.
     - blocks landing
     - The budget stays 200 CPU minutes on the slowest host recorded, where a
       tt lane took up to 27.4 minutes. Every CI run also prints its sum as
       a count of tt lanes of the same run, which reads the same on any host.
     - ``.ci/bench_times.py`` prints both (tests in
       ``tests/test_bench_times.py``), and the README gives both with the
       host of the run.
   * - T1
     - Trained on peak distortion over every history, the window was one
       code or none: in a model run at ss_cold, before the comparator's
       delay law was modelled, no code passed at any eq, training set
       cal_fail and the lane would have run at the reset code.
     - blocks the product
     - The logic counts errors on the PRBS7 training stream, so the table it
       trains on takes L and N from that stream replayed through the model,
       with the same budget terms. The peak-distortion table is kept beside
       it for the window that holds for every history, and for the
       error-rate estimate.
     - ``tests/test_budget.py`` (training-stream timing by hand, the table
       it gives); the model bench prints window_codes_eqN and
       worst_window_codes_eqN at every corner.
   * - M1
     - The mismatch bench (tt, ten seeds, 15 mV for one fin) found offsets
       of 34 mV sigma and up to 109 mV, almost all from the stages after the
       CTLE, whose DC gain is about 0.35. Three seeds of ten found no
       passing code at any eq, so the lane would not train.
     - blocks the product
     - A 6-bit offset trim in each comparator: current steering at the CTLE
       sources, an input short closed by ``cal`` and a ``sense`` output. The
       logic finds the three codes by successive approximation with the
       inputs shorted, before the hold-code sweep, and keeps them with the
       trained code through idle. The step must stay at or under 4 mV, which
       a unit copied from the gm reference cannot hold over temperature.
     - Logic bench cases trim_search and trim_restore (in the product);
       comp_ramp trim rows, the lane trained on measured trip codes and
       mismatch_margin with the trim, on the trial circuit only. Open, with
       M2 to M7.
   * - M2
     - The input short is three 1-fin transmission gates of about 6 kOhm
       across pairs driven from about 50 Ohm, so each comparator still sees
       98.7% of the line. With the host holding 0.3, 0.2 and 0.1 V, A-B and
       B-C train onto the weak 100 mV level and C-A ends at code 63, and no
       hold code then passes.
     - blocks the product
     - Open series switches of about 100 Ohm ahead of the CTLE gates while
       cal is high and tie both gates to the termination's star node.
     - Trim trips and the logic bench's front-end model with the line held
       and with PRBS7 during cal. Not built.
   * - M3
     - The search keeps the largest code with sense low, so every residual
       is 0 to +1 step of one sign, up to about 5 mV over 30 comparators
       even with an ideal trim, 1.3 to 1.9 ps of crossing shift against a
       margin of 15.03 ps with no offset.
     - blocks mismatch_margin
     - A half-step unit switched by cal to centre the residual, and 7 bits.
       The row still needs about 1 ps more nominal margin.
     - mismatch_margin with the trim.
   * - M4
     - Units of one fin in moderate inversion have about 30% current sigma,
       so the 31 to 32 carry has a sigma of 2.4 steps. A Monte Carlo of the
       search on 200k comparators gives a residual of 18 mV at the 99th
       percentile, and the mismatch bench's first trim run found a sense
       that fell again as the code rose.
     - degrades margin
     - Thermometer-code the top three bits and give the units four times
       the area in stronger inversion (carry sigma about 0.6 step).
     - The trial mismatch bench runs the logic's search on the drawn
       comparators' decisions. Not in the product yet.
   * - M5
     - The trim step follows the gm reference times Rs, 3.96 mV at ss_cold
       and 5.85 mV at ss_hot, while the offset holds over temperature. A
       3-sigma comparator trained at -20 C and run at 100 C keeps 51 mV,
       13 to 20 ps of crossing shift.
     - blocks the product
     - Take the unit current from the bench current (bias_n), so the step
       moves only with the resistor corner, which training absorbs.
     - comp_trim_step at every corner and a trained-cold, run-hot case.
   * - M6
     - The range at ss_cold is 121.2 mV and the trim's own error at its end
       has a sigma of 1.2 steps, against offsets up to 107 mV, so about 0.5%
       of lanes end a comparator at the end of its range.
     - degrades margin
     - The 7-bit trim of M3.
     - comp_trim_range at every corner.
   * - M7
     - The trial measurement functions raised on a sense that falls again
       with the code (most drawn comparators, M4) and on a sense resting
       near half the supply at its trip code.
     - cosmetic
     - Read sense as a flop would and run the search on the decisions.
     - Tests of the trial bench's reading and search, with the trial
       circuit. Not in the product yet.

One-shot with a held reset (R26)
--------------------------------

The failing case was a set pulse cut part-way by the one-shot's release. At
tt with 0.3 fF on every local net, a second toggle 46 ps after the first
met the precharge of the old one-shot, dyn and rclk came to rest near 0.4 V,
and the clock stopped in the code-0 patterns of clock_path. On the nominal
load the same cut left rclk part-way on most pairs of the straddle sweep.

The one-shot now resets with a pulse of three gate delays from the rising
edge of rearm, which does not look at dyn. The pulse is held longer only
while one of the six set stacks is open (busy, an AOI22 on each input and a
NAND3), so a pulse that opened before the release is masked whole and one
that opens after it sets the one-shot whole. The race that is left, a pulse
that opens just as the release comes, is decided in the loop of pre_n and
reset. A sense inverter of dyn that trips high drives a pull-down that
finishes any set that reaches it. rclk is pulled down from the rearm and
from the reset until one gate past the release, so a set caught just after
the release starts from a low rclk. In the hold delay the rearm is a plain
NAND of ramp and rclk and ends as soon as rclk is low, so a set caught after
the short code-0 reset is a cycle of its own, and the early reset ends
sooner, so such a set is not sampled late. The stuck timer's inverter trips
below half the supply, so rclk resting part-way counts as set.

The test is the straddle sweep of clock_path at every corner and at 0.15
and 0.3 fF, with the catch sweep's partial and stalled spacings, the code-0
patterns, and the lanes. The figures are in the README (The clock-path
bench) and the attempts that led here in ``doc/failures.rst`` (Straddled
sets leave rclk part-way).
