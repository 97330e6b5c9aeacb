"""Three-wire signalling: symbols, states, PRBS7 payload and the burst framing."""

from dataclasses import dataclass

import numpy as np

# Wire levels, and their volts at the open-circuit source and at the receiver
LOW, MID, HIGH = 0, 1, 2
SOURCE_VOLTS = (0.0, 0.2, 0.4)
RECEIVER_VOLTS = (0.10, 0.20, 0.30)

# Pairs x, y, z as (first wire, second wire), wires A, B, C = 0, 1, 2
PAIRS = ((0, 1), (1, 2), (2, 0))

# One-hot is the + polarity of a pair, its complement the - polarity
PLUS_X, PLUS_Y, PLUS_Z = 0b001, 0b010, 0b100
MINUS_X, MINUS_Y, MINUS_Z = 0b110, 0b101, 0b011
START = PLUS_X

# Framing
# Symbol 2 rotates without inverting, so every preamble symbol toggles two
# comparators and each comparator toggles in two symbols of three. The sync and
# end words were searched for autocorrelation sidelobes of at most 3 symbols and
# differ from every 16-symbol window across the preamble in 12 symbols or more.
WORD_SYMBOLS = 16
PREAMBLE = (2,) * WORD_SYMBOLS
SYNC_WORD = 0x8493EC5C
END_WORD = 0xF68E7704
FLUSH_SYMBOLS = 32
FLUSH_SYMBOL = 2
PAD_SYMBOL = 0


class CodeError(ValueError):
    pass


def is_legal(state):
    return state not in (0b000, 0b111) and 0 <= state <= 0b111


def pair_polarity(state):
    """(pair index, polarity) of a legal state, polarity +1 or -1."""
    if not is_legal(state):
        raise CodeError(f"state {state:03b} is not a legal state")
    if state in (PLUS_X, PLUS_Y, PLUS_Z):
        return state.bit_length() - 1, +1
    return (state ^ 0b111).bit_length() - 1, -1


def state_of(pair, polarity):
    plus = 1 << (pair % 3)
    return plus if polarity > 0 else plus ^ 0b111


def next_state(state, symbol):
    if not 0 <= symbol <= 3:
        raise CodeError(f"symbol {symbol} is not two bits")
    pair, polarity = pair_polarity(state)
    step = 1 if symbol & 0b10 else -1
    if symbol & 0b01:
        polarity = -polarity
    return state_of(pair + step, polarity)


def decode(previous, state):
    """The symbol carried from previous to state, or None for a code error."""
    if not (is_legal(previous) and is_legal(state)):
        return None
    if state == previous or state == previous ^ 0b111:
        return None
    pair_before, polarity_before = pair_polarity(previous)
    pair_after, polarity_after = pair_polarity(state)
    rotate = 1 if (pair_after - pair_before) % 3 == 1 else 0
    invert = 1 if polarity_after != polarity_before else 0
    return rotate << 1 | invert


def state_sequence(symbols, start=START):
    """The state after each symbol, starting from start."""
    states = []
    state = start
    for symbol in symbols:
        state = next_state(state, symbol)
        states.append(state)
    return states


def wire_levels(states):
    """Level (LOW, MID or HIGH) of wires A, B and C for each state, one row a wire."""
    levels = np.empty((3, len(states)), dtype=int)
    for column, state in enumerate(states):
        pair, polarity = pair_polarity(state)
        first, second = PAIRS[pair]
        levels[first, column] = HIGH if polarity > 0 else LOW
        levels[second, column] = LOW if polarity > 0 else HIGH
        levels[3 - first - second, column] = MID
    return levels


def wire_volts(states, volts=SOURCE_VOLTS):
    return np.asarray(volts, float)[wire_levels(states)]


# PRBS7, x^7 + x^6 + 1

def prbs7(count):
    """count bits of PRBS7 from a Fibonacci register seeded with all ones.

    The output is the feedback bit, so each bit is the XOR of the bits 6 and 7
    places before it and the register always holds the last seven bits.
    """
    register = 0x7F
    bits = []
    for _ in range(count):
        bit = (register >> 6 ^ register >> 5) & 1
        register = (register << 1 | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs7_symbols(count=127):
    bits = prbs7(2 * count)
    return [bits[2 * k] << 1 | bits[2 * k + 1] for k in range(count)]


# Words

def word_symbols(word):
    if not 0 <= word < 1 << 32:
        raise CodeError(f"word {word:#x} is not 32 bits")
    return [(word >> 2 * index) & 0b11 for index in range(WORD_SYMBOLS)]


def symbols_word(symbols):
    if len(symbols) != WORD_SYMBOLS:
        raise CodeError(f"a word takes {WORD_SYMBOLS} symbols, not {len(symbols)}")
    return sum(symbol << 2 * index for index, symbol in enumerate(symbols))


def length_word(words):
    if not 0 <= words <= 0xFFFF:
        raise CodeError(f"payload of {words} words does not fit the length word")
    return (~words & 0xFFFF) << 16 | words


def length_from_word(word):
    count, check = word & 0xFFFF, word >> 16
    if check != ~count & 0xFFFF:
        raise CodeError(f"length word {word:#010x} fails its check")
    return count


# Burst

@dataclass
class Burst:
    symbols: list
    parts: dict
    start: int
    states: list
    payload_words: int

    @property
    def payload(self):
        return self.symbols[self.parts["payload"].start:self.parts["payload"].stop]


def burst(payload, start=START):
    """The burst carrying payload, with the index range of every part."""
    words = -(-len(payload) // WORD_SYMBOLS)
    pad = words * WORD_SYMBOLS - len(payload)
    pieces = [
        ("preamble", list(PREAMBLE)),
        ("sync", word_symbols(SYNC_WORD)),
        ("length", word_symbols(length_word(words))),
        ("payload", list(payload)),
        ("pad", [PAD_SYMBOL] * pad),
        ("end", word_symbols(END_WORD)),
        ("flush", [FLUSH_SYMBOL] * FLUSH_SYMBOLS),
    ]
    symbols, parts = [], {}
    for name, part in pieces:
        parts[name] = range(len(symbols), len(symbols) + len(part))
        symbols += part
    return Burst(symbols, parts, start, state_sequence(symbols, start), words)


# Receiver side

def states_from_words(words):
    """The state stream in arrival order from demux4's 12-bit words."""
    states = []
    for word in words:
        if not 0 <= word < 1 << 12:
            raise CodeError(f"demux word {word:#x} is not 12 bits")
        states += [(word >> 3 * slot) & 0b111 for slot in range(4)]
    return states


def decode_stream(states):
    """Symbol k is carried from states[k] to states[k + 1]. A code error shows as None."""
    return [decode(before, after) for before, after in zip(states, states[1:])]


def find_pattern(symbols, pattern):
    width = len(pattern)
    for at in range(len(symbols) - width + 1):
        if symbols[at:at + width] == pattern:
            return at
    return None


def receive(states, count=None):
    """Payload symbols and their code errors from a received state stream.

    The payload ends by the length word, padded to whole words, and is cut to
    count symbols when count is given. A code error shows as None.
    """
    symbols = decode_stream(list(states))
    sync = find_pattern(symbols, word_symbols(SYNC_WORD))
    if sync is None:
        raise CodeError("no sync word in the received stream")

    start = sync + WORD_SYMBOLS
    length = symbols[start:start + WORD_SYMBOLS]
    if len(length) < WORD_SYMBOLS or None in length:
        raise CodeError("the length word is cut short or has a code error")
    words = length_from_word(symbols_word(length))

    size = words * WORD_SYMBOLS
    if count is not None:
        if not size - WORD_SYMBOLS < count <= size:
            raise CodeError(f"{count} symbols do not fill the {words} words of the length word")
        size = count
    start += WORD_SYMBOLS
    payload = symbols[start:start + size]
    if len(payload) < size:
        raise CodeError(f"the stream ends {size - len(payload)} symbols short of the payload")
    return payload, payload.count(None)
