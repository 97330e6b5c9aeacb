Logic flow
==========

The logic in ``rtl/`` (top ``rx_logic``) is placed and routed on ASAP7 by the
OpenROAD flow scripts in ``$FLOW_HOME``. ``flow/run.sh`` calls the flow's own
make with ``flow/config.mk`` and puts every output under ``build/flow``, or
under the folder given as its first argument. ``benches/flow.py`` runs the
script afresh and reads the figures back from the flow's reports, and ``make
flow`` runs that bench. Nothing is written into ``$FLOW_HOME``.

Set-up
------

===========================  ===================================================
Setting                      Value
===========================  ===================================================
Frontend                     Yosys with the slang reader, so ``rtl/`` is read
                             as written
Cells                        SLVT only (``ASAP7_USE_VT``)
Synthesis corner             WC (SS, 0.63 V, 100 C)
Timing corners               ``slow`` (WC Liberty) and ``fast`` (BC Liberty,
                             FF, 0.77 V, 0 C), both repaired and reported
Derate                       5% early and 5% late on every cell and net delay,
                             set in the SDC
Repair margins               10 ps setup, 10 ps hold
Floorplan                    35% core utilisation, 2 um core margin, placement
                             density 0.55
Routing                      M2 to M5, clocks from M4
===========================  ===================================================

The word path runs at 2 GHz, and at the slow corner only SLVT cells meet that.
Adders are left to ABC as plain logic, because the kit's full-adder cells build
ripple chains that were too slow for the 16-bit counters. The flow's own repair
after the clock tree times the SDC as synthesis read it, with ideal clocks.
We skip it (``SKIP_CTS_REPAIR_TIMING``), and ``flow/post_cts.tcl`` sources the
SDC again with ``::clock_tree_built`` set, so that every clock is propagated,
before it repairs setup and hold and legalises the placement. The SDC's path
comes in ``RX_LOGIC_SDC``, because the flow has unset ``SDC_FILE`` by then.
After the final extraction ``flow/corners.tcl`` writes the worst setup and hold
slack of each corner to ``6_corners.rpt``.

Clocks
------

=========  ==========  =======================================================
Clock      Period      Source
=========  ==========  =======================================================
refclk     10 ns       port refclk
sym_clk    500 ps      port sym_clk, the demux4 load clock
word_clk   2 ns        generated on port word_clk, sym_clk divided by 4
=========  ==========  =======================================================

The divider counts on the falling edge of sym_clk, so word_clk rises and falls
on falling edges of its master (edges 2, 6 and 10, rising at 250 ps). It is
made on the output port rather than on the divider's register, because the
tree builder crashes on a generated clock at a divider's own output. word_clk
clocks no register inside the block. Uncertainty is 20 ps for setup and 10 ps
for hold on every clock.

Ports
-----

=========================================  ====================================
Ports                                      Constraint
=========================================  ====================================
sym[11:0]                                  input on the falling edge of
                                           sym_clk, 200 to 280 ps after it
reg_addr, reg_wdata, reg_we, rst_n         input on refclk, 0 to 2 ns
reg_rdata, bias_en, term_en, cdr_en,       output on refclk, 0 to 2 ns
hold_code, eq, cal, trim_ab, trim_bc,
trim_ca, lock, cal_fail
word[31:0], word_valid, word_error         output on word_clk, -100 to 100 ps
sense_ab, sense_bc, sense_ca               asynchronous, at most 500 ps to
                                           the first synchroniser flop
=========================================  ====================================

demux4 changes sym about 11 ps before the rising edge of sym_clk and holds it
for a whole period, so counted from the falling edge that captures it sym
changes 239 ps later. The input delay allows 40 ps either side of that. rst_n
is an asynchronous clear in the flops, so its release must come synchronously
with refclk, and it is timed as a refclk input (recovery and removal). Every
input is driven by a BUFx2 and every output carries 2 fF.

Exceptions
----------

Each exception has its reason beside it in ``flow/rx_logic.sdc``.

=============================================  ====================================================
Exception                                      Reason
=============================================  ====================================================
refclk to sym_clk and back: at most 500 ps,    Single bits cross through two-flop synchronisers.
clock latency ignored, no hold check           The check's word count and error count are frozen
                                               long before the far side reads them. The bound
                                               keeps the skew between bits small.
registers.check_words to the checker: at most  The word count is copied as training starts and
2 ns                                           held until it ends, long before the checker first
                                               reads it.
refclk to the clear pins of every sym_clk      The word-path clear is released one refclk cycle
register: false path                           before cdr_en rises, while the one-shot is held
                                               precharged, so sym_clk is stopped.
sense ports: at most 500 ps, no hold check     Asynchronous comparator outputs, each into its own
                                               synchroniser.
sym_clk to word_clk: setup launch one sym_clk  The word outputs change only on the falling sym_clk
period earlier, hold launch three later        edge at which word_clk falls, half a word from its
                                               rising edge.
within the PRBS7 checker: four periods         Every checker register loads only on boundary, one
(setup 4, hold 3)                              falling edge in four.
from the aligner's offset: four periods        The offset changes only while hunting and is read
                                               only at the end of a word, at least four edges
                                               later.
=============================================  ====================================================

For the multicycle paths inside the checker, the RTL makes it work one word
behind the stream. It takes each word into a register at one boundary and
checks it at the next, so its error count (two population counts and a 16-bit
sum) has a whole word to settle. Done and the count therefore come one word (2
ns) later than before, and the logic bench passes as it did.

Results
-------

The figures below are from the routed layout with the flow's own extraction
(``python3 benches/flow.py``, 2026-12-21, three threads). Slack is the worst
over every path group of the corner.

==========================================  ==================
Figure                                      Value
==========================================  ==================
setup slack, slow / fast corner             18.4 / 165.7 ps
hold slack, slow / fast corner              22.5 / 7.7 ps
violations                                  0
derate read back from the final SDC         5.0%
standard cells (taps, ties and buffers      5480
included, fill excluded)
cell area                                   640.6 um2
die                                         44 um by 44 um, 40% utilised
hold buffers (after the tree / after        253 / 4
global routing)
CPU time of the bench                       931 s (wall 421 s)
==========================================  ==================

``signoff sim signoff/dhotrio.toml flow`` on the same day gave the same
figures in 974 CPU s and found the rows flow_setup, flow_hold, flow_violations
and flow_derate met.

The violations figure adds the detailed router's DRC violations (its report,
checked against its own count), the nets with antenna violations, the endpoints
that miss setup or hold at either corner, and the slew, capacitance and fanout
violations at the finish. The bench exits non-zero when a report is missing,
when a line of the corner report or a derate in the final SDC cannot be read,
or when the worst slack of the corners differs from the flow's own metric.

The CPU time is about twice the 8 minutes planned. Detailed routing takes 9.9
minutes of it: 1.2 for pin access, 3.6 and 4.3 for the first two passes, which
route every net, and 1.9 for the passes that clear the last violations. We
tried the router alone on one thread with other floorplans and settings:

=================================================  ===================
Trial                                              Detailed route (s)
=================================================  ===================
top layer M7, 35% utilisation, density 0.55        723
top layer M7, 25% utilisation, density 0.40        652
top layer M7, 50% utilisation, density 0.70        741
top layer M5, 35% utilisation, density 0.55        637
as the last, with one tie cell for all the flops   755
=================================================  ===================

The first three had a hold margin of 20 ps and an earlier SDC. The fourth is
the flow as it stands, and the last differs from it only in the tie cells. None
comes near half, so the budget stays missed (Design failures, Logic flow).

``tests/faults/flow_no_hold_repair.patch`` is a planted fault. It leaves the
repair after the tree to setup alone and skips the repairs after global
routing. We applied it to a scratch copy and ran the bench there (2026-12-21):
hold slack fell to -113 ps at the slow corner and -71 ps at the fast one, and
293 endpoints missed hold, while setup still had 7.5 ps. The misses are rst_n's
removal check and the register port's inputs, whose minimum input delay of 0
is shorter than the refclk tree's latency. The paths inside the block met hold
without repair, by 6.4 ps at worst (sym_clk, fast corner).

The routed block, drawn from the final GDS of the same run by ``make
flow-plot`` (M1 blue, M2 red, M3 green, M4 orange, M5 purple, vias dark grey;
M6 carries only the power grid, in cyan):

.. image:: img/flow_layout.png
   :alt: Routed rx_logic on ASAP7
