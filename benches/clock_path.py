"""Clock path: edge_oneshot and hold_delay behind three stand-in comparators, loaded by the samplers and demux4."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from delay import (MeasurementError, bias_reference, code_sources, crossings,  # noqa: E402
                   first_after, pwl)
from model import spice  # noqa: E402

INPUTS = ("a", "b", "c")
SWEEP_CODES = range(25)  # S reaches 85 ps well inside this range at every corner
TARGET_EDGE = 85e-12
LATE_EDGE = 35e-12  # a second toggle of the same symbol, which must be masked
DATA_DELAY = 20e-12  # comparator edge to out/outb
EDGE = 20e-12
ENABLE = 100e-12  # cdr_en is held low this long so the one-shot starts precharged
SPACING_HALF_WIDTH = 10  # spacing sweep, in 1 ps steps either side of the predicted limit


def comparators(events, supply):
    """Stand-ins for the three comparators: a 4+4 inverter gives edge, and 2+2
    inverters give out and outb one data delay later. events is [(time, input)];
    every event toggles that input. All inputs start low."""
    lines = ["* stand-in comparators, to be replaced by comp_pair"]
    for name in INPUTS:
        level, drive = 0, [(0.0, supply)]
        for time, which in sorted(events):
            if which == name:
                drive += [(time - EDGE / 2, supply * (1 - level)), (time + EDGE / 2, supply * level)]
                level = 1 - level
        late = [(time + DATA_DELAY, value) for time, value in drive[1:]]
        inverse = [(time, supply - value) for time, value in [(0.0, supply)] + late]
        lines += [f"Vedge_{name} drive_{name} 0 {pwl(drive)}",
                  f"N{name}_p {name} drive_{name} vdd vdd pmos_lvt l=20n nfin=4",
                  f"N{name}_n {name} drive_{name} vss vss nmos_lvt l=20n nfin=4",
                  f"Vout_{name} late_{name} 0 {pwl([(0.0, supply)] + late)}",
                  f"Nout_{name}_p out_{name} late_{name} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nout_{name}_n out_{name} late_{name} vss vss nmos_lvt l=20n nfin=2",
                  f"Voutb_{name} early_{name} 0 {pwl(inverse)}",
                  f"Noutb_{name}_p outb_{name} early_{name} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Noutb_{name}_n outb_{name} early_{name} vss vss nmos_lvt l=20n nfin=2",
                  f"Cw_{name} {name} vss {{cwire}}", f"Cw_out_{name} out_{name} vss {{cwire}}",
                  f"Cw_outb_{name} outb_{name} vss {{cwire}}"]
    return lines


def clock_path_deck(events, schedule, start_code, supply):
    body = [f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0",
            f"Venable enable_source 0 {pwl([(0.0, 0.0), (ENABLE, 0.0), (ENABLE + 10e-12, supply)])}",
            "Renable enable_source cdr_en 1k"]
    body += comparators(events, supply)
    body += code_sources(schedule, supply, start=start_code)
    body += bias_reference()
    body += ["* clock path",
             "xshot a b c rearm cdr_en rclk vdd vss edge_oneshot",
             "xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss hold_delay",
             "Cw_rclk rclk vss {cwire}", "Cw_rearm rearm vss {cwire}", "Cw_dclk dclk vss {cwire}",
             "* loads: the three samplers and demux4",
             "xsample_a dclk out_a outb_a q_a qb_a vdd vss sampler_sa",
             "xsample_b dclk out_b outb_b q_b qb_b vdd vss sampler_sa",
             "xsample_c dclk out_c outb_c q_c qb_c vdd vss sampler_sa",
             "xdemux dclk q_a q_b q_c " + " ".join(f"sym{bit}" for bit in range(11, -1, -1)) + " sym_clk vdd vss demux4"]
    for net in [f"{kind}_{name}" for kind in ("q", "qb") for name in INPUTS] + [f"sym{bit}" for bit in range(12)] + ["sym_clk"]:
        body.append(f"Cw_{net} {net} vss {{cwire}}")
    return "\n".join(body)


VECTORS = ["v(a)", "v(b)", "v(c)", "v(rclk)", "v(dclk)", "v(xshot.pre_n)"] + [
    f"v(xshot.x{name}.{node})" for name in INPUTS for node in ("in_t", "in_n", "r3", "f3")]


def simulate(name, events, schedule, start_code, supply, stop):
    body = clock_path_deck(events, schedule, start_code, supply)
    waves = spice.run(name, body, VECTORS, f"{stop * 1e12:.0f}p", step="2p", options="method=gear",
                      includes=("analog/sampler_sa.sp", "analog/demux4.sp"))
    half = supply / 2
    up = {key: crossings(waves["time"], waves[key], half) for key in waves if key != "time"}
    down = {key: crossings(waves["time"], waves[key], half, rising=False) for key in waves if key != "time"}
    return up, down


def input_edge(up, down, name, near):
    """The crossing of input name closest after near - 5 ps, and its direction."""
    rise = first_after(up[f"v({name})"], near - 5e-12, near + 25e-12)
    fall = first_after(down[f"v({name})"], near - 5e-12, near + 25e-12)
    if rise is None and fall is None:
        raise MeasurementError(f"input {name} did not toggle near {near * 1e12:.0f} ps")
    if fall is None or (rise is not None and rise < fall):
        return rise, True
    return fall, False


def pulse_window(up, down, name, edge, rising):
    """Start and end of the set stack window that the edge opens (both gates above vdd/2)."""
    opening, closing = ("in_t", "r3") if rising else ("in_n", "f3")
    start = first_after(up[f"v(xshot.x{name}.{opening})"], edge - 2e-12)
    end = first_after(down[f"v(xshot.x{name}.{closing})"], edge)
    return start, end


def code_sweep(supply):
    """One symbol a code: a first edge and a second toggle LATE_EDGE later."""
    events, schedule, starts = [], [], []
    time = ENABLE + 150e-12
    for code in SWEEP_CODES:
        first, second = INPUTS[code % 3], INPUTS[(code + 1) % 3]
        events += [(time, first), (time + LATE_EDGE, second)]
        starts.append((code, time, first, second))
        period = 320e-12 + 6e-12 * code
        schedule.append((time + period - 150e-12, code + 1))
        time += period
    up, down = simulate("clock_path_codes", events, schedule[:-1], SWEEP_CODES[0], supply, time)

    table, widths, pulse_delays = [], [], []
    for code, start, first, second in starts:
        edge, rising = input_edge(up, down, first, start)
        rclk = first_after(up["v(rclk)"], edge)
        dclk = first_after(up["v(dclk)"], edge)
        dclk_end = first_after(down["v(dclk)"], dclk) if dclk is not None else None
        release = first_after(up["v(xshot.pre_n)"], rclk) if rclk is not None else None
        if None in (rclk, dclk, dclk_end, release):
            raise MeasurementError(f"code {code}: the symbol produced no full clock cycle")
        if first_after(up["v(rclk)"], rclk + 1e-12, release) is not None:
            raise MeasurementError(f"code {code}: the toggle {LATE_EDGE * 1e12:.0f} ps after the first edge was not masked")
        for name, near in ((first, start), (second, start + LATE_EDGE)):
            toggle, direction = input_edge(up, down, name, near)
            opened, closed = pulse_window(up, down, name, toggle, direction)
            if opened is None or closed is None:
                raise MeasurementError(f"code {code}: no set pulse on input {name}")
            widths.append(closed - opened)
        pulse_delays.append(rclk - edge)
        table.append((code, dclk - edge, release - edge, dclk_end - dclk))
    return table, widths, pulse_delays


def spacing_sweep(supply, code, predicted, sample_edge):
    """Pairs of rising edges, a then b after a spacing. Each pair is followed by a
    symbol that returns both inputs low, so every pair starts from the same state."""
    spacings = [predicted + step * 1e-12 for step in range(-SPACING_HALF_WIDTH, SPACING_HALF_WIDTH + 1)]
    events, pairs = [], []
    time = ENABLE + 150e-12
    for spacing in spacings:
        events += [(time, "a"), (time + spacing, "b")]
        pairs.append((time, spacing))
        back = time + spacing + sample_edge + 200e-12
        events += [(back, "a"), (back, "b")]
        time = back + sample_edge + 200e-12
    up, down = simulate("clock_path_spacing", events, [], code, supply, time)

    outcomes = []
    for start, spacing in pairs:
        edge, _ = input_edge(up, down, "a", start)
        second, rising = input_edge(up, down, "b", start + spacing)
        _, closed = pulse_window(up, down, "b", second, rising)
        rclk = first_after(up["v(rclk)"], edge, edge + 40e-12)
        release = first_after(up["v(xshot.pre_n)"], rclk, second + sample_edge) if rclk is not None else None
        if release is None:
            # the clock had stopped and waits for the stuck-set release
            outcomes.append((second - edge, "stalled", np.nan))
            continue
        again = first_after(up["v(rclk)"], rclk + 1e-12, second + sample_edge + 60e-12)
        expected = second + sample_edge
        sampled = first_after(up["v(dclk)"], expected - 8e-12, expected + 8e-12)
        if again is None:
            outcome = "masked"
        elif sampled is not None:
            outcome = "caught"
        else:
            outcome = "partial"
        outcomes.append((second - edge, outcome, closed - release))
    return outcomes


def main():
    supply = spice.corner_parameter("vdd")
    table, widths, pulse_delays = code_sweep(supply)
    for code, sample, release, high in table:
        print(f"code {code} sampling edge {sample * 1e12:.2f} ps, rearm release {release * 1e12:.2f} ps, "
              f"dclk high {high * 1e12:.2f} ps")
    centre = min(table, key=lambda row: abs(row[1] - TARGET_EDGE))
    if not table[0][1] < TARGET_EDGE < table[-1][1]:
        raise MeasurementError(f"the code sweep does not bracket a sampling edge of {TARGET_EDGE * 1e12:.0f} ps")
    centre_code, centre_edge, centre_release, _ = centre

    # a second edge is masked when its set pulse closes before the release, and
    # caught when it still overlaps the release by the set time
    outcomes = spacing_sweep(supply, centre_code, centre_release - np.mean(widths) + 4e-12, centre_edge)
    for spacing, outcome, overlap in outcomes:
        print(f"spacing {spacing * 1e12:.2f} ps {outcome}, pulse overlaps the release by {overlap * 1e12:.2f} ps")
    kinds = [outcome for _, outcome, _ in outcomes]
    if kinds[0] != "masked" or kinds[-1] != "caught":
        raise MeasurementError("the spacing sweep does not run from masked to caught; widen it")
    masked = max(index for index in range(len(kinds)) if all(kind == "masked" for kind in kinds[:index + 1]))
    caught = min(index for index in range(len(kinds)) if all(kind == "caught" for kind in kinds[index:]))

    print(f"code0_edge_ps = {table[0][1] * 1e12:.2f}")
    print(f"tp_ps = {max(pulse_delays) * 1e12:.2f}")
    print(f"w_min_ps = {min(widths) * 1e12:.2f}")
    print(f"w_max_ps = {max(widths) * 1e12:.2f}")
    print(f"rearm_code0_ps = {table[0][2] * 1e12:.2f}")
    print(f"centre_code = {centre_code}")
    print(f"centre_edge_ps = {centre_edge * 1e12:.2f}")
    print(f"rearm_centre_ps = {centre_release * 1e12:.2f}")
    print(f"caught_spacing_ps = {outcomes[caught][0] * 1e12:.2f}")
    print(f"masked_spacing_ps = {outcomes[masked][0] * 1e12:.2f}")
    print(f"t_set_ps = {outcomes[caught][2] * 1e12:.2f}")
    print(f"dclk_high_min_ps = {min(row[3] for row in table) * 1e12:.2f}")
    print(f"partial_spacings = {kinds.count('partial')}")
    print(f"stalled_spacings = {kinds.count('stalled')}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"clock_path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
