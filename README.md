# dhotrio

dhotrio is receiver IP for the LED-on-silicon backplane of AR glasses. It
receives one three-wire trio in the style of C-PHY at 8 GSym/s, 2 bits a
symbol (16 Gb/s), over a three-drop flex cable, and delivers 16-symbol words.
The data path is hand-written SPICE on the ASAP7 predictive FinFET models at
0.7 V, clocked at full rate from the data itself: the first comparator edge of
every symbol fires a one-shot, and a coded hold delay places the sampling edge
inside the symbol. The hold code is what the logic trains.

```
 pad_a ─┬──────────────┐                 out/outb (late, +D)
 pad_b ─┼── term_star  ├─ comp A−B ─┬──────────────────────────► sampler_sa ─┐
 pad_c ─┘  (term_en)   ├─ comp B−C ─┼──────────────────────────► sampler_sa ─┼─ demux4 ─► sym[11:0], sym_clk
                       └─ comp C−A ─┤ edge (early)              ► sampler_sa ─┘
                                    └─► edge_oneshot ─rclk─► hold_delay ─dclk─► samplers, demux4
                                              ▲──────── rearm ◄───┘
 ibias ─► bias_gen ─► bias_n, bias_gm to comparators and delay (bias_en)
```

## Results

All figures below come from the schematic (hand-written SPICE, no layout
extracted), except those marked as the model's. The lane and model figures
were printed by the clean-clone run of `.ci/run` on 2026-12-21 on the
one-shot with the raised sense trip and the closed delay deck (`signoff run
signoff/dhotrio.toml`), recorded under `runs/lane.C.txt` and
`runs/model.C.txt`. A lane run sends 127 PRBS7 payload symbols, 254 bits, so
it proves the lane carries data; it proves no low error rate.

The trained lane at every corner. Code and eq are the ones the logic found on
the model (lock 1 at every corner); setup, hold and catch margins are the worst
over the 127 symbols; the edge spread is the range of the sampling edge from
each symbol's first `edge`; the model columns are the model's replay of the
same burst at the same setting, and the agreement is the larger relative
difference of setup and hold (row model_agreement, at most 20%):

| Corner | errors / symbols | eye (UI) | setup (ps) | hold (ps) | catch (ps) | edge spread (ps) | L (ps) | N (ps) | code, eq | lock | model setup / hold (ps) | agreement (%) | energy (pJ/bit) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 127 | 0.380 | 21.9 | 25.8 | 21.7 | 6.8 | 44.5 | 92.0 | 13, 1 | 1 | 21.4 / 24.1 | 6.3 | 0.0862 | 10.8 |
| ss_hot | 0 / 127 | 0.364 | 19.5 | 23.8 | 15.7 | 6.7 | 44.0 | 89.5 | 11, 1 | 1 | 20.8 / 23.3 | 6.7 | 0.0765 | 10.6 |
| ss_cold | 0 / 127 | 0.417 | 20.9 | 29.7 | 21.1 | 5.1 | 43.6 | 95.8 | 11, 0 | 1 | 20.1 / 27.5 | 7.4 | 0.0580 | 10.7 |
| ff_cold | 0 / 127 | 0.360 | 22.6 | 23.5 | 23.5 | 6.2 | 44.2 | 89.2 | 14, 2 | 1 | 21.9 / 23.8 | 3.4 | 0.1084 | 10.8 |

Against the specification's rows: 0 errors over 127 symbols at every corner
(prbs_typical, prbs_corners, prbs_symbols), setup and hold at least 15 ps at
both slow corners (met), energy at most 1.0 pJ/bit at tt (met), and the
model's agreement within 20% at every corner (met). The eye row (at least
0.40 UI at ss_hot and ss_cold) is met at ss_cold and missed at ss_hot, and
stays on `signoff/pending` with the lane's edge spread (row edge_spread,
1.5 ps) and the comparator and clock-path rows below. With the comparator
modelled as a pole, the model's training window at ss_hot is one code longer
at eq 1 than at eq 0 (codes 6 to 16 against 7 to 16), so the logic takes
eq 1, whose eye the transistors make narrower; at eq 0 and code 12 the same
corner gave 0.383 UI before the change. At ss_cold it now takes eq 0, and the
eye is 0.417 UI (0.376 UI at eq 1 before) (design review R31).

The model's catch margin against the lane's (row catch_agreement, at most
20%), from the same replay of each lane's burst:

| Corner | lane catch (ps) | model catch (ps) | agreement (%) |
|---|---|---|---|
| tt | 21.73 | 19.99 | 8.0 |
| ss_hot | 15.74 | 14.70 | 6.6 |
| ss_cold | 21.10 | 18.55 | 12.1 |
| ff_cold | 23.47 | 23.02 | 1.9 |

The row is met at every corner. Before, the model read the catch margin 2.9
to 3.4 ps lower than the lanes at the slow corners (21.2% at ss_hot), and the
lane's trace put the model's closest next first edge after symbol 147, a
single toggle that crosses at 0.5 to 0.7 V/ns at the CTLE output, 3 to 7 ps
too close. The comparator's delay law had been fitted on steps that cross at
4.6 to 15 V/ns. The stages after the CTLE are now one pole, fitted on the
step records of every eq at once, which also swallows short glitches through
zero as the comparator does (`doc/model.rst`, Sampling edge and margins;
`doc/failures.rst`, Model read the margins low with doubled wire loads).

The model at every corner (model bench in the same run). L and N count from
each symbol's first transition; "every history" is peak distortion over every
legal sequence of five states with the older UIs bounded, and the training
stream is the unframed PRBS7 stream that the logic trains on, which sets the
pass table (see `doc/model.rst`):

| Corner | eq | L / N every history (ps) | worst-case window (codes) | L / N training stream (ps) | training window | 
|---|---|---|---|---|---|
| tt | 0 | 49.2 / 81.2 | 4 | 150.7 / 87.8 | none |
| tt | 1 | 48.4 / 82.0 | 4 | 43.1 / 90.2 | 8 to 19 |
| tt | 2 | 48.9 / 80.5 | 4 | 41.8 / 88.7 | 8 to 18 |
| tt | 3 | 50.7 / 77.4 | 1 | 41.9 / 85.3 | 8 to 17 |
| ss_hot | 0 | 48.3 / 82.3 | 2 | 42.8 / 90.5 | 7 to 16 |
| ss_hot | 1 | 48.7 / 80.7 | 2 | 41.6 / 88.7 | 6 to 16 |
| ss_hot | 2 | 51.0 / 76.2 | 0 | 43.2 / 83.7 | 7 to 13 |
| ss_hot | 3 | 53.2 / 72.4 | 0 | 45.1 / 80.3 | 8 to 11 |
| ss_cold | 0 | 48.4 / 82.5 | 2 | 42.8 / 91.5 | 8 to 16 |
| ss_cold | 1 | 49.1 / 80.3 | 1 | 41.1 / 88.7 | 7 to 15 |
| ss_cold | 2 | 52.9 / 74.9 | 0 | 42.3 / 83.3 | 8 to 13 |
| ss_cold | 3 | glitch | 0 | 44.7 / 79.8 | 8 to 12 |
| ff_cold | 0 | 49.4 / 80.0 | 4 | 153.9 / 84.9 | none |
| ff_cold | 1 | 49.1 / 81.1 | 5 | 158.1 / 87.1 | none |
| ff_cold | 2 | 48.7 / 81.8 | 5 | 43.9 / 89.3 | 9 to 21 |
| ff_cold | 3 | 48.3 / 81.9 | 6 | 42.7 / 91.0 | 8 to 21 |

The error-rate estimate at the trained setting (model, 0.5 ps rms random
jitter and 1.5 mV rms input noise on every edge, averaged over the enumerated
histories) is 1e-6.4 at tt, 1e-5.2 at ss_hot, 1e-6.5 at ss_cold and 1e-8.2
at ff_cold, far from the stretch row's 1e-12. "glitch" marks an eq at which peak
distortion lets a pair that keeps its bit cross zero in some history, so no
code passes in the every-history table there; a training-stream L above a UI
marks such a glitch in the stream itself.

The training trace at ss_hot, drawn by `make training-plot CORNER=ss_hot` from
that run's model bench (errors the logic counted at each code and eq, on the
model's pass table):

![Training at ss_hot](doc/img/training_ss_hot.png)

The recovered-edge eyes of the tt and ss_hot lanes of the same run, drawn by
`benches/eye_plot.py` from their waveforms:

![Recovered-edge eye at tt](doc/img/eye_tt.png)

![Recovered-edge eye at ss_hot](doc/img/eye_ss_hot.png)

The block benches at tt. comp_ac, comp_dc, comp_ramp, delay and clock_path
ran in the same CI run and are recorded at every corner (`runs/BENCH.C.txt`),
where rows of the project's own hold them. hold_code_steps, term and
sampler_demux are from `make hold-code-steps` and `make benches` (each
`signoff sim signoff/dhotrio.toml BENCH --corner tt`, `runs/BENCH.tt.txt`);
hold_code_steps ran on the comparator before it had its own data inverter and
was not run again.

| Bench | Figures at tt |
|---|---|
| comp_ac (R13, R16, R22) | CTLE peaking 12.66, 12.53, 12.47, 12.41 dB and zero 2.85, 2.12, 1.69, 1.41 GHz at eq 0 to 3; pole to tia1 37 GHz; every comp_ac row met at all four corners |
| comp_dc (R14) | no wrong output over every legal pair of wire levels at all four corners; smallest Vds - Vdsat 45 mV at tt and 30 mV at ss_hot (level-shift pair) |
| comp_ramp (R5, R15), loaded by an edge_oneshot rearmed from rclk through two inverters and a sampler_sa | data delay D 18.4 to 19.5 ps (15.2 at ff_cold to 24.0 at ss_hot); spread after the CTLE crossing 4.42 ps over 1.5 to 8 mV/ps and 30 to 150 mV, 3.45 ps at ff_cold, 5.09 ps at ss_cold and 6.79 ps at ss_hot; 0.35 mW a comparator with its one-shot load |
| delay | range 177 ps over 64 codes, largest step 3.32 ps, monotonic, 0.23 ps shift for 10 mV of supply, trapezoidal at 1.2 ps, 2.6 CPU minutes |
| clock_path (R2, R19, R23, R26), comp_pair drivers | code-0 edge 50.0 ps after the comparator's early `edge` output; at code 13 the sampling edge is 85.4 ps, the rearm release 78.5 ps, a next first edge 70.0 ps later still caught and 68.6 ps masked; edge spread 3.0 ps over the input patterns (4.9 ps at ss_hot); code-0 edge 59.8 ps at ss_hot; straddle sweep with no partial or stalled pair; 3.1 CPU minutes |
| hold_code_steps (R1) | dclk toggled in every 4-UI window over codes 1, 4, 6, 10, 63, 1 (0 stopped windows) |
| term | leg resistance 49.4 to 50.9 Ohm |
| sampler_demux | 0 wrong symbols of 180 |
| late_symbol (rows late_symbol_words, wire_late_symbol_words) | 0 wrong words of 4 at every corner, at 0.15 and 0.3 fF, when a symbol 30 ps late is followed by a 92 ps dclk period; the demux before the registered load gave 2 wrong at ss_hot with 0.3 fF (doc/failures.rst) |

The start-up bench at the slow corners, in the same CI run
(`runs/startup.C.txt`), against the bias_startup row (at most 5 ns at ss_hot
and ss_cold) and the plan's 3 ns budget:

| Corner | valid_ns (worse of two states) | bias_gm_settle_ns | CPU (s) |
|---|---|---|---|
| ss_hot | 0.547 | 3.855 | 22.2 |
| ss_cold | 0.501 | 3.121 | 22.7 |

The logic (`rtl/`) is placed and routed on ASAP7 by the OpenROAD flow with
`make flow` (Logic flow, in `doc/`). On the routed layout of the run of
2026-12-21 it meets setup by 18.4 ps at the slow corner and hold by 7.7 ps at
the fast corner with a 5% derate, with no routing, DRC or timing violation, in
5480 cells and 641 um2. The bench took 931 CPU s, against the 8 minutes
planned.

The bench channel's loss, from `make channel-plot`:

![Channel loss](doc/img/channel_loss.png)

## The lane bench

`benches/lane.py` is the lane of the specification's PRBS rows, and it
trains itself as the product does, except that the logic trains on the model
rather than on the transistors, because a sweep of 256 settings would cost
about a hundred lanes. At its corner the bench runs these stages, printing a
line as each starts:

1. Measures the blocks it needs: the comparator's step responses (100, 200
   and 300 mV both ways, every eq), the hold delay's 64-code table with its
   shift for a 10 mV supply step (one transient), and the clock path driven
   by three comparators at code 0 and in one spacing sweep (code-0 edge,
   data delay, rearm release and catch limit).
2. Builds the channel's three pair pulse responses with the drops and runs
   the model (`doc/model.rst`): the CTLE fitted to the steps, the PRBS7
   training stream and peak distortion per eq, the budget terms, and the
   pass table (pass, fail or stall for every eq and code).
3. Runs the real logic (`rtl/`) in Icarus with a bench model of the front
   end that serves the training stream according to that table
   (`tb/training.py`), and reads back the trained code, eq and lock.
4. Runs one transistor lane at that code and eq, compares the payload, and
   measures eye, margins, catch margin, the spread of the sampling edge and
   energy. The model replays the lane's exact burst at the same setting for
   the agreement rows: setup and hold (model_agreement) and the catch margin
   (catch_agreement, at most 20% at every corner). For the catch margin the
   lane also prints a trace, symbol by symbol, of the next first edge at
   `edge` as the lane and the model place it: the symbol that sets each
   side's minimum, the mean and range of the model's difference over the
   payload, and the three symbols where the model falls furthest short.

The `model` bench (`benches/model_bench.py`) stops after stage 3 and prints
the model's figures: L and N per eq over every history and over the training
stream, the windows, the trained setting and the error-rate estimate.

The transmitter sends a preamble, the sync word, a length word, 127 PRBS7
symbols (254 bits, padded to whole words), the end word and 32 flush symbols
through the bench channel (`benches/channel.sp`: three 50 Ohm legs with 20 ps
edges, 120 mm of coupled flex with drops at 96, 108 and 120 mm, 150 fF pads,
the supply package). The receiver terminates at the far drop. The bench reads
demux4's words at each sym_clk falling edge, finds the sync word, and compares
exactly the 127 payload symbols with those sent. Eye, margins and energy follow
the definitions in `model/measure.py`: crossings at vdd/2 at the comparators'
`out` nets, the eye as the recovered-edge window min N - max L, and the energy
as the charge from the board supply over the payload times vdd per bit.

The lane skips ngspice's operating point and ramps the board supply from 0 V,
because the operating point of the whole lane does not converge; 1 ns of the
first state follows before the preamble, and the bias has settled before the
payload, which starts three words later. Its largest time step is 1.5 ps: at
2 ps the run at ff_cold stopped with "timestep too small" (doc/failures.rst).
The step moves the figures a little: at tt the eye was 0.402 UI with 2 ps
steps and is 0.398 UI with 1.5 ps steps, over the same 127 symbols.

## The startup bench

`benches/startup.py` starts the bias from its dead state and times how long
the comparators take to give valid outputs. The deck holds bias_gen and three
comp_pair instances wired as in `rx_afe`, each comparator loaded by an
edge_oneshot input gate and a sampler's input pair, with hold_delay's ramp
mirror on bias_n. The 20 uA bench current flows from the start and the pads
sit at one legal state through 50 Ohm. The operating point is taken with
bias_en low, so the run begins with bias_gm held at vdd, and the bench fails if
it does not. bias_en then rises with a 20 ps edge through 1 kOhm.

valid_ns runs from bias_en crossing vdd/2 to the last time any comparator's
`edge`, `out` or `outb` enters, and then stays within 10% of vdd of, the rail
that its input sign calls for. bias_gm_settle_ns runs to the time bias_gm stays
within 5 mV of its final value. Each must then hold for at least 2 ns before
the run ends 8 ns after the enable, or the bench exits non-zero. Two states
are run (A-B at +200 mV and at -200 mV), so every output reaches both rails,
and the worse of the two is printed. The bench probes only the ports of
bias_gen and comp_pair, so it does not depend on their inner sizes.

## The clock-path bench

`benches/clock_path.py` drives edge_oneshot and hold_delay from three
comp_pair comparators, loaded by the three samplers and demux4's clock input.
At code 0 it sends every first edge, rising and falling, alone and with a
second toggle 0, 20 and 40 ps later (code-0 edge, its spread, t_p, the set
pulse width, the data delay). At the code nearest an 85 ps sampling edge it
then sends symbol pairs whose second first edge steps in 1.5 ps across the
catch limit (caught, masked, partial or stalled spacings) and four pairs that
follow the previous dclk closely, which give the edge law that the model uses.
It also checks the hold delay's table against its own sampling edges (The
delay bench).

A third transient is the straddle sweep. It steps the second first edge in
0.5 ps from 1.5 ps below the last masked spacing to 1.5 ps past the first
caught one, so that its set pulse ends at every point around the one-shot's
release. The bench reads rclk and dclk over the whole record against two
bands, below 20% and above 80% of vdd, and counts each swing in the window
of the pair where it crosses the middle, each window running from one
pair's first `edge` to the next pair's. A pair is masked when each gives one
whole swing from band to band and back, caught when each gives two, stalled
when rclk is still set as the next pair begins, and partial otherwise, for
example when rclk leaves a band and comes back without reaching the other
one. The bench prints each pair's outcome (with the lateness of a caught
sample against the centred sampling edge), the counts, and the longest time
rclk rests between the bands anywhere in the sweep (`model/measure.py`,
`swings` and `longest_between`, tested in `tests/test_swings.py`). Rows of
the project's own hold no partial or stalled pair and at most 10 ps between
the bands at every corner, at 0.15 fF and, as the wire_ rows, at 0.3 fF.

The one-shot resets with a pulse of three gate delays from the rising edge
of rearm, and holds the reset longer only while one of its six set stacks
is open, so the release never cuts a set pulse part-way (design review,
One-shot with a held reset). The hold delay's rearm is a plain NAND of ramp
and rclk and ends once rclk is low. Because the reset is held through a
pulse in flight, the bench reads the release only where the next first edge
comes after it, on the single toggles at code 0 and on the first symbol of
each recovery pair.

The clock-path bench with this one-shot, in the clean-clone CI run of
2026-12-21 (`signoff run signoff/dhotrio.toml`, schematic,
`runs/clock_path.C.txt`; the doubled-load study's runs at 0.3 fF,
`runs/wire/clock_path.C_double_wire.txt`, gave the same figures). Every
sweep has 10 pairs. The last three columns are the catch sweep's own partial
and stalled spacings (rows clock_partial_spacings and clock_stalled_spacings),
its catch limit against the sampling edge, and the code-0 edge:

| Corner, load | partial | stalled | caught | rclk between the bands (ps) | latest catch (ps late) | catch sweep partial / stalled | catch limit to sampling edge (ps) | code-0 edge (ps) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 0 | 0 | 7 | 6.67 | 7.27 | 0 / 0 | -15.44 | 49.96 |
| ss_hot, 0.15 fF | 0 | 0 | 5 | 7.70 | 5.53 | 0 / 0 | -16.68 | 59.81 |
| ss_cold, 0.15 fF | 0 | 0 | 5 | 7.13 | 4.49 | 0 / 0 | -14.18 | 54.57 |
| ff_cold, 0.15 fF | 0 | 0 | 6 | 6.88 | 8.10 | 0 / 0 | -16.59 | 44.93 |
| tt, 0.3 fF | 0 | 0 | 7 | **11.26** | 8.34 | 0 / 0 | -15.30 | 54.62 |
| ss_hot, 0.3 fF | 0 | 0 | 7 | **12.37** | 15.31 | 0 / 0 | -14.54 | 66.24 |
| ss_cold, 0.3 fF | 0 | 0 | 7 | 7.50 | 3.33 | 0 / 0 | -12.12 | 60.17 |
| ff_cold, 0.3 fF | 0 | 0 | 9 | 6.96 | 9.84 | 0 / 0 | -15.59 | 48.55 |

Figures in bold miss the row wire_clock_rclk_mid_level (at most 10 ps),
which stays on `signoff/pending`. The bench took 2.8 to 3.1 CPU minutes a
run. Against the
one-shot it replaces (CI run of 2026-12-21, before the change) the catch
limit sits 1.7 to 3.1 ps further ahead of the sampling edge and the
code-0 edge comes 1.4 to 2.9 ps later at 0.15 fF (row clock_code0_edge,
at most 55 ps at the slow corners: met at ss_cold, missed at ss_hot as
before). At tt with 0.3 fF the bench no longer stops. The attempts that led
here are in `doc/failures.rst` (Straddled sets leave rclk part-way), and the
attempts at the mid-level at 0.3 fF under Reset loop undecided at 0.3 fF.

## The trip-margin bench

The one-shot's set completion (Nfb, turned on by the sense inverter's output
held) finishes a set only if held trips before rclk leaves its low band, and
after a reset held must fall again before the release enables Nfb, or Nfb
finishes a set that no edge made. `benches/trip_margin.py` measures both
sides at the corner from the devices of the product's netlist. One DC sweep
of dyn drives copies of the sense inverter, the output inverter and the held
loop (Nkeep and the Nfb stack, released), each with its product loads, and
finds the sense trip (held at vdd/2), rclk's low-band exit (rclk at 20% of
vdd) and the loop's balance (where the forced dyn's current changes sign).
The same sweep holds copies with each device shifted alone by its own
threshold sigma (15 mV over the root of its fin count), whose root-sum-square
is the sigma of each margin, and copies drawn on ten fixed seeds. A
transient of the one-shot, its inputs driven by the comparator's edge
inverter and its rearm made by the hold delay's own trip gate, steps a next
edge in 1 ps across the release and reads dyn at every release. The low
margin is the sense trip less the exit, and the high margin is the lowest
dyn at a release less the balance, which sits 6 to 10 mV above the sense
trip. Because the loop decides in time, the transient is run again on the
seed with the highest balance, and a pair that is neither masked nor caught
counts against the rows.

Rows trip_low_margin and trip_high_margin ask for 3 sigma at every corner,
and trip_caught_partial and trip_seed_caught_partial for no partial pair.
The figures on the schematic (`signoff sim signoff/dhotrio.toml trip_margin`
at each corner and crossing, 2026-12-21, 31 to 33 CPU seconds a run with
other simulations beside it):

| Setting | sense trip (V) | rclk exit (V) | low margin (mV, sigma) | lowest dyn at a release (V) | high margin (mV, sigma) | worst of ten seeds, low / high (mV) |
|---|---|---|---|---|---|---|
| tt | 0.445 | 0.416 | 28.7, 3.93 | 0.575 | 124.8, 20.2 | 12.6 / 118.9 |
| ss_hot | 0.443 | 0.411 | 31.5, 4.26 | 0.537 | 86.3, 13.7 | 14.9 / 80.1 |
| ss_cold | 0.409 | 0.379 | 30.5, 4.07 | 0.578 | 165.3, 25.8 | 13.3 / 159.3 |
| ff_cold | 0.457 | 0.431 | 25.3, 3.50 | 0.598 | 135.8, 22.3 | 9.7 / 130.3 |
| ff_hot_low_supply | 0.442 | 0.415 | 26.3, 3.59 | 0.529 | 77.6, 12.5 | 10.3 / 71.7 |

ss_cold_low_rc and ff_cold_high_rc give the figures of their corners,
because only the stuck timer's resistor and capacitor scale in the one-shot.
No pair of the transient is partial at any setting. At 0.3 fF a local net
(`--at cwire=0.3e-15`) the low margins are the same, as they are DC figures,
and the high margins are 21.8 to 26.2 sigma at the four corners. Before the change the
sense trip sat 0.13 to 11 mV above the exit at the corners and 5 mV below it
at ff_hot_low_supply, against a sigma of 8.7 mV. Output-side fixes that
reached 3 sigma cost the code-0 edge more than its row had left, and a higher
sense trip alone let Nfb finish sets that no edge made at ff_cold, so the
sense trip was raised (a 5-fin slvt and a 1-fin lvt Nsense_p) together with
the level the reset restores (a 20-fin Npre). With it clock_path gives a
code-0 edge of 54.97 ps at ss_cold and 60.27 ps at ss_hot, no partial or
stalled spacing or straddle pair at the four corners and both loads, and
rclk's longest rest at 0.3 fF of 8.0 ps at tt, 11.1 ps at ss_hot, 9.0 ps at
ss_cold and 6.3 ps at ff_cold (clean-clone CI run of 2026-12-21, schematic,
`runs/clock_path.C.txt` and `runs/wire/clock_path.C_double_wire.txt`). The
lanes of that run deliver all 127 symbols at every corner and meet and miss
the same rows as before the change. Their catch margins are 21.7 ps at tt,
15.7 at ss_hot, 21.1 at ss_cold and 23.5 at ff_cold (21.9, 16.0, 18.9 and
23.2 before), and at ss_hot the logic trains code 11 at eq 1 as before, with
an eye of 0.364 UI. A `signoff sim` lane at ss_hot on the sense trip alone,
before the closed delay deck landed, trained eq 0 and gave 0.384 UI, so the
choice of eq there turns on a fraction of a picosecond of the table. Design
failures, Sense trip on rclk's low-band exit, has the attempts and what they
cost.

## The delay bench

`benches/delay.py` measures the hold delay's table on the product's own
rearm loop. edge_oneshot makes rclk from its input `a`, which an inverter
sized like the comparator's `edge` output toggles once a code, while `b` and
`c` rest at vdd and vss as comparator outputs do. The hold delay's rearm
resets the one-shot, so rclk falls as the ramp trips and every cycle ends as
in the product. bias_gen gives bias_n from the 20 uA bench current, dclk
carries the gates of the three sampler clocks and the demux clock. The
supply ramps from 0 V in 100 ps with bias_gm started near its operating
point, as in the clock-path bench, and cdr_en rises at 1.51 ns, once bias_n
has settled. The operating point of the closed loop did not converge at
ss_cold for every circuit (`doc/failures.rst`, Closed delay deck found no
operating point at ss_cold).

The deck times itself from the circuit. A count of dclk edges sets the code
lines, and the next toggle follows each dclk by a settle time: 40 ps for
codes below 32, 90 ps from 32 on, where 50 ps left the codes up to 1 ps
short, and 110 ps before the first code of a row, where every column line
turns around. A fixed schedule would have to wait for the slowest corner
at every code. One transient runs codes 0 to 63 and then 31, 32, 31, 32 with vdd
10 mV lower for the last two, and stops 50 ps after the last dclk. Each
code's delay is rclk rising through vdd/2 to dclk rising through vdd/2, and
each cycle must hold exactly one rclk rise and fall and one dclk rise, or
the bench fails. It runs trapezoidal integration with a largest step of
1.5 ps (`doc/failures.rst`, Closed loop at 1.2 ps cost a fifth more CPU).

The table on the closed loop, from the clean-clone CI run of 2026-12-21
(`runs/delay.C.txt`) and from `make wire-loads` the same day at 0.3 fF
(`runs/wire/delay.C_double_wire.txt`), schematic. The shift is the larger
change of codes 31 and 32 for 10 mV of supply:

| Corner, load | range (ps) | largest step (ps) | smallest step (ps) | non-monotonic | code 0 (ps) | shift (ps) |
|---|---|---|---|---|---|---|
| tt, 0.15 fF | 181.00 | 3.37 | 2.44 | 0 | 35.47 | 0.31 |
| ss_hot, 0.15 fF | 194.82 | 3.77 | 2.17 | 0 | 41.43 | 0.32 |
| ss_cold, 0.15 fF | 199.84 | 3.77 | 2.54 | 0 | 37.94 | 0.09 |
| ff_cold, 0.15 fF | 174.34 | 3.89 | 2.25 | 0 | 32.95 | 0.32 |
| tt, 0.3 fF | 214.40 | 3.89 | 2.84 | 0 | 38.66 | 0.37 |
| ss_hot, 0.3 fF | 228.68 | 4.84 | 2.29 | 0 | 45.80 | 0.31 |
| ss_cold, 0.3 fF | 234.88 | 4.47 | 2.90 | 0 | 41.74 | 0.14 |
| ff_cold, 0.3 fF | 207.76 | 4.45 | 2.88 | 0 | 35.44 | 0.49 |

Every delay row is met at both loads (range at least 150 ps, step at most
5 ps, no non-monotonic step, shift at most 1.5 ps). In the `signoff sim` runs
of the deck as first closed, which named the codes, the largest steps were
the first step of a row or the step into it (56 to 57 at ss_hot with 0.3 fF)
and the smallest was code 0 to 1 at ss_hot. Code 0 is the first cycle after
cdr_en rises, as is the clock path's matched code-0 symbol below, and at
ss_hot it read 0.6 ps longer than on the open deck against 0.3 ps at codes 1
and 2, mostly between rclk and the start of the ramp. The open deck gave
4.68 and 1.37 ps at ss_hot and 5.40 ps at 0.3 fF, all around code 56
(`doc/failures.rst`, Delay table measured on an open rearm loop). At tt the
closed loop took 45.2 CPU seconds against 46.0 for the open deck, both run at
once through `signoff sim` on one host, whose load from other jobs moves such
figures by a fifth between runs. ngspice counted 35119 Newton iterations on
440 transistors against 50899 on 297. The lane, model and mismatch benches
take their table from this deck as well.

clock_path checks the table against its own sampling edges. It takes the
first symbol of its catch sweep at the centre code and the code-0 symbol of
the same kind (a single toggle of the same comparator, the same way, from the
same wire state, here a falling `a` after the enable), runs this deck at
codes 0 and the centre code, and prints table_check_ps, the edge step less
the table step. Rows table_check and wire_table_check hold it within 1 ps
at every corner. From the clean-clone CI run of 2026-12-21
(`runs/clock_path.C.txt`) and `make wire-loads` the same day
(`runs/wire/clock_path.C_double_wire.txt`), schematic:

| Corner | centre code, 0.15 / 0.3 fF | table_check_ps, 0.15 fF | table_check_ps, 0.3 fF |
|---|---|---|---|
| tt | 13 / 10 | -0.02 | 0.01 |
| ss_hot | 10 / 7 | 0.77 | 0.93 |
| ss_cold | 11 / 8 | 0.32 | 0.24 |
| ff_cold | 15 / 11 | -0.04 | -0.01 |

At the three crossings the check reads -0.07 to 0.13 ps (`runs/crossed`).
The jump from code 0 to the centre code takes the deck's longest settle
(`doc/failures.rst`, Table check read an unsettled jump of the code).

## Crossed corners

The four sign-off corners move process, supply, temperature and the R and C
spread together. `make crossed-corners` runs each block's shortest bench at
three crossings that the specification's ranges also allow, keeping the
corner's process as named and moving the rest with `--at`:

| Crossing | Command line (BENCH is each bench in turn) |
|---|---|
| ff_hot_low_supply | `signoff sim signoff/dhotrio.toml BENCH --corner ff_cold --at temp=100 --at vdd=0.665` |
| ss_cold_low_rc | `signoff sim signoff/dhotrio.toml BENCH --corner ss_cold --at rscale=0.85 --at cscale=0.85` |
| ff_cold_high_rc | `signoff sim signoff/dhotrio.toml BENCH --corner ff_cold --at rscale=1.15 --at cscale=1.15` |

The benches are term, comp_dc, comp_ac and comp_ramp, startup, delay,
clock_path, trip_margin and sampler_demux. They run side by side, `JOBS` at a time (4 at
most), and each run is recorded as `runs/crossed/BENCH.CROSSING.txt` with the
crossing in its header line. A run that fails is recorded too, with the tails
of signoff's report and of the bench's logs, and the target goes on and exits
non-zero at the end with the failures listed. `CROSSED_BENCHES` and
`CROSSINGS` pick a subset.

The schematic results with the present blocks (`make crossed-corners JOBS=2`
on 2026-12-21, on the one-shot with a held reset; clock_path also runs its
wire rows at 0.3 fF there). Figures in bold miss a row of the project's own;
these misses are listed in `signoff/pending` and not mended yet. The partial
spacing at ff_hot_low_supply is a caught symbol sampled 9.3 ps late, against
the 8 ps that the catch sweep allows, and the partial straddle pair at
ss_cold_low_rc with 0.3 fF is the reset loop left undecided
(`doc/failures.rst`, Clock path).

| Bench | ff_hot_low_supply | ss_cold_low_rc | ff_cold_high_rc |
|---|---|---|---|
| term | legs 42.6 to 44.3 Ohm | refused by signoff | refused by signoff |
| comp_dc | no wrong output | refused by signoff | refused by signoff |
| comp_ac | peaking **11.54 to 11.74 dB** (12 to 13), zero at eq 3 **2.02 GHz** (at most 2) | refused by signoff | refused by signoff |
| comp_ramp | spread after the CTLE **6.31 ps** (at most 4), D 17.9 to 18.9 ps | **4.74 ps**, D 20.8 to 22.4 ps | 3.47 ps, D 15.2 to 16.7 ps |
| startup | valid_ns 0.495, bias_gm settled 2.98 ns | 0.484, 3.00 ns | 0.479, 2.30 ns |
| delay | range 153.7 ps, steps 1.81 to 3.66 ps, monotonic, 0.25 ps for 10 mV | 165.9 ps, 2.05 to 3.19 ps, monotonic, 0.19 ps | 197.9 ps, 2.52 to 4.01 ps, monotonic, 0.44 ps |
| clock_path | code-0 edge 49.9 ps, catch limit 16.7 ps before the sampling edge, **1 partial spacing**, no straddle pair partial or stalled, rclk part-way 9.3 ps (0.3 fF: **1 partial spacing**, 7.0 ps) | 54.5 ps, 12.6 ps, none partial or stalled, 7.4 ps (0.3 fF: **1 partial straddle pair**, 7.6 ps) | 45.1 ps, 17.6 ps, none partial or stalled, 5.9 ps (0.3 fF: none, 8.1 ps) |
| sampler_demux | 0 wrong symbols of 180, setup -4.8 ps, hold 6.3 ps | refused by signoff | refused by signoff |

signoff refuses `--at rscale` and `--at cscale` for a deck bench whose own
text never writes `{rscale}` or `{cscale}`, even though its cells do ("the deck
of bench term never uses {cscale}"). The command benches are not refused, so
comp_ramp and startup stand in for the comparator and the bias at the R and C
crossings. term and sampler_demux have no stand-in there, and the item stays
open in `signoff/pending` as a tool limit.

## Doubled wire loads

No analog block is drawn on ASAP7, so every local net carries an estimated
wire load instead, the corner parameter `cwire`. The study that stands in for
layout doubles that load. `make wire-loads` runs every bench that carries a
row at each of the four sign-off corners with `--at cwire=0.3e-15`, `JOBS` at
a time, and records each run as `runs/wire/BENCH.CORNER_double_wire.txt` in
the same form as the crossed corners, a failed run included.

`make wire-table` then writes [doc/wire_loads.rst](doc/wire_loads.rst) from
the configuration's rows, the CI records under `runs/` and the study's records
under `runs/wire/`. For every row at every corner it applies to, the page gives
the limit, the figure at each load with the record it came from, whether each
meets the limit, and how far the figure moved. A line whose bench has no
record, whose run failed or whose record lacks the figure says so and is
counted as met at neither load. The page holds no figure typed by hand, so it
is written again whenever either set of records changes. Its generator is
`model/wire_table.py`, tested in `tests/test_wire_table.py`.

The study (schematic, `make wire-loads JOBS=4` on 2026-12-21, with the
one-shot with a held reset and the comparator modelled as a pole behind its
CTLE, records under `runs/wire`) ran every bench that carries a row at all
four corners. Every lane at 0.3 fF delivers all 127 symbols, each trained by
the logic on the model measured at that load:

| Corner, 0.3 fF | errors / symbols | code, eq | eye (UI) | setup / hold (ps) | catch (ps) | edge spread (ps) | agreement, margins / catch (%) |
|---|---|---|---|---|---|---|---|
| tt | 0 / 127 | 11, 1 | 0.383 | 21.1 / 25.3 | 19.4 | 7.6 | 5.2 / 13.8 |
| ss_hot | 0 / 127 | 9, 0 | 0.394 | 17.7 / 27.5 | 16.4 | 8.9 | 12.6 / 14.4 |
| ss_cold | 0 / 127 | 9, 0 | 0.437 | 19.2 / 31.8 | 18.6 | 4.4 | 11.1 / 18.8 |
| ff_cold | 0 / 127 | 12, 3 | 0.362 | 24.2 / 21.3 | 19.0 | 4.0 | 11.9 / 9.1 |

Before, the tt lane stopped in its clock-path measurement at code 0 and the
ff_cold lane lost 18 symbols to a missing clock. The clock-path bench
completes at every corner with no partial or stalled spacing. What the
doubled load still breaks, row by row in `doc/wire_loads.rst`: rclk rests
between its bands for 11.3 ps at tt and 12.4 ps at ss_hot in the straddle
sweep (10 ps), the code-0 edge is 60.2 ps at ss_cold (55 ps), comparator D
reaches 27.4 ps at ss_hot and 25.5 ps at ss_cold (25 ps), and the hold
delay's largest step at ss_hot was 5.40 ps (5 ps) on the open delay deck,
which the closed loop puts at 4.90 ps (The delay bench).
`doc/failures.rst` (Doubled wire loads, and Clock path) gives the causes
found so far.

The slow-corner margins at 0.3 fF gate in CI on the model bench, as rows of
the project's own (wire_setup_margin, wire_hold_margin, wire_catch_margin and
wire_eye_width, `at = {cwire = 0.3e-15}` at ss_hot and ss_cold). Each is the
model's replay of the lane's PRBS7 burst at the code and eq that the logic
trained on the model measured at 0.3 fF, so it is measured as the lane
measures itself:

| Corner, load | model setup / hold (ps) | lane setup / hold (ps) | model catch (ps) | lane catch (ps) | model eye (UI) | lane eye (UI) |
|---|---|---|---|---|---|---|
| ss_hot, 0.3 fF | 19.9 / 25.5 | 17.7 / 27.5 | **14.1** | 16.4 | **0.390** | 0.394 |
| ss_cold, 0.3 fF | 17.1 / 29.6 | 19.2 / 31.8 | 15.1 | 18.6 | **0.396** | 0.437 |
| ss_hot, 0.15 fF | 19.7 / 23.9 | 18.8 / 24.1 | 15.0 | 16.0 | 0.371 | 0.365 |
| ss_cold, 0.15 fF | 20.7 / 25.9 | 21.9 / 26.9 | 16.4 | 18.9 | 0.392 | 0.417 |

The model figures at 0.3 fF are from the model bench of the study
(`runs/wire/model.C_double_wire.txt`), which CI also runs and which gave the
same figures there; those at 0.15 fF and the 0.15 fF lanes are from the CI
run above (`runs/model.C.txt`, `runs/lane.C.txt`). Setup and hold are met at
both corners and loads. The catch margin at 0.3 fF is met at ss_cold and
missed at ss_hot by 0.9 ps, and the model's eye is below 0.40 UI at both
corners at 0.3 fF; both stay on `signoff/pending`. With the delay law before
the pole the model read setup at ss_cold with 0.3 fF 5.5 ps lower than the
lane (13.7 ps, row missed), and the catch 3 to 6 ps lower at both corners.

## Mismatch

The `mismatch` command bench draws threshold mismatch at tt with `delvtrand`
on every transistor of the three comparators and of the hold delay, 15 mV for
one fin over the square root of the fin count, from fixed seeds (comparator
seeds 1 to 10, the R17 split on seeds 1 and 2, delay seed 101). It finds each
comparator's offset on a slow differential ramp, the hold delay's table and its
non-monotonic steps, and the model's calibrated margin with each seed's offsets
as decision levels. `doc/model.rst` (Mismatch) describes it.

Its run on the comparator without the offset trim (the CI run of 2026-12-21
with the comparator modelled as a pole behind its CTLE, `runs/mismatch.tt.txt`,
schematic offsets through the model) gave offsets of 34.2 mV sigma and up to
107.4 mV, 5.6 mV sigma with the stages after the CTLE left nominal, 0
non-monotonic steps (mismatch_monotonic met) and a calibrated margin of
-392.8 ps against 15 ps (mismatch_margin, on `signoff/pending`; -389.8 ps
with the delay law before). Four seeds of ten find no passing code (three
before), and the margin with no offsets is 14.6 ps. The offset trim of design
review M1 answers it: the logic that trains it is in, and the circuit is
still a trial. The bench took 657 CPU seconds in that run, against the
plan's 600.

## Area

Nothing is drawn, so `make area` (`model/area.py`) estimates the front end's
area from the netlists of `analog/`. Each transistor takes fingers of three
fins in half a row of the kit's standard-cell site (54 nm by 270 nm), one gate
pitch a finger at 20 nm length, plus a diffusion break, and twice that for
placement, wells, taps and local wiring. The kit has no capacitor or resistor
device, so we assume 2 fF/um2 for a metal finger capacitor and 500 Ohm a square
for a 0.1 um resistor strip at twice its width in pitch. The estimate is
1665 um2 (the run of 2026-12-21, with the one-shot with a held reset), of which 1000 um2 is the termination's 2 pF star capacitor and 483
um2 the comparators' resistors (mostly the 1 MOhm bleeds of the eq trim).

## Planted faults

Each planted fault is a patch under `tests/faults/` that signoff's faults
check applies to a copy of the project, and the row named in its `[[fault]]`
entry must then fail where it passed. None is a switch in the product.

| Fault | Patch | Row that catches it |
|---|---|---|
| Unit 33 of the hold delay with its column and spare switches swapped | `delay_unit_polarity.patch` | delay_monotonic (one non-monotonic step at each corner, -2.4 to -2.8 ps) |
| Calibration writes the first code of the window instead of its centre | `calibration_window_edge.patch` | logic_failures (94 failed checks) |
| The flow without hold repair | `flow_no_hold_repair.patch` | flow_hold (-113 ps at the slow corner, 293 endpoints) |

The first two were caught in the clean-clone CI run of 2026-12-21 (faults
check 2 of 2), and the third in a scratch copy with the patch applied
(`python3 benches/flow.py`, same day). The comparator's fault waits for the
offset trim (`signoff/pending`).

## CPU time

Every bench prints `cpu_s` and `wall_s`. The command benches take them from
`model/cost.py`, which counts the ngspice runs they start. A deck bench ends
its control section with a `shell` line that reads ngspice's own entry under
/proc, because ngspice's `rusage` reports only wall time in this build. The
figure is the simulator's alone. For sampler_demux at tt it printed 239.4 s,
against 241.6 s for the whole `signoff sim` call. After a sign-off run,
`.ci/bench_times.py` prints each bench's CPU and wall minutes at each corner
and their CPU sum, and fails CI for any bench that printed no figure.

## Tools

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3
with numpy, scipy, scikit-rf, matplotlib and pytest, and the sign-off command
`signoff`. `signoff run signoff/dhotrio.toml` judges every row of the
specification at every corner; only a run whose last line is SIGNOFF PASS is
signed off. Rows not yet met are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Running it

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make lane` | the main job at tt: blocks measured, model, the logic trained on it in Icarus, then the transistor lane at the trained code and eq with PRBS7 through the channel, symbols compared |
| `make test` | the pytest tests of the model, the channel, the measurement code, the training harness and the bench helpers |
| `make flow` | the logic through the ASAP7 OpenROAD flow in `build/flow`, with slack at the slow and fast corners, violations and derate read from the flow's reports |

Both create `.venv` with the Python packages first. `make lane` prints a line
as each stage starts (about 22 CPU minutes in all) and ends with the figures.
It exits 0 when the lane ran and printed every figure, whatever rows the
corner misses (signoff's own verdict is printed above it), and 1 when a
simulation failed or a figure is missing. `make lane CORNER=ss_hot` runs
another corner. `make model` stops before the transistor lane (about 8 CPU
minutes), and `make training-plot` draws the training trace of the last `make
model` at that corner. `make benches` records the block benches at one corner
under `runs/`, `make hold-code-steps` runs the hold-code stepping check, `make
eye-plot` draws the eye of the last `make lane`, `make crossed-corners` runs
the crossed-corner study, and `make signoff` runs the whole sign-off, as CI
does (`.ci/run`).

`.ci/bench_times.py` also prints the sum as a count of tt lanes of the same
run, because hosts differ up to eightfold in CPU seconds for the same
figures, and it counts the benches that the planted faults rerun. `.ci/run`
on a clean clone of 3ade31a with an empty HOME (2026-12-21, 8 cores, the
stock ngspice build, nothing else running) ended SIGNOFF OPEN, every failing
item on `signoff/pending` and all three planted faults caught, in 1397 s, of
which the sign-off took 1302 s. The benches took 132.9 CPU minutes, 12.3 tt
lanes of that run: the lanes 10.6 to 10.8 CPU minutes a corner, the model
bench 3.3 to 3.8 a run, mismatch 5.0, the flow 16.7, the logic bench 1.0,
and the faults' reruns 21.4, of which 15.2 are the flow's. This host ran the
tt lane about 2.5 times as fast as the host of the runs below. The plan's
budget is 200 CPU minutes on the slowest host recorded, where a tt lane took
27.4 minutes, about 7.3 tt lanes, so the sign-off is over it by that count,
mostly through the flow and its fault (`signoff/pending`, cpu-budget). The
same commit on the faster ngspice build of this machine's sessions gave the
same figures in 1029 s, with 60.3 CPU minutes and 25.2 tt lanes, because the
flow and the logic bench gain nothing from that build.

`.ci/run` on a clean clone with an empty HOME (2026-12-21, 8 cores, nothing
else running, on 1c5c8a9, with the comparator modelled as a pole behind its
CTLE and the logic's five repairs) ended SIGNOFF OPEN, every failing item on
`signoff/pending`, in 1690 s, of which the sign-off took 1513 s and 191 CPU
minutes over all benches: the lanes 20.1 to 21.9 CPU minutes a corner, the
model bench 6.9 to 8.5 a run, mismatch 11.0, the clock-path bench 2.8 to 3.1
at each of eight settings, comp_ramp 2.3 to 2.6 and the delay table 2.4 to
2.6 a corner, and the logic bench 2.3. That is within the plan's 200, with
9 to spare, against 240 in the run on 01cef94 below, which ran the same
circuits. On 2 cores this run would take about 96 minutes. A later run of
the same circuits on 9a411ba, whose only change is in the model's code and
gives the same crossings, took 2256 s and 240 CPU minutes, so the sign-off
still varies between about 190 and 240 CPU minutes from run to run and is
not reliably within the plan's 200.

The run on 01cef94, the one-shot with a held reset as first landed, ended
SIGNOFF OPEN in 2182 s, of which the sign-off took 1911 s and 240 CPU minutes
over all benches: the lanes 26.3 to 27.4 CPU minutes a corner, the model
bench 8.9 to 10.4 a run, mismatch 14.9, the clock-path bench 3.0 to 3.5 at
each of eight settings, comp_ramp 3.4 to 3.6 and the delay table 3.2 to 3.4
a corner. The same circuits took 189 CPU minutes in the CI run on 9485a11,
with the doubled-load study running beside it, and 191 in the run above, so
the 240 was not the circuits' own cost; we have not found what made that run
slower.

The runs before the change: `.ci/run` on a clean clone with an empty HOME
(2026-12-21, 8 cores, nothing else running, on 10d3591)
ended SIGNOFF OPEN, every failing item on `signoff/pending`, in 1590 s, of
which the sign-off took 1417 s and 173 CPU minutes over all benches. The
clock-path bench, now with its straddle sweep and run at 0.3 fF as well, took
2.6 to 3.6 CPU minutes at each of seven settings and 0.7 where it stopped,
about 22 in all against 9 before. The lanes took 19.0 to 20.6 CPU minutes a
corner, the model bench 5.7 to 7.9 a run, mismatch 10.0. An earlier run of the
same benches, with one to three design simulations beside it, took 2421 s and
207 CPU minutes, so a shared machine adds about a fifth.

A second quiet run, on ed5b1a8, gave the same figures in 1885 s with 211 CPU
minutes, the lanes taking 23.6 to 24.7 CPU minutes a corner. The run of
2026-12-20, before the straddle sweep, took 1619 s and 181 CPU minutes. The
same benches thus vary by about a fifth from run to run on this machine, and
the sign-off sits at the plan's 200 CPU minutes rather than under it: between
about 22 and 27 minutes on 8 cores, and between about 87 and 105 on 2.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `rx_afe.sp`, the level that wires them |
| `benches/` | ngspice decks and Python command benches, the bench channel (`channel.sp`), and the behavioural stand-ins used to bring the lane up |
| `model/` | signalling code, channel model, measurement code, ngspice runner, and the timing model (CTLE fit, peak distortion, pass table, error-rate estimate, replay) |
| `tests/` | pytest tests |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures, the model, the doubled-wire-load table (generated), plots |
| `runs/` | the recorded output of the runs that the documents quote |
