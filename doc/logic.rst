Receiver logic
==============

The logic in ``rtl/`` turns the states that demux4 delivers into 32-bit words,
trains the comparators' offset trims, the hold code and the CTLE trim (eq), and
sequences the analog blocks through power-up, training and idle. It has two clock domains. The registers,
the power-state sequencer and the calibration loop run on refclk (100 MHz,
always on). The decoder, aligner, word divider and PRBS7 checker run on the
falling edge of sym_clk (2 GHz), because demux4 changes sym about 11 ps before
the rising edge and then holds it for four symbols. The recovered clock stops
whenever the link idles or a hold code stalls the clock path. For that reason
nothing on refclk waits for it without a time-out, and its state is cleared
asynchronously.

======================  ========================================================
File                    Contents
======================  ========================================================
``rx_logic.sv``         top level
``registers.sv``        register file on refclk
``sequencer.sv``        power states, analog controls, word-path clear, lock
``calibration.sv``      offset trim, sweep, window search, final check, trained
                        register
``sync_bit.sv``         two-flop synchroniser with asynchronous clear
``word_divider.sv``     word_clk = sym_clk / 4
``symbol_decoder.sv``   four states to four symbols and their code errors
``word_aligner.sv``     sync and length words, payload count, word register
``prbs7_generator.sv``  32 PRBS7 bits a step
``prbs7_checker.sv``    self-seeding checker, errors over a set number of words
======================  ========================================================

Ports
-----

=====================  =========  ============================================
Port                   Direction  Meaning
=====================  =========  ============================================
refclk                 in         100 MHz reference clock
rst_n                  in         asynchronous reset, active low
reg_addr[3:0]          in         register address
reg_wdata[15:0]        in         write data, taken on the rising refclk edge
                                  with reg_we
reg_we                 in         write enable
reg_rdata[15:0]        out        read data of reg_addr, one refclk cycle later
sym_clk                in         demux4 load clock, 2 GHz while symbols arrive
sym[11:0]              in         four 3-bit states, slot 0 (bits 2:0) first;
                                  state bit 0 is comparator A-B, bit 1 B-C,
                                  bit 2 C-A
bias_en                out        bias generator enable
term_en                out        termination enable
cdr_en                 out        clock recovery enable (one-shot released)
hold_code[5:0]         out        hold delay code
eq[1:0]                out        CTLE zero trim
cal                    out        shorts the inputs of all three comparators for
                                  the offset trim
trim_ab[5:0]           out        offset trim of comparator A-B, offset binary,
                                  32 after reset
trim_bc[5:0]           out        offset trim of comparator B-C
trim_ca[5:0]           out        offset trim of comparator C-A
sense_ab               in         output of comparator A-B for the offset trim,
                                  asynchronous to refclk
sense_bc               in         the same for B-C
sense_ca               in         the same for C-A
word_clk               out        sym_clk / 4, 500 MHz
word[31:0]             out        payload word, first symbol in bits 1:0
word_valid             out        word holds a payload word
word_error             out        with word_valid, at least one symbol of word
                                  had a code error and came out as 00
lock                   out        trained setting in use and the clock path
                                  enabled
cal_fail               out        the last training found no window or failed
                                  its check
=====================  =========  ============================================

All analog controls and status outputs come straight from refclk flops, so
they never glitch. word, word_valid and word_error change on the falling edge
of word_clk and are stable for half a word either side of its rising edge.

Registers
---------

Every register is 16 bits wide. Writes to a read-only address are ignored, and
address 0xF reads 0.

=======  ==============  ======  ======  ===========================================
Address  Name            Access  Reset   Contents
=======  ==============  ======  ======  ===========================================
0x0      CONTROL         rw      0       bit 0 run (0 is idle), bit 1 addressed
                                         (term_en), bit 2 retrain request (write 1,
                                         reads 1 until a training starts)
0x1      BIAS_WAIT       rw      2       refclk cycles from bias_en to term_en
0x2      SETTLE_WAIT     rw      4       refclk cycles after cdr_en rises before
                                         the checker starts
0x3      WORDS_PER_CODE  rw      16      words the checker counts at each setting,
                                         taken when a training starts
0x4      WORD_TIMEOUT    rw      64      refclk cycles from the start of a check
                                         until the setting fails as stalled
0x5      SYNC_TIMEOUT    rw      200     refclk cycles after a wake without a sync
                                         word before sync-missing is set
0x6      STATUS          ro      0       bits 2:0 power state (0 off, 1 bias wait,
                                         2 training, 3 active, 4 failed), 3 lock,
                                         4 cal_fail, 5 trained flag, 6 sync found in
                                         this wake, 7 sync missing, 8 a setting timed
                                         out in the last training, 9 calibration
                                         busy, 10 last result was the final check,
                                         11 to 13 the trim of A-B, B-C or C-A
                                         ended at 0 or 63 in the last trim phase
0x7      TRAINED         ro      0       bits 5:0 trained code, 9:8 trained eq,
                                         15 trained flag
0x8      WINDOW          ro      0       bits 5:0 first and 13:8 last code of the
                                         window the last sweep chose, 0 if it found
                                         none
0x9      WINDOW_EQ       ro      0       bits 1:0 eq of that window, 15 window found,
                                         0 if none was found
0xA      ERRORS          ro      0       PRBS7 errors at the last setting checked,
                                         saturating at 0xFFFF (0 after a time-out)
0xB      SWEEP           ro      0       bits 5:0 code and 9:8 eq of the sweep
                                         register, 15 last setting timed out
0xC      CHECKS          ro      0       settings checked since the last training
                                         started
0xD      TRIM_AB_BC      ro      0x2020  bits 5:0 trained trim of A-B, 13:8 of B-C
0xE      TRIM_CA         ro      0x20    bits 5:0 trained trim of C-A
=======  ==============  ======  ======  ===========================================

Operation
---------

After reset the receiver is off, with every analog enable low and the trims at
the mid code 32. Setting run raises bias_en. Once BIAS_WAIT cycles have passed
(20 ns at the reset value, against the 5 ns start-up limit), term_en follows if
addressed is set, and then cdr_en. If the trained flag is set and no retrain
request is pending, the stored trims, code and eq are reused and lock rises
together with cdr_en. Otherwise the calibration runs, starting with the offset
trim.

Every wait on refclk ends whatever its register holds, 0xFFFF included. The
settling wait is compared with SETTLE_WAIT + 2, so the calibration's timer is
17 bits wide.

The offset trim runs with cdr_en low. One cycle after cdr_en is low, cal rises
and shorts every comparator's inputs, and the three trims are found at once by
successive approximation from the MSB. Each step sets the next bit of the trial
code, waits 8 refclk cycles, and then keeps the bit if the synchronised sense is
still low or clears it if sense is high. The 8 cycles are one for the output
flop, five (50 ns) for the comparator to settle, which takes a few ns, and two
for the synchroniser. After six steps each trim is the largest code at which its
comparator's sense is low, 0 if sense is high at every code and 63 if it is low
at every code. For example, a comparator that goes high above code 40 is tried
at 32 (low, kept), 48 (high, cleared), 40 (low, kept), 44, 42 and 41 (all high,
cleared) and ends at 40. cal then falls, and 8 cycles later the sweep below
starts with the new trims in place.

cal is high for 48 cycles (six steps of 8), and the trim phase adds 57 refclk
cycles (570 ns) to every training. In a retrain from the active state the first
cdr_en gap of the sweep therefore lasts 59 cycles instead of 2.

A trim of 0 or 63 may mean that the offset lies at or beyond the end of the
trim's range. The comparator's bit in STATUS (bits 11 to 13) is set at the end
of the trim phase, and training goes on, because the sweep will still show
whether the lane has a window left. Note that a comparator which turns high
exactly at code 1 also gives 0, so the bit marks the end of the range and not a
certain overflow. The bits are cleared when a training starts.

The calibration owns a sweep register apart from the trained register. It steps
that register over all 64 codes for eq 0, then eq 1 and so on. At every setting
it drops cdr_en for two refclk cycles, and the code changes in the middle of that
gap. The word path is held in clear while cdr_en is low and released one cycle
before it rises. After SETTLE_WAIT cycles the checker is started through a
synchroniser. It takes the first whole word as its seed and then counts wrong
bits and code errors over WORDS_PER_CODE words. The checker works one word
behind the stream, so that its count has a whole word to settle at 2 GHz, and
done comes one word (2 ns) after the last word checked. A setting passes only with no
error. If the checker has not finished WORD_TIMEOUT cycles after the start, we
take the setting as stalled and it fails. That is how a code past the rearm
limit, which stops the recovered clock, is caught.

The longest run of passing codes within one eq wins. A later run replaces it only
if it is strictly longer, so ties go to the lower eq and then to the lower code.
The centre of the run, rounded down, is loaded into the sweep register and
checked once more after another cdr_en pulse. For example, a window of codes 10
to 21 at eq 2 gives code 15 at eq 2. Only if that check is clean are the trims,
code, eq and the trained flag written to the trained register, and lock raised.
A failed check, or a sweep with no passing code at all, sets cal_fail and leaves
the trained register as it was. Lock and word_valid then stay low and cdr_en
stays off until a retrain request or the next wake.

hold_code and eq are driven from the sweep register from the first setting of a
sweep until cdr_en is low after it ends, and from the trained register at every
other time. The trims follow the same rule from the start of the trim phase, so
the sweep trains code and eq on the new trims. An abandoned or failed training
and every wake therefore restore trims, code and eq together, always while the
clock path is held, and the trims never change while cdr_en is high.

Clearing run at any time drops bias_en, term_en, cdr_en and cal and abandons a
training, in the trim phase as well as in the sweep. cdr_en, the word-path
clear, lock and cal fall on the first refclk edge that sees run low, and
bias_en and term_en one cycle later, so the clock path never runs on a bias
that is already off. The next wake reuses the trained setting, trims included,
if the flag is set, and trains again from the trim phase if it is not. A
retrain request also runs the trim phase again.

A retrain request is held until a training starts, and CONTROL bit 2 reads 1
while it is pending. Written from off (with run or before it) or during the bias
wait, it makes the wake train even with the flag set. Written from active or
failed, it starts a training on the next cycle as before. Written during a
training, it starts another as soon as that one ends, straight from the
training state, so lock does not rise in between. The result of the first
training is still written to the trained register if its check was clean. The
trained register is cleared only by rst_n, which sets the trained trims and the
trim outputs to the mid code 32 and the code and eq to 0.

The decoder turns each group of four states into four symbols, the first using
the last state of the group before. The aligner keeps the last 19 symbols and,
while hunting, compares the sync word at each of the four symbol offsets of the
newest group. The word 16 symbols after the sync word at the same offset must be
a valid length word (count in bits 15:0, its complement in bits 31:16). The
aligner then hands exactly that many payload words to the word register and goes
back to hunting. It never matches the end word. Counting the pipeline stages,
the last payload word reaches the word_clk rising edge about 37 symbols after
its last symbol, within the 48 symbols of end word and flush that follow it,
and the burst cases below confirm it at every offset.

A symbol with a code error comes out as 00, and word_error is asserted with
word_valid for every word that holds one. For example, one illegal state in the
middle of a word spoils the two symbols decoded from it and flags that word
alone.

Clock-domain crossings
----------------------

============================  ===============  ======================================
Signal                        Direction        How it crosses
============================  ===============  ======================================
check start                   refclk to word   two-flop synchroniser
lock (gates word_valid)       refclk to word   two-flop synchroniser, cleared with
                                               the word path
checker done                  word to refclk   two-flop synchroniser
sync found                    word to refclk   two-flop synchroniser
sense_ab, sense_bc, sense_ca  from analog      two-flop synchroniser, read only once
                                               the comparator has settled
checker error count           word to refclk   read only once done has crossed, and
                                               held from done until the next clear
word-path clear               refclk to word   asynchronous assert, and the release
                                               comes while cdr_en is low, when no
                                               sym_clk edge can arrive
WORDS_PER_CODE                refclk to word   a copy taken when a training starts,
                                               while the checker waits, and static
                                               until the next one
============================  ===============  ======================================

The clear release, the held error count and the copy of WORDS_PER_CODE are
timing exceptions for the flow. The register itself can be written at any
time, and the written value counts from the next training on.

Testbench
---------

The bench in ``tb/`` runs the real ``rtl/`` top around a bench-only model of the
front end (``tb/frontend_model.sv``, never part of ``rtl/``). The model stands
for host, channel, comparators, samplers and demux4. The host sends either the
PRBS7 training stream or framed bursts, both built by the signalling model
(``model/code.py``) and read from memory files. The receiver side takes states
only while cdr_en is high and the pass table allows. A pass setting gives clean
states, and a fail setting replaces a state in about one group of four in two
with a wrong legal state from a seeded LFSR. A stall setting gives no sym_clk.
The model loads the states into its demux four at a time from any of the four
ring phases. The host keeps sending while the receiver is not listening, as a
real host would. For the long register waits the model can also sleep with the
line held, which costs the simulators almost nothing but shifts its later load
times.

Each comparator in the model has a trip code, set by the bench for each case
(24, 40 and 31 unless a case sets others). While cal is high its sense is high
when its trim is above the trip, so the logic should find the trip itself,
clamped to 0 to 63. The model's sense follows a trim change 45 ns late. That is
nearly all of the 50 ns the logic allows, so a wait one cycle shorter gives
wrong trims. While cal is low, sense follows the line's state.

``tb/logic.py`` writes the stimulus, runs the bench in Icarus and in Verilator
and synthesises ``rtl/`` with Yosys. It prints the failed checks over all three
(a synthesis error or any latch counts as a failure), the cases, the unknown
output bits seen after reset in Icarus, and its CPU and wall time. It exits
non-zero if a tool is missing or crashes, or if a line of any log can't be
parsed. Signoff runs it as the ``logic`` bench. To save run time the bench sets
SETTLE_WAIT to 0, WORDS_PER_CODE to 4 and WORD_TIMEOUT to 16. The four corner
tables are made up to look like the lane's windows, and they are not the
model's pass tables, which don't exist yet. Each other table serves one case,
and its clock stalls from code 8 to 34 up to keep the run short, because a
stalled code costs the simulators almost nothing. Cases that only need a
trained receiver share one, trained on a copy of the tt windows.

Every case also ends with a ``control_timing`` check of a monitor that watches
the outputs between refclk edges. hold_code, eq and the trims must never change
while cdr_en is high, cdr_en must fall together with the word-path clear, the
clear must be released exactly one cycle before cdr_en rises, and every cdr_en
gap inside a sweep must last exactly two cycles, or 59 where it holds the trim
phase. cal must never be high with cdr_en, and a trim phase that is not
abandoned (run still set when cal falls) must hold cal for exactly 48 cycles.
lock must never be high without cdr_en, and word_valid never without lock. Every training case also checks the
trained trims in the registers and at the outputs.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Case
     - What it checks
     - Finding
   * - reset_outputs
     - No x or z on any output after reset, the idle outputs, and the
       trims at 32 in the registers and at the outputs.
     -
   * - train_tt, train_ss_hot, train_ss_cold, train_ff_cold
     - Training on a corner table. Every setting comes out as the table
       says (stalls timed out), the trained code is the window's centre
       rounded down, and the window edges and a single final check are
       checked. The widest window is at a different eq in each table.
     - R1, R16
   * - tie_lower_eq
     - Equal windows at eq 1 and eq 2 train eq 1.
     -
   * - trim_search
     - From an untrained receiver, an idle after one trim decision puts
       back the mid code. Then trim phases with the trips (-1, 0, 31),
       (62, 63, 5), (63, -1, 62), (17, 44, 0) and (31, 9, 50) each find
       the expected trims and end bits. The first four are
       abandoned by idle in the sweep, which puts back the mid code, and
       the last trains and writes its trims to the registers.
     - R17, R9
   * - trim_restore
     - Trained trims (12, 50, 33), then retrains on other trips abandoned
       by idle after three trim decisions, in the release wait and at
       code 20 of the sweep. Each idle restores the trained trims and
       each wake reuses them with no trim phase. A finished retrain takes
       the new trims and a wake keeps them. A failed retrain keeps them
       and sets the end bits of its own phase.
     - R9, R17
   * - no_window
     - No passing code gives cal_fail, lock low, no word_valid and the
       trained register unchanged, first empty from reset and then
       holding a stored setting. WINDOW and WINDOW_EQ read 0 after the
       retrain, with no window left over from the training before. After
       cal_fail, idle and wake train again without a stored setting and
       reuse a stored one.
     - R9, C2
   * - idle_in_sweep
     - Idle at sweep codes 0, 20 and 63 of eq 0 (trained at eq 1) and in
       the settling wait, untrained and trained. The outputs fall back to the trained
       register at once, and wake trains again or reuses it.
     - R9
   * - stall_timeout
     - A stalling code inside the pass region is failed by the time-out
       and splits the window, and the status bit is set.
     - R1
   * - check_fails
     - The window's centre passes its sweep visit and fails the final
       check. cal_fail is set, nothing is written, and a stored setting
       survives.
     - C2
   * - abandon_restores_both
     - Idle during retraining at another code and eq restores hold_code
       and eq together, also after wake.
     - C3
   * - burst_offsets
     - 64 bursts, from each of the 4 demux phases, ending at each of the
       16 offsets from the word divider. Words out equal words in.
     - R7
   * - wake_phases
     - A burst, 0 to 15 extra held symbols, idle, then a wake and a burst
       behind a one-word preamble, for each of the 16 phases at which
       word divider and demux stopped. Words out equal words in, and no
       word_valid comes before the sync word.
     - R8, R18
   * - sync_missing
     - A wake with no sync word sets sync-missing and gives no word. The
       next wake clears it and delivers.
     - R8
   * - end_word_payload
     - Payload words equal to the end word, the sync word and a length
       word pass through.
     - C1
   * - word_error
     - A clean burst raises no word_error. A burst with one illegal state
       in the middle of payload word 2 flags that word alone, and every
       other word equals its payload word.
     -
   * - words_frozen
     - WORDS_PER_CODE written at code 5 of a retrain's sweep (4 to 8)
       reads back at once, but the checker counts 4 words at every setting
       of that sweep and 8 at the first ten settings of the next retrain.
       Both run on the table with no window.
     -
   * - retrain_held
     - A retrain request written with run from off, during a 50-cycle bias
       wait and at code 5 of a training, each with the trained flag set.
       Each starts a trim phase, the one during the training as soon as
       that training ends, and the request reads back while pending. A
       wake afterwards reuses the stored setting.
     -
   * - idle_order
     - Idle from active, bias wait, trim phase, sweep, settling wait and
       failed. cdr_en and the clear fall on the first edge after run is
       cleared, bias_en and term_en on the second.
     -
   * - longest_waits
     - Every wait register at 0xFFFF and a wake from reset on a held
       line. term_en rises after 65535 cycles, and 200,000 cycles after
       the wake the first setting has settled and timed out and the
       second is settling. Short SETTLE_WAIT and WORD_TIMEOUT then let the
       training end and lock, and sync-missing is set 65535 cycles after
       lock.
     -
   * - reset_every_state
     - rst_n in off, bias wait, every calibration step, the trim phase
       after two decisions and its release wait, active in mid-burst and
       failed gives no unknown output, the reset values (trims at 32) and
       registers at reset.
     -

The word divider is cleared with the rest of the word path, so at a wake it
always starts from the same state. The 16 phases of the wake case are therefore
the positions at which the line stopped before idle, which is what decides the
demux ring and the word alignment that the receiver finds after wake.

The results below come from the RTL and the bench model alone, and no transistor
or gate-level netlist took part. The figures are from the bench's run in the
clean-clone CI run of 2026-12-21 (``signoff run signoff/dhotrio.toml``). To
run the bench alone, put the project's environment (``make venv``) on PATH and
run ``signoff sim signoff/dhotrio.toml logic --corner tt --out build/runs/logic``.

=======================================  ==========================================
Figure                                   Value
=======================================  ==========================================
failed checks, Icarus, Verilator, Yosys  0
checks in Icarus and in Verilator        436 each
cases                                    23
unknown output bits after reset          0
Yosys cells after ``synth``, latches     3157, 0
CPU time of the bench                    140.7 s (wall 142.6 s)
=======================================  ==========================================

After the checker was moved one word behind the stream, ``python3
tb/logic.py`` (2026-12-21) gave 0 failures in the same 436 checks and 23
cases, 3208 Yosys cells and no latch.

We also ran the two trim cases in Icarus alone on three altered copies of the
RTL, and each copy failed checks in both cases. The copies took the decision 7
cycles after the trial code, swapped keep and clear, and held cal high with
cdr_en during the sweep. The present bench was also run on the RTL from before
word_error, the held retrain request, the copy of WORDS_PER_CODE, the idle order
and the wider timer, and there each of the five newest cases and the window
check of no_window failed in both simulators.

What has not been run: no gate-level simulation and no formal check of the
clock-domain crossings. The OpenROAD flow and its timing are described in Logic
flow.
Verilator simulates two-state, so the unknown-output count comes from Icarus
alone.

Training harness
----------------

``tb/training.py`` gives the lane and model benches the calibration as built.
``train(table, folder, trips=(31, 31, 31))`` takes four rows (eq 0 to 3) of 64
entries, each ``"pass"``, ``"fail"`` or ``"stall"``, and the trip codes of the
comparators A-B, B-C and C-A, each an integer from -1 to 63. It compiles
``tb/train_tb.sv`` with ``rtl/`` and the front-end model in Icarus in
``folder``, passes the trips as plusargs, and runs reset, then addressed, then
run, with the registers at their reset values. The model and lane benches call
it with the default trips. It returns:

==========  ===================================================================
Key         Value
==========  ===================================================================
code, eq    hold_code and eq at the logic's outputs after training
lock        lock after training
cal_fail    cal_fail after training (True and lock False for a table with no
            pass)
errors      4 by 64 list of the error counts the checker reported at each
            setting, None where the setting timed out
window      (first code, last code, eq) of the window the logic chose, or None
trims       (ab, bc, ca) at the logic's outputs after training, which must equal
            registers 0xD and 0xE (32 each after a training that failed)
==========  ===================================================================

Every value is read from the simulation. A missing tool, a failed compile or
run, an unfinished training or any line of the log it can't parse raises an
exception, and so do trips out of range or of the wrong type. A training on the
tt corner table takes 70.7 us of simulated time and 6.2 CPU seconds.
``tests/test_training.py`` checks a window's centre rounded down, ties to the
lower eq, a longer window winning at a higher eq, cal_fail with no pass, trims
found at both ends of the range and inside it, the mid trims kept by a failed
training, and garbled trips and logs refused.
