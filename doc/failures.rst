Design failures
===============

Each note says what failed, the cause and the fix. They are grouped by block
and kept in the order they were met.

Comparator (comp_pair)
----------------------

Slow, uneven mirror stage
   The level-shift mirror drove a plain inverter, and edge came 11 to 33 ps
   after the CTLE crossing depending on slope, with rise and fall 4 to 8 ps
   apart. The high-impedance mirror output drove a high-gain inverter with its
   Miller load, and the mirror diode discharged slowly. Transimpedance
   inverters now alternate with a transconductance inverter, all at one 1:2
   ratio, which brought the spread after the CTLE to about 4.5 ps and rise and
   fall within 1 ps.

DC hysteresis from a keeper
   A keeper on the splitter midpoints held edge until the input was 15 mV past
   zero, because the latch drove back into edge through the pass gate. The
   keeper moved to out and outb.

Latching gain stage
   Cross-coupled inverters on a pseudo-differential stage latched, so DC
   decisions failed. With no resistive load such a pair always latches. The
   mirror stage replaced it.

Systematic offset of 22 mV
   After a resize the level-shift pair sat in triode against a 0.35 V inverter
   trip and the two mirror sides saw different Vds. A 1:2 inverter ratio with
   slvt NMOS sets a 0.27 V trip, the mirror is sized to that level, and the
   pair is lvt for headroom.

Too little peaking at first sizing
   The first CTLE gave 8 dB. Tails of l=20n sat near triode and their drain
   conductance shunted the degeneration. The tails are now l=40n at a lower
   current density with a larger Rs.

Peaking low at ss_hot
   The constant-gm current rises with temperature, the CTLE output level rises
   with it and pushes the input pair towards triode. 128-fin tails with a
   16-fin reference and a 48-fin input pair brought eq1 from 9.6 to 10.8 dB
   there, still short of 12 dB. This stays open.

Bias (bias_gen)
---------------

Beta multiplier did not start
   bias_gm stayed at 0.69 V because the start-up kick flowed into the loop
   node and lost its gate drive as that node rose. The kick is now a switched
   20 uA path from bias_n to vss, cut off by an inverter on the loop node.

Kick partly on at ff_cold
   The kick inverter's trip was too close to the running loop level, so 0.6 to
   3.6 uA stayed on and bent gm Rs by up to 35%. Two-fin loop sinks put the
   loop at 0.34 V, with a 4-fin pull-down and an l=40n pull-up in the kick
   inverter.

Clock path (edge_oneshot, hold_delay)
-------------------------------------

Non-monotonic step at code 31 to 32
   The column switches of full rows added or removed their channel load as
   the column count changed. Each unit now has a spare switch, driven by the
   complement column line, to the next row's bus, so every unit in a full row
   always has exactly one channel on.

Delay carried charge into the next code
   Code 63 came out shorter than code 62, and the first delay after any code
   change was wrong, because idle units leaked charge through off switches.
   Every bus is now pulled to vss while rclk is low, and the last row's spare
   switches go to vss.

Uneven first step of each row
   The first step of a row was 1.5 to 2 times the others, or negative, because
   units behind a bus switch's resistance count for less. An always-on 8-fin
   switch serves bus 0, 6-fin switches the others, with 0.5 fF units. The
   largest step is now at most 1.2 times the average.

Decoder operating point
   Three-high stacks in the thermometer decoder left floating internal nodes
   and the operating point failed at ss_cold and ff_cold. The decoder uses
   two-high stacks only, sharing an "either" and a "both" term.

Supply shift of 1.3 to 1.5 ps per 10 mV
   The planned vdd/R share of the ramp current, and a 2-fin diode that left
   the mirror too little drain voltage, gave a supply gain of their own on
   this topology, whose ramp receiver already trips at a fraction of vdd. A
   plain mirror of bias_n with a 4-fin diode gives 0.2 to 0.4 ps.

Clock stopped when a set straddled the release
   A fixed 3-inverter rearm pulse ended before rclk had fully fallen, rclk only
   dipped to 0.33 V and dclk did not toggle for 1.2 ns. The rearm now ends
   only after rclk falls.

Precharge loop set dclk's high time
   See the lane note below. The precharge now ends as soon as the dynamic node
   starts to rise, with a slow-rising hold-off so a set just after the release
   is not precharged again. The delay end is a latch with a self-timed hold,
   which retries the rearm if rclk stays high, and dclk has its own latch and
   high time. The release now follows the sampling edge by about 2.4 ps at
   the centre code.

Short rclk gaps left the delay line charged
   After a gap of about 23 ps the next delay came out 19 to 35 ps short,
   because the ramp and buses were emptied only while rclk was low. They are
   now emptied from the delay end onwards, gated by the latched dclk set.

Varactor loads slowed the simulation
   MOS loads with drain tied to source gave singular-matrix warnings and
   doubled the run time, so the unit loads are ideal capacitors with cscale.

Clock-path bench operating point with comparators
   With three comp_pair drivers and bias_gen in the clock-path bench, gmin and
   source stepping both failed on the operating point, also with node sets
   taken from the comparators' own operating point. The bench skips it (uic)
   and ramps the supply over 100 ps. From 0 V bias_gen needed over 3 ns to
   start at ss_cold, so bias_gm is given its operating point less vdd as the
   initial value, and the supply ramp carries it there through its
   decoupling capacitor.

Comparators glitched on held inputs
   With 25 ps input ramps, a comparator whose difference fell from 200 to
   100 mV without changing sign crossed zero for 15 to 25 ps, and with 60 ps
   ramps it still did so, for about 5 ps, after a long steady input. The CTLE
   peaking meets a fully settled input. In the lane every symbol changes all
   three differences within a UI, so the bench ramps toggles over 60 ps and
   such falls over 120 ps, sends three symbols while cdr_en is still low, and
   fails on any glitch.

Short rclk low time broke the delay table
   Cutting the low time between codes from 160 to 70 ps to halve the table's
   transient made the first code of each row (8, 16, ..., 56) 1 to 8 ps
   short, because a new row turns every column line around through 1-fin
   drivers. Codes that start a row keep 160 ps. Changing the code while rclk
   was still falling made the same codes long instead.

Delay table stopped at ff_cold with 1.5 ps steps
   With a largest step of 1.5 ps, to save CPU, the table deck stopped at
   265 ps at ff_cold ("timestep too small" on rclk), with the old hold delay
   as well as the new one. 1.2 ps runs, at about 25% more CPU than 1.5 ps.

Stronger keeper delayed the release
   A 2-fin keeper with a later-tripping done brought the dynamic node from
   0.19 to 0.10 V 12 ps after rclk rose (ss_hot, stand-in drivers), but the
   release came 4 to 6 ps later at the centred code, which the catch margin
   loses in full. A higher rclk trip (2-fin pull-down) with that keeper failed
   as well. The precharge ended with the node below the new trip, the keeper
   pulled it back, and rclk stayed high until a retried rearm about 200 ps
   later. Both were dropped.

Rising first edges were slow to rclk
   With comp_pair drivers a rising first edge reached rclk 1 to 2 ps after a
   falling one, through the 3-fin pass gate that copies the input. 5-fin pass
   devices bring the two within about 1 ps at ss_hot.

Two toggles at once discharge the node faster
   A symbol whose two comparators reach edge within a few picoseconds opens
   two stacks on the dynamic node and reaches rclk 2 to 4 ps sooner than a
   single toggle at the slow corners. Splitting the node, one per input with a
   NAND3 to rclk, made it worse at tt (2.4 ps) and left rclk high after
   releases at ss_hot, and a release that waits for rclk to fall pushed t_p
   to 23 ps. This stays open.

Sets that straddle the release were sampled from the retry
   With the early reset driven by dclk_set and a separate driver for the ramp
   start, a next first edge 75 to 83 ps after the first (ss_hot, centred
   code) discharged the node again before rclk had fallen. rclk stayed high,
   the sampling edge came from the hold delay's retry, up to 10 ps early, and
   the symbol after was masked. The early reset now has its own inverter from
   y and ends sooner (2-fin dclk_live pull-down), the ramp start keeps its
   shared driver, and no spacing of the sweep from 70 to 84 ps was partial or
   stalled at ss_hot.

Sampler and demultiplexer
-------------------------

Demux operating point
   The demux would not solve its operating point, even for two flops in a
   ring, because the TSPC flop's output node floats while clk is low. A keeper
   on that node makes the flop static while clk rests low.

Shift-register bit errors
   18 of 180 bits flipped from 0 to 1. The sampler's q reached the first
   capture flops only about 7 ps after the demux's buffered clock, a hold
   violation. Four inverters of delay on q, 2-fin evaluate devices (hold about
   4 ps) and a 12+12-fin clock buffer leave at least 11.9 ps of margin.

PMOS instance names
   Instances named P... gave a model type mismatch, because with OSDI on this
   kit every transistor name must start with N.

Lane
----

Behavioural hold delay never fired
   In the first behavioural lane dclk never rose. The stand-in's rearm fired
   ahead of dclk and reset its ramp at once, so the delay never reached its
   end. The stand-in now resets 15 ps after rclk falls, as the transistor
   delay's fast falling edge does.

Behavioural stand-ins stalled the transient
   Hard comparisons and unit steps in the stand-ins cut the time step to
   nothing at 6.96 ns. Smooth tanh thresholds fixed it.

Lane operating point
   With the transistor comparators and termination in place, gmin and source
   stepping both failed on the lane's operating point. BSIM-CMG through OSDI
   needs gmin stepping at every operating point here, and the channel's T
   lines leave loops that are singular at DC. The lane now skips the operating
   point (uic) and ramps the board supply from 0 V over 0.5 ns, then holds the
   first state for 3 ns before the preamble.

Slow channel
   The first lane ran without KLU and the channel alone would have cost about
   13 minutes a run. The configuration now sets KLU for every simulation.

Next symbol masked at the centred code
   The first all-transistor lane at tt, at hold code 14 (sampling edge about
   81 ps after the first comparator edge), lost 82 of 127 symbols with an
   eye of 0.405 UI (L 42.6 ps, N 93.3 ps). The precharge loop (rearm, node,
   rclk, delay-line NAND, rearm end) also set dclk's high time, so the
   precharge ended about 27 ps after the sampling edge and a next first edge
   was caught only 102 ps or more after this symbol's first edge. Many next
   symbols arrive sooner, their edge was masked and the recovered clock
   skipped them.

Time step collapse at ff_cold
   The lane at ff_cold stopped in its code-0 run with "timestep too small"
   (at 7.12 ns, blamed on a node of the flex line at the far drop), after
   ngspice reported a singular matrix at an internal node of a comparator or
   the one-shot just as a comparator output switched. The circuit was working
   up to there: sym_clk and dclk toggled as at tt. Gear integration, Sparse in
   place of KLU, more Newton iterations (itl4 = 50), xmu = 0.4, tighter
   abstol and vntol, and a 1e12 Ohm shunt at every node each failed between
   4.1 and 8.5 ns of the same deck. A largest step of 1 ps or 1.5 ps ran the
   deck to 8.5 ns. The lane now steps at 1.5 ps at most at every corner,
   which costs about 17% more CPU than 2 ps; with it the whole lane ran at
   all four corners with no symbol errors.
