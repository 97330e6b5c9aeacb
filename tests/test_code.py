import random

import pytest

from model import code

# Wire levels of each legal state as (A, B, C), written out from the pair table
LOW, MID, HIGH = 0.10, 0.20, 0.30
WIRES = {
    0b001: (HIGH, LOW, MID),   # +x
    0b110: (LOW, HIGH, MID),   # -x
    0b010: (MID, HIGH, LOW),   # +y
    0b101: (MID, LOW, HIGH),   # -y
    0b100: (LOW, MID, HIGH),   # +z
    0b011: (HIGH, MID, LOW),   # -z
}


def comparator_state(a, b, c):
    return int(a > b) | int(b > c) << 1 | int(c > a) << 2


def expected_symbol(previous, state):
    """The symbol from wire levels: b1 from the mid wire, b0 from the toggle count."""
    if previous not in WIRES or state not in WIRES:
        return None
    if state == previous or state == previous ^ 0b111:
        return None
    mid_before = WIRES[previous].index(MID)
    mid_after = WIRES[state].index(MID)
    rotate = 1 if (mid_after - mid_before) % 3 == 1 else 0
    toggles = bin(previous ^ state).count("1")
    return rotate << 1 | (1 if toggles == 1 else 0)


# States and symbols

def test_wire_table_matches_comparators():
    for state, levels in WIRES.items():
        assert comparator_state(*levels) == state


def test_decode_all_pairs():
    checked = 0
    for previous in range(8):
        for state in range(8):
            assert code.decode(previous, state) == expected_symbol(previous, state), (previous, state)
            checked += 1
    assert checked == 64


def test_decode_from_plus_x():
    assert code.decode(code.PLUS_X, code.PLUS_Y) == 0b10
    assert code.decode(code.PLUS_X, code.MINUS_Y) == 0b11
    assert code.decode(code.PLUS_X, code.PLUS_Z) == 0b00
    assert code.decode(code.PLUS_X, code.MINUS_Z) == 0b01
    assert code.decode(code.PLUS_X, code.MINUS_X) is None
    assert code.decode(code.PLUS_X, code.PLUS_X) is None
    assert code.decode(0b000, code.PLUS_X) is None
    assert code.decode(code.PLUS_X, 0b111) is None


def test_next_state_round_trip():
    for state in WIRES:
        for symbol in range(4):
            after = code.next_state(state, symbol)
            assert after in WIRES
            assert after not in (state, state ^ 0b111)
            assert code.decode(state, after) == symbol
            assert bin(state ^ after).count("1") == (1 if symbol & 1 else 2)


def test_rotation_moves_high_wire_forward():
    # b0 = 0 keeps the polarity, so the high wire walks A, B, C
    for start in (code.PLUS_X, code.MINUS_Z):
        states = [start] + code.state_sequence([0b10] * 3, start)
        high = code.wire_levels(states).argmax(axis=0).tolist()
        assert [(after - before) % 3 for before, after in zip(high, high[1:])] == [1, 1, 1]


def test_wire_levels():
    volts = code.wire_volts(list(WIRES), (LOW, MID, HIGH))
    assert volts.shape == (3, 6)
    for column, expected in zip(volts.T, WIRES.values()):
        assert tuple(column) == expected
    assert code.wire_levels([code.PLUS_X])[:, 0].tolist() == [code.HIGH, code.LOW, code.MID]
    assert code.wire_volts([code.PLUS_X])[:, 0].tolist() == [0.4, 0.0, 0.2]


def test_illegal_state_raises():
    with pytest.raises(code.CodeError):
        code.next_state(0b111, 0)
    with pytest.raises(code.CodeError):
        code.wire_levels([0b000])


# PRBS7

def test_prbs_first_bits():
    # b[n] = b[n-6] ^ b[n-7] with seven ones before b[0]
    assert "".join(map(str, code.prbs7(21))) == "000000100000110000101"


def test_prbs_recurrence():
    history = [1] * 7
    for _ in range(300):
        history.append(history[-6] ^ history[-7])
    assert code.prbs7(300) == history[7:]


def test_prbs_period():
    bits = code.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_prbs_words_once_per_period():
    bits = code.prbs7(127 + 6)
    words = [int("".join(map(str, bits[at:at + 7])), 2) for at in range(127)]
    assert sorted(words) == list(range(1, 128))


def test_prbs_symbols():
    symbols = code.prbs7_symbols()
    bits = code.prbs7(254)
    assert len(symbols) == 127
    assert symbols[:4] == [0b00, 0b00, 0b00, 0b10]
    assert [bit for symbol in symbols for bit in (symbol >> 1, symbol & 1)] == bits


# Words and framing

def test_word_symbol_order():
    assert code.word_symbols(0x00000001) == [1] + [0] * 15
    assert code.word_symbols(0x80000000) == [0] * 15 + [2]
    assert code.word_symbols(0x0000000E) == [2, 3] + [0] * 14
    word = 0x8493EC5C
    assert code.symbols_word(code.word_symbols(word)) == word


def test_length_word():
    assert code.length_word(8) == 0xFFF70008
    assert code.length_from_word(0xFFF70008) == 8
    with pytest.raises(code.CodeError):
        code.length_from_word(0xFFF70009)


def sidelobes(pattern):
    width = len(pattern)
    return [sum(pattern[i] == pattern[i + shift] for i in range(width - shift)) for shift in range(1, width)]


@pytest.mark.parametrize("word", [code.SYNC_WORD, code.END_WORD])
def test_framing_word_autocorrelation(word):
    pattern = code.word_symbols(word)
    assert max(sidelobes(pattern)) <= 3
    for shift in range(1, 16):
        assert pattern[shift:] != pattern[:16 - shift]


def test_framing_words_absent_from_preamble():
    stream = list(code.PREAMBLE) + code.word_symbols(code.SYNC_WORD)
    sync, end = code.word_symbols(code.SYNC_WORD), code.word_symbols(code.END_WORD)
    for at in range(len(stream) - 15):
        window = stream[at:at + 16]
        assert sum(a != b for a, b in zip(window, end)) >= 12
        if at != 16:
            assert sum(a != b for a, b in zip(window, sync)) >= 12
    assert code.SYNC_WORD != code.END_WORD


def test_preamble_toggles_every_comparator():
    states = code.state_sequence(code.PREAMBLE)
    masks = [state ^ previous for previous, state in zip([code.START] + states, states)]
    for comparator in range(3):
        assert sum(mask >> comparator & 1 for mask in masks) >= 10


def test_burst_parts():
    payload = code.prbs7_symbols()
    burst = code.burst(payload)
    parts = burst.parts
    assert [len(parts[name]) for name in ("preamble", "sync", "length", "payload", "pad", "end", "flush")] == \
        [16, 16, 16, 127, 1, 16, 32]
    assert parts["preamble"].start == 0 and parts["flush"].stop == len(burst.symbols) == 224
    names = list(parts)
    for before, after in zip(names, names[1:]):
        assert parts[before].stop == parts[after].start
    assert burst.symbols[parts["payload"].start:parts["payload"].stop] == payload
    assert burst.symbols[parts["pad"].start] == 0
    assert code.symbols_word(burst.symbols[32:48]) == 0xFFF70008
    assert code.symbols_word(burst.symbols[176:192]) == code.END_WORD
    assert burst.payload_words == 8


def test_burst_states_are_legal():
    burst = code.burst(code.prbs7_symbols())
    assert burst.start == code.PLUS_X
    states = [burst.start] + burst.states
    for previous, state in zip(states, states[1:]):
        assert code.decode(previous, state) is not None
    assert burst.payload == code.prbs7_symbols()
    assert code.wire_levels(burst.states).shape == (3, 224)


# Receiver

def received():
    burst = code.burst(code.prbs7_symbols())
    return burst, [burst.start] + burst.states


def test_receive_from_any_start():
    _, states = received()
    payload = code.prbs7_symbols()
    for at in range(0, 17):
        stream = [code.PLUS_X] * 3 + states[at:]
        symbols, errors = code.receive(stream, count=127)
        assert symbols == payload and errors == 0
    symbols, errors = code.receive(states)
    assert symbols == payload + [0] and errors == 0


def test_receive_counts_code_errors():
    burst, states = received()
    payload_state = 1 + burst.parts["payload"].start + 10
    states[payload_state] = states[payload_state - 1]
    symbols, errors = code.receive(states, count=127)
    payload = code.prbs7_symbols()
    assert len(symbols) == 127
    assert symbols[10] is None
    assert errors == symbols.count(None) >= 1
    assert symbols[:10] == payload[:10] and symbols[12:] == payload[12:]


def test_receive_bad_length_raises():
    burst, states = received()
    at = 1 + burst.parts["length"].start + 3
    states[at] = code.next_state(states[at - 1], code.decode(states[at - 1], states[at]) ^ 0b10)
    states[at + 1:] = code.state_sequence(burst.symbols[at:], states[at])
    with pytest.raises(code.CodeError):
        code.receive(states)


def test_receive_without_sync_raises():
    _, states = received()
    with pytest.raises(code.CodeError):
        code.receive(states[20:])
    with pytest.raises(code.CodeError):
        code.receive([])


def test_receive_short_stream_raises():
    _, states = received()
    with pytest.raises(code.CodeError):
        code.receive(states[:100])


def test_receive_wrong_count_raises():
    _, states = received()
    with pytest.raises(code.CodeError):
        code.receive(states, count=112)


def test_states_from_words_order():
    word = 0b001 | 0b010 << 3 | 0b100 << 6 | 0b110 << 9
    assert code.states_from_words([word, 0]) == [0b001, 0b010, 0b100, 0b110, 0, 0, 0, 0]
    with pytest.raises(code.CodeError):
        code.states_from_words([1 << 12])


def test_demux_stream_decodes():
    _, states = received()
    generator = random.Random(3)
    for _ in range(4):
        stream = states[generator.randrange(10):]
        stream += [stream[-1]] * (-len(stream) % 4)
        words = [sum(stream[at + slot] << 3 * slot for slot in range(4)) for at in range(0, len(stream), 4)]
        symbols, errors = code.receive(code.states_from_words(words), count=127)
        assert symbols == code.prbs7_symbols() and errors == 0


def test_payload_holding_the_end_word_is_received_whole():
    end = code.word_symbols(code.END_WORD)
    payload = code.prbs7_symbols(40) + end + code.prbs7_symbols(63)
    burst = code.burst(payload)
    symbols, errors = code.receive([burst.start] + burst.states, count=len(payload))
    assert symbols == payload and errors == 0
