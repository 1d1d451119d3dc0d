# STFB hand-over and device ratios

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from wutrack import spice
from wutrack.benches import stfb
from wutrack.benches.stfb import greatest, least
from wutrack.kit import KitError

# Eight tokens and one hole, so the sender of the stage under test always has its next token ready.
# The stage under test is the hole, a wu_stfb_buf; its sender and receiver are wu_stfb_init stages.
PATTERN = (1, 1, 0, 1, None, 0, 1, 0, 0)
UNDER_TEST = 4
SENDER = UNDER_TEST - 1

# One acknowledge per round: the first comes at release, the third after two more rounds. The third
# hand-over carries PATTERN[1] and the sender refills with PATTERN[0], the same value, so the same rail.
PULSE = 3
STOP_NS = 16.0
STEP_PS = 10
PROBES = (f"x{UNDER_TEST}.a", f"r0_{SENDER}", f"r1_{SENDER}", f"x{SENDER}.s0", f"x{SENDER}.s1",
          f"r0_{UNDER_TEST}", f"r1_{UNDER_TEST}")
NEXT_TOKEN = 0.1
# The least rail must lie this share of the supply below the keeper's trip point
RAIL_MARGIN = 0.1

LEAST_FIGHT = 2.0
DRIVE_PLAN = (4.0, 5.0)
SWEEP_STEP = 0.5e-3
SIZES = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}
ROLES = ("driver", "stack", "keeper_n", "keeper_p", "sense_p", "sense_n", "pulldown", "staticizer")
PAIRINGS = tuple((into, out) for into in ("least", "greatest") for out in ("least", "greatest"))


class HandoverError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str
    width: float
    length: float

    @property
    def kind(self):
        return "n" if self.model.endswith("nmos") else "p"

    def touches(self, node):
        return node in (self.drain, self.source)


def micrometres(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise HandoverError(f"size {text!r} is not a number with a unit")
    return float(match.group(1)) * SIZES[match.group(2)]


def devices(path, cell):
    """The MOS devices of a CDL subcircuit, nets in lower case, sizes in um."""
    path = Path(path)
    if not path.is_file():
        raise HandoverError(f"no schematic {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", text)
    if not header:
        raise HandoverError(f"{path} has no subcircuit {cell}")
    end = re.compile(r"(?im)^\.ends\b").search(text, header.end())
    if not end:
        raise HandoverError(f"{path}: {cell} has no .ends")
    found = []
    for line in text[header.end():end.start()].splitlines():
        words = line.split()
        if not words or words[0][0] not in "Mm":
            continue
        if len(words) < 6 or not re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            raise HandoverError(f"{path}: device of no kit model: {line.strip()}")
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise HandoverError(f"{path}: {words[0]} has no w or l")
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        found.append(Device(words[0], drain, gate, source, bulk, words[5], " ".join(words[6:]),
                            micrometres(sizes["w"]), micrometres(sizes["l"])))
    if not found:
        raise HandoverError(f"{path}: {cell} holds no devices")
    return found


def stack(cell_devices, node, first_gate):
    """The series NMOS chain from node to VSS whose first device is gated by first_gate."""
    chain = []
    while node != "vss":
        steps = [device for device in cell_devices if device.kind == "n" and device.touches(node)
                 and device not in chain and (chain or device.gate == first_gate)]
        if len(steps) != 1:
            raise HandoverError(f"the stack from {chain[0].drain if chain else node} has "
                                f"{len(steps)} ways on at {node}")
        chain.append(steps[0])
        node = steps[0].source if steps[0].drain == node else steps[0].drain
        if len(chain) > 8:
            raise HandoverError(f"the stack from {chain[0].name} does not reach VSS")
    return chain


def roles(cell_devices, rail):
    """Devices of one rail by their connections: driver, N stack, rail keeper, pull-down, staticizer."""
    state, held, output, inverse, source = f"s{rail}", f"sn{rail}", f"r{rail}", f"rn{rail}", f"l{rail}"

    def between(kind, gate, node, supply):
        return [device for device in cell_devices if device.kind == kind and device.gate == gate
                and {device.drain, device.source} == {node, supply}]

    found = {
        "driver": between("p", state, output, "vdd"),
        "stack": stack(cell_devices, state, source),
        "keeper_n": between("n", inverse, output, "vss"),
        "keeper_p": between("p", inverse, output, "vdd"),
        "sense_p": between("p", output, inverse, "vdd"),
        "sense_n": between("n", output, inverse, "vss"),
        "pulldown": between("n", "a", source, "vss"),
        "staticizer": between("p", held, state, "vdd"),
    }
    for role, group in found.items():
        if not group:
            raise HandoverError(f"rail {rail} has no {role.replace('_', ' ')}")
    gates = sorted(device.gate for device in found["stack"])
    if gates != sorted([source, "b", "reset_b"]):
        raise HandoverError(f"the stack of rail {rail} is gated by {', '.join(gates)}")
    return found


# Device currents and trip points

# Gate level of each role: on for the pulling device, the old level of the rail for the keeper
GATES = {"driver": "0", "stack": "vdd", "keeper_n": "vdd", "keeper_p": "0", "pulldown": "vdd", "staticizer": "0"}
PUSHING = {"driver", "keeper_p", "staticizer"}


def elements(stages):
    """(cell, rail, role, devices) of every measured group, in a fixed order."""
    found = []
    for cell, path in stages.items():
        cell_devices = devices(path, cell)
        for rail in (0, 1):
            groups = roles(cell_devices, rail)
            found += [(cell, rail, role, groups[role]) for role in ROLES]
    return found


def instance(device, nodes, label):
    mapped = [nodes.get(net, f"{label}_{net}") for net in (device.drain, device.gate, device.source, device.bulk)]
    return f"x{label}_{device.name.lower()} {' '.join(mapped)} {device.model} {device.parameters}"


def devices_deck(groups, where):
    """One session: each pulling device and each keeper alone with its node at mid-rail, then a sweep of
    every sense inverter."""
    lines = [f"STFB device currents at {where.name}",
             f".lib cornerMOSlv.lib mos_{where.process}",
             f".param supply={where.vdd}",
             f".temp {where.temp}",
             "vdd vdd 0 {supply}",
             "vin in 0 0"]
    held = {}
    sweeps = []
    cells = list(dict.fromkeys(cell for cell, _, _, _ in groups))
    for cell, rail, role, group in groups:
        prefix = f"c{cells.index(cell)}r{rail}"
        label = f"{prefix}_{role}"
        nodes = {"vdd": "vdd", "vss": "0"}
        if role.startswith("sense"):
            if role == "sense_p":
                sweeps.append((cell, rail, f"{prefix}_out"))
            nodes.update({f"r{rail}": "in", f"rn{rail}": f"{prefix}_out"})
        else:
            node = {"driver": f"r{rail}", "keeper_n": f"r{rail}", "keeper_p": f"r{rail}", "stack": f"s{rail}",
                    "staticizer": f"s{rail}", "pulldown": f"l{rail}"}[role]
            nodes[node] = f"{label}_d"
            for device in group:
                if device.gate not in nodes:
                    nodes[device.gate] = GATES[role]
            lines.append(f"v{label} {label}_d 0 {{supply/2}}")
            held[(cell, rail, role)] = label
        lines += [instance(device, nodes, label) for device in group]
    lines += [".control", "op"]
    for label in held.values():
        lines += [f"let c_{label} = i(v{label})", f'echo "c_{label} = $&c_{label}"']
    lines += [f"dc vin 0 {where.vdd} {SWEEP_STEP}",
              f"wrdata trip.txt {' '.join(f'v({node})' for _, _, node in sweeps)}",
              ".endc", ".end", ""]
    return "\n".join(lines), held, sweeps


def currents(output, held):
    """Each group's current, positive in the direction in which it pulls its node."""
    values = spice.measurements(output, [f"c_{label}" for label in held.values()])
    found = {}
    for key, label in held.items():
        # ngspice counts a source's current from its plus node through the source, so a device
        # that pulls its node up sends current in at the plus node
        value = values[f"c_{label}"] * (1 if key[2] in PUSHING else -1)
        if value <= 0:
            raise HandoverError(f"{key[0]} rail {key[1]} {key[2]} carries {value:.3e} A the wrong way")
        found[key] = value
    return found


def trip_point(rows, column, vdd):
    """Input level at which the inverter's output falls through its input, from a sweep of 0 to vdd."""
    if abs(rows[0][0]) > SWEEP_STEP / 2 or abs(rows[-1][0] - vdd) > SWEEP_STEP / 2:
        raise HandoverError(f"the sweep runs from {rows[0][0]:.4g} V to {rows[-1][0]:.4g} V, not 0 to {vdd:g} V")
    found = []
    for before, after in zip(rows, rows[1:]):
        above, below = before[column] - before[0], after[column] - after[0]
        if above > 0 >= below:
            found.append(before[0] + above / (above - below) * (after[0] - before[0]))
        elif above <= 0 < below:
            raise HandoverError("the sense inverter's output rises with its input")
    if len(found) != 1:
        raise HandoverError(f"the sense inverter's output crosses its input {len(found)} times")
    return found[0]


def ratios(found, cells):
    """The fights and the drive ratio, keyed by the devices that take part."""
    drive, sender, receiver, staticizer = {}, {}, {}, {}
    for cell in cells:
        for rail in (0, 1):
            drive[f"{cell} rail {rail}"] = found[(cell, rail, "driver")] / found[(cell, rail, "stack")]
            sender[f"{cell} rail {rail}"] = found[(cell, rail, "driver")] / found[(cell, rail, "keeper_n")]
            staticizer[f"{cell} rail {rail}"] = found[(cell, rail, "stack")] / found[(cell, rail, "staticizer")]
            for other in cells:
                receiver[f"{cell} to {other} rail {rail}"] = \
                    found[(other, rail, "pulldown")] / found[(cell, rail, "keeper_p")]
    return {"drive": drive, "sender": sender, "receiver": receiver, "staticizer": staticizer}


def measure_devices(where, folder, stages=None):
    """Device currents, ratios and keeper trip points of every cell and rail at one corner."""
    stages = stages or stfb.STAGES
    groups = elements(stages)
    deck, held, sweeps = devices_deck(groups, where)
    folder = Path(folder)
    (folder / "trip.txt").unlink(missing_ok=True)
    output = spice.run(deck, folder)
    return collect_devices(output, folder / "trip.txt", held, sweeps, where, list(stages))


def collect_devices(output, sweep_path, held, sweeps, where, cells):
    found = currents(output, held)
    rows = finite(stfb.read_probes(sweep_path, len(sweeps)), sweep_path)
    trips = {f"{cell} rail {rail}": trip_point(rows, column, where.vdd)
             for column, (cell, rail, _) in enumerate(sweeps, 1)}
    return {"currents": {f"{cell} rail {rail} {role}": value for (cell, rail, role), value in found.items()},
            "ratios": ratios(found, cells), "trip": trips}


# Hand-over

@dataclass(frozen=True)
class Pulse:
    rise: float
    fall: float
    rail: int
    least: float
    floor: float
    next_token: float
    sender_fires: float
    round: float

    @property
    def length(self):
        return self.fall - self.rise

    @property
    def gap(self):
        return None if self.next_token is None else self.next_token - self.fall

    @property
    def sender_gap(self):
        return None if self.sender_fires is None else self.sender_fires - self.fall


def crossings(rows, column, level, rises):
    found = []
    for before, after in zip(rows, rows[1:]):
        if (before[column] < level <= after[column]) if rises else (before[column] > level >= after[column]):
            share = (level - before[column]) / (after[column] - before[column])
            found.append(before[0] + share * (after[0] - before[0]))
    return found


def value_at(rows, column, time):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            share = (time - before[0]) / (after[0] - before[0]) if after[0] > before[0] else 0.0
            return before[column] + share * (after[column] - before[column])
    raise HandoverError(f"no sample at {time * 1e9:.3f} ns")


def lowest(rows, column, start, end):
    inside = [row[column] for row in rows if start < row[0] < end]
    return min(inside + [value_at(rows, column, start), value_at(rows, column, end)])


def handover(rows, vdd, release, stop, pulse=PULSE):
    """The chosen acknowledge pulse of the stage under test and its input rail around it. Columns: time, A,
    input rails 0 and 1, the sender's state nodes 0 and 1, output rails 0 and 1."""
    if rows[-1][0] < stop - STEP_PS * 1e-12:
        raise HandoverError(f"the run ends at {rows[-1][0] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    half = vdd / 2

    # Pulse: A through mid-rail, up and then down
    rises = [time for time in crossings(rows, 1, half, True) if time > release]
    if len(rises) < pulse:
        inputs, outputs = (" and ".join(f"{rows[-1][column]:.2f} V" for column in pair) for pair in ((2, 3), (6, 7)))
        raise HandoverError(f"A rises {len(rises)} times after release, so there is no hand-over {pulse}; at the "
                            f"end the input rails sit at {inputs} and the output rails at {outputs}")
    start = rises[pulse - 1]
    falls = [time for time in crossings(rows, 1, half, False) if time > start]
    if not falls:
        raise HandoverError(f"A rises at {start * 1e9:.3f} ns and does not fall")
    end = falls[0]

    # The token's rail is the input rail above mid-rail as A rises
    high = [rail for rail in (0, 1) if value_at(rows, 2 + rail, start) > half]
    if len(high) != 1:
        raise HandoverError(f"{len(high)} input rails are high as A rises at {start * 1e9:.3f} ns")
    rail = high[0]
    column = 2 + rail
    following = rises[pulse] if len(rises) > pulse else stop

    # Next token: the rail's first rise through 10% of the supply, which counts only if the rail fell
    # below that level before it rose through mid-rail again, and only before the next acknowledge
    nexts = [time for time in crossings(rows, column, NEXT_TOKEN * vdd, True) if time > start]
    agains = [time for time in crossings(rows, column, half, True) if time > start]
    next_token = nexts[0] if nexts and (not agains or nexts[0] < agains[0]) and nexts[0] < following else None

    # Least rail while A is high; the floor and the sender's state node falling are reported beside it
    least_rail = lowest(rows, column, start, end)
    floor = lowest(rows, column, start, agains[0] if agains else stop)
    fires = [time for time in crossings(rows, 4 + rail, half, False) if start < time < following]
    return Pulse(start, end, rail, least_rail, floor, next_token, fires[0] if fires else None,
                 start - rises[pulse - 2] if pulse > 1 else 0.0)


def loads_of(into, out):
    """Every rail but the output of the stage under test carries the input load. A ring that mixes the two
    loads has a stage with the greatest input and the least output load somewhere, and this puts it at the
    stage under test whenever the pairing allows."""
    loads = [stfb.WIRE_FF[into]] * len(PATTERN)
    loads[UNDER_TEST] = stfb.WIRE_FF[out]
    return loads


def measure_handover(where, into, out, folder):
    deck = stfb.ring_deck(list(PATTERN), where, STOP_NS, STEP_PS, loads=loads_of(into, out), probes=PROBES)
    folder = Path(folder)
    (folder / "probes.txt").unlink(missing_ok=True)
    spice.run(deck, folder)
    return collect_handover(folder / "probes.txt", where)


def finite(rows, path):
    for row in rows:
        if not all(math.isfinite(value) for value in row):
            raise HandoverError(f"{Path(path).name} holds a value that is not a finite number at "
                                f"{row[0]:.4g}")
    return rows


def collect_handover(path, where):
    rows = finite(stfb.read_probes(path, len(PROBES)), path)
    release = stfb.release_times(list(PATTERN))[UNDER_TEST] * 1e-9
    return figures_of(handover(rows, where.vdd, release, STOP_NS * 1e-9))


def figures_of(found):
    return {"rise": found.rise, "fall": found.fall, "pulse": found.length, "rail": found.rail,
            "least": found.least, "floor": found.floor, "next_token": found.next_token, "gap": found.gap,
            "sender_fires": found.sender_fires, "sender_gap": found.sender_gap, "round": found.round}


# Limits and worst cases

def judge_handover(figure, trip, vdd):
    """Reasons for a miss: the rail stays within a tenth of the supply of the trip point, or the sender
    turns its driver on for the next token before A has fallen."""
    reasons = []
    if not figure["least"] < trip - RAIL_MARGIN * vdd:
        reasons.append(f"input rail {figure['rail']} falls only to {figure['least']:.3f} V during the pulse, "
                       f"not {RAIL_MARGIN:.0%} of the supply below the keeper's trip point of {trip:.3f} V")
    if figure["sender_gap"] is None:
        reasons.append(f"the sender does not fire its next token on input rail {figure['rail']} before the next "
                       "acknowledge or the end of the run")
    elif not figure["sender_gap"] > 0:
        reasons.append(f"A falls through mid-rail {(0.0 - figure['sender_gap']) * 1e12:.1f} ps after the sender's "
                       "state node turns its driver on for the next token")
    return reasons


def judge_fight(value):
    return value >= LEAST_FIGHT


def label(into, out):
    return f"{into} in, {out} out"


def sender_cell():
    return "wu_stfb_buf" if PATTERN[SENDER] is None else "wu_stfb_init"


def judge(figures, corners):
    """Every row of the hand-over, the worst pairing and the least fights per corner, and the misses."""
    rows, worst, misses = [], {}, []
    for name in corners:
        found = figures[name]
        devices_found = found.get("devices")
        margins, gaps = {}, {}
        for into, out in PAIRINGS:
            key = label(into, out)
            figure = found["pairings"].get(key)
            row = {"corner": name, "pairing": key, "input_ff": stfb.WIRE_FF[into], "output_ff": stfb.WIRE_FF[out]}
            problem = None
            if figure is None or isinstance(figure, str):
                problem = figure or "the run did not finish"
            elif not isinstance(devices_found, dict):
                problem = "no trip point, because the device session failed"
            if problem:
                row.update({"result": "error", "reasons": [problem]})
                misses.append(f"{name}, {key}: {problem}")
                rows.append(row)
                continue
            trip = devices_found["trip"][f"{sender_cell()} rail {figure['rail']}"]
            reasons = judge_handover(figure, trip, stfb.corner(name).vdd)
            row.update(figure)
            row.update({"trip": trip, "margin": trip - figure["least"],
                        "result": "missed" if reasons else "met", "reasons": reasons})
            misses += [f"{name}, {key}: {reason}" for reason in reasons]

            # A sender that never fires is the worst gap
            margins[key] = row["margin"]
            gaps[key] = float("-inf") if figure["sender_gap"] is None else figure["sender_gap"]
            rows.append(row)

        entry = {}
        if margins:
            entry["margin"] = least(margins)
            gap_at, gap = least(gaps)
            entry["gap"] = (gap_at, None if gap == float("-inf") else gap)
        if isinstance(devices_found, dict):
            for fight in ("sender", "receiver", "staticizer"):
                where, value = least(devices_found["ratios"][fight])
                entry[fight] = (where, value)
                if not judge_fight(value):
                    misses.append(f"{name}: the {FIGHTS[fight]} fight of {where} is {value:.3f}, "
                                  f"below {LEAST_FIGHT:.1f}")
            entry["drive"] = (least(devices_found["ratios"]["drive"]), greatest(devices_found["ratios"]["drive"]))
        else:
            misses.append(f"{name}: device session: {devices_found or 'did not finish'}")
        worst[name] = entry
    return rows, worst, misses


FIGHTS = {"sender": "driver over keeper NMOS", "receiver": "pull-down over keeper PMOS",
          "staticizer": "stack over staticizer PMOS"}


# Report

def document(figures, rows, worst, misses, corners, sizes):
    lines = ["<!-- Written by wutrack/benches/handover.py (python -m wutrack.benches.handover). Do not edit by hand. -->",
             "",
             "# STFB hand-over", ""]
    lines += [
        f"Each hand-over is taken from a {len(PATTERN)}-stage ring of the schematics that holds "
        f"{sum(value is not None for value in PATTERN)} tokens and one hole, so the sender of every stage has its "
        "next token ready. The stage under test is the "
        f"hole (x{UNDER_TEST}, wu_stfb_buf), and its sender x{SENDER} and receiver are wu_stfb_init stages. The input "
        "load is the wire on the rails that the sender drives into the stage under test, and the output load is "
        "the wire on the rails that the stage drives. Every other rail carries the input load, so the only stage "
        "of the ring with the greatest input and the least output load is the stage under test, or, when the "
        f"pairing is least in and greatest out, its receiver x{UNDER_TEST + 1}. Each run lasts {STOP_NS:g} ns at a "
        f"{STEP_PS} ps step. The least load is {stfb.WIRE_FF['least']:g} fF of wire and the greatest "
        f"{stfb.WIRE_FF['greatest']:g} fF, beside the pins of the stages.",
        "",
        f"The measured hand-over is acknowledge pulse {PULSE} after the stage leaves reset, two ring rounds after "
        "the first. Its token and the sender's next one have the same value, so both use the same input rail.",
        "",
        "| Figure | Definition | Limit |",
        "|---|---|---|",
        "| Pulse | A above mid-rail, from its rising to its falling crossing | none |",
        "| Least rail | Lowest voltage of the token's input rail while A is above mid-rail | below the trip point |",
        "| Trip point | Input level at which the sender's sense inverter (R to RN) switches, where its output "
        "equals its input in a DC sweep at the corner | |",
        f"| Margin | Trip point less the least rail | above {RAIL_MARGIN:.0%} of the supply |",
        f"| Gap | From A falling through mid-rail to the input rail rising through {NEXT_TOKEN:.0%} of the supply "
        f"with the next token, counted only if the rail fell below {NEXT_TOKEN:.0%} first | none |",
        "| Floor | Lowest voltage of the input rail from A rising until the rail rises through mid-rail again | "
        "none |",
        "| Sender gap | From A falling through mid-rail to the sender's state node of that rail falling through "
        "mid-rail, which turns its driver on for the next token | above 0 |",
        "| Round | Time between acknowledge pulses 2 and 3 | none |",
        "",
        "The pulse must end before the sender places its next token, which starts when the sender's state node "
        "turns its driver on, so the sender gap carries that limit. With the greatest input load the rail may "
        f"not reach {NEXT_TOKEN:.0%} of the supply before the next token, because the sender's keeper finishes "
        "pulling it down once it is below the trip point. The gap and the floor are therefore reported without a "
        "limit, and a gap shown as not measured is no miss.",
        "",
    ]

    # Hand-over table
    lines += ["## Hand-over", "",
              "| Corner | Input load (fF) | Output load (fF) | Pulse (ps) | Least rail (V) | Trip point (V) | "
              "Margin (mV) | Gap (ps) | Floor (V) | Sender gap (ps) | Round (ns) | Result |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["result"] == "error":
            lines.append(f"| {row['corner']} | {row['input_ff']:g} | {row['output_ff']:g} | | | | | | | | | error |")
            continue
        lines.append(f"| {row['corner']} | {row['input_ff']:g} | {row['output_ff']:g} | {row['pulse'] * 1e12:.1f} | "
                     f"{row['least']:.3f} | {row['trip']:.3f} | {row['margin'] * 1e3:.0f} | "
                     f"{picoseconds(row['gap'])} | {row['floor']:.3f} | {picoseconds(row['sender_gap'])} | "
                     f"{row['round'] * 1e9:.2f} | {row['result']} |")
    lines.append("")

    # Worst pairings
    lines += ["## Worst pairing per corner", "",
              "| Corner | Least margin (mV) | At | Least gap (ps) | At |", "|---|---|---|---|---|"]
    for name in corners:
        entry = worst[name]
        if "margin" not in entry:
            lines.append(f"| {name} | | | | |")
            continue
        (margin_at, margin), (gap_at, gap) = entry["margin"], entry["gap"]
        lines.append(f"| {name} | {margin * 1e3:.0f} | {margin_at} | {picoseconds(gap)} | {gap_at} |")
    lines.append("")

    # Ratios
    buffer_sizes = sizes["wu_stfb_buf"]
    lines += [
        "## Device ratios", "",
        "Each ratio is the current of one group of the schematic's devices over another, from DC operating points "
        "with the node they share held at mid-rail. Pulling devices have their gates on. A keeper device has its "
        "gate at the rail's old level, so the NMOS of the rail keeper is on when the sender drives the rail up and "
        "the PMOS is on when the receiver pulls it down. The staticizer PMOS is on, as it is while S is high. "
        f"The drive ratio is the output driver ({buffer_sizes['driver']}) over the N stack "
        f"({buffer_sizes['stack']}) and is reported against the sizing method's {DRIVE_PLAN[0]:g} to "
        f"{DRIVE_PLAN[1]:g} without a limit. The three fights must each reach {LEAST_FIGHT:.1f}. Every cell, rail "
        "and pair of sender and receiver cells is measured, and the table gives the least.",
        "",
        "| Corner | Drive ratio | Driver over keeper NMOS | Pull-down over keeper PMOS | Stack over staticizer "
        "PMOS | Result |",
        "|---|---|---|---|---|---|"]
    for name in corners:
        entry = worst[name]
        if "sender" not in entry:
            lines.append(f"| {name} | | | | | error |")
            continue
        (_, low), (_, high) = entry["drive"]
        drive = f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"
        met = all(judge_fight(entry[fight][1]) for fight in ("sender", "receiver", "staticizer"))
        lines.append(f"| {name} | {drive} | {entry['sender'][1]:.2f} | {entry['receiver'][1]:.2f} | "
                     f"{entry['staticizer'][1]:.2f} | {'met' if met else 'missed'} |")
    lines.append("")

    # Devices
    lines += ["## Devices", "", "Read from the schematics.", "", "| Group | wu_stfb_buf | wu_stfb_init |",
              "|---|---|---|"]
    for role in ROLES:
        lines.append(f"| {ROLE_NAMES[role]} | {sizes['wu_stfb_buf'][role]} | {sizes['wu_stfb_init'][role]} |")
    lines.append("")

    # Misses
    lines += ["## Misses", ""]
    lines += [f"- {miss}." for miss in misses] if misses else ["Every hand-over and every fight meets its limit."]
    lines.append("")
    return "\n".join(lines)


def picoseconds(value):
    return "not measured" if value is None else f"{value * 1e12:.1f}"


ROLE_NAMES = {"driver": "Output driver", "stack": "N stack", "keeper_n": "Rail keeper NMOS",
              "keeper_p": "Rail keeper PMOS", "sense_p": "Sense inverter PMOS", "sense_n": "Sense inverter NMOS",
              "pulldown": "Acknowledge pull-down", "staticizer": "Staticizer PMOS"}


def described(group):
    """Sizes of a device group as W/L in um, with the count and the arrangement."""
    shapes = sorted({(device.width, device.length) for device in group})
    text = ", ".join(f"{width:g}/{length:g}" for width, length in shapes)
    return text if len(group) == 1 else f"{len(group)} x {text}"


def sizes_of(stages):
    found = {}
    for cell, path in stages.items():
        groups = roles(devices(path, cell), 0)
        found[cell] = {role: described(groups[role]) + (" in series" if role == "stack" else "")
                       for role in ROLES}
    return found


# Command

def _job(arguments):
    kind, name, pairing, folder = arguments
    where = stfb.corner(name)
    try:
        if kind == "devices":
            return kind, name, pairing, measure_devices(where, folder)
        return kind, name, pairing, measure_handover(where, *pairing, folder)
    except (HandoverError, stfb.StfbError, spice.SpiceError, KitError, OSError) as error:
        return kind, name, pairing, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the STFB hand-over and device ratios at every corner.")
    parser.add_argument("--corners", nargs="+", default=[item.name for item in stfb.CORNERS])
    parser.add_argument("--runs", type=Path, default=Path("build/runs/stfb/handover"))
    parser.add_argument("--out", type=Path, default=Path("build/stfb"))
    arguments = parser.parse_args(argv)

    # Plan the runs
    try:
        corners = [stfb.corner(name).name for name in arguments.corners]
        sizes = sizes_of(stfb.STAGES)
    except (HandoverError, stfb.StfbError) as error:
        print(f"handover: error: {error}", file=sys.stderr)
        return 1
    jobs = [("ring", name, pairing, arguments.runs / name / f"{pairing[0]}_in_{pairing[1]}_out")
            for name in corners for pairing in PAIRINGS]
    jobs += [("devices", name, None, arguments.runs / name / "devices") for name in corners]
    print(f"handover: {len(jobs)} runs at {', '.join(corners)}")

    # Run them
    figures = {name: {"pairings": {}} for name in corners}
    failed = False
    with ProcessPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        for future in as_completed([pool.submit(_job, job) for job in jobs]):
            kind, name, pairing, found = future.result()
            what = "devices" if kind == "devices" else label(*pairing)
            if isinstance(found, str):
                failed = True
                print(f"handover: error: {name}, {what}: {found}", file=sys.stderr)
            else:
                print(f"handover: {name}, {what}")
            if kind == "devices":
                figures[name]["devices"] = found
            else:
                figures[name]["pairings"][label(*pairing)] = found

    # Keep the order of the plan, whatever order the runs ended in
    for name in corners:
        runs = figures[name]["pairings"]
        figures[name] = {"devices": figures[name].get("devices"),
                         "pairings": {label(*pairing): runs[label(*pairing)] for pairing in PAIRINGS}}

    # Judge and write
    rows, worst, misses = judge(figures, corners)
    results = {"pattern": list(PATTERN), "under_test": UNDER_TEST, "pulse": PULSE, "stop_ns": STOP_NS,
               "step_ps": STEP_PS, "wire_ff": stfb.WIRE_FF, "limits": {"fight": LEAST_FIGHT, "gap": 0.0,
               "drive_plan": list(DRIVE_PLAN)}, "sizes": sizes, "figures": figures, "rows": rows,
               "worst": worst, "misses": misses}
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "handover.json").write_text(json.dumps(results, indent=1, allow_nan=False) + "\n")
    (arguments.out / "handover.md").write_text(document(figures, rows, worst, misses, corners, sizes))
    for row in rows:
        print(f"handover: {row['result']}: {row['corner']}, {row['pairing']}"
              + (f": {'; '.join(row['reasons'])}" if row["reasons"] else ""))
    for miss in misses:
        print(f"handover: miss: {miss}", file=sys.stderr)
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
