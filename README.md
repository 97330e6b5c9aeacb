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
extracted) and from no model; the model is not built yet. Each was printed by
the run named beside it, recorded under `runs/`. A lane run sends 127 PRBS7
payload symbols, 254 bits, so it proves the lane carries data; it proves no
low error rate.

The lane at tt, `signoff sim signoff/dhotrio.toml lane --corner tt`
(`runs/lane.tt.txt`):

| Figure | tt | Specification row |
|---|---|---|
| symbol errors over the payload | 0 | prbs_typical: 0 at tt |
| symbols compared | 127 (254 bits) | prbs_symbols: at least 127 |
| eye at the comparator outputs, min N - max L | 0.398 UI | eye_width: at least 0.40 UI, set at ss_hot and ss_cold |
| setup margin (sampling edge after the latest transition) | 24.9 ps | setup_margin: at least 15 ps, set at the slow corners |
| hold margin (sampling edge before the next first transition) | 24.6 ps | hold_margin: at least 15 ps, set at the slow corners |
| receiver energy from the board supply | 0.0615 pJ/bit | energy: at most 1.0 pJ/bit at tt |
| L, latest comparator transition after the first | 42.8 ps | |
| N, next symbol's first transition after this one's | 92.6 ps | |
| hold code used | 13 | |
| eq setting used (CTLE zero at this corner) | 1 (2.00 GHz) | |
| sampling edge at code 0, after the first transition at `out` | 32.3 ps | |

The hold code comes from the bench's chooser (the window's centre, see
below), not from the logic's calibration, which is not built yet.

The same bench at the other corners, `signoff sim signoff/dhotrio.toml lane
--corner C` (`runs/lane.C.txt`):

| Corner | errors / symbols | eye (UI) | setup (ps) | hold (ps) | energy (pJ/bit) | L (ps) | N (ps) | code | eq |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 / 127 | **0.355** (under 0.40, open) | 19.4 | 20.8 | 0.0579 | 45.7 | 90.1 | 12 | 0 |
| ss_cold | 0 / 127 | 0.415 | 25.9 | 25.7 | 0.0437 | 41.3 | 93.2 | 12 | 0 |
| ff_cold | 0 / 127 | 0.405 | 26.4 | 24.9 | 0.0720 | 43.3 | 93.9 | 14 | 3 |

The block benches at tt, `make benches` and `make hold-code-steps` (each
`signoff sim signoff/dhotrio.toml BENCH --corner tt`, `runs/BENCH.tt.txt`):

| Bench | Figures at tt |
|---|---|
| comp_ac (R13, R16) | CTLE peaking 11.6, 12.0, 12.3, 12.6 dB and zero 2.45, 2.00, 1.68, 1.46 GHz at eq 0 to 3 |
| comp_dc (R14) | no wrong output over every legal pair of wire levels; smallest Vds - Vdsat 73 mV (level-shift output device) |
| comp_ramp (R5, R15) | data delay D 18.1 to 18.8 ps; raw delay spread 51.5 ps over 1.5 to 8 mV/ps and 30 to 150 mV, 4.9 ps after the CTLE's lead is taken out; 0.22 mW a comparator |
| delay | range 184 ps over 64 codes, largest step 3.40 ps, monotonic, 0.29 ps shift for 10 mV of supply, 2.9 CPU minutes |
| clock_path (R2, R23), comp_pair drivers | code-0 edge 50.1 ps after the comparator's early `edge` output (the lane's 32.3 ps is counted from `out`, one data delay later); at code 12 the sampling edge is 83.4 ps, the rearm release 88.4 ps, a next first edge 80.3 ps later still caught and 79.1 ps masked; edge spread 2.7 ps over the input patterns; 1.5 CPU minutes |
| hold_code_steps (R1) | dclk toggled in every 4-UI window over codes 1, 4, 6, 10, 63, 1 (0 stopped windows) |
| term | leg resistance 49.4 to 50.9 Ohm |
| sampler_demux | 0 wrong symbols of 180 |

The eye of the tt lane run, drawn by `make eye-plot` from that run's
waveforms:

![Recovered-edge eye at tt](doc/img/eye_tt.png)

The bench channel's loss, from `make channel-plot`:

![Channel loss](doc/img/channel_loss.png)

## The lane bench

`benches/lane.py` is the lane of the specification's PRBS rows. At its corner
it first measures the blocks it needs: the comparator's AC response at the four
eq settings (from `benches/comp_ac.sp`), keeping the setting whose zero lies
nearest 2 GHz, and the hold delay's 64-code table (from `benches/delay.py`).
It then runs the whole transistor lane at code 0 and takes L (the latest
comparator transition of a symbol after its first), N (the next symbol's first
transition) and the code-0 sampling edge over the 127 payload symbols at the
comparator outputs. The code whose sampling edge lies nearest the window's
centre, (L + N) / 2, is the one the final lane runs with. The logic's
calibration on the model will take this chooser's place.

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
because the operating point of the whole lane does not converge; 3 ns of the
first state follow before the preamble. Its largest time step is 1.5 ps: at
2 ps the run at ff_cold stopped with "timestep too small" (doc/failures.rst).
The step moves the figures a little: at tt the eye was 0.402 UI with 2 ps
steps and is 0.398 UI with 1.5 ps steps, over the same 127 symbols.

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
| `make lane` | the main job: the transistor lane at tt (blocks measured, hold code chosen, PRBS7 through the channel, symbols compared) |
| `make test` | the pytest tests of the model, the channel and the measurement code |

Both create `.venv` with the Python packages first. `make lane CORNER=ss_hot`
runs another corner; `make benches` records the block benches at one corner
under `runs/`; `make hold-code-steps` runs the hold-code stepping check; `make
eye-plot` draws the eye of the last `make lane` at that corner; `make
signoff` runs the whole sign-off, as CI does (`.ci/run`).

`.ci/run` on a clean clone with an empty HOME (2026-12-20, two runs) took
2098 s and 2197 s in all and ended SIGNOFF OPEN with the rows of
`signoff/pending` open. The lane took 31.1 to 34.4 CPU minutes a corner and
the delay bench 4.3 to 5.0, with the corners run side by side; the lane's
figures were the same as those recorded under `runs/`.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `rx_afe.sp`, the level that wires them |
| `benches/` | ngspice decks and Python command benches, the bench channel (`channel.sp`), and the behavioural stand-ins used to bring the lane up |
| `model/` | signalling code, channel model, measurement code, ngspice runner |
| `tests/` | pytest tests |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures, plots |
| `runs/` | the recorded output of the runs that the documents quote |
