#!/usr/bin/env python3
"""Bias enable to valid comparator outputs, from the dead bias state."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from support import MeasurementError, crossings, pwl, spice  # noqa: E402
from model import cost  # noqa: E402

COMMON_MODE = 0.2
ENABLE_AT = 0.3e-9
ENABLE_EDGE = 20e-12
RUN_AFTER_ENABLE = 8e-9
# An output counts as valid once it stays within this share of vdd of its
# rail, and it must stay there this long before the run ends.
RAIL_BAND = 0.1
HOLD_SHOWN = 2e-9
BIAS_GM_BAND = 5e-3
PAIRS = (("ab", "a", "b"), ("bc", "b", "c"), ("ca", "c", "a"))

# wire levels of each case: one pair at +-200 mV, the other two at -+100 mV
STATES = {
    "high_ab": {"a": 0.3, "b": 0.1, "c": 0.2},
    "low_ab": {"a": 0.1, "b": 0.3, "c": 0.2},
}


def settled_from(time, wave, low, high):
    """Time from which wave stays inside [low, high] to the end of the record.

    The first sample's time if it never leaves, None if the last sample is
    outside. The exit is interpolated on the band edge it crossed.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("time and wave must be one-dimensional, of equal length, two samples or more")
    if not np.all(np.isfinite(wave)):
        raise MeasurementError("the wave holds samples that are not numbers")
    outside = np.flatnonzero((wave < low) | (wave > high))
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return None
    edge = low if wave[last] < low else high
    fraction = (edge - wave[last]) / (wave[last + 1] - wave[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def valid_from(time, wave, vdd, high):
    """Time from which wave stays on its rail (high or low), or None."""
    band = RAIL_BAND * vdd
    if high:
        return settled_from(time, wave, vdd - band, np.inf)
    return settled_from(time, wave, -np.inf, band)


def enable_time(time, wave, vdd):
    rising = crossings(time, wave, vdd / 2, direction=1)
    if len(rising) != 1:
        raise MeasurementError(f"bias_en crossed vdd/2 rising {len(rising)} times, not once")
    return float(rising[0])


def expected_levels(state):
    """Final rail of every probed net: edge and out follow inp - inn, outb the opposite."""
    levels = {}
    for pair, plus, minus in PAIRS:
        high = state[plus] > state[minus]
        levels[f"v(edge_{pair})"] = high
        levels[f"v(out_{pair})"] = high
        levels[f"v(outb_{pair})"] = not high
    return levels


def startup_times(waves, vdd, levels):
    """Enable to the last valid output, and enable to bias_gm within 5 mV of its final value, in s."""
    time = waves["time"]
    enabled = enable_time(time, waves["v(bias_en)"], vdd)
    end = time[-1]

    latest, late = enabled, None
    for net, high in levels.items():
        valid = valid_from(time, waves[net], vdd, high)
        if valid is None or end - valid < HOLD_SHOWN:
            raise MeasurementError(f"{net} never stayed {'high' if high else 'low'} for "
                                   f"{HOLD_SHOWN * 1e9:g} ns before the run ended")
        if valid > latest:
            latest, late = valid, net

    bias_gm = waves["v(bias_gm)"]
    final = bias_gm[-1]
    settled = settled_from(time, bias_gm, final - BIAS_GM_BAND, final + BIAS_GM_BAND)
    if end - settled < HOLD_SHOWN:
        raise MeasurementError(f"bias_gm was still moving {(end - settled) * 1e9:.2f} ns before the run ended")
    return latest - enabled, max(settled - enabled, 0.0), late


def deck(state, vdd):
    enable = [(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + ENABLE_EDGE, vdd)]
    lines = ["Vsupply vdd 0 {vdd}", "Vss vss 0 0",
             "* bench current, flowing from the start",
             "Ibench vss ibias 20u", "Rbench ibias vss 1meg",
             "* bias_en through the 1 kOhm of a logic output",
             f"Venable enable_source 0 {pwl(enable)}", "Renable enable_source bias_en 1k",
             "Req1 eq1 vss 1k", "Req0 eq0 vdd 1k",
             "* pads held at one legal state through 50 Ohm"]
    for wire, level in state.items():
        lines += [f"Vwire_{wire} wire_{wire} 0 {level}", f"Rsource_{wire} wire_{wire} pad_{wire} 50"]

    lines += ["Xbias ibias bias_en bias_n bias_gm vdd vss bias_gen",
              "* hold_delay ramp mirror on bias_n",
              "Nhold_mirror vdd bias_n vss vss nmos_lvt l=20n nfin=6",
              "Cw_bias_n bias_n vss {cwire}", "Cw_bias_gm bias_gm vss {cwire}", "Cw_bias_en bias_en vss {cwire}"]
    for pair, plus, minus in PAIRS:
        lines += [f"Xcomp_{pair} pad_{plus} pad_{minus} bias_n bias_gm eq1 eq0 bias_en "
                  f"edge_{pair} out_{pair} outb_{pair} vdd vss comp_pair",
                  "* loads: edge_oneshot input gate, sampler_sa input pair",
                  f"Nxor_{pair}_n xor_{pair} edge_{pair} vss vss nmos_lvt l=20n nfin=2",
                  f"Nxor_{pair}_p xor_{pair} edge_{pair} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nsample_{pair}_d vss out_{pair} vss vss nmos_lvt l=20n nfin=8",
                  f"Nsample_{pair}_db vss outb_{pair} vss vss nmos_lvt l=20n nfin=8"]
        lines += [f"Cw_{net}_{pair} {net}_{pair} vss {{cwire}}" for net in ("edge", "out", "outb", "xor")]
    return "\n".join(lines)


def main():
    vdd = spice.corner_parameter("vdd")
    stop = ENABLE_AT + RUN_AFTER_ENABLE
    worst_valid, worst_settle = 0.0, 0.0
    for name, state in STATES.items():
        levels = expected_levels(state)
        vectors = ["v(bias_en)", "v(bias_gm)"] + list(levels)
        waves = spice.run(f"startup_{name}", deck(state, vdd), vectors, f"{stop * 1e12:.0f}p", step="1p", tmax="5p")
        # The beta multiplier must start dead, with bias_gm held at vdd by the off state.
        if waves["v(bias_gm)"][0] < (1 - RAIL_BAND) * vdd:
            raise MeasurementError(f"{name}: the run did not start from the off state "
                                   f"(bias_gm {waves['v(bias_gm)'][0]:.3f} V at the start)")
        valid, settle, late = startup_times(waves, vdd, levels)
        print(f"{name}: last valid net {late}")
        print(f"valid_ns_{name} = {valid * 1e9:.3f}")
        print(f"bias_gm_settle_ns_{name} = {settle * 1e9:.3f}")
        print(f"bias_gm_v_{name} = {waves['v(bias_gm)'][-1]:.4f}")
        worst_valid, worst_settle = max(worst_valid, valid), max(worst_settle, settle)

    print(f"valid_ns = {worst_valid * 1e9:.3f}")
    print(f"bias_gm_settle_ns = {worst_settle * 1e9:.3f}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
