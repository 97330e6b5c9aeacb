"""Bench channel: the flex trio's RLGC per metre, and its S-parameters and pulse responses from ngspice."""

import argparse
import re
import tempfile
from pathlib import Path

import numpy as np
import scipy.linalg
import skrf

from . import wavefile
from .spice import SimulationError, batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.sp"

UI = 125e-12
EDGE = 20e-12
STEP = 0.2
LENGTH = 0.120
NYQUIST = 4e9
PAIRS = {"ab": (0, 1), "bc": (1, 2), "ca": (2, 0)}

FREQUENCY_STEP = 50e6
FREQUENCY_STOP = 50e9
TIME_STEP = 0.5e-12
PULSE_START = 50e-12
PULSE_STOP = 5e-9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


# per-unit-length line

def section_parameters(deck=DECK):
    """The plain numbers given by .param inside flex_section; expressions are left out."""
    text = Path(deck).read_text()
    body = re.search(r"(?ims)^\.subckt flex_section\b.*?^\.ends", text)
    if not body:
        raise SimulationError(f"{deck}: no .subckt flex_section")
    values = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", body[0]):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line):
            values[name.lower()] = spice_number(value)
    return values


def maxwell(ground, neighbour, outer):
    """Maxwell matrix of three traces side by side, B in the middle."""
    return np.array([[ground + neighbour + outer, -neighbour, -outer],
                     [-neighbour, ground + 2 * neighbour, -neighbour],
                     [-outer, -neighbour, ground + neighbour + outer]])


class Flex:
    """The RLGC of one metre of flex trio, as the ladder in benches/channel.sp builds it."""

    def __init__(self, values=None):
        p = section_parameters() if values is None else values
        self.tinf = p["tinf"]
        self.capacitance = maxwell(p["cg"], p["cm1"], p["cm2"])
        self.inductance = np.array([[p["lsa"], p["lab"], p["lac"]],
                                    [p["lab"], p["lsb"], p["lab"]],
                                    [p["lac"], p["lab"], p["lsa"]]])
        self.rdc, self.rskin = p["rdc"], p["rskin"]
        self.skin_corners = np.array([p[f"fs{k}"] for k in (1, 2, 3)])
        self.skin_resistances = np.array([p[f"as{k}"] for k in (1, 2, 3)]) * self.rskin * np.sqrt(self.skin_corners)
        self.tand = p["tand"]
        self.dielectric_corners = np.array([p[f"fd{k}"] for k in (1, 2)])
        self.dielectric_weights = np.array([p[f"ad{k}"] for k in (1, 2)])
        # the branches skip the A-C capacitance, which is 2% of the total
        self.dielectric_capacitance = maxwell(p["cg"], p["cm1"], 0.0)

    def internal_impedance(self, frequency):
        """Rdc plus the skin branches: R rises about as sqrt(f), with its internal inductance."""
        ratio = 1j * np.asarray(frequency)[:, None] / self.skin_corners
        return self.rdc + np.sum(self.skin_resistances * ratio / (1 + ratio), axis=1)

    def dielectric_admittance(self, frequency):
        """Scalar y(f) of the R-C branches, so G + jB = y(f) times dielectric_capacitance."""
        frequency = np.asarray(frequency)
        omega = 2j * np.pi * frequency[:, None]
        branches = self.dielectric_weights * self.tand * omega / (1 + 1j * frequency[:, None] / self.dielectric_corners)
        return np.sum(branches, axis=1)

    def series_impedance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency)
        return (self.internal_impedance(frequency)[:, None, None] * np.eye(3)
                + omega[:, None, None] * self.inductance)

    def shunt_admittance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency)
        return (omega[:, None, None] * self.capacitance
                + self.dielectric_admittance(frequency)[:, None, None] * self.dielectric_capacitance)

    def chain_matrix(self, frequency, length=LENGTH):
        """[V, I] at the near end from [V, I] at the far end, currents flowing toward the far end."""
        zero = np.zeros((3, 3))
        chains = []
        for impedance, admittance in zip(self.series_impedance(frequency), self.shunt_admittance(frequency)):
            chains.append(scipy.linalg.expm(np.block([[zero, impedance], [admittance, zero]]) * length))
        return np.array(chains)

    def network(self, frequency, length=LENGTH, z0=50.0):
        """The continuous line as a 6-port (near a, b, c then far a, b, c)."""
        chain = self.chain_matrix(frequency, length)
        a, b, c, d = chain[:, :3, :3], chain[:, :3, 3:], chain[:, 3:, :3], chain[:, 3:, 3:]
        c_inverse = np.linalg.inv(c)
        impedance = np.block([[a @ c_inverse, a @ c_inverse @ d - b], [c_inverse, c_inverse @ d]])
        return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                            z=impedance, z0=z0, name="flex RLGC")


# ngspice

def run_ngspice(deck, folder):
    """Run one batch deck in folder; any error in its log raises."""
    folder = Path(folder)
    path = folder / "deck.sp"
    log = folder / "deck.log"
    path.write_text(deck)
    return batch(path, log, "channel")


def read_ac(path, names, count):
    """Complex vectors from a wrdata table of real and imaginary parts (re_NAME, im_NAME).

    wavefile.read wants a time scale, so the .ac table is checked here the same way.
    """
    path = Path(path)
    if not path.is_file():
        raise wavefile.WaveformError(f"no .ac table {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise wavefile.WaveformError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if header[:1] != ["frequency"]:
        raise wavefile.WaveformError(f"{path}: first line is not a wrdata header with frequency first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise wavefile.WaveformError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise wavefile.WaveformError(f"{path}:{number}: not a number in {line[:80]!r}") from None
    data = np.array(rows)
    if len(data) != count:
        raise wavefile.WaveformError(f"{path}: {len(data)} frequencies, expected {count}")
    if not np.all(np.isfinite(data)):
        raise wavefile.WaveformError(f"{path}: a value is not finite")
    columns = dict(zip(header, data.T))
    missing = [name for name in names if f"re_{name}" not in columns or f"im_{name}" not in columns]
    if missing:
        raise wavefile.WaveformError(f"{path}: no column for {', '.join(missing)}")
    return data[:, 0], {name: columns[f"re_{name}"] + 1j * columns[f"im_{name}"] for name in names}


# S-parameters

def frequencies():
    return np.arange(1, round(FREQUENCY_STOP / FREQUENCY_STEP) + 1) * FREQUENCY_STEP


def s_parameter_deck(kind):
    """Six copies of the channel, each driven at one port; ports are near a, b, c then far a, b, c.

    For "trio" the near ports are the transmitter pads and the transmitter legs are their 50 ohm
    references, and the far ports are the 120 mm drop's pads. For "line" it is 120 mm of flex alone.
    """
    lines = [f"* {kind} S-parameters", f'.include "{DECK}"']
    names = []
    for driven in range(6):
        copy = f"p{driven}"
        near = [f"{copy}_n{wire}" for wire in "abc"]
        far = [f"{copy}_f{wire}" for wire in "abc"]
        for port, (node, end) in enumerate(zip(near + far, ["n"] * 3 + ["f"] * 3)):
            level = 1 if port == driven else 0
            lines.append(f"v{copy}_{port} {copy}_s{port} 0 dc 0 ac {level}")
            if kind == "line" or end == "f":
                lines.append(f"r{copy}_{port} {copy}_s{port} {node} 50")
        if kind == "trio":
            lines.append(f"x{copy}_tx {copy}_s0 {copy}_s1 {copy}_s2 {' '.join(near)} tx_trio")
            drops = " ".join(f"{copy}_d{mm}{wire}" for mm in (96, 108) for wire in "abc")
            lines.append(f"x{copy} {' '.join(near)} {' '.join(far)} {drops} flex_trio")
        elif kind == "line":
            lines.append(f"x{copy} {' '.join(near)} {' '.join(far)} flex_line")
        else:
            raise ValueError(f"no channel kind {kind!r}")
        names += near + far
    count = len(frequencies())
    lets = [f"let re_{name} = real(v({name}))\nlet im_{name} = imag(v({name}))" for name in names]
    vectors = " ".join(f"re_{name} im_{name}" for name in names)
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9",
              f"ac lin {count} {FREQUENCY_STEP:g} {FREQUENCY_STOP:g}", *lets,
              f"wrdata s.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def s_parameters(kind):
    """The channel's 6-port S-parameters (50 ohm) from one .ac run of benches/channel.sp."""
    deck, names = s_parameter_deck(kind)
    with tempfile.TemporaryDirectory(prefix="channel_ac_") as folder:
        run_ngspice(deck, folder)
        frequency, voltages = read_ac(Path(folder) / "s.dat", names, len(frequencies()))
    if not np.allclose(frequency, frequencies(), rtol=1e-6):
        raise wavefile.WaveformError(".ac frequencies differ from the grid asked for")
    s = np.empty((len(frequency), 6, 6), dtype=complex)
    for driven in range(6):
        copy = f"p{driven}"
        ports = [f"{copy}_n{wire}" for wire in "abc"] + [f"{copy}_f{wire}" for wire in "abc"]
        for port, name in enumerate(ports):
            # the source is 1 V behind 50 ohm, so the incident wave is 0.5 V
            s[:, port, driven] = 2 * voltages[name] - (port == driven)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50.0,
                        name=f"{kind} (ngspice .ac)")


def pair_network(network, pair="ab"):
    """Mixed-mode 2-port of one wire pair (differential 100 ohm), the third wire terminated in 50 ohm."""
    first, second = PAIRS[pair]
    ports = [first, second, first + 3, second + 3]
    four = skrf.Network(frequency=network.frequency, s=network.s[:, ports][:, :, ports], z0=50.0)
    four.se2gmm(p=2)
    return skrf.Network(frequency=network.frequency, s=four.s[:, :2, :2], z0=100.0, name=f"{pair} differential")


def insertion_loss(pair):
    return -20 * np.log10(np.abs(pair.s[:, 1, 0]))


def loss_at(pair, at=NYQUIST):
    return insertion_loss(pair)[int(np.argmin(np.abs(pair.frequency.f - at)))]


def line_figures(pair, length=LENGTH, at=NYQUIST):
    """Loss, delay and odd-mode impedance of a matched pair, from its ABCD matrix."""
    abcd = pair.a
    a = abcd[:, 0, 0]
    root = np.sqrt(a * a - 1)
    # e^(-gamma l) is the root of x^2 - 2Ax + 1 inside the unit circle
    forward = np.where(np.abs(a - root) < 1, a - root, a + root)
    phase = -np.unwrap(np.angle(forward))
    frequency = pair.frequency.f
    delay = phase / (2 * np.pi * frequency) / length
    odd = np.sqrt(abcd[:, 0, 1] / abcd[:, 1, 0]) / 2
    index = int(np.argmin(np.abs(frequency - at)))
    return {"loss_db": loss_at(pair, at),
            "delay_ps_per_mm": delay[index] * 1e9,
            "zodd_ohm": float(np.abs(odd[index]))}


# pulse responses

def pulse_spectrum(frequency, amplitude=2 * STEP, start=PULSE_START):
    """Fourier transform of the one-UI trapezoid (edges 0 to 100% in EDGE, UI at half height)."""
    centre = start + EDGE / 2 + UI / 2
    return amplitude * UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) * np.exp(-2j * np.pi * frequency * centre)


def fft_pulse_response(pair, time):
    """Differential pulse response at the far pads from S21: S21 times the pulse spectrum, inverse FFT.

    The pulse is A up and B down by STEP each (2*STEP open circuit across the pair) behind the
    transmitter legs, so the incident differential wave is half the open-circuit spectrum.
    """
    frequency = pair.frequency.f
    step = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), step) or not np.isclose(frequency[0], step):
        raise ValueError("the FFT needs a uniform grid starting at one step")
    # DC is not simulated (the ideal lines make the .ac matrix singular there), so the first
    # point stands in for it. It moves the result by about 1e-5 of the peak.
    s21 = np.concatenate([[np.abs(pair.s[0, 1, 0])], pair.s[:, 1, 0]])
    grid = np.concatenate([[0.0], frequency])
    spectrum = s21 * pulse_spectrum(grid) / 2
    dt = time[1] - time[0]
    points = round(1 / (step * dt))
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:len(spectrum)] = spectrum
    response = np.fft.irfft(padded, n=points) / dt
    return np.interp(time, np.arange(points) * dt, response)


def pwl(amplitude, start=PULSE_START):
    points = [(0, 0), (start, 0), (start + EDGE, amplitude), (start + UI, amplitude), (start + UI + EDGE, 0)]
    return " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in points)


def pulse_deck(pairs=("ab", "bc")):
    """One copy of transmitter, channel and a 50 ohm star at the far pads for each driven pair."""
    lines = ["* pair pulse responses", f'.include "{DECK}"']
    saves = []
    for pair in pairs:
        first, second = PAIRS[pair]
        levels = [0.0, 0.0, 0.0]
        levels[first], levels[second] = STEP, -STEP
        for wire, level in zip("abc", levels):
            lines.append(f"v{pair}_{wire} {pair}_s{wire} 0 pwl({pwl(level)})")
        lines.append(f"x{pair}_tx {pair}_sa {pair}_sb {pair}_sc {pair}_a {pair}_b {pair}_c tx_trio")
        drops = " ".join(f"{pair}_d{mm}{wire}" for mm in (96, 108) for wire in "abc")
        lines.append(f"x{pair} {pair}_a {pair}_b {pair}_c {pair}_pa {pair}_pb {pair}_pc {drops} flex_trio")
        lines += [f"r{pair}_{wire} {pair}_p{wire} {pair}_star 50" for wire in "abc"]
        saves += [f"{pair}_p{wire}" for wire in "abc"]
    stop = f"{PULSE_STOP * 1e12:.0f}p"
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"save {' '.join(saves)}",
              f"tran {TIME_STEP * 1e12:g}p {stop} 0 {TIME_STEP * 1e12:g}p",
              f"wrdata pulse.dat {' '.join(f'v({name})' for name in saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_pulse_responses():
    """Far-pad responses to a one-UI state pulse on each pair, as deviations from the common level.

    Returns the time and {driven pair: {read pair: volts}}. A state is one pair driven (first wire up
    and second down by STEP open circuit), so these three cover every symbol. Only ab and bc are
    simulated, because the three drives sum to zero and so ca = -(ab + bc).
    """
    with tempfile.TemporaryDirectory(prefix="channel_tran_") as folder:
        run_ngspice(pulse_deck(), folder)
        names = [f"v({pair}_p{wire})" for pair in ("ab", "bc") for wire in "abc"]
        waves = wavefile.read(Path(folder) / "pulse.dat", names)
    time = waves["time"]
    if time[-1] < PULSE_STOP * (1 - 1e-6):
        raise SimulationError(f"the pulse run ended at {time[-1]:.4g} s, short of {PULSE_STOP:g} s")
    grid = np.arange(round(PULSE_STOP / TIME_STEP) + 1) * TIME_STEP
    pads = {pair: np.array([np.interp(grid, time, waves[f"v({pair}_p{wire})"]) for wire in "abc"])
            for pair in ("ab", "bc")}
    pads["ca"] = -(pads["ab"] + pads["bc"])
    responses = {}
    for driven, wires in pads.items():
        responses[driven] = {read: wires[first] - wires[second] for read, (first, second) in PAIRS.items()}
    return grid, responses


def compare_pulses(time, simulated, computed):
    """Peak, peak time and RMS difference of two pulse responses on the same time grid."""
    peak = int(np.argmax(np.abs(simulated)))
    other = int(np.argmax(np.abs(computed)))
    span = np.flatnonzero(np.maximum(np.abs(simulated), np.abs(computed)) > 0.01 * np.abs(simulated[peak]))
    window = slice(span[0], span[-1] + 1)
    rms = np.sqrt(np.mean((simulated[window] - computed[window]) ** 2))
    return {"peak_v": simulated[peak], "peak_time_ps": time[peak] * 1e12,
            "fft_peak_v": computed[other], "fft_peak_time_ps": time[other] * 1e12,
            "peak_error": computed[other] / simulated[peak] - 1,
            "time_error_ps": (time[other] - time[peak]) * 1e12,
            "rms_error": rms / np.abs(simulated[peak])}


# line alone against the specification's flex (4 dB at 4 GHz, 50 ohm) and 5.5 ps/mm
LINE_TARGETS = {"loss_db": (4.0, 0.2), "delay_ps_per_mm": (5.5, 0.11), "zodd_ohm": (50.0, 2.5)}


def line_failures(figures):
    failures = []
    for name, (target, tolerance) in LINE_TARGETS.items():
        if not abs(figures[name] - target) <= tolerance:
            failures.append(f"{name} is {figures[name]:.3f}, target {target} +/- {tolerance}")
    return failures


# The transient and the FFT of S21 are two analyses of one linear network, so they should
# agree to the time grid. These bounds sit well inside what a factor of 2 in S21 (50% of the
# peak), a sign error (200%) or a one-UI slip would give, and well outside the 0.5 ps grid.
PEAK_TOLERANCE = 0.03
PEAK_TIME_TOLERANCE_PS = 2.0
RMS_TOLERANCE = 0.02


def agreement_failures(result):
    """What is out of bounds in a compare_pulses result; empty when the two agree."""
    failures = []
    if not abs(result["peak_error"]) <= PEAK_TOLERANCE:
        failures.append(f"peak differs by {result['peak_error'] * 100:+.2f}%")
    if not abs(result["time_error_ps"]) <= PEAK_TIME_TOLERANCE_PS:
        failures.append(f"peak time differs by {result['time_error_ps']:+.2f} ps")
    if not result["rms_error"] <= RMS_TOLERANCE:
        failures.append(f"RMS difference is {result['rms_error'] * 100:.2f}% of the peak")
    return failures


# DC levels

def state_levels(pair="ab"):
    """Far-pad levels for one state held at DC, with the 50 ohm star at the far pads."""
    first, second = PAIRS[pair]
    levels = [0.2, 0.2, 0.2]
    levels[first], levels[second] = 0.2 + STEP, 0.2 - STEP
    lines = ["* state levels", f'.include "{DECK}"']
    lines += [f"v{wire} s{wire} 0 {level:g}" for wire, level in zip("abc", levels)]
    lines += ["xtx sa sb sc a b c tx_trio",
              "xflex a b c pa pb pc d96a d96b d96c d108a d108b d108c flex_trio",
              *(f"r{wire} p{wire} star 50" for wire in "abc"),
              ".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "tran 1p 10p", "wrdata levels.dat v(pa) v(pb) v(pc)", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="channel_dc_") as folder:
        run_ngspice("\n".join(lines) + "\n", folder)
        waves = wavefile.read(Path(folder) / "levels.dat", ["v(pa)", "v(pb)", "v(pc)"])
    return np.array([waves[f"v(p{wire})"][-1] for wire in "abc"])


# figures and plot

def figures():
    """Everything the check holds, from two .ac runs and one transient run."""
    line = pair_network(s_parameters("line"))
    trio = pair_network(s_parameters("trio"))
    time, responses = pair_pulse_responses()
    simulated = responses["ab"]["ab"]
    computed = fft_pulse_response(trio, time)
    result = {"line": line, "trio": trio, "time": time, "responses": responses,
              "fft_pulse": computed}
    result |= line_figures(line)
    result["trio_loss_db"] = loss_at(trio)
    result |= compare_pulses(time, simulated, computed)
    return result


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for key, label in (("line", "120 mm line alone, matched"), ("trio", "transmitter to far pads, drops in")):
        pair = result[key]
        keep = pair.frequency.f <= 20e9
        axes.plot(pair.frequency.f[keep] / 1e9, -insertion_loss(pair)[keep], label=label)
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle=":")
    for key, colour, place in (("loss_db", "C0", (5.0, -2.8)), ("trio_loss_db", "C1", (0.3, -9.0))):
        axes.plot([NYQUIST / 1e9], [-result[key]], "o", color=colour)
        axes.annotate(f"{result[key]:.2f} dB at 4 GHz", (NYQUIST / 1e9, -result[key]), xytext=place, color=colour)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("A-B differential insertion loss, Sdd21 (dB)")
    axes.set_title("Bench channel, ngspice .ac of benches/channel.sp", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Bench channel figures from ngspice")
    parser.add_argument("--plot", help="write the insertion-loss PNG here")
    arguments = parser.parse_args()
    result = figures()
    print(f"line alone: loss at 4 GHz {result['loss_db']:.3f} dB, delay {result['delay_ps_per_mm']:.3f} ps/mm, "
          f"Zodd {result['zodd_ohm']:.2f} ohm")
    print(f"with drops: loss at 4 GHz {result['trio_loss_db']:.3f} dB (transmitter pads to far pads)")
    print(f"A-B pulse at the far pads: peak {result['peak_v'] * 1e3:.2f} mV at {result['peak_time_ps']:.1f} ps")
    print(f"FFT of S21: peak {result['fft_peak_v'] * 1e3:.2f} mV at {result['fft_peak_time_ps']:.1f} ps, "
          f"peak error {result['peak_error'] * 100:+.2f}%, time error {result['time_error_ps']:+.2f} ps, "
          f"RMS difference {result['rms_error'] * 100:.2f}% of the peak")
    failures = line_failures(result) + agreement_failures(result)
    if arguments.plot:
        plot(result, arguments.plot)
        print(f"wrote {arguments.plot}")
    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
