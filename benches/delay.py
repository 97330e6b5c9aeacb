"""Hold delay table over all 64 codes in one transient, and the mid-code supply shift."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cost, spice  # noqa: E402

CODES = range(64)
SETTLE = 160e-12  # rclk low: the ramp empties and the decoder settles on the new code
HIGH_BASE, HIGH_STEP = 60e-12, 4.2e-12  # rclk falls after the delay of its code and before the ramp restarts
EDGE = 15e-12


class MeasurementError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value:.5g}" for time, value in points) + ")"


def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level in the given direction."""
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def first_after(times, start, end=np.inf):
    later = times[(times > start) & (times < end)]
    return later[0] if len(later) else None


def code_sources(schedule, supply, start=0):
    """PWL sources for code5..code0 through 1 kOhm; schedule is [(time, code)]."""
    lines = []
    for bit in range(6):
        points = [(0.0, supply * ((start >> bit) & 1))]
        for time, code in schedule:
            points += [(time, points[-1][1]), (time + 10e-12, supply * ((code >> bit) & 1))]
        lines += [f"Vcode{bit} code{bit}_source 0 {pwl(points)}", f"Rcode{bit} code{bit}_source code{bit} 1k"]
    return lines


def bias_reference():
    # The wire capacitance also keeps the operating point from running away:
    # an ideal current source into a gate node has nothing else to hold it.
    return ["* bias_n reference, as bias_gen will give it",
            "Ibias vdd bias_n 20u", "Rbias vdd bias_n 1meg",
            "Nbias bias_n bias_n vss vss nmos_lvt l=20n nfin=4",
            "Cw_bias_n bias_n vss {cwire}", ".nodeset v(bias_n)=0.3"]


def dclk_loads():
    """Gate loads of three sampler clocks (8 fins each) and the demux clock (16 fins)."""
    lines = ["* dclk loads: sampler_sa and demux4 clock gates"]
    for name, fins in (("sample_a", 4), ("sample_b", 4), ("sample_c", 4), ("demux", 8)):
        lines += [f"N{name}_p {name} dclk vdd vdd pmos_lvt l=20n nfin={fins}",
                  f"N{name}_n {name} dclk vss vss nmos_lvt l=20n nfin={fins}",
                  f"Cw_{name} {name} vss {{cwire}}", f"Cw_dclk_{name} dclk vss {{cwire}}"]
    return lines


def rearm_load():
    """The precharge gate input of edge_oneshot."""
    return ["* rearm load: edge_oneshot precharge gate",
            "Nrearm_p rearm_load rearm vdd vdd pmos_slvt l=20n nfin=2",
            "Nrearm_n rearm_load rearm vss vss nmos_slvt l=20n nfin=8",
            "Cw_rearm rearm vss {cwire}", "Cw_rearm_load rearm_load vss {cwire}"]


def delay_deck(codes, supply):
    """One rclk pulse per code. Returns the deck body, the stop time and the rclk rise times."""
    time, rises = 20e-12, []
    rclk_drive = [(0.0, supply)]
    schedule = []
    for code in codes:
        schedule.append((time + 20e-12, code))
        time += SETTLE
        rises.append(time)
        high = HIGH_BASE + HIGH_STEP * code
        rclk_drive += [(time, supply), (time + EDGE, 0.0), (time + high, 0.0), (time + high + EDGE, supply)]
        time += high + EDGE
    stop = time + 60e-12
    body = [f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0",
            "* rclk from an inverter sized like the one-shot output",
            f"Vrclk rclk_drive 0 {pwl(rclk_drive)}",
            "Nrclk_p rclk rclk_drive vdd vdd pmos_slvt l=20n nfin=8",
            "Nrclk_n rclk rclk_drive vss vss nmos_slvt l=20n nfin=4",
            "Cw_rclk rclk vss {cwire}", "Cw_rclk_drive rclk_drive vss {cwire}"]
    body += code_sources(schedule, supply, start=codes[0])
    body += bias_reference()
    body += ["xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss hold_delay"]
    body += dclk_loads() + rearm_load()
    return "\n".join(body), f"{stop * 1e12:.0f}p", rises


def delays(name, codes, supply):
    body, stop, rises = delay_deck(codes, supply)
    # The end latches of hold_delay fail to converge at ff_cold with a 2 ps time step limit.
    waves = spice.run(name, body, ["v(rclk)", "v(dclk)"], stop, step="2p", tmax="1p", options="method=gear")
    time = waves["time"]
    rclk_up = crossings(time, waves["v(rclk)"], supply / 2)
    rclk_down = crossings(time, waves["v(rclk)"], supply / 2, rising=False)
    dclk_up = crossings(time, waves["v(dclk)"], supply / 2)
    result = []
    for code, rise in zip(codes, rises):
        start = first_after(rclk_up, rise - 5e-12)
        end = first_after(rclk_down, start) if start is not None else None
        edge = first_after(dclk_up, start, end) if end is not None else None
        if edge is None:
            raise MeasurementError(f"{name}: no dclk edge while rclk was high at code {code}")
        result.append((edge - start) * 1e12)
    return result


def main():
    supply = spice.corner_parameter("vdd")
    table = delays("delay_table", list(CODES), supply)
    for code, value in zip(CODES, table):
        print(f"code {code} delay {value:.2f} ps")
    steps = np.diff(table)

    # supply step: the same short pattern at vdd and 10 mV below
    pattern = [0, 31, 32, 31, 32]
    nominal = delays("delay_supply_nominal", pattern, supply)
    lowered = delays("delay_supply_low", pattern, supply - 0.01)
    shift = max(abs(low - high) for low, high in zip(lowered[3:], nominal[3:]))

    print(f"range_ps = {table[-1] - table[0]:.2f}")
    print(f"max_step_ps = {steps.max():.3f}")
    print(f"min_step_ps = {steps.min():.3f}")
    print(f"nonmonotonic_steps = {int(np.sum(steps <= 0))}")
    print(f"code0_ps = {table[0]:.2f}")
    print(f"supply_shift_ps = {shift:.3f}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
