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

RESULTS_TABLE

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
first state follow before the preamble.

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
signoff` runs the whole sign-off, as CI does (`.ci/run`).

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
