import numpy as np
import pytest
import skrf

from model import channel
from model.spice import SimulationError
from model.wavefile import WaveformError


@pytest.fixture(scope="module")
def line():
    return channel.pair_network(channel.s_parameters("line"))


@pytest.fixture(scope="module")
def trio():
    return channel.pair_network(channel.s_parameters("trio"))


@pytest.fixture(scope="module")
def pulses():
    return channel.pair_pulse_responses()


# line alone

def test_line_meets_loss_delay_and_impedance(line):
    figures = channel.line_figures(line)
    assert channel.line_failures(figures) == []
    assert figures["loss_db"] == pytest.approx(4.0, abs=0.2)
    assert figures["delay_ps_per_mm"] == pytest.approx(5.5, rel=0.02)
    assert figures["zodd_ohm"] == pytest.approx(50.0, rel=0.05)


def test_ladder_follows_continuous_line_to_25_ghz(line):
    frequency = line.frequency.f
    reference = channel.pair_network(channel.Flex().network(frequency))
    keep = frequency <= 25e9
    difference = channel.insertion_loss(line) - channel.insertion_loss(reference)
    phase = np.unwrap(np.angle(line.s[:, 1, 0])) - np.unwrap(np.angle(reference.s[:, 1, 0]))
    assert np.max(np.abs(difference[keep])) < 0.3
    assert np.max(np.abs(phase[keep]) / (2 * np.pi * frequency[keep])) < 0.5e-12


def test_section_parameters_are_homogeneous():
    flex = channel.Flex()
    product = flex.inductance @ flex.capacitance / flex.tinf ** 2
    assert np.allclose(product, np.eye(3), atol=2e-3)


# pulse response against the FFT of S21

def test_pulse_matches_fft_of_s21(trio, pulses):
    time, responses = pulses
    result = channel.compare_pulses(time, responses["ab"]["ab"], channel.fft_pulse_response(trio, time))
    assert channel.agreement_failures(result) == []
    assert 0.10 < result["peak_v"] < 0.20


@pytest.mark.parametrize("fault", ["double", "sign", "one UI late", "one UI early"])
def test_agreement_bounds_catch_faults(pulses, fault):
    time, responses = pulses
    good = responses["ab"]["ab"]
    shift = round(channel.UI / (time[1] - time[0]))
    bad = {"double": 2 * good, "sign": -good,
           "one UI late": np.concatenate([np.zeros(shift), good[:-shift]]),
           "one UI early": np.concatenate([good[shift:], np.zeros(shift)])}[fault]
    assert channel.agreement_failures(channel.compare_pulses(time, good, bad))


# pair responses

def test_pair_responses_follow_the_state(pulses):
    time, responses = pulses
    strong = responses["ab"]["ab"]
    assert np.max(strong) > -np.min(strong)
    # A up and B down leave C mid, so B-C and C-A each carry about half, negative
    for weak in ("bc", "ca"):
        ratio = np.min(responses["ab"][weak]) / np.max(strong)
        assert -0.65 < ratio < -0.35


def test_mirror_pairs_match(pulses):
    time, responses = pulses
    peak = np.max(np.abs(responses["ab"]["ab"]))
    # swapping A and C turns the ab drive into minus the bc drive
    for first, second in (("ab", "bc"), ("bc", "ab"), ("ca", "ca")):
        assert np.max(np.abs(responses["ab"][first] - responses["bc"][second])) < 0.005 * peak


def test_state_levels_at_the_far_pads():
    levels = channel.state_levels("ab")
    assert levels == pytest.approx([0.30, 0.10, 0.20], abs=3e-3)
    levels = channel.state_levels("ca")
    assert levels == pytest.approx([0.10, 0.20, 0.30], abs=3e-3)


# FFT of a known spectrum

def test_fft_of_flat_s21_returns_the_pulse():
    frequency = np.arange(1, 1001) * channel.FREQUENCY_STEP
    # S21 = 2 makes the far-end voltage equal the open-circuit pulse
    flat = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=np.tile([[0, 0], [2, 0]], (len(frequency), 1, 1)).astype(complex), z0=100.0)
    time = np.arange(2001) * 0.5e-12
    response = channel.fft_pulse_response(flat, time)
    mid = channel.PULSE_START + channel.EDGE / 2 + channel.UI / 2
    assert np.interp(mid, time, response) == pytest.approx(2 * channel.STEP, rel=0.01)
    for edge in (channel.PULSE_START + channel.EDGE / 2, channel.PULSE_START + channel.UI + channel.EDGE / 2):
        assert np.interp(edge, time, response) == pytest.approx(channel.STEP, rel=0.02)
    assert abs(np.interp(mid + channel.UI, time, response)) < 0.01 * channel.STEP


# missing or garbled ngspice output

def test_broken_deck_raises(tmp_path):
    with pytest.raises(SimulationError):
        channel.run_ngspice(f'* broken\n.include "{channel.DECK}"\nx1 a b c d e f no_such_subckt\n'
                            ".control\nop\n.endc\n.end\n", tmp_path)


def test_missing_ac_table_raises(tmp_path):
    with pytest.raises(WaveformError):
        channel.read_ac(tmp_path / "s.dat", ["p0_na"], 3)


@pytest.mark.parametrize("text", [
    "frequency re_x im_x\n1 0.5 0.1\n2 0.5\n3 0.4 0.2\n",
    "frequency re_x im_x\n1 0.5 0.1\n2 nan 0.1\n3 0.4 0.2\n",
    "frequency re_x im_x\n1 0.5 0.1\n2 0.5 abc\n3 0.4 0.2\n",
    "frequency re_x im_x\n1 0.5 0.1\n2 0.5 0.1\n",
    "frequency re_y im_y\n1 0.5 0.1\n2 0.5 0.1\n3 0.4 0.2\n",
    "time re_x im_x\n1 0.5 0.1\n2 0.5 0.1\n3 0.4 0.2\n",
    "",
])
def test_garbled_ac_table_raises(tmp_path, text):
    path = tmp_path / "s.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        channel.read_ac(path, ["x"], 3)


def test_garbled_pulse_output_raises(monkeypatch):
    def garbled(deck, folder):
        channel.Path(folder, "pulse.dat").write_text("time v(ab_pa)\n0 0.1\n1e-12 x\n")
    monkeypatch.setattr(channel, "run_ngspice", garbled)
    with pytest.raises(WaveformError):
        channel.pair_pulse_responses()


def test_short_pulse_run_raises(monkeypatch):
    def short(deck, folder):
        names = [f"v({pair}_p{wire})" for pair in ("ab", "bc") for wire in "abc"]
        rows = [f"{t:.6e} " + " ".join("0" for _ in names) for t in (0, 1e-12, 2e-12)]
        channel.Path(folder, "pulse.dat").write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    monkeypatch.setattr(channel, "run_ngspice", short)
    with pytest.raises(SimulationError):
        channel.pair_pulse_responses()


def test_missing_s_parameter_output_raises(monkeypatch):
    monkeypatch.setattr(channel, "run_ngspice", lambda deck, folder: "")
    with pytest.raises(WaveformError):
        channel.s_parameters("line")
