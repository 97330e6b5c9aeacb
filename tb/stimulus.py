"""Stimulus files for the logic benches, built with the signalling model."""

import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import code  # noqa: E402

SETTINGS = {"pass": 0, "fail": 1, "stall": 2, "pass_once": 3}
CODES = 64
EQS = 4
TABLE_SLOTS = 16


class StimulusError(ValueError):
    pass


# Pass tables

def check_table(table, allowed=("pass", "fail", "stall")):
    if not isinstance(table, (list, tuple)) or len(table) != EQS:
        raise StimulusError(f"a pass table has {EQS} rows, one an eq setting")
    for eq, row in enumerate(table):
        if not isinstance(row, (list, tuple)) or len(row) != CODES:
            raise StimulusError(f"row {eq} of the pass table does not hold {CODES} codes")
        for hold_code, entry in enumerate(row):
            if entry not in allowed:
                raise StimulusError(f"eq {eq} code {hold_code}: {entry!r} is not one of {allowed}")


def expected_window(table):
    """(first, last, eq) of the longest error-free run, or None.

    Runs are taken eq by eq and code by code, and only a longer run replaces
    the one held, so ties go to the lower eq and then to the lower code.
    """
    best = None
    for eq, row in enumerate(table):
        first = None
        for hold_code, entry in enumerate(row + ["fail"]):
            if entry in ("pass", "pass_once"):
                if first is None:
                    first = hold_code
                continue
            if first is not None:
                length = hold_code - first
                if best is None or length > best[1] - best[0] + 1:
                    best = (first, hold_code - 1, eq)
                first = None
    return best


def window_centre(window):
    first, last, _ = window
    return (first + last) // 2


def table_from_windows(windows, stall_from, fail_codes=()):
    """Rows that pass inside each eq's window, stall from stall_from up, fail elsewhere."""
    table = []
    for eq, (first, last) in enumerate(windows):
        row = []
        for hold_code in range(CODES):
            if hold_code >= stall_from[eq]:
                row.append("stall")
            elif first <= hold_code <= last and (eq, hold_code) not in fail_codes:
                row.append("pass")
            else:
                row.append("fail")
        table.append(row)
    return table


# Offset trims

TRIM_CODES = 64


def check_trips(trips):
    """Three trip codes (A-B, B-C, C-A), each -1 to 63. A comparator's sense is
    high while its trim is above its trip, so -1 is high at every code and 63 at
    none."""
    if not isinstance(trips, (list, tuple)) or len(trips) != 3:
        raise StimulusError("trips are three codes, one a comparator")
    for trip in trips:
        if isinstance(trip, bool) or not isinstance(trip, int) or not -1 <= trip < TRIM_CODES:
            raise StimulusError(f"trip code {trip!r} is not an integer from -1 to {TRIM_CODES - 1}")


def expected_trim(trip):
    """The largest code at which sense is low, 0 if there is none."""
    return min(max(trip, 0), TRIM_CODES - 1)


def table_digits(table):
    return [f"{SETTINGS[entry]:x}" for row in table for entry in row]


# Symbols

TRAINING_LENGTH = 6 * 127


def training_symbols():
    return code.prbs7_symbols(127)


def training_states():
    """Six PRBS7 periods of states, which always end where they began, as six
    periods take any rotation and polarity change of one period back to zero."""
    states = code.state_sequence(training_symbols() * 6, code.START)
    if states[-1] != code.START:
        raise StimulusError("the training states do not close after six PRBS7 periods")
    return [code.START] + states[:-1]


def payload_words(burst):
    span = burst.parts["payload"].start, burst.parts["pad"].stop
    symbols = burst.symbols[span[0]:span[1]]
    return [code.symbols_word(symbols[k:k + code.WORD_SYMBOLS])
            for k in range(0, len(symbols), code.WORD_SYMBOLS)]


def framed_burst(payload, preamble_words=1, extra_preamble=0, trailing=0):
    """The model's burst with a longer preamble and extra held symbols after the flush."""
    burst = code.burst(payload)
    preamble = len(code.PREAMBLE)
    lead = [code.PREAMBLE[0]] * (preamble * (preamble_words - 1) + extra_preamble)
    tail = [code.FLUSH_SYMBOL] * trailing
    return lead + burst.symbols + tail, payload_words(burst)


@dataclass
class Stimulus:
    states: list = field(default_factory=list)
    bursts: list = field(default_factory=list)
    words: list = field(default_factory=list)
    tables: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    table_names: dict = field(default_factory=dict)

    def add_burst(self, symbols, words):
        """Each burst starts from the state where the one before it ended."""
        start = self.states[-1] if self.states else code.START
        states = code.state_sequence(symbols, start)
        self.bursts.append((len(self.states), len(states), len(self.words), len(words)))
        self.states += states
        self.words += words
        return len(self.bursts) - 1

    def add_table(self, name, table, allowed=("pass", "fail", "stall")):
        check_table(table, allowed)
        if len(self.tables) == TABLE_SLOTS:
            raise StimulusError(f"the model holds {TABLE_SLOTS} tables")
        self.table_names[name] = len(self.tables)
        self.tables.append(table)
        return len(self.tables) - 1

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        states = self.states + [code.START] * 3
        (folder / "states.mem").write_text("".join(f"{s:x}\n" for s in states))
        training = training_states()
        (folder / "training.mem").write_text("".join(f"{s:x}\n" for s in training + training[:3]))
        digits = [d for table in self.tables for d in table_digits(table)]
        digits += ["1"] * (TABLE_SLOTS * EQS * CODES - len(digits))
        (folder / "tables.mem").write_text("\n".join(digits) + "\n")
        bursts = [v for burst in self.bursts for v in burst] or [0] * 4
        (folder / "bursts.mem").write_text("".join(f"{v:08x}\n" for v in bursts))
        (folder / "words.mem").write_text("".join(f"{w:08x}\n" for w in self.words or [0]))

        expected = []
        for table in self.tables:
            window = expected_window(table)
            if window is None:
                expected += [0, 0, 0, 0, 0]
            else:
                expected += [1, window[0], window[1], window[2], window_centre(window)]
        expected += [0] * (TABLE_SLOTS * 5 - len(expected))
        (folder / "expected.mem").write_text("".join(f"{v:08x}\n" for v in expected))

        lines = ["// Generated by tb/stimulus.py from the signalling model; do not edit"]
        lines += [f"localparam int STATE_TOTAL = {len(self.states)};",
                  f"localparam int BURST_TOTAL = {max(len(self.bursts), 1)};",
                  f"localparam int WORD_TOTAL = {max(len(self.words), 1)};"]
        lines += [f"localparam int TABLE_{name.upper()} = {index};"
                  for name, index in self.table_names.items()]
        lines += [f"localparam int {name.upper()} = {value};" for name, value in self.groups.items()]
        (folder / "bench_layout.svh").write_text("\n".join(lines) + "\n")


# The logic bench's stimulus

CORNER_TABLES = {
    # windows per eq (first, last), and the first stalling code per eq
    "tt": ([(8, 17), (7, 19), (9, 18), (10, 17)], [50, 50, 51, 52]),
    "ss_hot": ([(6, 15), (7, 14), (5, 19), (8, 16)], [44, 44, 45, 46]),
    "ss_cold": ([(6, 21), (8, 19), (7, 18), (9, 17)], [46, 47, 47, 48]),
    "ff_cold": ([(14, 22), (13, 23), (12, 24), (11, 27)], [56, 56, 57, 58]),
}

# the errored burst: an illegal state (all comparators high) in this payload word
ERROR_WORD = 2
ILLEGAL_STATE = 0b111


def bench_stimulus(seed=7):
    rng = random.Random(seed)
    stimulus = Stimulus()

    for corner, (windows, stall_from) in CORNER_TABLES.items():
        stimulus.add_table(corner, table_from_windows(windows, stall_from))

    # The tables below serve one case each. Their clocks stop from code 8 to 34
    # up, which keeps the bench short, as a stalled code costs the simulators
    # almost nothing.
    stimulus.add_table("home", table_from_windows(CORNER_TABLES["tt"][0], [30, 30, 31, 32]))
    stimulus.add_table("no_window", table_from_windows([(1, 0)] * EQS, [10, 10, 11, 12]))

    # the centre of eq 1's window passes its sweep visit and fails the check
    chance = table_from_windows([(0, -1), (20, 30), (0, -1), (0, -1)], [8, 32, 8, 8])
    chance[1][25] = "pass_once"
    stimulus.add_table("chance", chance, allowed=tuple(SETTINGS))

    # a stalling code splits eq 2's pass region into 8..19 and 21..29
    stall_inside = table_from_windows([(4, 9), (5, 12), (8, 29), (6, 11)], [30, 31, 31, 32])
    stall_inside[2][20] = "stall"
    stimulus.add_table("stall_inside", stall_inside)

    tie = table_from_windows([(3, 8), (10, 21), (22, 33), (12, 20)], [34] * EQS)
    stimulus.add_table("tie", tie)

    # retraining table with a different answer from tt, for the restore cases
    stimulus.add_table("retrain", table_from_windows([(20, 30), (22, 28), (21, 27), (24, 29)], [31] * EQS))

    prbs = code.prbs7_symbols(127)

    # bursts ending at each of the 16 word offsets, once for every demux phase
    stimulus.groups["offset_bursts"] = len(stimulus.bursts)
    for phase in range(4):
        for offset in range(16):
            payload = prbs if offset == 0 else [rng.randrange(4) for _ in range(rng.randrange(1, 160))]
            stimulus.add_burst(*framed_burst(payload, extra_preamble=offset))

    # wake behind a one-word preamble, the burst before idle leaving 0 to 15 extra symbols
    stimulus.groups["wake_bursts"] = len(stimulus.bursts)
    for extra in range(16):
        stimulus.add_burst(*framed_burst([rng.randrange(4) for _ in range(96)], trailing=extra))
        stimulus.add_burst(*framed_burst(prbs))

    # payload words equal to the end word, the sync word and a length word
    special = (code.word_symbols(code.END_WORD) + code.word_symbols(code.SYNC_WORD)
               + code.word_symbols(code.END_WORD) + code.word_symbols(code.length_word(3))
               + prbs[:40])
    stimulus.groups["end_word_burst"] = stimulus.add_burst(*framed_burst(special))

    # preamble and flush with no sync word
    stimulus.groups["no_sync_burst"] = stimulus.add_burst(
        list(code.PREAMBLE) * 4 + [code.FLUSH_SYMBOL] * code.FLUSH_SYMBOLS, [])

    # a long burst to reset in the middle of
    stimulus.groups["long_burst"] = stimulus.add_burst(
        *framed_burst([rng.randrange(4) for _ in range(1600)]))

    # one illegal state inside payload word 2, which spoils two of its symbols
    symbols, words = framed_burst(prbs[:96])
    stimulus.groups["error_burst"] = stimulus.add_burst(symbols, words)
    start = stimulus.bursts[-1][0] + code.burst(prbs[:96]).parts["payload"].start
    stimulus.states[start + ERROR_WORD * code.WORD_SYMBOLS + 5] = ILLEGAL_STATE
    stimulus.groups["error_word"] = ERROR_WORD

    check_training_stream()
    return stimulus


def check_training_stream():
    """The sync word never shows in the PRBS7 training stream, so the aligner
    cannot frame on it while the host trains."""
    stream = training_symbols() * 3
    if code.find_pattern(stream, code.word_symbols(code.SYNC_WORD)) is not None:
        raise StimulusError("the sync word appears in the PRBS7 training stream")
