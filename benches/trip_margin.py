#!/usr/bin/env python3
"""Edge one-shot trip levels: sense trip against rclk's low-band exit, and the restored dyn against the held loop."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import cost, measure, mismatch, netlist, spice, wavefile  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from support import pwl  # noqa: E402

CELL = "edge_oneshot"
DELAY_CELL = "hold_delay"  # its rclk gates load the output inverter, and it makes the rearm
SENSE = ("Nsense_p", "Nsense_n")  # dyn to held, which turns on the set completion
OUTPUT = ("Nout_p", "Nout_n")  # dyn to rclk
LOOP = ("Nkeep", "Nfb_a", "Nfb_b")  # held's keeper and the set completion's stack on dyn
DEVICES = SENSE + OUTPUT + LOOP
SENSE_LEVEL = 0.5  # of vdd: held has tripped
LOW_BAND = 0.2  # of vdd: rclk has left its low band
SEEDS = range(1, 11)
SWEEP_STEP = 0.5e-3

# caught-set transient
EDGE = 15e-12  # source edges, ahead of the inverters that drive the one-shot
ENABLE = 40e-12  # cdr_en low until then, so the one-shot starts precharged
FIRST_EDGE = 150e-12  # the first pair's first input edge
REARM_AFTER = 40e-12  # from a pair's first edge to the ramp's start
RAMP_RISE = 15e-12  # the ramp source's rise into the hold delay's trip NAND
RAMP_HIGH = 20e-12  # from the ramp's start to its emptying, which the delay end starts soon after the trip
NEXT_STEP = 1.0e-12  # the next edge steps across the release in these steps
NEXT_REACH = (-10e-12, 3e-12)  # the next input's crossing against the release
PAIR_PERIOD = 250e-12
SECOND_REARM = 110e-12  # from a pair's first edge: the reset after the next set, caught or masked
DRIVER = ("pmos_lvt", 4, "nmos_slvt", 8)  # comp_pair's edge inverter (Nedgep, Nedgen), which drives each input


def figure(name, value, digits=4):
    if value is None or not np.isfinite(value):
        raise MeasurementError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.{digits}f}")


# devices from the product's netlist

def library():
    _, given, _ = spice.environment()
    return netlist.subcircuits([given])


def delay_library():
    """The hold delay, for the gates that rclk drives and the rearm driver."""
    return netlist.subcircuits([spice.project_file(f"analog/{DELAY_CELL}.sp")])


def device_lines(cell):
    """{name: words} of the transistors of one subcircuit."""
    return {words[0]: words for words in cell.lines if words[0][0].lower() == "n"}


def nodes(words):
    return [word.lower() for word in words[1:5]]


def product_devices(found):
    """The devices, each checked to sit where the bench expects it (drain, and gate where fixed).

    Every device from dyn to held or to rclk is taken, the named ones and
    any in parallel with them. The set completion is the stack from dyn down whose top device Nfb_a
    has held on its gate; any further device of that stack (Nfb_c, ...) is
    taken with it.
    """
    devices = device_lines(found[CELL])
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise MeasurementError(f"{CELL} has no {', '.join(missing)}")
    expected = {"Nsense_p": ("held", "dyn"), "Nsense_n": ("held", "dyn"), "Nout_p": ("rclk", "dyn"),
                "Nout_n": ("rclk", "dyn"), "Nkeep": ("dyn", "held"), "Nfb_a": ("dyn", "held")}
    for name, (drain, gate) in expected.items():
        found_drain, found_gate, _, _ = nodes(devices[name])
        if (found_drain, found_gate) != (drain, gate):
            raise MeasurementError(f"{name} has drain {found_drain} and gate {found_gate}, not {drain} and {gate}")
    chosen = {name: devices[name] for name in DEVICES}
    # any further device in parallel with the two inverters sets the trips as well
    chosen |= {name: words for name, words in devices.items()
               if nodes(words)[:2] in (["held", "dyn"], ["rclk", "dyn"])}
    below = nodes(devices["Nfb_a"])[2]
    while below != "vss":
        step = [name for name, words in devices.items() if name.startswith("Nfb_") and nodes(words)[0] == below]
        if len(step) != 1:
            raise MeasurementError(f"the set completion's stack has {len(step)} devices below {below}, not one")
        chosen[step[0]] = devices[step[0]]
        below = nodes(devices[step[0]])[2]
    return chosen


def stack_nodes(devices):
    """The inner nodes of the set completion's stack."""
    return sorted({node for name, words in devices.items() if name.startswith("Nfb_")
                   for node in (nodes(words)[0], nodes(words)[2])} - {"dyn", "vss"})


def fins(words):
    return round(netlist.evaluate(netlist.assignments(words)["nfin"], dict(netlist.NOMINAL)))


def copy_device(words, name, mapping, shift=0.0):
    """A device line with its nodes renamed; a node not in mapping goes to the rail that turns it off."""
    rail = "vss" if words[5].lower().startswith("nmos") else "vdd"
    renamed = [mapping.get(node, rail) for node in nodes(words)]
    extra = [f"{mismatch.PARAMETER}={shift:.6e}"] if shift else []
    return " ".join([name] + renamed + list(words[5:]) + extra)


def inside_loads(found, net, mapping, tag):
    """The one-shot's other devices and wires on net, as the product has them.

    Nodes that are neither mapped nor a rail are tied off, which leaves the
    gate load of a device whose gate is on net and the off current of one
    whose drain is (the reset pull-downs on rclk while armed).
    """
    lines = []
    for words in found[CELL].lines:
        name, letter = words[0], words[0][0].lower()
        if letter == "n" and name not in product_devices(found) and net in nodes(words):
            lines.append(copy_device(words, f"{name}_{tag}", mapping))
        elif letter == "c" and net in [word.lower() for word in words[1:3]]:
            ends = [mapping.get(word.lower(), "vss") for word in words[1:3]]
            lines.append(" ".join([f"{name}_{tag}"] + ends + words[3:]))
    return lines


def outside_loads(mapping, tag, skip=()):
    """What rclk drives outside the one-shot: the hold delay's rclk gates and the wire of the net above."""
    hold = delay_library()[DELAY_CELL]
    port = next(port.lower() for port in hold.ports if port.lower() == "rclk")
    lines = [copy_device(words, f"{name}_hold_{tag}", {port: mapping["rclk"]})
             for name, words in device_lines(hold).items() if nodes(words)[1] == port and name not in skip]
    return lines + [f"Cw_rclk_{tag} {mapping['rclk']} vss {{cwire}}"]


def copy_lines(found, tag, shifts):
    """One copy of the devices from a dyn forced through Vi_tag, with their loads.

    The set completion's other gates are high: the reset has released.
    shifts maps device names to delvtrand.
    """
    devices = product_devices(found)
    inner = stack_nodes(devices)
    # the stack's other gates (pre_n, ...) are high: the reset has released and the completion is enabled
    gates = {nodes(words)[1] for name, words in devices.items() if name.startswith("Nfb_")} - {"held"}
    mapping = {"dyn": f"dyn_{tag}", "held": f"held_{tag}", "rclk": f"rclk_{tag}", "vdd": "vdd", "vss": "vss"}
    mapping |= {node: f"{node}_{tag}" for node in inner} | {gate: "vdd" for gate in gates}
    lines = [f"* copy {tag}", f"Vi_{tag} dyn dyn_{tag} 0"] + [f"Cw_{node}_{tag} {node}_{tag} vss {{cwire}}"
                                                              for node in inner]
    lines += [copy_device(words, f"{name}_{tag}", mapping, shifts.get(name, 0.0)) for name, words in devices.items()]
    for net in ("held", "rclk"):
        lines += inside_loads(found, net, mapping, tag)
    return lines + outside_loads(mapping, tag)


def sweep(found, cases, supply):
    """One DC sweep of dyn into every case's copy: {tag: (sense trip, rclk exit, balance)} in volts."""
    header, given, folder = spice.environment()
    name = "trip_margin_sweep"
    deck, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    lines = [f"* {name}", f'.include "{header}"', f'.include "{given}"',
             f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0", "Vdyn dyn 0 0"]
    for tag, shifts in cases.items():
        lines += copy_lines(found, tag, shifts)
    vectors = [f"v(held_{tag}) v(rclk_{tag}) i(vi_{tag})" for tag in cases]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"dc Vdyn 0 {supply:.6g} {SWEEP_STEP:g}", f"wrdata {data} v(dyn) {' '.join(vectors)}",
              ".endc", ".end"]
    data.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    spice.batch(deck, log, name)
    waves = wavefile.read(data, scale="v-sweep")
    dyn = waves["v(dyn)"]
    trips = {}
    for tag in cases:
        sense = measure.trip_input(dyn, waves[f"v(held_{tag})"], SENSE_LEVEL * supply)
        exit_ = measure.trip_input(dyn, waves[f"v(rclk_{tag})"], LOW_BAND * supply)
        balance = measure.balance_level(dyn, waves[f"i(vi_{tag})"], sense)
        trips[tag] = (sense, exit_, balance)
    return trips


# caught-set transient of the real one-shot

def steps(times, supply, start=1):
    """PWL points of a source that toggles at each time, with EDGE ramps."""
    level, points = start, [(0.0, start * supply)]
    for time in sorted(times):
        points += [(time, level * supply), (time + EDGE, (1 - level) * supply)]
        level = 1 - level
    return points


def ramp_pulses(times, supply):
    """The hold delay's ramp as a source: it rises over RAMP_RISE at each time and is emptied RAMP_HIGH later."""
    points = [(0.0, 0.0)]
    for time in sorted(times):
        points += [(time, 0.0), (time + RAMP_RISE, supply), (time + RAMP_HIGH, supply),
                   (time + RAMP_HIGH + EDGE, 0.0)]
    return points


def transient_deck(found, supply, schedule, cell=CELL):
    """The one-shot, its inputs from the comparator's edge inverter and its rearm made as the hold delay makes it.

    schedule: {'a': [times], 'b': [times], 'rearm': [times]} of source
    edges. The rearm comes from the hold delay's own trip NAND of ramp and
    rclk and its inverter, so it ends once the reset has taken rclk down as
    in the product; only the ramp is a source. rclk carries the hold
    delay's other gates and the wires.
    """
    hold = device_lines(delay_library()[DELAY_CELL])
    pmos, pfins, nmos, nfins = DRIVER
    lines = [f"Vdd vdd 0 {supply:.6g}", "Vss vss 0 0",
             f"Venable enable_source 0 {pwl([(0.0, 0.0), (ENABLE, 0.0), (ENABLE + EDGE, supply)])}",
             "Renable enable_source cdr_en 1k"]
    for name in ("a", "b", "c"):
        lines += [f"Vsource_{name} source_{name} 0 {pwl(steps(schedule.get(name, []), supply))}",
                  f"Nedge_p_{name} {name} source_{name} vdd vdd {pmos} l=20n nfin={pfins}",
                  f"Nedge_n_{name} {name} source_{name} vss vss {nmos} l=20n nfin={nfins}",
                  f"Cw_{name} {name} vss {{cwire}}"]
    rearm_nets = {net: net for net in ("rearm", "trip", "ramp", "trip_a", "rclk")}
    rearm_devices = ("Ntrip_na", "Ntrip_nb", "Ntrip_pa", "Ntrip_pb", "Nrearm_p", "Nrearm_n")
    lines += [f"Vramp ramp 0 {pwl(ramp_pulses(schedule['rearm'], supply))}"]
    lines += [copy_device(hold[name], f"{name}_made", rearm_nets) for name in rearm_devices]
    lines += ["Cw_trip trip vss {cwire}", "Cw_trip_a trip_a vss {cwire}", "Cw_rearm rearm vss {cwire}",
              f"xshot a b c rearm cdr_en rclk vdd vss {cell}"]
    lines += outside_loads({"rclk": "rclk"}, "top", skip=rearm_devices)
    return "\n".join(lines)


TRANSIENT_VECTORS = ["v(rclk)", "v(xshot.dyn)", "v(xshot.pre_n)", "v(a)", "v(b)"]


def transient(found, supply, name, schedule, stop, cell=CELL, cells=None):
    return spice.run(name, transient_deck(found, supply, schedule, cell), TRANSIENT_VECTORS, f"{stop * 1e12:.0f}p",
                     step="0.5p", tmax="0.5p", netlist=cells)


def drawn_cells(found, seed, shifts):
    """A copy of the one-shot with one seed's draws on those devices, in a netlist beside the given one."""
    _, given, folder = spice.environment()
    cell, text = mismatch.copies(found, CELL, f"seed{seed}", shifts)
    path = folder / f"trip_margin_seed{seed}_cells.spice"
    path.write_text(given.read_text() + "\n\n" + text + "\n")
    return cell, path


def first_crossing(waves, vector, after, supply, direction=0):
    times = measure.crossings(waves["time"], waves[vector], supply / 2, direction=direction)
    later = times[times > after]
    if not later.size:
        raise MeasurementError(f"{vector} does not cross vdd/2 after {after * 1e12:.1f} ps")
    return float(later[0])


def releases(waves, after, supply):
    """Times at which pre_n rises back through vdd/2 after a reset, from after on."""
    rises = measure.crossings(waves["time"], waves["v(xshot.pre_n)"], supply / 2, direction=1)
    return rises[rises > after]


def release_probe(found, supply, tag="", cell=CELL, cells=None):
    """One set and its reset: (input delay, release after the ramp's start), in seconds."""
    rearm = FIRST_EDGE + REARM_AFTER
    waves = transient(found, supply, f"trip_margin_probe{tag}", {"a": [FIRST_EDGE], "rearm": [rearm]},
                      FIRST_EDGE + PAIR_PERIOD, cell, cells)
    delay = first_crossing(waves, "v(a)", FIRST_EDGE, supply) - FIRST_EDGE
    found = releases(waves, rearm, supply)
    if not found.size:
        raise MeasurementError("the rearm gave the one-shot no reset")
    return delay, float(found[0]) - rearm


def pair_kind(swings):
    """masked (one whole rclk cycle), caught (two), or partial (anything else, a set no edge made included)."""
    kinds = [kind for _, kind in swings]
    if any(kind.startswith("partial") or kind == "unfinished" for kind in kinds):
        return "partial"
    return {1: "masked", 2: "caught"}.get(kinds.count("rise"), "partial")


def caught_sets(found, supply, tag="", cell=CELL, cells=None):
    """The next edge stepped across the release, one pair a PAIR_PERIOD, with a second rearm in each pair.

    Returns the rows [(offset, kind, lowest dyn at a release in the pair)],
    the pair and level of the lowest release, and the longest first-set
    delay (input to rclk, each at vdd/2).
    """
    delay, release = release_probe(found, supply, tag, cell, cells)
    offsets = np.arange(NEXT_REACH[0], NEXT_REACH[1] + NEXT_STEP / 2, NEXT_STEP)
    firsts = [FIRST_EDGE + index * PAIR_PERIOD for index in range(len(offsets))]
    schedule = {"a": firsts, "b": [first + REARM_AFTER + release + offset - delay
                                   for first, offset in zip(firsts, offsets)],
                "rearm": [first + after for first in firsts for after in (REARM_AFTER, SECOND_REARM)]}
    waves = transient(found, supply, f"trip_margin_caught{tag}", schedule, firsts[-1] + PAIR_PERIOD, cell, cells)
    time, rclk, dyn = waves["time"], waves["v(rclk)"], waves["v(xshot.dyn)"]
    settled = time >= FIRST_EDGE - EDGE
    swings = measure.swings(time[settled], rclk[settled], LOW_BAND * supply, (1 - LOW_BAND) * supply)
    ends = releases(waves, FIRST_EDGE, supply)
    index, restored = measure.lowest_restored(time, dyn, ends)
    rows, delays = [], []
    for offset, first in zip(offsets, firsts):
        inside = [(at, kind) for at, kind in swings if first <= at < first + PAIR_PERIOD]
        here = ends[(ends >= first) & (ends < first + PAIR_PERIOD)]
        lowest = min(measure.levels_at(time, dyn, here)) if here.size else np.nan
        rows.append((float(offset), pair_kind(inside), lowest))
        edge = first_crossing(waves, "v(a)", first, supply)
        delays.append(first_crossing(waves, "v(rclk)", edge, supply, direction=1) - edge)
    pair = int(np.searchsorted(firsts, ends[index], side="right")) - 1
    return rows, (offsets[pair], restored), max(delays), release


def main():
    supply = spice.corner_parameter("vdd")
    found = library()
    devices = product_devices(found)
    sigmas = {name: mismatch.sigma(fins(words)) for name, words in devices.items()}
    for name, words in devices.items():
        print(f"{name}: {' '.join(words[1:])}, sigma {sigmas[name] * 1e3:.2f} mV")

    # nominal, each device shifted alone by its own sigma, and ten fixed seeds on the same devices
    names = list(devices)
    cases = {"nominal": {}} | {f"shift_{name.lower()}": {name: sigmas[name]} for name in names}
    flat = [device for device in netlist.flatten(found, CELL) if device.path in devices]
    cases |= {f"seed_{seed}": mismatch.draw(flat, seed) for seed in SEEDS}
    trips = sweep(found, cases, supply)
    sense, exit_, balance = trips["nominal"]

    rows, (restored_offset, restored), first_delay, release = caught_sets(found, supply)
    for offset, kind, lowest in rows:
        print(f"next edge {offset * 1e12:+.1f} ps from the release: {kind}, dyn at the releases "
              f"{lowest:.3f} V at the lowest")
    kinds = [kind for _, kind, _ in rows]
    if "masked" not in kinds or "caught" not in kinds:
        raise MeasurementError(f"the next edges did not cross the catch boundary (none masked or none caught): "
                               f"{', '.join(kinds)}")

    low, high = sense - exit_, restored - balance
    low_shifted = {name: trips[f"shift_{name.lower()}"][0] - trips[f"shift_{name.lower()}"][1] for name in names}
    high_shifted = {name: restored - trips[f"shift_{name.lower()}"][2] for name in names}
    for name in names:
        shifted_sense, shifted_exit, shifted_balance = trips[f"shift_{name.lower()}"]
        print(f"{name} shifted by {sigmas[name] * 1e3:.2f} mV: sense trip {(shifted_sense - sense) * 1e3:+.2f} mV, "
              f"rclk exit {(shifted_exit - exit_) * 1e3:+.2f} mV, balance {(shifted_balance - balance) * 1e3:+.2f} mV")
    low_sigma = measure.margin_sigma(low, low_shifted)
    high_sigma = measure.margin_sigma(high, high_shifted)

    lows, highs = [], []
    for seed in SEEDS:
        seed_sense, seed_exit, seed_balance = trips[f"seed_{seed}"]
        lows.append(seed_sense - seed_exit)
        highs.append(restored - seed_balance)
        print(f"seed {seed}: sense trip {seed_sense:.4f} V, rclk exit {seed_exit:.4f} V, "
              f"balance {seed_balance:.4f} V, margins {lows[-1] * 1e3:.1f} and {highs[-1] * 1e3:.1f} mV")
    low_seed, worst_low = mismatch.worst(lows)
    high_seed, worst_high = mismatch.worst(highs)

    # The loop decides dynamically, so the seed with the highest balance also runs the caught-set transient:
    # a pair that is neither masked nor caught there is a set that no edge made, or a cut one.
    seed = list(SEEDS)[high_seed]
    cell, cells = drawn_cells(found, seed, cases[f"seed_{seed}"])
    seed_rows, (_, seed_restored), _, _ = caught_sets(found, supply, f"_seed{seed}", cell, cells)
    seed_partial = [kind for _, kind, _ in seed_rows].count("partial")
    print(f"seed {seed} caught sets: {', '.join(kind for _, kind, _ in seed_rows)}; "
          f"dyn at the releases {seed_restored:.3f} V at the lowest")

    figure("sense_trip_v", sense)
    figure("rclk_exit_v", exit_)
    figure("balance_v", balance)
    figure("restored_v", restored)
    figure("restored_over_sense_mv", (restored - sense) * 1e3, 2)
    figure("restored_offset_ps", restored_offset * 1e12, 1)
    figure("release_ps", release * 1e12, 2)
    figure("first_set_delay_ps", first_delay * 1e12, 2)
    print(f"caught_set_partial = {kinds.count('partial')}")
    print(f"seed_caught_set_partial = {seed_partial}")
    print(f"caught_set_caught = {kinds.count('caught')}")
    figure("low_margin_mv", low * 1e3, 2)
    figure("high_margin_mv", high * 1e3, 2)
    figure("low_sigma_mv", low_sigma * 1e3, 2)
    figure("high_sigma_mv", high_sigma * 1e3, 2)
    figure("low_margin_sigma", low / low_sigma, 2)
    figure("high_margin_sigma", high / high_sigma, 2)
    figure("seed_worst_low_margin_mv", worst_low * 1e3, 2)
    figure("seed_worst_high_margin_mv", worst_high * 1e3, 2)
    print(f"seed_worst_low = {list(SEEDS)[low_seed]}")
    print(f"seed_worst_high = {list(SEEDS)[high_seed]}")
    print("\n".join(cost.report()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, mismatch.MismatchError, netlist.NetlistError,
            wavefile.WaveformError) as error:
        print("\n".join(cost.report()))
        print(f"trip_margin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
