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
   there, still short of 12 dB. See the next note for the fix.

Peaking spread over corners and eq
   With 2 kOhm loads the peaking ran from 10.5 dB (ss_hot, eq0) to 12.9 dB
   (ss_cold, eq3). There were three causes. The CTLE output sat at 0.23 V at
   ss_hot, so the input pair was close to triode and its drain conductance
   ate into the degeneration. The 48-fin pair was in moderate inversion, where
   its gm drifts away from the beta multiplier's reference with temperature.
   The trim switches had a low on-resistance, so a larger trim capacitor also
   lowered the upper pole and added up to 1.3 dB of peaking. We now use 1 kOhm
   loads, an 80-fin pair, Rs of 5.7 kOhm and 2- and 4-fin trim switches. The
   comp_ac runs give 12.14 to 12.85 dB over every corner and eq.

Zero trim too narrow
   The trim spanned 2.45 to 1.46 GHz at tt, so eq0 sat at 1.85 GHz at ss_cold
   and could not reach 2 GHz from above. The zero moves from 0.75 to 1.35 times
   its tt value over the corners, so the trim needs about a 2:1 range. Cs is
   now 10.42 fF and the trim segments add 3.48 and 6.95 fF (2.85 to 1.41 GHz
   at tt, 2.16 GHz at eq0 at ss_cold and 1.93 GHz at eq3 at ff_cold).

Level-shift offset at the lower CTLE level
   With the CTLE output at 0.1 V the lvt level-shift pair sat near triode and
   the input-referred offset grew to 11 mV at ss_cold. An rvt pair lifts
   shift_src back to about 0.44 V, but a DC sweep of the input (a scratch
   deck, not a recorded bench) still gave 1.6 mV at tt and 4 to 5 mV at the
   other corners, with opposite signs at ss and ff. The NMOS mirror diode and
   the tia1 trip point moved apart over the corners by up to 16 mV, so the two
   mirror drains saw different voltages. The mirror is now push-pull, each
   side an inverter of tia1's flavours and ratio, with its reference side tied
   input to output through a pass gate, and NMOS sinks take the pair's DC
   current. The same sweep gives 0.3 to 1.1 mV at every corner.

Data delay did not fit its window
   With rvt splitter devices D ran from 14.2 ps at ff_cold to 25.1 ps at
   ss_hot, which is wider than the 15 to 25 ps budget. slvt devices with
   larger gate loads (11 and 17 fins) spread less over the corners. D is now
   15.2 to 24.8 ps over all four corners, with about 0.2 ps to spare at each
   end.

Delay spread after the CTLE
   The 1 kOhm CTLE loads halved the CTLE's DC gain, and the spread of edge
   less the CTLE crossing grew to 5.1 ps at tt and 9.1 ps at ss_hot. Large
   overdrives were 3 to 4 ps slower than small ones because tia1 had to
   recover from limiting, slow ramps were slower than fast ones, and the
   level-shift offset above made falling edges up to 5 ps later than rising
   ones at ss_hot. Wider transimpedance stages with lower feedback resistance
   (tia1 6+12 fins and 4 kOhm, tia2 4+8 fins and 6 kOhm) and the push-pull
   mirror brought comp_ramp to 3.7 ps at tt, 2.5 ps at ff_cold, 4.6 ps at
   ss_cold and 5.3 ps at ss_hot, against 4 ps. What is left at the slow
   corners is the slope dependence, with rising and falling edges alike
   (17.4 to 22.2 ps at ss_hot, fastest on the 8 mV/ps, 30 mV ramp). Three
   attempts did not reach the limit. Each ran the ramps of comp_ramp from a
   copy of the bench outside signoff:

   #. Before the stages were widened, a level shift with twice the current
      (192-fin tail, 48-fin pair and mirror) gave 6.2 ps at tt and 10.3 ps at
      ss_hot. The larger pair loads the CTLE output. With the push-pull
      mirror, 128- and 64-fin tails gave 5.6 and 5.2 ps at ss_hot, and a
      level-shift pair degenerated by 4 kOhm and 2 fF gave 4.6 ps at ss_hot
      but 4.8 ps at ff_cold, and lifted the CTLE peaking by 0.5 dB.
   #. Before the stages were widened, a 6-fin bias_gm current into each side
      of the NMOS mirror, so the diode never turns off, gave 5.4 and 11.3 ps.
      It unbalanced the mirror at ss_hot. Later, larger or smaller tia1,
      tia2 and mirror inverters gave 5.2 to 6.4 ps at ss_hot.
   #. 2 kOhm CTLE loads with NMOS sinks that take half of the tail current
      (so the output level stays near 0.1 V) and a 16-fin level-shift pair
      gave about 3 dB more DC gain and 4.9 ps at ss_hot with the push-pull
      mirror. The lower output pole spread the peaking over 0.9 dB (11.95 to
      12.83 dB), and with Rs raised to fit the window the lowest corner kept
      only 0.01 dB, so it was not kept.

Eye lost behind the comparator at the slow corners
   The CI lanes gave 0.328 UI at ss_hot and 0.389 UI at ss_cold against
   0.40 UI. We split the ss_hot lane (eq 0, code 12) offline, from its saved
   waveforms and the model run on its own step records and pulse responses.
   The model rows replay the lane's exact burst.

   .. list-table:: Eye of the ss_hot CI lane, split by stage (ps)
      :header-rows: 1

      * - Stage
        - L
        - N
        - Eye
      * - Channel at the pads, ideal comparator, no CTLE (model)
        - 42.0
        - 93.6
        - 51.5
      * - Fitted CTLE, ideal comparator (model)
        - 43.6
        - 88.9
        - 45.3
      * - Fitted CTLE and the delay law (model)
        - 44.1
        - 87.8
        - 43.7
      * - Lane at `edge` (schematic)
        - 47.5
        - 93.1
        - 45.5
      * - Lane at `out` (schematic)
        - 50.2
        - 91.2
        - 41.1

   At `edge` the lane was as good as an ideal comparator behind the fitted
   CTLE, and the step from `edge` to `out` was the largest loss that the
   comparator adds. In the lane a rising `out` came about 3.5 ps later after
   `edge` than a falling one (D 26.4 against 22.9 ps at ss_hot, medians), and
   the CI clock_path runs show 3.2 to 3.7 ps at all four corners. comp_ramp
   does not see it, because its stand-in loads are light. With the one-shot's
   input and a sampler as loads, a copy of the ramp deck gave D of 25.9 ps
   rising and 23.0 ps falling at ss_hot, and `out` behind the CTLE crossing
   spread 11.7 ps over the ramps, against 6.4 ps with the stand-ins. The weak
   PMOS of the edge inverter raises the one-shot's input slowly, and the
   splitter took its input from that slow edge. The CTLE shape is the other
   large term. In the model an ideal comparator behind the fitted CTLE gives
   45.3, 43.7, 38.4 and 34.3 ps at eq 0 to 3 on the lane's burst. A lead-lag
   CTLE with its zero at 1.5 GHz and its pole 13 to 14 dB above gave 50 to 57
   ps, while zeros of 2.5 GHz and up glitched on held pairs. We did not take
   this further. Three attempts followed on the stage after the CTLE, each
   checked first on the ramp deck with the real loads. The ramp-deck figures
   come from a copy outside signoff and were not recorded, and the lane
   figures from `signoff sim ... lane` on the schematic, one corner at a time.

   #. An edge inverter of 8 and 16 fins brought the spread with real loads
      from 11.7 to 6.2 ps, but the ss_hot lane bench stopped in the clock
      path's spacing sweep, which no longer ran from masked to caught (caught
      at 71.4 ps, masked again at 72.9 ps). comp_ramp's D also fell to 14.9 ps at
      ff_cold. Not kept.
   #. A twin inverter of 4 and 8 fins on tia2 drives the splitter, so edge
      drives the one-shot alone. The lanes gave 0.384 UI at ss_hot (L 43.5,
      N 91.6 ps) and 0.415 UI at ss_cold (L 42.2, N 94.1 ps), both at code
      10 and eq 0 with no symbol errors. In comp_ramp D rose to 26.5 ps at
      ss_hot, because the twin sees the pass gate's load and slow ramps reach
      `out` later, and the delay spread rose to 6.2 ps. Not kept.
   #. A twin inverter of 6 and 12 fins, tia2 widened to 6 and 12 fins with
      4 kOhm to drive it, and split loads of 12 and 18 fins. This is kept.
      With the real loads `out` behind the CTLE crossing spreads 5.5 ps at
      ss_hot, with rising and falling edges alike. The lanes gave 0.380 UI
      at ss_hot (L 44.0, N 91.5 ps, code 10, eq 0), 0.417 UI at ss_cold
      (L 42.5, N 94.6 ps, code 10, eq 0), 0.388 UI at tt (L 43.7, N 92.2 ps,
      code 12, eq 1) and 0.370 UI at ff_cold (L 43.4, N 89.7 ps, code 12,
      eq 3, one glitch), all with no symbol errors and lock. Every
      comp_ac, comp_dc and D row stays met at all four corners (D 15.22 to
      24.95 ps). comp_ramp's delay spread is 3.97 ps at tt and 2.95 ps at
      ff_cold, and at the slow corners it grew from 5.3 to 5.6 ps (ss_hot)
      and from 4.6 to 5.2 ps (ss_cold). With the real loads the same spread
      at `edge` is 6.4 ps at ss_hot. The lane's edge_spread went from 9.0 to
      10.4 ps at ss_hot and from 4.9 to 7.5 ps at tt, and fell from 8.2 to
      4.9 ps at ss_cold. The eye row stays open at ss_hot. The stand-in
      loads of comp_ramp also hide that D counted from the loaded `edge` is
      now shorter than the bench says. The clock-path decks inside these
      lane runs give 17.7 to 19.6 ps at ss_hot and 14.3 to 15.1 ps at tt,
      and the ramp deck with the real loads 11.2 to 12.4 ps at ff_cold.
      Before the change the CI clock-path runs gave 14.3 to 26.6 ps over
      the corners. D has no row of its own on the real loads, and the lanes'
      setup, hold and catch margins carry what it is for.

Peaking low at ff, 100 C and 0.665 V
   The crossed-corner run of comp_ac gave 9.8 to 10.9 dB over eq, with the
   zero at 3.66 GHz at eq 0, and comp_dc left the input pair 45 mV above
   Vdsat (`runs/crossed/comp_ac.ff_hot_low_supply.txt`). It looks like the
   ss_hot case above with less supply headroom, but the cause has not been
   traced. Rerun on the present comparator it gives 11.54 to 11.74 dB, with
   the zero at eq 3 at 2.02 GHz and a delay spread of 5.68 ps in comp_ramp
   (`runs/crossed/comp_ac.ff_hot_low_supply.txt`,
   `runs/crossed/comp_ramp.ff_hot_low_supply.txt`). Open.

Data delay short on the real loads
   comp_ramp and the model's comparator step deck loaded `edge` with a
   2+2-fin inverter gate and `out` and `outb` with 8-fin gates. In the lane
   `edge` drives one input of edge_oneshot, a much heavier load, and `out`
   and `outb` drive a sampler_sa. Both decks now carry those stages. An
   edge_oneshot has `edge` on its first input, the other two inputs low, and
   cdr_en and rearm held high, so it precharges itself after every set and
   its dynamic node falls and recovers as in the lane. A sampler_sa sits on
   `out` and `outb` with its clock held low, so the clock never switches
   during the crossings. On the comparator as it was, comp_ramp then gave D
   of 13.86 to 14.62 ps at tt and 11.22 to 12.46 ps at ff_cold, below the
   15 ps row, and 17.28 to 18.61 ps at ss_hot and 16.04 to 16.81 ps at
   ss_cold. The loaded `edge` is slower, while `out` comes from the twin
   inverter and does not see the one-shot, so D shrinks. The bench now
   costs about 2.6 CPU minutes a corner, against 0.6 with the stand-ins.

   We sized the twin inverter and the split loads at ff_cold and ss_hot,
   which bound D from below and above. The trials ran the comp_ramp script
   on copies of the netlist outside signoff and were not recorded, except
   the first and last rows, which are signoff runs of the bench.

   .. list-table:: D over the ramps of comp_ramp with the real loads (ps)
      :header-rows: 1

      * - Twin inverter (P/N fins)
        - Split loads (split_n/split_p fins)
        - ff_cold
        - ss_hot
      * - 6/12
        - 12/18
        - 11.22 to 12.46
        - 17.28 to 18.61
      * - 4/8
        - 12/18
        - 12.51 to 13.63
        - 19.85 to 20.03
      * - 6/12
        - 16/24
        - 13.09 to 14.63
        - 20.22 to 21.19
      * - 4/8
        - 16/24
        - 14.40 to 15.91
        - 22.53 to 23.15
      * - 4/8
        - 20/30
        - 16.26 to 18.17
        - 25.17 to 26.28
      * - 3/6
        - 14/21
        - 14.33 to 16.35
        - 22.47 to 24.37
      * - 4/8
        - 18/27
        - 15.34 to 17.05
        - 23.84 to 24.72

   The split loads add about 1.4 times as much delay at ss_hot as at
   ff_cold, while the smaller twin adds about as much at both, so we took
   the twin down to 4 and 8 fins and filled the rest with the loads. A
   twin of 3 and 6 fins let D vary 2 ps with slope at both corners and was
   not kept. The margins of the last row are thin, 0.34 ps at ff_cold and
   0.28 ps at ss_hot, so any change to the edge inverter, the one-shot input
   or the data path needs comp_ramp at both corners.

   #. The last row alone met D at all four corners in comp_ramp, but the tt
      lane stopped in its clock-path stage ("the symbol at 1950 ps produced
      no full clock cycle"). The smaller twin lightens tia2, so the one-shot
      fired about 0.9 ps earlier. A second toggle 40 ps after the first then
      straddled the precharge release, and rclk stayed high from 1863 to
      2044 ps. The comparator as it was passed the same deck with its edges
      only 0.25 ps later, so the case sits at the edge of a narrow window.
   #. A gate load of 2 and 4 fins on tia2, which gives it the old twin's
      load, kept D (15.34 to 17.05 ps at ff_cold, 23.86 to 24.72 ps at
      ss_hot, 18.62 to 20.01 ps at tt) and brought the spread to 4.08 ps at
      tt, but the tt clock-path deck still held rclk high, with the one-shot
      0.25 ps earlier than before.
   #. A gate load of 4 and 8 fins on tia2 moves the one-shot later than the
      old comparator did. This is kept. comp_ramp gives D of 18.62 to 20.01
      ps at tt, 23.87 to 24.71 ps at ss_hot, 21.17 to 22.92 ps at ss_cold and
      15.34 to 17.05 ps at ff_cold. The delay spread after the CTLE is 4.07
      ps at tt, 6.21 ps at ss_hot, 5.06 ps at ss_cold and 2.95 ps at ff_cold,
      against 4.20, 6.37, 5.10 and 3.39 ps with the real loads before the
      resize. With the stand-ins it was 3.97 ps at tt, so the one-shot's load
      is what puts tt 0.07 ps over its row. The lanes (`signoff sim ... lane`,
      schematic, one corner each) passed the clock-path stage at every
      corner and gave the figures below.

   .. list-table:: Lanes with the kept sizes (schematic)
      :header-rows: 1

      * - Corner
        - Errors
        - Eye (UI)
        - Setup (ps)
        - Hold (ps)
        - Catch margin (ps)
        - Edge spread (ps)
        - L / N (ps)
        - Code / eq
        - Model error (%)
      * - tt
        - 0
        - 0.379
        - 20.1
        - 27.8
        - 21.7
        - 7.9
        - 44.6 / 92.0
        - 13 / 1
        - 16.9
      * - ss_hot
        - 0
        - 0.382
        - 22.5
        - 22.6
        - 16.8
        - 8.8
        - 45.2 / 93.0
        - 13 / 0
        - 15.6
      * - ss_cold
        - 0
        - 0.417
        - 20.4
        - 29.6
        - 19.4
        - 5.7
        - 43.6 / 95.7
        - 12 / 0
        - 32.4
      * - ff_cold
        - 0
        - 0.357
        - 21.6
        - 24.1
        - 21.0
        - 2.4
        - 44.1 / 88.7
        - 14 / 3
        - 14.8

   Every lane locked with no glitches. The eye stays below 0.40 UI at tt,
   ss_hot and ff_cold, as before, and the model error is still above 20% at
   ss_cold.

Offset search did not converge as a DC sweep
   The mismatch bench first found each comparator's offset from a ``.dc``
   sweep of the differential input in both directions. With three drawn
   comp_pair instances the sweep lost convergence just past a trip point,
   and with nominal instances the operating point itself failed (gmin and
   source stepping both gave up, with "trouble with node ibias"). The
   keepers and pass gates of the output chain make the DC problem hard. The
   bench now ramps the difference slowly up and down in a transient, started
   from a supply ramp with bias_gm set near its operating point, as the clock
   path bench does, and takes the mean of the two trips.

Offset ramps stopped on "timestep too small"
   With trapezoidal steps and a 5 ps largest step the ramp stopped as a
   comparator switched, again reported at ibias. Gear ran through on that
   deck, but four of the first six seeds still stopped with gear at 5 ps and
   ran at 1.5 ps. The ramps now run with gear at a 1.5 ps largest step, the
   lane's step.

Offsets beyond the first sweep range
   The first ramps covered plus and minus 80 mV. One comparator of seed 5
   stayed high over all of it, so its offset is below -80 mV. The ramp then
   covered plus and minus 200 mV, the whole legal pair difference, and now
   covers 150 mV at the same 0.2 mV/ps, past the largest offset found
   (109 mV), to save CPU time.

Offsets too large for the sampling margin (mismatch_margin, attempt 1)
   With no trim, ten comparator seeds at tt gave offsets of 34.2 mV sigma and
   up to 107 mV. In the model four seeds of ten found no passing code at any
   eq, and the worst calibrated margin was -398.1 ps against 15 ps (margin
   15.03 ps with no offsets, ``signoff sim`` of the mismatch bench). With the
   second stage left nominal the sigma fell to 5.6 mV, with the pair or the
   tails nominal it stayed near 30 mV (two seeds split). The level shift,
   mirror and TIA devices sit behind a CTLE whose DC gain is about 0.35, so
   their offsets are multiplied by about three at the input. Growing them
   would cost power and load for a square-root return, so a 6-bit offset
   trim at the CTLE sources, trained by the logic with the inputs shorted,
   is the fix (design review M1). The logic for it is in. The circuit is
   built as a trial but not yet in the product. Its range is 121 to 182 mV
   over the corners, but its largest step is 5.07 mV at tt and 5.85 mV at
   ss_hot against 4 mV, because the unit current times Rs grows with
   temperature. With it in, the clock path bench found one partial spacing at
   tt, ss_hot and ff_cold (the sweep moved by about half a picosecond into
   the one-shot's narrow zone between masked and caught), and each lane
   carries about 108 more transistors, which the CPU budget cannot take yet.

Trial offset trim in the mismatch bench (mismatch_margin, attempt 2)
   With the trial trim in every drawn comparator, the bench found each
   comparator's code as the logic does (successive approximation on the
   decisions read with the inputs shorted, 200 ps a code) and took the model
   margin at the offsets left. The worst seed gave 10.02 ps against 15 ps,
   with offsets of up to 15.1 mV left and 14.32 ps with no offsets, since the
   trial comparator itself costs 0.7 ps (``signoff sim`` on the trial circuit,
   1178 CPU seconds while other runs shared the machine). The offsets left
   have both signs, although the search should leave each one between zero
   and one step. A comparator a few millivolts from its trip does not settle
   within the 200 ps the bench gives a code, where the logic waits 50 ns, so
   the bench reads some decisions too early and the figure is pessimistic.
   The review of the trim (design review M3 and M4) shows that a 6-bit
   binary trim with one-fin units cannot reach 15 ps anyway, so the trim is
   being redesigned rather than this bench made slower.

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

Clock path did not start at ss_cold with R and C at -15%
   In the crossed-corner run the clock_path bench's code sweep stopped at its
   initial time point ("timestep too small", trouble with node cdr_en), and a
   second run gave the same. On the present clock path and comparator it runs
   there, but one spacing of the catch sweep is partial
   (`runs/crossed/clock_path.ss_cold_low_rc.txt`). At ff with 100 C and
   0.665 V the bench stops instead, because a symbol at 1950 ps gives no full
   clock cycle (`runs/crossed/clock_path.ff_hot_low_supply.txt`), which looks
   like the second toggle on the precharge release met in the comparator's
   real-load note. Both are open.

Smallest delay step under 2.5 ps at ff
   At ff with 100 C and 0.665 V the delay table's smallest step was 2.10 ps
   against a planned 2.5 ps at ff (`runs/crossed/delay.ff_hot_low_supply.txt`),
   and it was 2.33 ps at ff_cold itself. With the early rearm it is 1.97 ps
   at ff_cold and 1.99 ps at ss_hot (`runs/delay.*.txt`). Open.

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

Catch limit behind the sampling edge
   The one-shot released 3.7 to 6.7 ps after dclk at the centred code, so
   its catch limit sat only 2.4 to 6.8 ps before the sampling edge and closed
   the window before hold did. The rearm latch now trips low on the ramp
   (a 6-fin Ntrip_na against a 1-fin lvt Ntrip_pa), so the release leads y by
   a share of the ramp, and a run latch keeps the ramp going after rclk falls
   until y trips. The catch limit is now 10.4 to 17.0 ps ahead of dclk
   (`runs/clock_path.*.txt`). For comparison, the previous netlists rerun with
   the present comparators gave catch_to_sample of -3.2, -7.2 and -2.6 ps, a
   code-0 edge of 50.8, 58.9 and 55.8 ps at tt, ss_hot and ss_cold, and one
   partial spacing at ss_cold. Those reruns were not recorded. The notes below
   were met on the way, each from `signoff sim ... clock_path` on the
   schematic, one corner at a time. Only the final netlist was recorded in
   runs/.

Late samples behind the early reset
   With the early rearm, a next symbol caught 65 to 70 ps after the first
   (tt, centred code) was sampled about 11 ps late, because its ramp could only
   start once empty had fallen, and the 2-fin Nempty_n let it fall 13 ps
   after y rose. Nempty_n has 3 fins. With 2 fins, masked and caught
   spacings were interleaved at ss_hot.

Run latch held a retried ramp
   At code 0 y trips before the one-shot releases, and the ramp restarts as
   a retry while rclk is still high. The first run latch held that ramp
   after rclk fell, so every code-0 symbol gave a second dclk and the code-0
   edge read 54.8 ps at tt and 63.5 ps at ss_hot. A retry marker now stops
   the hold for a delay end that comes while the rearm is still high. Set
   from the short dclk_set and dclk_live overlap it missed the delay end,
   and a straddled code-0 symbol gave a dclk 6 ps after the next rclk, so it
   is set from empty and rearm.

Run latch cost the code-0 edge
   The run latch and the wider rearm devices loaded rclk, rin and y, and
   the code-0 edge came out 53.3, 62.0 and 58.7 ps at tt, ss_hot and
   ss_cold. Lighter rclk devices in the rearm latch, a 12-fin Nout_p, a
   10-fin Nrin_n and a 4-fin Ny_na bring it to 49.5, 57.6 and 54.6 ps. A
   4-fin Ny_nb as well, or a lower y trip (4 to 5-fin stack against a 1 to
   2-fin Ny_pa), gave partial spacings at ss_hot.

Straddled sets at the catch boundary
   With a slvt Ntrip_pa the release at ss_hot came only 1.4 ps ahead of
   dclk, and one spacing of the sweep stalled. The waveforms of a variant
   with the release 0.3 ps ahead show the cause. y tripped while rclk was still
   high, a set straddled the release, and the retry took a whole ramp, so
   the next symbol was lost. The lvt Ntrip_pa moves the release 2.2 ps ahead
   of dclk at ss_hot, and no spacing was partial or stalled at any corner.
   Neighbouring sizes each left one partial or stalled spacing at ss_hot, so
   this margin is thin.

Catch limit still short of one data delay (open)
   catch_to_sample is -13.2, -17.0, -10.4 and -13.4 ps at tt, ss_hot,
   ss_cold and ff_cold, against about -(D - 2) ps, that is -17, -22, -20 and
   -13.6 ps. Three attempts at a larger lead failed. An 8-fin NMOS pair
   with an lvt Ntrip_pa reached -22.1 ps at tt with the first run latch but
   left two partial spacings. An 8-fin Ntrip_na gave a stalled spacing at
   ss_hot, and at tt one code-0 symbol was sampled 211 ps after its first
   edge. In the tt runs we looked at in detail, a second toggle 40 ps after
   the first straddled the earlier code-0 release and rclk stayed high. A
   6-fin Ntrip_nb gave a partial spacing at ss_hot. A larger
   lead needs the release at low codes to wait for a second toggle of the
   same symbol, and a straddled set at the catch boundary that costs less
   than a whole retry ramp. In the hold-code steps at tt
   (`runs/hold_code_steps.tt.txt`) each code-1 step now counts 29 dclk edges
   against 28 before. We take the extra edge to be a retry dclk at a low
   code, but it was not traced.

Trapezoidal delay table at 2 ps
   To cut the delay table's CPU we moved its deck from gear at 1.2 ps to
   trapezoidal integration. At 1.5 ps it ran at all four corners, moved the
   table by 0.13 ps at most and the supply shift by 0.03 ps at most, and took
   a fifth less CPU (tt, 203 against 166 s with both run side by side on a
   shared machine). At 2 ps the ff_cold deck stopped at 124 ps with "timestep
   too small" on rclk, just as the first dclk rose, and with xmu = 0.4 it
   stopped at 842 ps. At tt, ss_hot and ss_cold 2 ps ran about a fifth
   faster again, but moved the table by up to 0.22 ps (ss_cold, code 61) and
   the shift by up to 0.045 ps, more than the 0.2 ps we allow a step change.
   The deck ran trap at 1.5 ps at every corner, which left the table at
   about four fifths of its former CPU, not half, until the rearm became a
   plain NAND of ramp and rclk; it has run at 1.2 ps since (Straddled sets
   leave rclk part-way, attempt 7).

Shorter rclk times in the delay table
   We tried a 50 ps rclk low time within a row (from 70 ps) and a high time
   that grows by 3.2 ps a code (from 3.5 ps), about 10% off the table deck.
   With both, trap at 1.5 ps stopped at 590 ps at ff_cold ("timestep too
   small" on rclk), and at 1.2 ps it ran but code 53 came out 1.3 ps long,
   so 50 ps is too short even within a row. The high-time change alone
   ran at 1.5 ps, moved code 63 by 0.2 ps and saved no CPU we could see on a
   shared machine. Both were dropped. The ff_cold failure shows that trap at
   1.5 ps runs this deck with little to spare, so any change to its timing
   or to hold_delay needs an ff_cold run, and trap at 1.2 ps is the fallback.

Clock stopped at code 0 on doubled wire loads (mended in clock_path)
   With every local net at 0.3 fF the clock_path bench stopped at tt with
   "the symbol at 1950 ps produced no full clock cycle", and so did ff_cold
   with 100 C and 0.665 V at the nominal loads. We reran the tt code-0 deck
   with dyn, done, rearm and the hold-delay latches saved. At code 0 the
   rearm comes about 24 ps after rclk rises, while done is still rising
   through its 1-fin pull-up. Npq_d, gated by done, is then still on and
   fights the start, so pre_n falls 4 to 16 ps after the rearm and only to
   0.10 to 0.18 V (0.03 V at code 16, where done has settled). In the
   failing symbol a second toggle of the same symbol reaches `edge` 46 ps
   after the first, and its stack is open through the weak precharge. dyn
   rises to 0.45 V against it, done falls at about 0.4 V and ends the
   precharge, and once the stack closes dyn and rclk rest at 0.39 and
   0.41 V, the balance point of the output inverter and the 1-fin keeper.
   dyn takes about 50 ps to fall from there. The hold delay's retry rearm
   comes meanwhile, but with dyn above the done trip, done is low and no
   precharge starts, so rclk stays high through the next symbol.

   All three attempts gave the precharge start and end separate nodes, so
   that a slowly rising done no longer fights the start. Each made the
   bench complete on the doubled loads at tt, and each left a partial
   spacing at tt on the nominal loads, each where the set pulse overlaps the
   release by 2 to 4 ps. In the spacing deck of attempt 1 at tt, rerun with
   dyn saved, such a stack holds dyn near 0.5 V against the full precharge.
   After the release it drags dyn down to the keeper's balance point and
   closes, dyn hangs there for about 20 ps, and the symbol is sampled 7 to
   9 ps late. Attempts 2 and 3 were not traced this far. We take it that the old netlist escapes this because
   done trips at a lower dyn, where a stack that is still open wins
   outright, but its spacing deck was not rerun with dyn saved. The netlist
   is left as it was.

   The table gives the clock_path figures on the schematic from
   ``signoff sim signoff/dhotrio.toml clock_path``. The "before" column at
   nominal loads is the CI run in `runs/`, and "stopped" means the bench
   ended on the full-cycle check.

   ========================  ===========  ============  ============  ============
   Setting, figure           Before       Attempt 1     Attempt 2     Attempt 3
   ========================  ===========  ============  ============  ============
   tt, code-0 edge           48.10 ps     49.68 ps      48.31 ps      48.09 ps
   tt, edge spread           2.65 ps      3.71 ps       2.75 ps       2.60 ps
   tt, t_p                   13.41 ps     14.55 ps      13.58 ps      13.40 ps
   tt, caught spacing        70.06 ps     70.73 ps      72.21 ps      70.41 ps
   tt, partial spacings      0            1             1             1
   tt at 0.3 fF              stopped      2 partial     0 partial     1 partial
   ========================  ===========  ============  ============  ============

   Attempt 1 drove Npq_d from its own inverter on dyn (2-fin pull-up and
   4-fin pull-down), with done left on the start device alone. The extra
   gate load on dyn cost 1.1 ps of t_p. Attempt 2 pulled that node up from
   rclk_n through a 1-fin lvt device, so that only its 3-fin pull-down sits
   on dyn, and cut done to 2 fins. t_p came back to within 0.2 ps, but the
   release moved 0.7 ps later at code 16, and the catch limit 2 ps later.
   Its runs at the other corners were not completed. Attempt 3 kept that topology with a
   3-fin done and a 3-fin Nout_n, whose higher trip gives t_p back and lets
   rclk fall after the release again, as in the old netlist. Its other
   runs are below, with the old netlist where we ran it. The bench
   completed in all nine, but ff_cold gained two partial spacings and a
   catch limit 3.1 ps later, and the code-0 edge at ss_cold grew by 0.1 ps.

   =========================  ==============  ==============  ==============
   Setting                    Code-0 edge     Caught spacing  Partial
                              before, after   before, after   before, after
   =========================  ==============  ==============  ==============
   ss_hot                     56.92, 56.84    71.50, 70.67    0, 0
   ss_cold                    52.35, 52.46    72.82, 73.33    0, 0
   ff_cold                    43.56, 43.59    70.21, 73.33    0, 2
   ss_hot at 0.3 fF           not run, 62.84  not run, 72.39  not run, 0
   ss_cold at 0.3 fF          not run, 57.77  not run, 74.48  not run, 0
   ff_cold at 0.3 fF          not run, 47.05  not run, 73.10  not run, 2
   ff_cold at 100 C, 0.665 V  stopped, 48.08  stopped, 72.87  stopped, 2
   =========================  ==============  ==============  ==============

   Times are in ps.

   The one-shot with a held reset (attempt 7 under Straddled sets leave rclk
   part-way) completes the clock-path bench at tt with 0.3 fF (signoff run of
   2026-12-21) and at ff, 100 C, 0.665 V at both loads (signoff sim of the
   same day). The lanes at 0.3 fF and `make wire-loads` were not rerun on it.

Stopped clock path gave the sign-off no CPU figure
   Once clock_path ran at 0.3 fF in CI, its tt run stopped in the code-0
   patterns before it printed `cpu_s`, and `.ci/bench_times.py` failed the
   run for the missing figure. The bench now prints its CPU and wall time
   before it exits on a failure, so a stopped run still counts in the CPU
   sum while its rows fail.

Straddled sets leave rclk part-way (open at 0.3 fF)
   The straddle sweep of clock_path steps the next first edge in 0.5 ps
   across the release and counts a pair as partial when rclk or dclk leaves
   one rail band (below 20% or above 80% of vdd) and comes back without
   reaching the other. On the one-shot that precharged dyn until done fell,
   most pairs near the release were partial. A second edge that arrived
   during the precharge pulled rclk part-way down and back, and one caught
   just after the release did not let rclk fall below 20% first, so hardly
   any pair counted as a whole catch (3 of 16 at ff_cold with 0.3 fF, none
   elsewhere), and rclk rested between the bands for 26 to 50 ps at
   0.15 fF (CI run of 2026-12-21, before attempt 7).

   We tried a new one-shot whose reset is a pulse of fixed width from the
   rearm's rising edge, mostly three gate delays long, with no end taken
   from the node it resets. None of the variants both held the catch limit
   and resolved a straddled set in time. Attempts 1 to 3 and 5 were run
   through ``signoff sim signoff/dhotrio.toml clock_path`` on the schematic
   at tt, ss_hot, ss_cold and ff_cold, at 0.15 and 0.3 fF. Attempts 4 and 5
   were also run through a scratch deck of the one-shot alone, with its
   inputs and rearm driven by inverters and the next edge stepped in 0.5 ps
   across the release, which was not kept. None of these runs was recorded
   in `runs/`.

   - Attempt 1 gated every set stack through one 24-fin foot that the reset
     turns off, so a reset never fights a set, with the 1-fin keeper as the
     latch. ff_cold completed at both loads with no partial or stalled
     spacing and an edge spread of 1.22 ps (1.45 ps before), t_p unchanged.
     But the release came 8 ps later against the sampling edge
     (catch_to_sample -2.2 ps against -13.5 ps), and the other corners
     found no caught spacing in the sweep. At tt a straddled set left dyn at
     0.4 V and rclk at 0.16 V for 60 ps, because the 1-fin keeper is all
     that regenerates dyn.
   - Attempt 2 held rclk in a NAND latch with the reset
     (rclk = !(dyn & held_n), held_n = !(rclk & pre_n)) and dropped the
     foot. An open stack then fought the precharge within the short reset,
     rclk dipped only to 0.3 to 0.6 V, and the hold delay, which holds the
     rearm high while rclk is high, retried with rearm dips of about 4 ps
     that were too short to start another pulse. The code-0 patterns
     stopped at every corner. Taking the reset from the rearm's level
     instead put the release 14 ps after dclk at tt.
   - Attempt 3 put the foot back, pulled rclk down directly during the pulse
     and tried pulse widths of one and three gates. One gate was too short
     to reset rclk (it dipped to 0.63 V). Three gates of 2 fins put the
     release 17.5 ps after the rearm at tt, against 14 ps before. With
     3-fin gates t_p grew from 13.4 to 14.8 ps at tt and the catch limit
     moved from 13.8 ps ahead of the sampling edge to 5.3 ps. The straddle
     sweep still found 4 partial pairs and 1 stalled at tt, and rclk
     resting part-way for 27 ps.
   - Without the foot, with the NAND latch and no low keeper, t_p held
     (13.9 ps at tt) but the catch limit stayed 4.7 ps ahead of the
     sampling edge, and rclk rested part-way for 25 to 37 ps. Stronger
     keepers on dyn, a stronger latch on rclk, a Schmitt stage on dyn and a
     three-stage keeper loop (dyn, rclk, held_n, set) each either left
     straddled pairs partial for 18 to 51 ps or stopped normal sets. A
     Schmitt input added too much gate load to dyn for a set pulse to
     discharge it.
   - Attempt 4, run only in the scratch deck of the one-shot alone, moved the
     decision onto a small latch (s, sb, 2-fin devices) that dyn pushes
     through a 10-fin PMOS. Once s flips, a 6-fin keeper pulls dyn fully
     down, so a set no longer depends on how far its stack got, and during
     the reset a 20-fin pull-down holds rclk low whatever dyn does. At tt
     (0.15 fF) no pair of a sweep across the release was partial, rclk
     rested between the bands for at most 7.6 ps, and t_p was 13.5 ps
     against about 12.3 ps for the one-shot of the time in the same deck.
     At ss_hot with 0.3 fF three pairs were partial and rclk rested for up
     to 43 ps, and sets that reached the one-shot up to 16 ps before the
     release were still caught, up to 19 ps late. The short reset could not
     undo the latch while dyn was still low, because the push outweighed
     the latch's own reset, and the inverter that makes the reset's active
     high copy was too weak to follow the pulse. With the push cut during
     the reset, that inverter at 12 and 10 fins, and rclk's pull-up taken
     through a PMOS on sb, so that rclk rises only once the latch has
     decided, no pair was partial at tt or at ss_hot with 0.3 fF and rclk
     rested between the bands for at most 7.4 and 10.5 ps, but t_p grew to
     24 ps at tt, since the latch then sits in the set path. Without that
     PMOS, rclk follows dyn again and 3 to 4 pairs were partial.
   - Attempt 5 (not merged) keeps rclk one inverter from dyn and
     finishes a set from dyn itself: a skewed inverter of dyn (3-fin
     pull-up, 1-fin pull-down) drives a 5-fin pull-down on dyn that the
     reset cuts off, the stacks grow to 7 fins, and an 8-fin device holds
     rclk low for the reset pulse and one gate delay after it. In the
     scratch deck, with the rearm from an inverter, no pair of the sweep
     was partial at any corner or load, rclk rested between the bands for
     at most 8.4 ps, t_p was 0.4 to 0.8 ps shorter than the present
     one-shot's except at ss_hot (0.6 and 1.3 ps longer) and the release
     came 0.5 to 4.8 ps earlier. Edges that reached the one-shot up to
     12 ps before the rearm still left dyn and rclk resting for 15 to
     21 ps at ss_hot. In clock_path it stopped at code 0 at every corner
     and both loads. At tt a second toggle 46 ps after the first reached
     the one-shot during its 8 ps code-0 reset and was completed as a new
     cycle, so rclk was high again before the hold delay's rearm fell. The
     hold delay then retried the rearm with dips of about 2.5 ps, too short
     to start another pulse, and the next symbols got no clock. So
     the reset must outlast a second toggle of the same symbol at low
     codes and must restart on a retried rearm, not only on a clean rising
     edge. The one-shot of the time masked such a toggle because its
     precharge ended on dyn, later at code 0.

   - Attempt 6 (not merged) kept the core of attempt 5
     and took the reset from the rearm's level, pre_n = !(rearm | hold), so
     that the reset lasts while the hold delay holds rearm and starts again
     on any retry. With the hold delay's three-gate minimum rearm width in
     place the release came 28 ps after the rearm at tt and the next symbol
     was masked. With the trip made a plain NAND of ramp and rclk, rearm
     falls once rclk is low, the code-0 patterns completed at tt and
     ff_cold at both loads, and a second toggle of the same symbol at code 0
     is either masked or completed as a cycle of its own. But the release
     still came 23 ps after the rearm at tt (catch_to_sample -2.6 ps against
     -13.8), and a set cut by the release left dyn near 0.40 V for about
     15 ps. A DC sweep at tt showed why: the sense inverter of dyn tripped
     at 0.418 V, where rclk also leaves its low band (0.417 V).

     We then pulled rclk down from the reset (8 fins), widened rclk's
     pull-down to 8 fins (rclk leaves its low band at dyn 0.375 V), raised
     the sense trip to 0.45 V (12-fin and 2-fin sense inverter, Nfb 12
     fins) and doubled the trip's ramp device for an earlier rearm. With
     the catch sweep centred 4 ps ahead of the release, as the later catch
     needs, this met every straddle row at ss_hot and ss_cold at both loads
     (no partial or stalled pair, rclk between the bands for at most 5.9 to
     7.7 ps), and at tt rclk rested there for at most 6.1 ps. Three things
     stopped it. A set cut at the release still leaves dyn near the sense
     trip for 15 to 30 ps before it resolves, so caught symbols were sampled
     up to 33 ps late and the catch sweep counted one to three partial
     spacings at ss_hot and ss_cold at both loads (0 before at 0.15 fF). The set needs
     7 to 9 ps of overlap with the release, so the catch limit moved towards
     the sampling edge (catch_to_sample -5.8 ps at ss_cold against -11.4).
     And the larger devices on dyn, rclk and the ramp put the code-0 edge at
     55.2 ps at ss_cold (row 55, met before at 52.4) and 59.9 ps at ss_hot.
     Quadrupling the trip device and widening the release device moved
     catch_to_sample by 2 ps at ss_cold but put the code-0 edge at 57.4 ps.
     A 3-fin slvt keeper in place of the 1-fin one stopped normal sets at
     ss_cold.

     Two variants moved the decision onto a small latch that the sense
     inverter sets and the reset clears, driving Nfb. A NAND latch on dyn
     itself took t_p to 19.8 ps at tt with 0.3 fF. Behind the sense
     inverter, with 2- to 6-fin latch devices, the latch's input sat at
     its own trip while dyn rested near the sense trip, so the latch drifted
     for 15 ps before it regenerated, rclk rested between the bands for up
     to 12.8 ps, and caught symbols came up to 28 ps late.

     These runs were `signoff sim signoff/dhotrio.toml clock_path` on the
     schematic in scratch copies, each at 0.15 and 0.3 fF and at one to
     four of the corners, and none is recorded in `runs/`.

   - Attempt 7 is the one-shot now in the product. It keeps the core and
     the three-gate reset pulse of attempt 5, and changes three things. The
     hold delay's trip is a plain NAND of ramp and rclk, so rearm falls as
     soon as the reset has taken rclk down, and a second toggle of the same
     symbol that comes after the short code-0 reset is a cycle of its own
     instead of a set that rearm still covers. The reset lasts longer while
     any set pulse is in flight (busy, from each input's two stacks through
     an AOI22 and a NAND3), so the release never cuts a pulse part-way: a
     pulse that opened before the release is masked whole. And rclk is
     pulled down from the rearm itself (12 fins) beside the reset's 8 fins,
     so it reaches its low band before a set caught just after the release
     raises it again. On the way there, a reset that waited for busy in a
     latch of its own put the release 17 to 28 ps after the sampling edge;
     without the pull-down from the rearm, caught pairs at 0.15 fF left rclk
     above its low band; waiting for rclk to fall below 20% made the release
     so late that symbols were lost; and a stronger pre_n and reset loop
     lost symbols at tt and ss_cold. With the pull-down in, the catch sweep
     still counted one late catch at tt and ff_cold (9.3 ps late against
     8 ps), because the set was caught while the hold delay's early reset
     still emptied the ramp. A 4-fin Ndl_n, which ends that reset sooner,
     removed it. The figures of the sign-off run are in the README (The
     clock-path bench). What is left is rclk resting between the bands for
     more than 10 ps at 0.3 fF at tt and ss_hot, and a code-0 edge 2 to 3 ps
     later than before. In the one such case we traced (ss_cold at 0.3 fF,
     before the Ndl_n change) rclk rested while pre_n and reset sat near
     mid-supply for 14 ps, in the race between busy and the release that
     their loop decides.

     Three more things came with it. The release now follows about three
     quarters of each delay step (half before), so the model's training
     window at 0.3 fF ends lower and the setup margin there fell to 13.7 ps
     at ss_cold (row wire_setup_margin, 16.5 ps before), and at ss_cold the
     window at eq 1 came out one code longer than at eq 0, so the logic took
     eq 1, whose lane eye is 0.376 UI (0.417 at eq 0 before). An rvt
     pull-up in the trip, for an earlier rearm that would lift the window,
     left a partial spacing at ss_hot and ff_cold and was not kept. The
     comparator benches, which load the comparator with a one-shot, did not
     reach an operating point at ss_cold once the one-shot could rest set
     or armed, so they now enable it after the operating point and rearm it
     from rclk through two inverters. And the delay table stopped at ff_cold
     with "timestep too small" on rclk at 1.5 ps, so it runs at 1.2 ps.

   What the variants before attempt 7 share is the cause. When the release
   cuts a set pulse, the stack discharges dyn only part-way, and dyn is a
   large node (six stacks of 6 to 7 fins and a 12-fin output gate) whose
   keepers must stay weak so that a set can win. After the stack closes
   nothing drives dyn strongly, so it rests where it was left and every
   element that reads it sits at its own trip. Attempt 6 kept rclk clean
   while that lasted, but not the time it took. Attempt 7 does not let the
   release cut a pulse at all, so that only the race of a pulse opening just
   as the release comes is left to decide.

Reset loop undecided at 0.3 fF (rclk mid-level, open)
   At 0.3 fF a local net the straddle sweep finds rclk between its bands for
   11.3 ps at tt and 12.4 ps at ss_hot (row 10 ps), and at ss, -20 C with R
   and C at -15% one pair is partial. All three are the same race. The
   three-gate reset pulse ends before reset, a 3-fin inverter of pre_n
   driving 22 fins of gate, has passed 0.48 V, so the loop of pre_n and reset
   is not yet set. On a rising input busy follows in_t, the slow pass-gate
   copy of the input (20 to 25 ps ramps at 0.3 fF), and while busy is
   between the rails the 24-fin Npq_g and the 6-fin Npq_i are both part on,
   so pre_n follows busy's level and rests near 0.35 V with reset for 8 to
   20 ps. The half-open precharge holds dyn near the sense trip, so rclk
   either rises slowly or leaves its low band and falls back (the partial
   pair at the crossing, whose comparator edge came late).

   The attempts ran `signoff sim signoff/dhotrio.toml clock_path` on the
   schematic in scratch copies, at tt and ss_hot with 0.3 fF and at the
   crossing with 0.3 fF, and at other corners where a candidate held there.
   None is recorded in `runs/`.

   - A 16-fin Nreset (8 before) keeps rclk low through the undecided loop.
     It met ss_hot (9.3 ps), ss_cold (7.7 ps) and the crossing (7.7 ps, no
     partial pair), but at tt with 0.3 fF a spacing that was masked became
     a catch sampled more than 8 ps late (partial spacing), because the
     extra gate load on reset tips the loop towards the release. 12 fins
     left 11.0 ps at ss_hot and 12.5 ps at the crossing, 24 fins 15.8 ps at
     ss_hot, and a 16-fin Nreset with a 4-fin reset pull-up 10.4 ps at
     ss_hot with the catch limit one sweep step later at tt.
   - A stronger reset inverter (8 fins) with 12-fin busy pull-ups gave 7.1 ps
     at tt and 9.3 ps at the crossing, but the catch limit moved 0.5 to 2 ps
     later, and at ss_hot busy lingered after each set, so a held reset was
     released only through the 2-fin Npq_e after the rearm fell and every
     spacing of the catch sweep stalled.
   - A small latch beside pre_n, set by the pulse, hold or busy and gating
     Npq_h and Npq_j, left pre_n its own release path through busy, which
     sometimes rose before the latch decided to hold: one partial straddle
     pair at ss_hot, ss_cold and the crossing and two partial spacings at
     ff_cold with 0.3 fF. A second 8-fin Nreset on its own inverter of pre_n
     left 11.7 ps at ss_hot and put the code-0 edge 0.35 ps later.

   A scratch deck of the straddle pairs alone (not kept) tried further
   sizings of the loop, of busy's end and of the rearm chain. Each either
   masked or stalled every pair, or let Nfb finish a set on a dyn that the
   pulse had precharged only to 0.52 to 0.65 V after a caught set at tt,
   which is the second margin that limits every fix. A reset whose end is
   decided by a regenerating element, and a busy that does not follow the
   slow pass-gate copy, are what remains to try.

Late catch behind the early reset at ff, 100 C, 0.665 V (open)
   At this crossing the catch sweep counts one partial spacing at both
   loads: a next symbol caught just after the release is sampled 9.3 ps late
   (limit 8 ps). Traced at 0.15 fF, its rclk rises about 11 ps after y falls,
   while the hold delay's early reset still drains the ramp. The run latch
   therefore never ends, and the second ramp starts only when empty falls,
   27 ps after y and from about 0.06 V. empty reaches only 0.53 V, because
   the hold of y ends 2.4 ps after dclk_set rises, and its end waits on y
   climbing through the 3-fin Ny_pa as the ramp drains. Of the lateness,
   4.75 ps is the hold delay's and 3.5 ps the one-shot's, whose edge to rclk
   grows to 24 to 44 ps at the exact catch boundary.

   Three attempts, each run through `signoff sim signoff/dhotrio.toml
   clock_path` at the four corners and the crossing at both loads and
   through the delay bench at ss_hot and ff_cold (schematic, scratch
   copies, not recorded in `runs/`), cleared the late catch at the crossing
   and cost something elsewhere.

   - A 4-fin Nempty_n and 5-fin Nempty_p, which end the early reset sooner,
     left charge in the buses at ss_hot: codes after a 70 ps rclk low time
     came out up to 0.65 ps short and the largest step was 5.18 ps (row
     5 ps). The shift after a first edge 2 ps behind the previous dclk grew
     from -4.1 to -6.8 ps at ss_hot.
   - An slvt Nreset_early (16 fins, lvt before), which empties the ramp
     faster, leaked at ss_hot, where every code came out about 0.1 ps longer
     and the first code of each row 0.42 ps longer, so the largest step was
     5.08 ps. rclk also rested between the bands for 10.05 ps at the
     crossing with 0.3 fF.
   - An 8-fin slvt Nreset_early left the first caught pair at the crossing
     7.7 ps late against 8, one partial spacing at ss_cold with 0.15 fF, and
     rclk between the bands for 10.1 ps at ff_cold with 0.3 fF.

   The pairs at the boundary stay late or rest part-way because the
   one-shot itself is slow there (Reset loop undecided at 0.3 fF), so the
   mend needs both blocks.

Straddle windows cut a caught symbol's dclk
   In the attempt 6 runs at 0.3 fF most caught pairs of the straddle sweep
   were counted partial. Each pair's window ended at the next pair's input,
   and a caught second symbol's dclk (45 ps high at 0.3 fF) was still high
   there, so its last swing was unfinished. Ending the window at the next
   pair's first `edge` instead was not enough at ff_cold, where a caught
   dclk was still falling at that point. The sweep now finds the swings of
   rclk and dclk over the whole record and counts each in the window where
   it crosses the middle, or returns for a partial one (`pair_windows` in
   `benches/support.py`, tested in `tests/test_clock_path.py`). Offline, on
   the waveforms of the same runs, the attempt 6 run at tt with 0.3 fF went
   from 9 partial pairs of 16 to none, and the attempt 7 run at ff_cold with
   0.15 fF from 8 of 10 to none.

Sense trip on rclk's low-band exit (design review R36)
   The set completion (Nfb, turned on by the sense inverter's output held)
   makes a whole cycle only if held trips before rclk leaves its low band.
   Swept on copies of the two inverters, held crossed vdd/2 at dyn 0.418 V
   and rclk left 20% of vdd at 0.416 V at tt, 0.13 mV apart at ff_cold and
   5 mV the wrong way round at ff, 100 C, 0.665 V, against a sigma of
   8.7 mV (root-sum-square of each of the four devices shifted by its own
   15 mV / sqrt(nfin)); on five of ten mismatch seeds rclk left first even
   at tt. There is a ceiling too: after a reset, held must fall again before
   the release turns Nfb_b on, or Nfb finishes a set that no edge made.

   ``benches/trip_margin.py`` now measures both sides at every corner (rows
   trip_low_margin and trip_high_margin, 3 sigma, and trip_caught_partial
   and trip_seed_caught_partial, 0). The high side is taken from the balance
   of the loop (held, the keeper and Nfb with the reset released), which sits
   6 to 10 mV above the sense trip, against the lowest dyn at any release in
   a transient that steps the next edge across the release. The attempts
   below ran that bench, and where named ``signoff sim signoff/dhotrio.toml
   clock_path`` at tt, ss_hot, ss_cold and ff_cold with 0.15 and 0.3 fF, on
   the schematic in scratch copies; none is recorded in `runs/`. "First set"
   is the bench's input-to-rclk delay at ss_cold, 17.71 ps before, against
   which the code-0 edge had 0.43 ps left under its 55 ps row.

   - The output side first. A 6-fin Nout_n left 2.6 sigma at ff, 100 C,
     0.665 V for 1.1 ps more first set, an 8-fin one 5 sigma for 2.5 ps, an
     lvt Nout_p of 14 fins 3.8 sigma for 2.3 ps, and a 10-fin Nout_p with a
     5-fin Nout_n 2.6 sigma for 0.9 ps. Every one that reached 3 sigma cost
     the code-0 edge more than the row had left.
   - A 5-fin Nout_n with a 4-fin Nsense_p (3.2 sigma at the worst setting)
     gave a code-0 edge of 54.90 ps at ss_cold, but one partial spacing
     there (a catch at the boundary sampled more than 8 ps late,
     catch_to_sample -13.2 ps against -14.2), and on the seed with the
     highest balance at ff_cold Nfb finished sets that no edge made in 3 of
     14 pairs, with 69 mV (9.9 sigma) of static margin.
   - The sense trip higher. With a 5-fin Nsense_p and 5-fin Nout_n (trip
     0.454 V at ff_cold) or an rvt Nsense_n alone, the reset after a caught
     set left dyn at 0.51 to 0.53 V at ff_cold, held had not fallen when the
     release turned Nfb_b on, and Nfb pulled dyn back down: 3 of 14 pairs
     partial, with dyn 54 to 67 mV above the balance. A 6 or 8-fin Nfb, or
     a 2-fin keeper (which also slowed the first set by 9 ps), did the same. Enabling Nfb only after
     the rearm (a third stack device from an inverter of rearm) added load on
     dyn, and the reset then restored it only to 0.45 V at ff, 100 C, 0.665 V
     (0.3 sigma). 7-fin set stacks sped the first set by 1.5 ps but left dyn
     at 0.44 V after a reset and made sets at ff_cold. A 2-fin Nsense_n with an
     8-fin Nsense_p cut the sigma to 6.3 mV but cost 0.6 ps of first set,
     and up to 1.5 ps with the wider Nout_n it then needed.
   - The ceiling raised. Npre of 18 to 20 fins restores dyn 40 to 80 mV
     higher (0.52 to 0.57 to 0.60 V at ff_cold), and no seed tried made a
     set on its own after that, for about 0.07 ps of first set a fin. In
     clock_path: a 6-fin Nsense_p with a 20-fin Npre (4.4 sigma) left one
     partial spacing at ff_cold with 0.3 fF (a set overlapping the release
     by 4.2 ps, caught and sampled late), and without the wider Npre it left
     a partial straddle pair at ff_cold and catch_to_sample -13.9 ps against
     -16.6. A 5-fin Nsense_p, 20-fin Npre and 11-fin Nout_p (3.7 sigma) met
     every partial and stalled row but put the code-0 edge at 55.03 ps at
     ss_cold; with an 18 or 19-fin Npre the edge was 54.88 and 54.95 ps but
     rclk rested between its bands for 11.2 and 10.4 ps at ss_cold with
     0.3 fF (7.5 before). A 5-fin Nsense_p and 20-fin Npre alone gave 2.97
     sigma at ff, 100 C, 0.665 V and the partial spacing at ff_cold with
     0.3 fF again.

   The one-shot now has a 5-fin slvt Nsense_p with a 1-fin lvt Nsense_pl
   beside it, which trims the trip about 2 mV higher, and a 20-fin Npre; the
   output inverter is unchanged. The sense trip is 0.445 V at tt (0.409 V at
   ss_cold to 0.457 V at ff_cold), 25 to 32 mV above rclk's exit, 3.50 sigma
   at ff_cold, 3.59 at ff, 100 C, 0.665 V and 3.9 to 4.3 at tt, ss_hot and
   ss_cold, with a sigma of 7.2 to 7.5 mV; the worst of ten seeds keeps
   9.7 mV. The lowest dyn at a release is 0.529 V (ff, 100 C, 0.665 V) to
   0.598 V, 12.5 sigma or more above the balance, and no pair of the
   transient, nominal or on the worst seed, is partial at any setting. The
   R and C crossings give the figures of their corners, since only the stuck
   timer's resistor and capacitor scale in the one-shot. In clock_path the
   code-0 edge is 54.97 ps at ss_cold (row 55) and 60.27 ps at ss_hot
   (59.81 before), catch_to_sample moves by 0.13 ps at most, no spacing or
   straddle pair is partial or stalled at the four corners and both loads,
   and rclk's longest rest at 0.3 fF is 8.0 ps at tt (11.3 before), 11.1 ps
   at ss_hot (12.4), 9.0 ps at ss_cold (7.5) and 6.3 ps at ff_cold (7.0).
   At the three crossings it met what it met before, and the partial
   straddle pair at ss, -20 C with R and C at 0.85 and 0.3 fF is gone; the
   late catch at ff, 100 C, 0.665 V is still there at both loads. At 0.3 fF
   the trip margins are 3.50 sigma and 21.8 sigma at the worst corner. The
   lanes on this one-shot (signoff sim at each corner, not recorded)
   delivered all 127 symbols and met and missed the same rows as before,
   with catch margins of 21.7, 18.1, 18.5 and 23.0 ps at tt, ss_hot, ss_cold
   and ff_cold (21.9, 16.0, 18.9 and 23.2 before). At ss_hot the logic took
   eq 0 instead of eq 1, and the edge spread there is 10.0 ps (7.0). With
   the closed delay deck as well, the clean-clone CI run of 2026-12-21
   trained eq 1 at ss_hot again (code 11, catch margin 15.7 ps, edge spread
   6.7 ps, eye 0.364 UI).

   Three costs remain. The higher trip catches a set that overlaps the
   release by about a picosecond less, and such a catch resolves slowly:
   the straddle sweep's latest catch at ss_cold is sampled 14.3 ps late
   (4.5 before) and at 0.3 fF 10.8 ps (3.3). No row reads that figure, and
   the catch margin keeps the lane's next edges away from the boundary.
   rclk's longest rest at 0.15 fF rose to 9.1 ps at ss_hot (7.7 before).
   And the code-0 edge at ss_cold has 0.03 ps left under its row.

Delay table measured on an open rearm loop
   The delay deck drove rclk from a PWL inverter held high for 50 ps plus
   3.5 ps a code, and loaded the rearm with gates only. In the product the
   rearm takes rclk down (Nreset_a) as the ramp trips, but in the deck rclk
   was still high at every delay end. The rearm stayed high after each dclk,
   the retry marker was set (0.69 V at code 55 at ss_hot, against 0.05 V on
   the closed loop), and the time to the next rclk came from the deck's own
   schedule of 70 ps of rclk low, or 160 ps before a new row.

   On that deck the ss_hot steps of 1.37 and 4.68 ps are the two steps
   around code 56, the first code of row 7, and the 5.40 ps step at ss_hot
   with 0.3 fF is 55 to 56 as well. Against the closed loop (same bias
   reference in both decks) code 56 read 1.21 ps long and code 55 0.56 ps
   short at ss_hot (1.38 and 1.03 ps at 0.3 fF), and codes 40 and 48 show
   the same excess of about 1.1 ps. The rest of the difference drifts along
   the table, from -0.6 ps at code 0 to +1.4 ps in row 3 and -1.5 ps at
   code 63. We saved the hold delay's inner nodes for code 56 at ss_hot on
   both decks. At its rclk rise the ramp and every bus were empty to 2 mV
   and the column lines had settled on both, and its ramp matched to 1 mV for
   200 ps, so neither the row change nor a column line nor charge left in a
   bus made the step. On the open deck the ramp ran 1.7 to 2.3 ps ahead at
   codes 54, 55 and 57 and not at 56, with the ramp source's gate (bias_p) at
   0.2533 V there and 0.2526 V at code 56. On the closed loop bias_p starts
   every code at 0.2528 V. The open deck's steps thus carried the ramp's
   history under a schedule the product never runs, and we did not trace
   that history further. The table is now measured on the closed loop
   (README, The delay bench), where the steps 55 to 56 and 56 to 57 are 2.99
   and 3.65 ps at ss_hot, and 3.00 and 4.90 ps at 0.3 fF. Runs: the delay
   bench of e7e7c56 and of the closed loop at ss_hot at both loads, each
   `signoff sim signoff/dhotrio.toml delay`, and the same decks run again in
   ngspice with the inner nodes saved, schematic, not recorded in runs/.

Upper codes short after a 50 ps settle
   The first closed-loop deck gave every code 50 ps from its dclk to the
   next input toggle, and 140 ps before a new row. Against 100 and 250 ps,
   codes above 37 came out short, by up to 1.0 ps at code 62 (tt), with the
   last codes of each row worst. 80 ps left 0.11 ps. The codes in the middle
   of a row (x2 to x4) read 0.13 ps long at 50 ps against 120 ps, and 40 ps
   added only 0.05 ps more. The settle is now 40 ps for codes below 32,
   90 ps from 32 on and 110 ps for the first code of a row, which leaves each
   code within about 0.1 ps of a deck with 120, 160 and 300 ps (tt, trap at
   1.2 ps, the bench's deck run directly in ngspice, not recorded).

Stimulus delay lines cut the time step
   The settle times come from ideal T lines on a copy of the dclk count. With
   the default breakpoint control a quarter of the time points at tt fell
   below the largest step, and a deck with a 300 ps line stopped at 10.65 ns
   with "timestep too small" on vss#branch. With `rel=10`, as in the
   channel's line, both went away.

Closed loop at 1.2 ps cost a fifth more CPU
   The closed loop has 427 transistors against 297, and each Newton
   iteration cost 1.40 to 1.54 times as much when both decks ran side by
   side. At 1.2 ps its table took 13377 time points at tt against the open
   deck's 15930, so about a fifth more CPU. At 1.5 ps it takes about 10000
   points and 35000 iterations against 50899. Against 1.2 ps the table at
   every corner moves by 0.07 to 0.09 ps on average, by at most 0.16 ps a
   code and 0.15 ps a step (ff_cold). The offset shows only in the code-0
   figure, because the rows and the model take differences of the table. On
   the final deck at ss_hot with 0.3 fF, where the largest step is closest
   to its row, 1.2 ps gives 4.86 ps against 4.90 ps. 1.8 ps moved the steps
   by 0.14 ps at tt and was not taken. The 1.5 ps failure on the open deck
   (Delay table stopped at ff_cold with 1.5 ps steps) came from the
   inverter that held rclk high against the rearm, and the closed loop ran
   at 1.5 ps at all four corners at both loads.

Delay deck's bias reference ran the ramp fast
   The first clock_path runs with the table check read 1.16 ps at tt (1.09
   at 0.3 fF) and 1.56 ps at ss_hot, against 1 ps. The delay deck fed an
   ideal 20 uA into a 4-fin diode, with 1 MOhm from vdd, which put bias_n
   2.5 mV above bias_gen's with the same 20 uA bench current (0.3384 against
   0.3359 V at tt), and the ramp mirror drew 3.2% more current. The table's
   steps were short by that share, and by more at ss_hot. The deck now
   runs bias_gen from the bench current, as clock_path does, and the range
   at tt went from 175.8 to 181.0 ps.

Closed delay deck found no operating point at ss_cold
   The crossed-corner study (make crossed-corners) stopped the delay and
   clock_path benches at ss_cold with R and C at 0.85, both in the closed
   delay deck: ngspice gave "Timestep too small; initial timepoint: trouble
   with node count" after gmin and source stepping had failed. A .nodeset
   of bias_n let that crossing run, but the planted hold-delay fault then
   failed the same way at plain ss_cold, and a larger set of nodesets mended
   the fault and broke the crossing again. The operating point of bias_gen,
   one-shot and hold delay together has no robust start, and the dclk
   counter has no DC solution while dclk sits between its two gates. The
   deck now ramps the supply from 0 V with bias_gm started at its own
   operating point less vdd, as the clock-path bench does, holds the count
   at 0 until 10 ps before cdr_en rises, and raises cdr_en at 1.51 ns. At
   0.51 ns bias_n had not settled and the code-0 delay at ss_hot read 0.28
   ps long; at 1.51 ns every figure of the delay bench is within 0.07 ps of
   the operating-point deck at the four corners (signoff sim, 2026-12-21).
   The same run found that the PWL steps of the counter were printed with
   three significant figures, so that from count 10 on a step's two points
   could fall on one value; they are now printed with six, and the delay
   bench at tt gave the same figures with either.

Table check read an unsettled jump of the code
   After the supply ramp went into the delay deck, the table check at ss_hot
   with 0.3 fF moved from 0.16 to -0.81 ps, although every figure of the
   64-code table moved by less than 0.07 ps. The check runs the deck at code
   0 and then at the centre code (7 there), and that jump turns seven column
   lines around in one step, but the deck gave it the 40 ps settle of a step
   of one code. Code 7 read 67.73 ps on the ramped deck and 66.69 ps on the
   deck before, against 66.31 ps in the table. A jump of more than one code
   now takes the 110 ps settle of a new row, and code 7 reads 65.99 ps
   (66.12 ps with 300 ps). What remains is the delay's own dependence on the
   time since the last cycle, and the check reads 0.93 ps there (signoff
   sim of clock_path at ss_hot with 0.3 fF, 2026-12-21).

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

Wrong words after a late symbol
   The transistor lane at ss_hot with 0.3 fF on every local net delivered
   wrong words, although every `out` was sampled at least 19 ps from its
   transitions. Read from its waveforms against the states at `out` at each
   dclk rise, six of the 45 words checked were wrong. Each sat next to a dclk
   period of 92 to 94 ps (60 ps high, 32 to 34 ps low), which follows a
   symbol whose dclk came about 30 ps late. The good words' load edges were
   followed by periods of 99.6 ps or more. The late_symbol bench replays that timing at each
   phase of the divide-by-4 ring and gave two wrong words of four there.

   The samplers were not the cause. In the replay their outputs precharged
   within about 10 ps of dclk falling. The word register's load came too late. It ran
   from the ring flops through the NOR and the 2+2-fin load_n inverter into
   24 mux gates, and settled about 72 ps after the demux's buffered clock. A
   short period just after the load edge loaded the word twice, and one just
   before it missed the load.

   We now register load from ring state 01, decoded by a 2-fin NOR from a
   2+2-fin div_bn inverter, in a flop of twice the output drive with a
   4+4-fin load_n inverter behind it. Three other changes were tried and
   dropped:

   #. A load flop with only its output inverter at 4 fins, together with the
      second change, never raised load in a scratch run of the sampler_demux
      deck at ss_hot, where dclk is high for about 30 ps. The heavier
      inverter hangs on an output node that a 1-fin stack pulls down within
      that high phase, so the whole output stage is doubled instead.
   #. With the load registered, the next limit is the TSPC flops themselves.
      Their x node can rise, and their y node precharge, only while clk is
      low, and the demux's clock buffer cut a 22 ps dclk low phase to a 14 ps
      runt at clk_in, so the ring skipped a state. A 2-fin input stage and y
      precharge in every flop, with the clock buffer of the third item,
      passed a 22 ps low phase at ss_hot with 0.3 fF. Without that buffer and
      with the final load flop, the 48 fins it added to clk_in left only a
      0.57 V pulse there for the 30 ps dclk high time of the sampler_demux
      deck at ss_hot, and the ring stopped.
   #. A clock buffer skewed to keep clk_in's low phase (3+4 and 16+12 fins)
      passed a 22 ps low phase in a scratch run together with the change
      above. It was dropped untested on its own, because it shortens clk_in's
      high phase by as much and adds a fin to the dclk pin.

   With the registered load, late_symbol delivers every word at all four
   corners at 0.15 and 0.3 fF, and sampler_demux still delivers every symbol
   at tt and ss_hot. The table gives the shortest low phase that
   late_symbol_sweep still passes, with dclk high for 60 ps and 0.3 fF a
   local net (`signoff sim signoff/dhotrio.toml late_symbol_sweep --corner C
   --at cwire=0.3e-15`). The sweep bisects from 44 ps and stops within
   2.75 ps, so the next shorter low phase it tried failed. The old demux was
   run from a copy of the previous commit.

   ========  ===========  ==========
   Corner    Before (ps)  After (ps)
   ========  ===========  ==========
   ss_hot    38.5         27.5
   ss_cold   30.25        22.0
   tt        19.25        19.25
   ========  ===========  ==========

   The sweep was not run at ff_cold. At tt the load was never the limit.

   In a scratch run of the first registered-load version, words at a 22 ps
   low phase went wrong in the TSPC flops, as in the second item above. The
   final version was not probed at its own failing low phase.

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
   first state before the preamble (3 ns at first, 1 ns since the CPU cuts).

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

Lane at a 2 ps step
   We reran the CI's tt and ss_hot lane decks with a largest step of 2 ps.
   Both ran through with no symbol errors at about 12% less CPU, but the
   figures moved more than a step change should: setup and hold margins by
   0.5 to 0.75 ps, N by 0.8 to 0.9 ps, the eye by 0.007 UI, and the edge
   spread at ss_hot by 3.2 ps. The lane keeps 1.5 ps at every corner, so we
   did not rerun ff_cold at 2 ps.

Receiver timing (model)
-----------------------

No code passed the model's table at tt
   With the measured delay table and the recorded clock-path figures, no hold
   code passed at any eq setting, so training would always have ended in
   cal_fail. Peak distortion bounded each UI's contribution on its own and
   took the latest crossing of one worst history less the earliest first
   crossing of another, and N likewise. The clock is recovered from that same
   first crossing, so ISI common to a symbol's crossings was counted twice,
   giving L 51 and N 77 ps at eq 0 against 42.8 and 92.6 ps in the tt lane.
   Peak distortion now enumerates every legal history of five states and
   takes all three crossings from one sequence, which gives L 48.7 and N 91.7
   ps at eq 0 and opens codes 10 to 14. The catch limit still sets the last
   passing code.

N bound not strict under the far tail
   The UIs before the five enumerated states are bounded as a worst-case
   envelope. Taking both first crossings of N from the early envelope let the
   far tail move them together, so N came out 3 to 4 ps above the N without
   any far tail. The same comparator can toggle in both symbols, and then one
   far tail delays the first crossing and hastens the next. N now takes this
   symbol's first crossing from the late envelope, which gave 81.3 ps at eq 0
   and tt against 91.7 ps.

Window closed by the catch limit
   With the strict N and the clock path's catch limit 3 to 7 ps before the
   sampling edge, one code passed at tt (code 9 or 10) and none at ss_hot with
   the first-cut comparator. Training then ended in cal_fail, the ss_hot lane
   ran at the reset code 0 and found no sync word, and at ss_hot with the
   present comparator the one passing code gave a setup margin of 6.0 ps. The
   rearm latch now trips low on the ramp, so the release leads the sampling
   edge (clock path section), and the catch margin no longer loses the
   sampler's aperture, which the one-shot does not see. The release follows
   about half of each delay step, so the model moves the catch limit by the
   share measured between code 0 and the catch code, not by the whole step.

Supply-shift deck would not start at ss_cold
   The model bench measured the supply sensitivity with a second delay deck
   whose supply sat 10 mV low from the start, and at ss_cold that deck found
   no initial time point ("timestep too small" on rclk). The table and the
   shift now come from the one transient of the delay bench, whose supply
   steps down 10 mV after the table. A name clash had also set that step's
   edge to 10 ms while both decks existed.

Lane's L worse than its replay
   With the present comparator the tt lane trained at eq 1, code 9 gave L 49.0
   ps and N 88.5 ps, while the model's replay of the same burst gave L 44.4 ps
   and N 89.3 ps, a setup error of 60%. With the first-cut comparator the two
   agreed within 1 ps on L. The comparator's step records fit a linear CTLE
   to 0.7% and leave a residual of 4.3 ps over the steps. The comparator's
   delay falls with the CTLE output's slope, so the model now delays each
   crossing by a law fitted to the steps (offset plus factor over slope),
   which moved the ss_hot training one code later and lifted its setup
   margin from 13.5 to 16.1 ps. In the CI run the tt replay still has a setup
   margin 4.3 ps above the lane's, and the sampling edge moves 5 to 9 ps with
   the pattern, which the replay leaves out. Open (model_agreement).

Replay sampled every symbol at one edge
   The replay of the CI run's lanes missed model_agreement by 25.5, 41.9 and
   40.1% at tt, ss_hot and ss_cold. Traced symbol by symbol in the lane
   waveforms, the worst setup at every corner falls on two-toggle symbols
   (70, 7 and 119) that fall first and rise last. A rising `edge` reaches
   `out` about 3 ps later than a falling one (20.8 against 17.6 ps at tt in
   the code-0 clock-path run, about 21 against 18 ps in the lane), while the
   model took one mean data delay for both, so its L at `out` came out about
   2 ps short. At ss_hot, symbol 70's first edge came 4 ps after the previous
   dclk and was sampled 5.4 ps early, and every first edge within 10 ps of
   the previous dclk was sampled 4.6 to 5.4 ps early. Rising first edges
   were sampled 1 to 2 ps later than falling ones except at ss_hot. Two
   toggles close together do pull the edge early in the clock-path bench,
   but in the lanes the second toggle came 21 to 48 ps after the first,
   where it moved the edge by about 1 ps, so it did not set the margins.
   The replay, the training stream and (as a bound) the peak-distortion
   table now sample each symbol at its own edge from an edge law measured in
   the clock path's runs, with four recovery pairs added to the spacing
   sweep. Replayed offline against the same lanes this gives 11.3, 12.2 and
   11.2% at tt, ss_hot and ff_cold (6.0% before at ff_cold) and 45.1% at
   ss_cold, where the hold is set by something else (next note). What the
   law leaves of the lane's edge from the first `edge` is a steady 1.4 to
   1.8 ps (the lane later) and 0.3 to 1.0 ps rms, against 0.6 to 1.5 ps rms
   of the lane's edge itself. Lane bench runs trained on the new tables gave
   11.3% at tt, 14.5% at ss_hot (code 13) and 45.1% at ss_cold.

Slow single crossings early in the lane
   At ss_cold the lane's hold is 31.0 ps and the replay's 17.0 ps. The
   hold-critical symbols toggle one comparator whose CTLE output crosses at
   about 1 V/ns. At symbol 69, for example, ca reaches `edge` 12 ps earlier
   against its neighbours than the model puts it, which makes the model's N
   14 ps short. The step records give no sign of this (their slowest steps,
   at 1.1 V/ns, sit within 1.2 ps of the delay law), but the ss_cold CTLE
   fit has twice the residual of the other corners. We also tried a
   rise-to-fall skew at `edge` of 1.1 to 3.6 ps, which the clock-path decks
   show against the fitted CTLE, and it made every corner worse (11.3 to
   19.9% at tt), so it is not in the model.

CTLE fit pulled down by the pair's limit
   The cause of the note above was the CTLE fit. The comparator's pair
   limits on the larger steps (at ss_cold and eq 0 a 300 mV step peaks at
   161 mV where the linear fit gives 190 mV), while a -200 to -100 mV step
   overshoots to 31 mV against the fit's 14 mV. The linear fit splits the
   difference, so its peaking was 1.5 to 3.7 dB below comp_ac's (9.7 dB
   against 12.9 dB at ss_cold and eq 0) and the small inputs of slow single
   crossings crossed late in the model. Per crossing, the lane's `edge` came
   6.9 ps early on average on crossings under 1 V/ns at ss_cold (3.5 ps at
   tt). To check this on the transistors, we ran three comp_pair instances
   with bias_gen at ss_cold and eq 0 outside CI, driven with the model's pad
   waves of the PRBS7 burst at each wire's own level (526 CPU seconds). Their
   CTLE output was 3.8 to 3.9 mV rms from the linear fit of the same input,
   whose crossings under 1 V/ns came 12 to 16 ps late on average.
   The fit now goes on to a degenerated pair whose current limits, with
   the limit fitted beside the zero and poles on the same step records. Its
   residual is 0.5 to 1.7 mV rms and its small-signal peaking is within 0.3
   to 1.5 dB of comp_ac. On the burst run above it is 0.54 to 0.57 mV rms
   from the transistors, its crossings at 1 V/ns and faster are within 1.2
   ps of theirs, and a few slower ones still differ by up to 23 ps. The
   replay and training stream apply it after the pulse responses are summed. Replayed offline against the CI run's lanes
   this gives 12.5% at ss_cold (45.1% before), 14.3% at tt, 7.4% at ss_hot
   and 19.1% at ff_cold. Peak distortion takes the small-signal part, which
   lets a pair glitch at ss_cold eq 2 and 3 and ss_hot eq 3 in the
   every-history bound.

Coarser step in the comparator step decks
   A largest step of 1 ps in place of 0.5 ps cut the four step decks from
   33.5 to 19.6 CPU seconds at ff_cold and moved the delay law's offsets by
   0.04 to 0.1 ps. The ff_cold comparator residual rose from 3.97 to 4.03 ps,
   over its 4.0 ps budget, and the ss_hot training window gained a code.
   0.75 ps cost as much CPU as 1 ps and gave 4.01 ps. The decks keep 0.5 ps.

Coarser step in the channel pulse run
   A 1 ps step in the channel pulse run saved about 3 CPU seconds and moved
   the eq 0 training-stream L at tt by 0.6 ps, and eq 2's eye by 0.2 ps. The
   run keeps 0.5 ps.

Model read the margins low with doubled wire loads
   At 0.3 fF a local net the replay gave setup and catch up to 5.7 ps below
   the transistor lanes at ss_hot and ss_cold (model agreement 28.6% and
   catch agreement 30.5% at ss_cold), and at 0.15 fF the catch agreement
   missed at ss_hot (21.2%). The same symbol set the catch at ss_hot,
   ss_cold and ff_cold, a single falling toggle at 0.48 to 0.68 V/ns whose
   first edge the model put 5.6 to 5.9 ps late. Setup at ss_hot and ss_cold
   was set by a symbol whose comparator falls, rises and falls again within
   27 ps in the model, a glitch that the lane's comparator swallows. The
   cause was the delay law d0 + k/s, fitted to each eq on steps that cross
   at 4.6 to 15 V/ns and stretched to the lane's 0.4 to 2.3 V/ns. Its slope
   factor fell from 9.6 mV at eq 0 to zero at eq 3, so it was taking up fit
   error of the CTLE, not the comparator. The stages after the CTLE are now
   one pole fitted once a corner over the four eq settings on the measured
   CTLE output (3.3 to 8.0 ps), which swallows short glitches as the
   comparator does. Replayed offline on the lanes of the same day this gave
   11.1% and 18.8% at ss_cold with 0.3 fF and at most 16.1% and 14.6% at
   every corner at 0.15 fF, and the model bench at ss_cold with 0.3 fF gave
   setup 17.05 ps (13.69 before) and catch 15.11 ps. The trained setting
   moved at tt with 0.3 fF and at ss_hot, ss_cold and ff_cold with 0.15 fF,
   so those lanes were run again (README, Results). The comparator residual
   that the budget carries grew by 0.4 to 1.5 ps, because the old slope term
   had hidden fit error, and is above its 4 ps budget at ss_hot. Crossings
   under 1 V/ns still come 2.7 ps late on average against the transistors,
   and the lane samples 0.5 to 1.5 ps later after the first edge than the
   model, which is not traced.

Doubled wire loads
------------------

Lanes and block benches at 0.3 fF a local net
   ``make wire-loads`` ran every bench that carries a row at every corner
   with ``--at cwire=0.3e-15`` (records in runs/wire, the table in
   doc/wire_loads.rst). At 0.15 fF every lane delivered all 127 symbols. At
   0.3 fF the tt lane stopped in its clock path measurement at code 0, the
   way the crossed ff, 100 C corner stops (see Clock stopped at code 0 on
   doubled wire loads). The ss_hot lane trained at code 11 and sampled every
   `out` at least 19 ps from its transitions, but demux4 delivered seven
   wrong words of 46, each right after a dclk low phase of 32 to 33 ps that
   follows a symbol sampled about 30 ps late, so no sync word was found
   (mended, see Wrong words after a late symbol under Sampler and
   demultiplexer). The
   ff_cold lane gave 18 errors. There a first edge came 26 ps after the
   previous dclk rose, while dclk was still high, and gave no clock of its
   own, so the next symbol's clock came 220 ps later (not traced further).
   The ss_cold lane passed with an eye of 0.436 UI, and the ss_hot lane,
   rerun on the demux with its registered load, delivered every symbol.

   The block rows move as wire delay adds up. D reaches 28.1 ps at ss_hot
   and 26.1 ps at ss_cold against 25 ps, while ff_cold keeps 15 ps as its
   lower end, so no single set of split loads holds 15 to 25 ps over both
   loads. The code-0 edge grows by 5 to 6 ps at the slow corners (57.7 ps at
   ss_cold against 55 ps). The catch margin falls to 13.5 ps in the ss_hot
   lane and to 10.5 and 13.2 ps in the model at ss_hot and ss_cold. None of
   these is mended yet. The one-shot attempts are under Clock path.

   The study was run again on 2026-12-21 with the one-shot with a held reset
   and the comparator modelled as a pole behind its CTLE. Every lane at
   0.3 fF delivered all 127 symbols, the tt lane's clock path completed at
   code 0, and the ff_cold lane, trained at eq 3 in place of eq 2, had a
   clock for every symbol. D is 27.4 ps at ss_hot and 25.5 ps at ss_cold, and
   the code-0 edge 60.2 ps at ss_cold. The hold delay's largest step at
   ss_hot with 0.3 fF grew from 4.76 to 5.40 ps (row 5 ps, met at 0.15 fF
   with 4.68 ps). It came with the hold-delay changes for the held reset (the
   plain NAND trip, the 4-fin Ndl_n) and the delay table's 1.2 ps step, and
   was traced later to the open delay deck (Delay table measured on an open
   rearm loop).

Logic (rtl/ and its bench)
--------------------------

First burst after training lost
   lock rose on the refclk edge that entered the active state, two cycles
   before cdr_en. A host that starts its burst on lock sent the preamble and
   sync word while the clock path was still held, and the bench's first burst
   after training gave no word. lock now rises on the same edge as cdr_en.

Long first gap and a code change with the clock path running
   The bench's control-timing monitor found two faults. A retrain from the
   active state held cdr_en low for three cycles at the first code, because
   the sequencer dropped it for the cycle before the calibration started. At
   the end of a failed training hold_code went back to the trained code one
   cycle before cdr_en fell. cdr_en now keeps its level until the first
   setting, and the sweep keeps hold_code and eq until cdr_en is low.

Centre taken before the last code was counted
   At the end of the sweep the run at code 63 of eq 3 was still being
   written when the centre was worked out from the best run. A separate
   state now takes the centre one cycle after the last result. This was found
   by reading the code before the first simulation.

Bench too slow for its CPU budget
   The first bench took more than 12 CPU minutes in Icarus, where it had to
   fit in 2 minutes with Verilator and Yosys. Icarus cost about 1 us for every
   statement, and the model stepped once a symbol while the aligner and
   checker looped over unpacked arrays at 2 GHz. The model now works a demux
   group at a time from states that the signalling model computes, the
   history is a packed vector whose windows are plain slices, the decoder is
   a constant table, and the per-group work sits inside the clocked
   processes. One training fell from 45 to 3.5 CPU seconds.

Chance pass never passed
   The model counts visits to a setting so that one setting can pass its
   sweep visit and fail the final check. The count carried over from earlier
   cases on other tables, so the setting failed in the sweep too. The count
   now starts afresh whenever the bench selects a table. Moving the count into
   two processes of its own later failed the same case in Verilator alone,
   where both wrote one array, so the count stays in the model's main loop.

Sweep gap rule counted across an idle
   The trim cases go idle in a sweep step, where cdr_en is already low, and
   then wake into a new training. The control-timing monitor took the whole
   gap, through idle, wake and the next trim phase, for one sweep gap and
   flagged it at 71 cycles, although the logic was right. The monitor now
   drops the sweep-gap rule for any gap in which bias_en falls.

Check name with a minus sign
   The first full run of the bench with the trim cases stopped, because a
   check named after a trip of -1 held a minus sign, and ``tb/logic.py``
   refuses any line it does not parse. The trip sets are now named by their
   index.

Training hung at the longest settling wait
   With SETTLE_WAIT at 0xFFFE or 0xFFFF the calibration was still settling
   after 200,000 refclk cycles, with no cal_fail. The 16-bit timer was
   compared with SETTLE_WAIT + 2 in 17 bits, so it wrapped before it reached
   the limit. The calibration's timer is now 17 bits wide, and every wait
   register is run at 0xFFFF in the bench.

Errored words delivered as clean
   A symbol with a code error came out as 00 inside a word with word_valid
   high, and nothing told the consumer. The aligner had the error flags but
   used them only for the sync and length words. A word_error output now
   comes with word_valid for any word that holds an errored symbol.

Words per code changed under the checker
   WORDS_PER_CODE went raw from the register into the checker on the word
   clock and could be written while a sweep ran, so a write could cross in
   the middle of a count. The checker now reads a copy that is taken when a
   training starts, and a write counts from the next training on.

Retrain request lost
   The request was a one-cycle pulse that the sequencer read only in active
   and failed. Written with run from off or during the bias wait, it was
   lost, and with the trained flag set the wake reused the old setting. The
   request is now held until a training starts, and one written during a
   training starts another once it ends.

Clock path on a dead bias at idle
   bias_en and term_en followed the next state and cdr_en and the word-path
   clear the present one, so on the way to idle the bias went off one cycle
   (10 ns) before the clock path stopped. cdr_en and the clear now fall on
   the first edge that sees run low, and bias_en and term_en one cycle later.
   The bench's cal rule took a fall of cal with bias_en still high for a
   finished trim phase and then flagged every idle in the trim phase, so it
   now looks at run instead.

Stale window after a sweep with no window
   After a retrain that found no window, WINDOW and WINDOW_EQ still showed
   edges left from the training before, because the best run was not cleared
   when a training started. Both are now cleared at the start and written
   only when a window is found.

Logic flow
----------

Error count too slow for a symbol period
   The PRBS7 checker added two population counts (32 wrong bits and 16 code
   errors) to its 16-bit error count within one sym_clk period, about 1.9 ns
   of logic at the slow corner against 500 ps. Every checker register loads
   only on boundary, but the count read the aligner's history, which moves
   every period, so the path was a true single-cycle one. The checker now
   takes each word into a register at one boundary and checks it at the
   next, and the SDC gives the paths inside it four periods. ``python3
   tb/logic.py`` passed with 0 failures after the change.

Word path too slow on RVT cells
   With RVT cells, at the slow corner (SS, 0.63 V, 100 C) and before
   placement, the aligner's remaining count missed 500 ps by about 420 ps,
   and the checker's word count and the symbol decoder by up to 360 and 155
   ps. The kit's full-adder cells built the counters as ripple chains. With
   SLVT cells and the adders left to ABC only the remaining count missed, by
   12 ps, behind the fan-out of the aligner's offset register. The offset
   changes only while hunting and is read only at the end of a word, so the
   SDC gives paths from it four periods, and the routed block meets setup by
   18 ps.

Two thresholds stopped the placer
   With cells of two thresholds (LVT and SLVT) the timing-driven global
   placement aborted inside the timer (sta::RequiredCmp, called from the
   rebuffering of the resizer). The flow uses SLVT cells alone.

Word count missed the crossing bound
   The word count of a check went from its refclk register through the
   checker's increment and compare to done in 570 ps, against the 500 ps
   bound of the crossings, and missed setup by 70 ps. The count is frozen
   from the start of a training, long before the checker reads it, so it
   now has a bound of one word (2 ns).

Flow bench over its CPU budget (open)
   The flow bench took 931 CPU seconds against the 8 minutes planned, and
   detailed routing alone took 9.9 minutes of it. Placement densities of
   0.40 and 0.70, the top routing layer at M5 and one tie cell for all the
   flops moved the router's time by 12% at most. Not mended.
