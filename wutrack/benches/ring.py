# STFB ring bench

import argparse
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from wutrack import spice
from wutrack.benches import stfb
from wutrack.benches.stfb import greatest, least
from wutrack.kit import KitError

# Four tokens of both values; at the tap they arrive as 1, 0, 1, 1, which repeats only every four tokens
PATTERN = (1, 1, None, 0, None, 1, None, None, None)
TAP = 8
LEAST_ROUNDS = 10
AIMED_ROUNDS = 12
# Round time of PATTERN with lumped loads at each corner, rounded up from measured runs; stop times follow
ROUND_NS = {"tt": 2.50, "ss": 4.13, "ff": 1.64, "fs_1p08V_125C": 3.25, "fs_1p32V_m40C": 2.01,
            "sf_1p08V_125C": 3.21, "sf_1p32V_m40C": 2.00}

# Reset is held to 8 ns in the corner runs. At fs, 1.08 V, 125 C the set rails of the init stages creep
# the last 40 mV to the supply on their keepers, and the supply current falls below 1 uA only after 5 ns
RESET_RELEASE_NS = 8.0
CURRENT_WINDOW_NS = (7.0, 7.95)
GREATEST_RESET_UA = 2.0

# Round times at tt for the stop times, rounded up from measured runs
THROUGHPUT_CORNER = "tt"
THROUGHPUT_ROUND_NS = {1: 1.2, 2: 1.3, 3: 1.9, 4: 3.6, 5: 3.9, 6: 6.3, 7: 11.2, 8: 26.1}
THROUGHPUT_LEAST_ROUNDS = 3
THROUGHPUT_AIMED_ROUNDS = 4
LATENCY_STAGES = (1, 2)
HAND_TOLERANCE = 0.2

# Metal2 between sender and receiver on every second rail. The round grew by about half the wire's
# extra capacitance in the runs that kept their tokens at 150 and 200 um, hence WIRE_STRETCH
WIRE_UM = (100, 200, 500, 1000)
WIRE_LEAST_ROUNDS = 3
WIRE_AIMED_ROUNDS = 4
WIRE_STRETCH = 0.5

# The corner rings and their limits gate make test. The rest are studies, each part with its own report
PARTS = ("limits", "study")
REPORTS = {"limits": "ring", "study": "ring_study"}

VERSION = re.compile(r"(?m)^\*\* (ngspice-\S+) : Circuit level simulation program")
DEVICE = re.compile(r"(?i)^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\b.*?\bw=([\d.]+)u\b.*?\bl=([\d.]+)u\b")


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    kind: str
    corner: str
    pattern: tuple = ()
    tap: int = TAP
    stop_ns: float = 0.0
    wire_um: float = 0.0
    release_ns: float = stfb.RELEASE_NS
    latency: bool = False
    devices: tuple = ()
    folder: str = ""


# Patterns and expectations

def spread(count, stages=stfb.RING_STAGES):
    """count tokens spread evenly over the ring, the first half of them 1 and the rest 0. A block of ones
    and then zeros repeats only after count tokens, so a lost or extra token cannot pass for a round."""
    if not 1 <= count < stages:
        raise RingError(f"a ring of {stages} stages holds 1 to {stages - 1} tokens, not {count}")
    places = sorted({round(number * stages / count) for number in range(count)})
    pattern = [None] * stages
    for number, place in enumerate(places):
        pattern[place] = 1 if number < (count + 1) // 2 else 0
    return tuple(pattern)


def empty_tap(pattern):
    """The last stage that holds no token after reset."""
    for index in reversed(range(len(pattern))):
        if pattern[index] is None:
            return index
    raise RingError(f"pattern {pattern} has no empty stage to watch")


def expected(pattern, tap):
    """Token values in the order they reach the rails of stage tap, one round."""
    if pattern[tap] is not None:
        raise RingError(f"the tap stage {tap} holds a token after reset, so its first edge comes in reset")
    count = len(pattern)
    order = [pattern[(tap - step) % count] for step in range(count)]
    values = [value for value in order if value is not None]
    if not values:
        raise RingError(f"pattern {pattern} holds no token")
    return values


def tokens(rows, level, start):
    """Rising edges of the tap's R0 (column 1) and R1 (column 2) after start, as (time, value) in time order."""
    found = [(time, 0) for time in stfb.rising(rows, 1, level) if time > start]
    found += [(time, 1) for time in stfb.rising(rows, 2, level) if time > start]
    return sorted(found)


def count(values, wanted):
    """Complete rounds and the positions in them that differ from the wanted round, repeated."""
    size = len(wanted)
    rounds = len(values) // size
    errors = sum(1 for position in range(rounds * size) if values[position] != wanted[position % size])
    return rounds, errors


def round_time(times, size):
    """Mean time from each token to the one a round later, the first round left out; None if too short."""
    spans = [times[index + size] - times[index] for index in range(size, len(times) - size)]
    return sum(spans) / len(spans) if spans else None


def latencies(rows, source, target, level, after):
    """Time from the latest rise of column source to each rise of column target, both after after."""
    inputs = [time for time in stfb.rising(rows, source, level) if time > after]
    found = []
    for time in stfb.rising(rows, target, level):
        earlier = [start for start in inputs if start < time]
        if time > after and earlier:
            found.append(time - earlier[-1])
    return found


def mean_current(rows, column, start, stop):
    """Mean current delivered by a supply (the negative of ngspice's source current) over [start, stop]."""
    if not rows or rows[0][0] > start or rows[-1][0] < stop:
        raise RingError(f"the samples do not cover {start * 1e9:.3g} to {stop * 1e9:.3g} ns")

    def at(time):
        for before, after in zip(rows, rows[1:]):
            if before[0] <= time <= after[0]:
                if after[0] == before[0]:
                    return before[column]
                share = (time - before[0]) / (after[0] - before[0])
                return before[column] + share * (after[column] - before[column])
        raise RingError(f"no sample at {time:.3e} s")

    points = [(start, at(start))] + [(row[0], row[column]) for row in rows if start < row[0] < stop]
    points.append((stop, at(stop)))
    charge = sum((after[0] - before[0]) * (before[1] + after[1]) / 2 for before, after in zip(points, points[1:]))
    return -charge / (stop - start)


def samples(folder, names, stop_ns, step_ps=10):
    """Probe samples of a finished run: every value finite, time rising, from 0 to the stop time."""
    rows = stfb.read_probes(Path(folder) / "probes.txt", len(names))
    for number, row in enumerate(rows, 1):
        if not all(math.isfinite(value) for value in row):
            raise RingError(f"probes.txt line {number} holds a value that is not finite")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise RingError(f"probes.txt goes back in time at {after[0]:.4e} s")
    if rows[0][0] != 0.0 or rows[-1][0] < (stop_ns - step_ps * 1e-3) * 1e-9:
        raise RingError(f"probes.txt runs from {rows[0][0]:.4e} to {rows[-1][0]:.4e} s, not 0 to {stop_ns:g} ns")
    return rows


def stop_time(pattern, release_ns, rounds, round_ns):
    """Stop time for a number of rounds after the last stage leaves reset, rounded up to 0.1 ns."""
    last = max(stfb.release_times(list(pattern), release_ns))
    return math.ceil((last + rounds * round_ns) * 10) / 10


def slowdown(wire_um, rc):
    """Round-time factor expected from a wire over the greatest lumped load."""
    excess = rc[1] * wire_um / stfb.WIRE_FF["greatest"] - 1
    return 1.0 + WIRE_STRETCH * max(0.0, excess)


# Worst and longest picks

def longest(kept, grid):
    """Per corner the longest grid length up to which every length keeps its tokens (None if the shortest
    fails), and the least of these over the corners. kept maps corner to {length: True, False or None}."""
    per_corner = {}
    for corner, lengths in kept.items():
        reach = None
        for length in sorted(grid):
            if lengths.get(length) is not True:
                break
            reach = length
        per_corner[corner] = reach
    if not per_corner:
        raise RingError("no corner to choose from")
    if any(reach is None for reach in per_corner.values()):
        return per_corner, None
    return per_corner, least(per_corner)[1]


# Weakest devices

def weakest_devices(paths):
    """The PMOS and the NMOS of least W/L in the schematics, as (model, w, l) in um."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise RingError(f"cannot read {path}: {error}") from error
        for line in text.splitlines():
            if line[:1] not in "Mm":
                continue
            match = DEVICE.match(line)
            if not match:
                raise RingError(f"{path}: cannot read the device line {line}")
            model, width, length = match.group(1).lower(), float(match.group(2)), float(match.group(3))
            if model not in found or width / length < found[model][1] / found[model][2]:
                found[model] = (model, width, length)
    if set(found) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise RingError(f"the schematics hold {', '.join(sorted(found)) or 'no device'}, not both kinds")
    return found["sg13_lv_pmos"], found["sg13_lv_nmos"]


def device_deck(where, devices):
    pmos, nmos = devices
    lines = ["Weakest devices with the gate on and the drain at mid-rail",
             f".lib cornerMOSlv.lib mos_{where.process}",
             f".param supply={where.vdd}",
             f".temp {where.temp}",
             "vdd vdd 0 {supply}",
             "vp drain_p 0 {supply/2}",
             "vn drain_n 0 {supply/2}",
             f"xp drain_p 0 vdd vdd {pmos[0]} w={pmos[1]}u l={pmos[2]}u ng=1",
             f"xn drain_n vdd 0 0 {nmos[0]} w={nmos[1]}u l={nmos[2]}u ng=1",
             ".control", "version", "op", "let pmos_current = i(vp)", "let nmos_current = -i(vn)",
             "print pmos_current nmos_current", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def version(folder):
    found = VERSION.findall((Path(folder) / "ngspice.out").read_text())
    if len(found) != 1:
        raise RingError(f"{folder}/ngspice.out names {len(found)} ngspice versions")
    return found[0]


def simulate(job):
    """One run in its own folder; returns the figures that judging needs, or the error that stopped it."""
    try:
        where = stfb.corner(job.corner)
        folder = Path(job.folder)
        if job.kind == "devices":
            folder.mkdir(parents=True, exist_ok=True)
            output = spice.run(device_deck(where, job.devices), folder)
            values = spice.measurements(output, ["pmos_current", "nmos_current"])
            return job.name, {"pmos_ua": values["pmos_current"] * 1e6, "nmos_ua": values["nmos_current"] * 1e6,
                              "ngspice": version(folder)}, None

        # Deck and probes
        names = [f"r0_{job.tap}", f"r1_{job.tap}"]
        if job.latency:
            value = next(value for value in job.pattern if value is not None)
            names += [f"r{value}_{stage}" for stage in (LATENCY_STAGES[0] - 1,) + LATENCY_STAGES]
        currents = ("vdd",) if job.kind == "corner" else ()
        rc = stfb.metal2_rc() if job.wire_um else None
        deck = stfb.ring_deck(list(job.pattern), where, job.stop_ns, loads=None, wire_um=job.wire_um, rc=rc,
                              probes=tuple(names), currents=currents, far_end=True, release_ns=job.release_ns)
        # A batch session prints no banner, so each ring run asks for the version that stamps its figures
        deck = deck.replace("\n.control\n", "\n.control\nversion\n", 1)
        stfb.run(deck, folder, len(names) + len(currents))
        rows = samples(folder, names + list(currents), job.stop_ns)

        # Tokens at the tap, counted once reset is fully asserted
        level = where.vdd / 2
        start = (stfb.RESET_NS + 0.05) * 1e-9
        edges = tokens(rows, level, start)
        found = {"stop_ns": job.stop_ns, "edges_ns": [round(time * 1e9, 4) for time, _ in edges],
                 "sequence": "".join(str(value) for _, value in edges), "ngspice": version(folder)}
        if currents:
            window = [edge * 1e-9 for edge in CURRENT_WINDOW_NS]
            found["reset_current_ua"] = mean_current(rows, len(names) + 1, *window) * 1e6
        if job.latency:
            after = max(stfb.release_times(list(job.pattern), job.release_ns)) * 1e-9
            found["latency_ns"] = {str(stage): [time * 1e9 for time in latencies(rows, 3 + offset, 4 + offset,
                                                                                  level, after)]
                                   for offset, stage in enumerate(LATENCY_STAGES)}
        return job.name, found, None
    except (stfb.StfbError, spice.SpiceError, RingError, KitError, OSError, StopIteration) as error:
        return job.name, None, str(error) or type(error).__name__


# Judging

def plural(amount):
    return "" if amount == 1 else "s"


def ring_figures(found, pattern, tap, least_rounds):
    """Rounds, token errors, round time and the reasons for a miss of one ring run."""
    wanted = expected(pattern, tap)
    values = [int(value) for value in found["sequence"]]
    rounds, errors = count(values, wanted)
    period = round_time(found["edges_ns"], len(wanted))
    reasons = []
    if rounds < least_rounds:
        reasons.append(f"{rounds} complete round{plural(rounds)}, fewer than {least_rounds}" if values else
                       "no token reached the tap")
    if errors:
        reasons.append(f"{errors} token error{plural(errors)}")
    return {"tokens": len(wanted), "expected": "".join(map(str, wanted)), "rounds": rounds, "errors": errors,
            "round_ns": period, "reasons": reasons}


def judge_corner(found, weakest_ua):
    figures = ring_figures(found, PATTERN, TAP, LEAST_ROUNDS)
    current = found["reset_current_ua"]
    figures["reset_current_ua"] = current
    figures["weakest_device_ua"] = weakest_ua
    if abs(current) > GREATEST_RESET_UA:
        figures["reasons"].append(f"supply current in reset {current:.3f} uA, more than {GREATEST_RESET_UA:g} uA")
    if weakest_ua <= GREATEST_RESET_UA:
        figures["reasons"].append(f"the weakest device carries {weakest_ua:.3f} uA, so a fight could stay under "
                                  f"the {GREATEST_RESET_UA:g} uA limit")
    return figures


def judge_throughput(found, pattern, tap):
    figures = ring_figures(found, pattern, tap, THROUGHPUT_LEAST_ROUNDS)
    figures["throughput"] = None
    if not figures["reasons"] and figures["round_ns"]:
        figures["throughput"] = figures["tokens"] / figures["round_ns"]
    elif not figures["reasons"]:
        figures["reasons"].append("too few tokens at the tap to measure a round")
    return figures


def hand_count(found, round_ns):
    """Round time against nine times the mean forward latency of the watched stages."""
    means = {}
    for stage, times in found["latency_ns"].items():
        if len(times) < 2:
            raise RingError(f"stage {stage} forwarded the token {len(times)} times after reset")
        means[stage] = sum(times) / len(times)
    if round_ns is None:
        raise RingError("the one-token ring has no round time")
    latency = sum(means.values()) / len(means)
    ratio = round_ns / (len(PATTERN) * latency)
    reasons = [] if abs(ratio - 1) <= HAND_TOLERANCE else [
        f"round {round_ns:.3f} ns is {ratio:.3f} times nine stage latencies, outside {1 - HAND_TOLERANCE:g} to "
        f"{1 + HAND_TOLERANCE:g}"]
    return {"latency_ns": means, "latency_mean_ns": latency, "round_ns": round_ns,
            "nine_latencies_ns": len(PATTERN) * latency, "ratio": ratio, "reasons": reasons}


def judge_limits(found, corner_names, devices):
    corners, misses = {}, []
    for name in corner_names:
        device = found[f"devices_{name}"]
        corners[name] = judge_corner(found[f"corner_{name}"], min(device["pmos_ua"], device["nmos_ua"]))
        corners[name].update(found[f"corner_{name}"], device=device)
        misses += [f"{name}: {reason}" for reason in corners[name]["reasons"]]
    return {"part": "limits", "pattern": pattern_text(PATTERN), "tap": TAP,
            "limits": {"least_rounds": LEAST_ROUNDS, "token_errors": 0,
                       "greatest_reset_current_ua": GREATEST_RESET_UA},
            "current_window_ns": list(CURRENT_WINDOW_NS), "weakest_devices": [list(device) for device in devices],
            "corners": corners, "misses": misses}


def judge_study(found, wire_found, corner_names, rc):
    throughput, misses = {}, []
    for tokens_held in THROUGHPUT_ROUND_NS:
        pattern = spread(tokens_held)
        figures = found[f"throughput_{tokens_held}"]
        throughput[tokens_held] = judge_throughput(figures, pattern, empty_tap(pattern))
        throughput[tokens_held].update(figures, pattern=pattern_text(pattern), tap=empty_tap(pattern))
        misses += [f"throughput with {tokens_held} tokens: {reason}" for reason in throughput[tokens_held]["reasons"]]
    hand = hand_count(found["throughput_1"], throughput[1]["round_ns"])
    misses += [f"hand count: {reason}" for reason in hand["reasons"]]
    kept = {name: {length: entry["kept"] for length, entry in wire_found.get(name, {}).items()}
            for name in corner_names}
    reach, overall = longest(kept, WIRE_UM)
    return {"part": "study", "pattern": pattern_text(PATTERN), "tap": TAP,
            "limits": {"throughput_least_rounds": THROUGHPUT_LEAST_ROUNDS, "token_errors": 0,
                       "hand_count_tolerance": HAND_TOLERANCE, "wire_least_rounds": WIRE_LEAST_ROUNDS},
            "throughput": {str(key): value for key, value in throughput.items()}, "hand_count": hand,
            "wire": {"lengths_um": list(WIRE_UM), "ohm_per_um": rc[0], "ff_per_um": rc[1],
                     "table": {name: {f"{length:g}": entry for length, entry in wire_found.get(name, {}).items()}
                               for name in corner_names},
                     "longest": reach, "overall_um": overall},
            "misses": misses}


# Report

def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def document(results):
    """The report of one part, the same for the same figures."""
    part = results["part"]
    if part not in PARTS:
        raise RingError(f"no part named {part!r}, only {' or '.join(PARTS)}")
    names = list(results["corners"]) if part == "limits" else list(results["wire"]["table"])
    if len(names) == len(stfb.CORNERS):
        where = "at all seven corners"
    else:
        where = f"at {len(names)} of the seven corners ({', '.join(names) or 'none'})"
    lines = ["<!-- Written by `python -m wutrack.benches.ring`. Do not edit by hand. -->", "",
             "# STFB ring" if part == "limits" else "# STFB ring studies", "",
             "The ring has nine schematic stages of wu_stfb_buf, with wu_stfb_init wherever the pattern holds a "
             "token after reset. Stage i drives rails R0 and R1 of position i, and every second position carries "
             f"the greatest rail load ({stfb.WIRE_FF['greatest']:g} fF of wire), the others the least "
             f"({stfb.WIRE_FF['least']:g} fF). Each receiver of an init stage leaves reset "
             f"{stfb.RECEIVER_LEAD_NS:g} ns before its sender. Tokens are read from the rising edges of both rails "
             f"of stage {TAP} through mid-rail, and the pattern {pattern_text(PATTERN)} must reach it as "
             f"{''.join(map(str, expected(PATTERN, TAP)))}, repeated. A token error is a position in the complete "
             "rounds that differs from that sequence, so a lost, duplicated or extra token shows up as errors.", ""]

    if part == "limits":
        lines += ["This report holds the ring at each corner and its limits, from the limits part of the bench. The "
                  "throughput curve, the hand count and the longest wire belong to the study part, which writes "
                  "ring_study.md. They were not run here.", ""]

        # Tokens per corner
        corners = results["corners"]
        lines += ["## Tokens at each corner", "",
                  f"Each run is stopped after about {AIMED_ROUNDS} rounds at the corner's expected round time. "
                  f"The ring must complete at least {LEAST_ROUNDS} rounds with no token error. The supply current "
                  f"is the mean from {CURRENT_WINDOW_NS[0]:g} to {CURRENT_WINDOW_NS[1]:g} ns, while every stage is "
                  f"in reset and after the ring has settled. Its limit is {GREATEST_RESET_UA:g} uA for the whole "
                  "ring. The weakest device of either cell, with its gate on and its drain at mid-rail, carries more "
                  "than that at every corner (last column), so a fight through any device of either cell would break "
                  "the limit.", "",
                  "| Corner | Rounds | Token errors | Round (ns) | Supply current in reset (uA) | Weakest device (uA) "
                  "| Result |", "|---|---|---|---|---|---|---|"]
        for name, figures in corners.items():
            lines.append(f"| {name} | {figures['rounds']} | {figures['errors']} | {number(figures['round_ns'])} | "
                         f"{figures['reset_current_ua']:.3f} | {figures['weakest_device_ua']:.2f} | "
                         f"{'met' if not figures['reasons'] else 'missed'} |")
        if corners:
            fewest, _ = least({name: figures["rounds"] for name, figures in corners.items()})
            slowest, _ = greatest({name: figures["round_ns"] or math.inf for name, figures in corners.items()})
            hungriest, _ = greatest({name: abs(figures["reset_current_ua"]) for name, figures in corners.items()})
            lines += ["", f"The fewest rounds are at {fewest}, the slowest round at {slowest} and the greatest supply "
                      f"current in reset at {hungriest}."]
        lines.append("")

    else:
        lines += ["This report holds the throughput curve, the hand count of its one-token run and the longest wire, "
                  "from the study part of the bench. These studies gate nothing. The ring at each corner and its "
                  "limits belong to the limits part, which writes ring.md. They were not run here.", ""]

        # Throughput
        lines += ["## Throughput against token count", "",
                  f"At {THROUGHPUT_CORNER} the same ring holds 1 to 8 tokens, spread evenly, the first half of them 1, "
                  "and is watched at its last empty stage. Throughput is the token count over the mean round time, "
                  f"the first round left out. It is given only where the ring completes {THROUGHPUT_LEAST_ROUNDS} "
                  "rounds or more with no token error.", "",
                  "| Tokens | Pattern | Tap | Rounds | Token errors | Round (ns) | Tokens per ns |",
                  "|---|---|---|---|---|---|---|"]
        for tokens_held, figures in results["throughput"].items():
            lines.append(f"| {tokens_held} | {figures['pattern']} | {figures['tap']} | {figures['rounds']} | "
                         f"{figures['errors']} | {number(figures['round_ns'])} | {number(figures['throughput'])} |")
        lines.append("")

        # Hand count
        hand = results["hand_count"]
        if hand:
            stages = " and ".join(hand["latency_ns"])
            lines += ["## Round time against a hand count", "",
                      f"With one token the round must be nine forward latencies. The latency of stages {stages} (input "
                      "rail to output rail, both rising through mid-rail) is measured in the same run, and their mean "
                      "stands for a stage because the loads alternate. "
                      f"The ratio must lie between {1 - HAND_TOLERANCE:g} and {1 + HAND_TOLERANCE:g}.", "",
                      "| Stage | Forward latency (ns) |", "|---|---|"]
            lines += [f"| {stage} | {latency:.4f} |" for stage, latency in hand["latency_ns"].items()]
            lines += ["", "| Round (ns) | Nine latencies (ns) | Ratio |", "|---|---|---|",
                      f"| {hand['round_ns']:.4f} | {hand['nine_latencies_ns']:.4f} | {hand['ratio']:.3f} |", ""]

        # Wire
        wire = results["wire"]
        lengths = wire["lengths_um"]
        lines += ["## Longest wire", "",
                  f"Every second rail gets a Metal2 wire ({wire['ohm_per_um']:.4g} ohm/um and {wire['ff_per_um']:.4g} "
                  "fF/um, from the flow's setRC.tcl) in ten RC sections instead of the lumped greatest load, with the "
                  "sender at one end and the receiver at the other. The greatest lumped load equals "
                  f"{stfb.WIRE_FF['greatest'] / wire['ff_per_um']:.0f} um of this wire. The other rails keep the least "
                  "load. A wire "
                  f"keeps the tokens when the ring completes at least {WIRE_LEAST_ROUNDS} rounds with no token error. "
                  f"Each run is stopped after about {WIRE_AIMED_ROUNDS} rounds at the corner's lumped round time, "
                  f"stretched by the factor 1 + {WIRE_STRETCH:g} (C / C_greatest - 1) for a wire of capacitance C. "
                  "Lengths are run from the shortest up, and once a length fails at a corner the longer ones are not "
                  "run there.", "",
                  "| Corner | " + " | ".join(f"{length:g} um" for length in lengths) + " | Longest kept |",
                  "|---|" + "---|" * (len(lengths) + 1)]
        for name, row in wire["table"].items():
            cells = []
            for length in lengths:
                entry = row.get(str(length))
                if entry is None:
                    cells.append("not run")
                else:
                    verdict = "kept" if entry["kept"] else "lost" if entry["errors"] else "stopped"
                    cells.append(f"{verdict}, {entry['rounds']} rounds, {entry['errors']} errors")
            reach = wire["longest"][name]
            lines.append(f"| {name} | " + " | ".join(cells) + f" | {'none' if reach is None else f'{reach:g} um'} |")
        overall = wire["overall_um"]
        if overall is None:
            reached = ("The ring does not keep its tokens at the shortest length of the grid at every corner. The "
                       "back-end flow slides sized the Async1 stages in 0.25 um for wires up to 1 mm.")
        else:
            longer = [length for length in lengths if length > overall]
            failed = [name for name, row in wire["table"].items()
                      if longer and str(longer[0]) in row and not row[str(longer[0])]["kept"]]
            reached = (f"At every corner that was run the ring keeps its tokens with {overall:g} um of Metal2 on every "
                       "second rail. ")
            if longer:
                reached += f"With {longer[0]:g} um it fails at {len(failed)} of {len(wire['table'])} corners. "
            reached += ("The back-end flow slides sized the Async1 stages in 0.25 um for wires up to 1 mm, "
                        f"{1000 / overall:.0f} times longer.")
        lines += ["", reached, ""]

    # Misses
    lines += ["## Misses", ""]
    if results["misses"]:
        lines += [f"- {miss}." for miss in results["misses"]]
    else:
        lines.append("Every limit is met.")
    lines.append("")

    # Run
    scope = where if part == "limits" else f"the throughput curve at {THROUGHPUT_CORNER} and the wires {where}"
    lines += ["## Run", "",
              f"These figures were made by `python -m wutrack.benches.ring --part {part}` with {results['ngspice']} on "
              f"the schematics of wu_stfb_buf and wu_stfb_init (no parasitics), {scope}, one session per run and a "
              "largest step of 10 ps.", ""]
    return "\n".join(lines)


def digests():
    """SHA-256 of each stage schematic, so that a run that straddles an edit is caught."""
    try:
        return {name: hashlib.sha256(Path(path).read_bytes()).hexdigest() for name, path in stfb.STAGES.items()}
    except OSError as error:
        raise RingError(f"cannot read a schematic: {error}") from error


def pattern_text(pattern):
    return "".join("-" if value is None else str(value) for value in pattern)


# Command

def plan(part, corner_names, runs, devices=None, rc=None):
    """The runs of one part but the longer wires, which wait for the shorter ones."""
    jobs = []
    if part == "limits":
        for name in corner_names:
            stop = stop_time(PATTERN, RESET_RELEASE_NS, AIMED_ROUNDS, ROUND_NS[name])
            jobs.append(Job(f"corner_{name}", "corner", name, PATTERN, TAP, stop, release_ns=RESET_RELEASE_NS,
                            folder=str(runs / "corner" / name)))
            jobs.append(Job(f"devices_{name}", "devices", name, devices=devices,
                            folder=str(runs / "devices" / name)))
    elif part == "study":
        for name in corner_names:
            jobs.append(wire_job(name, WIRE_UM[0], runs, rc))
        for tokens_held in THROUGHPUT_ROUND_NS:
            pattern = spread(tokens_held)
            stop = stop_time(pattern, stfb.RELEASE_NS, THROUGHPUT_AIMED_ROUNDS, THROUGHPUT_ROUND_NS[tokens_held])
            jobs.append(Job(f"throughput_{tokens_held}", "throughput", THROUGHPUT_CORNER, pattern,
                            empty_tap(pattern), stop, latency=tokens_held == 1,
                            folder=str(runs / "throughput" / str(tokens_held))))
    else:
        raise RingError(f"no part named {part!r}, only {' or '.join(PARTS)}")
    # Longest runs first, so that the pool ends together
    return sorted(jobs, key=lambda job: -job.stop_ns)


def wire_job(name, length, runs, rc):
    stop = stop_time(PATTERN, stfb.RELEASE_NS, WIRE_AIMED_ROUNDS, ROUND_NS[name] * slowdown(length, rc))
    return Job(f"wire_{name}_{length:g}", "wire", name, PATTERN, TAP, stop, wire_um=length,
               folder=str(runs / "wire" / name / f"{length:g}um"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the STFB schematic ring. The limits part runs the ring at "
                                                 "each corner and judges its limits. The study part runs throughput "
                                                 "against token count, a hand count of the round and the longest "
                                                 "wire.")
    parser.add_argument("--part", required=True, choices=PARTS,
                        help="limits writes ring.md and ring.json, study writes ring_study.md and ring_study.json")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in stfb.CORNERS],
                        choices=[corner.name for corner in stfb.CORNERS])
    parser.add_argument("--runs", type=Path, default=Path("build/runs/stfb/ring"))
    parser.add_argument("--out", type=Path, default=Path("build/stfb"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    corner_names = [corner.name for corner in stfb.CORNERS if corner.name in arguments.corners]

    # Plan
    try:
        schematics = digests()
        devices = weakest_devices(stfb.STAGES.values()) if arguments.part == "limits" else None
        rc = stfb.metal2_rc() if arguments.part == "study" else None
        jobs = plan(arguments.part, corner_names, arguments.runs, devices, rc)
    except (RingError, stfb.StfbError) as error:
        print(f"ring: error: {error}", file=sys.stderr)
        return 1
    more = f", up to {len(WIRE_UM) - 1} more wire runs per corner" if arguments.part == "study" else ""
    print(f"ring: {arguments.part} part, {len(jobs)} runs to start{more}, {arguments.workers} at a time")

    # Run, adding each longer wire once the shorter one has kept its tokens
    found, errors, wire_found = {}, [], {}
    with ProcessPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
        running = {pool.submit(simulate, job): job for job in jobs}
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in sorted(done, key=lambda item: running[item].name):
                job = running.pop(future)
                name, figures, problem = future.result()
                if problem:
                    errors.append(f"{name}: {problem}")
                    print(f"ring: error: {name}: {problem}", file=sys.stderr)
                    continue
                found[name] = figures
                if job.kind != "wire":
                    print(f"ring: {name} done")
                    continue
                entry = ring_figures(figures, PATTERN, TAP, WIRE_LEAST_ROUNDS)
                entry.update(figures, kept=not entry["reasons"], wire_um=job.wire_um)
                wire_found.setdefault(job.corner, {})[job.wire_um] = entry
                print(f"ring: {name}: {'kept' if entry['kept'] else 'not kept'}, {entry['rounds']} rounds, "
                      f"{entry['errors']} errors")
                longer = [length for length in WIRE_UM if length > job.wire_um]
                if entry["kept"] and longer:
                    following = wire_job(job.corner, longer[0], arguments.runs, rc)
                    running[pool.submit(simulate, following)] = following
    if errors:
        print(f"ring: error: {len(errors)} runs failed, so no figures are written", file=sys.stderr)
        return 1

    # Judge
    try:
        if digests() != schematics:
            raise RingError("a stage schematic changed while the ring ran")
        versions = {figures["ngspice"] for figures in found.values() if "ngspice" in figures}
        if len(versions) != 1:
            raise RingError(f"the runs used different ngspice versions: {', '.join(sorted(versions))}")
        if arguments.part == "limits":
            judged = judge_limits(found, corner_names, devices)
        else:
            judged = judge_study(found, wire_found, corner_names, rc)
    except (RingError, KeyError) as error:
        print(f"ring: error: {error}", file=sys.stderr)
        return 1

    # Write
    results = {"ngspice": versions.pop(), "schematics_sha256": schematics, **judged}
    misses = results["misses"]
    report = arguments.out / REPORTS[arguments.part]
    arguments.out.mkdir(parents=True, exist_ok=True)
    report.with_suffix(".json").write_text(json.dumps(results, indent=1) + "\n")
    report.with_suffix(".md").write_text(document(results))
    for miss in misses:
        print(f"ring: missed: {miss}", file=sys.stderr)
    summary = f"{len(misses)} misses"
    if arguments.part == "study":
        overall = results["wire"]["overall_um"]
        summary += f"; longest wire kept at every corner: {'none' if overall is None else f'{overall:g} um'}"
    print(f"ring: wrote {report.with_suffix('.json')} and {report.with_suffix('.md')}; {summary}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
