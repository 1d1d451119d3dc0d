# Timing, capacitance, leakage and energy from ngspice runs on extracted netlists

import argparse
import itertools
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from wutrack import datasheet, liberty, logic, spice
from wutrack.kit import KitError, kit as find_kit

# Five of the kit's seven index points, ends included
PICK = (0, 1, 3, 5, 6)
PRESET_EDGE = 20e-12
LARGEST_STEP = 10e-12
HOLD_BASE = 1e-9
HOLD_PER_FARAD = 20e-9 / 1e-12
SETTLED = 0.02
SCALES = (1, 2, 4)
SUPPLIES = ("VDD", "VSS")
# More copies than this are split into sessions by preset length
SESSION_COPIES = 12
# ngspice's words for a measurement that found no crossing, and nothing else
MEASURE_FAILED = re.compile(r"^\s*(?:Error: measure\s+\w+\s.*|Error: &\w+: no such variable\.|"
                            r"meas tran \w+ .* failed!)\s*$")
MEASURED = ("dly", "slw", "chg", "pin", "before", "after", "first", "final")
# Measured for each output that an edge moves; the others once for the copy
PER_ARC = ("dly", "slw", "first", "final")


class CharacteriseError(Exception):
    pass


class Unsettled(CharacteriseError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def as_dict(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}


def corners(limits_path):
    """The corners of a locked limits file."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                for entry in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"cannot read the corners of {limits_path}: {error}") from error


def kit_typical(process_kit):
    """The kit's typical Liberty, parsed."""
    return liberty.read(process_kit.file(process_kit.stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))


def kit_indices(process_kit):
    """The kit's 7 by 7 delay indices (ns, pF), from its typical Liberty."""
    template = kit_typical(process_kit).one("lu_table_template", "TIMING_DELAY_7x7ds1")
    return liberty.numbers(template.get("index_1")[0][0]), liberty.numbers(template.get("index_2")[0][0])


def grid(process_kit, pick=PICK):
    slews, loads = kit_indices(process_kit)
    if len(slews) != 7 or len(loads) != 7:
        raise CharacteriseError("the kit's delay template is not 7 by 7")
    return [slews[i] for i in pick], [loads[i] for i in pick]


def subcircuit_ports(netlist_path, name):
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {netlist_path}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist_path} has no subcircuit {name}")
    return match.group(1).split()


def hold(load, scale=1):
    """Time for an output to settle after an edge, from the load in pF."""
    return scale * (HOLD_BASE + HOLD_PER_FARAD * load * 1e-12)


def slowest(candidates):
    """Per grid point, the delay and transition of the side state with the longest delay.
    Each candidate is a (delays, transitions) pair of equal-shaped tables."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    rows, columns = len(candidates[0][0]), len(candidates[0][0][0])
    delays = [[0.0] * columns for _ in range(rows)]
    transitions = [[0.0] * columns for _ in range(rows)]
    chosen = [[0] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            best = max(range(len(candidates)), key=lambda k: candidates[k][0][i][j])
            chosen[i][j] = best
            delays[i][j] = candidates[best][0][i][j]
            transitions[i][j] = candidates[best][1][i][j]
    return delays, transitions, chosen


@dataclass(frozen=True)
class Edge:
    """An input edge from one stable state and the arcs it drives, all measured on one copy of the cell."""
    pin: str
    input_rises: bool
    vector: tuple
    state: object
    path: list
    arcs: tuple


def edges(arcs):
    """Arcs grouped by the edge that drives them, in the order of each edge's first arc."""
    found = {}
    for arc in arcs:
        found.setdefault((arc.pin, arc.input_rises, arc.vector, arc.state), []).append(arc)
    return [Edge(group[0].pin, group[0].input_rises, group[0].vector, group[0].state, group[0].path, tuple(group))
            for group in found.values()]


@dataclass(frozen=True)
class Quiet:
    """An input edge that moves no output, simulated only for the pin's capacitance."""
    pin: str
    input_rises: bool
    vector: tuple
    state: object
    path: list


class Bench:
    """One session's deck: a copy of the cell for each driving edge and each stable state, swept over the grid.
    A bench given a share of the copies runs those alone, and the leakage only if asked; given points of the grid,
    it runs those alone."""

    def __init__(self, name, netlist_path, model, corner, slews, loads, scale=1, share=None, leakage=True,
                 points=None):
        self.name, self.model, self.corner, self.scale = name, model, corner, scale
        self.netlist_path = Path(netlist_path).resolve()
        self.ports = subcircuit_ports(netlist_path, name)
        missing = set(model.inputs) | set(model.outputs) | set(SUPPLIES)
        missing -= set(self.ports)
        if missing:
            raise CharacteriseError(f"{name}: the netlist has no port {', '.join(sorted(missing))}")
        self.slews, self.loads = slews, loads
        self.points = list(points) if points is not None else \
            [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        self.arcs = model.arcs()
        if not self.arcs:
            raise CharacteriseError(f"{name}: the function has no arc")

        self.quiet = self._quiet_edges()
        self.edges = edges(self.arcs)
        if share is not None:
            self.edges = [item for item in share if isinstance(item, Edge)]
            self.quiet = [item for item in share if isinstance(item, Quiet)]
        self.copies = self.edges + self.quiet
        if not self.copies:
            raise CharacteriseError(f"{name}: a session needs a copy")

        # Number the arcs edge by edge; a cell with one output numbers them as its copies
        self.numbers = []
        for edge in self.edges:
            first = sum(len(numbers) for numbers in self.numbers)
            self.numbers.append(list(range(first, first + len(edge.arcs))))
        self.states = sorted(model.reachable()) if leakage else []

        # Wait through the share's own longest path, or for a whole cell the longest to any state
        paths = [item.path for item in self.copies] if share is not None else model.reachable().values()
        self.presets = max(len(path) for path in paths) - 1

    def _quiet_edges(self):
        # An input edge that no arc has (A falling in an asymmetric C-element) still needs a capacitance
        found = []
        for index, pin in enumerate(self.model.inputs):
            for rises in (True, False):
                if any(arc.pin == pin and arc.input_rises == rises for arc in self.arcs):
                    continue
                starts = [(len(path), vector, state, path) for (vector, state), path in self.model.reachable().items()
                          if vector[index] == (0 if rises else 1)]
                if not starts:
                    raise CharacteriseError(f"{self.name}: no stable state lets {pin} {'rise' if rises else 'fall'}")
                _, vector, state, path = min(starts, key=lambda start: start[:3])
                found.append(Quiet(pin, rises, vector, state, path))
        return found

    def _end(self, arc):
        index = self.model.inputs.index(arc.pin)
        vector = tuple(1 - level if i == index else level for i, level in enumerate(arc.vector))
        return vector, self.model.next_state(vector, arc.state)

    def times(self, slew, load, scale=None):
        settle = hold(load, self.scale if scale is None else scale)
        ramp = slew * 1e-9 / 0.6
        start = (self.presets + 1) * settle
        return settle, ramp, start, start + ramp + settle

    def _sources(self, copy, path, edge_pin, edge_rises, settle, ramp, start):
        vdd = self.corner.vdd
        lines = []
        for index, pin in enumerate(self.model.inputs):
            points = [(0.0, path[0][index] * vdd)]
            for step, vector in enumerate(path[1:], 1):
                level = vector[index] * vdd
                if level != points[-1][1]:
                    points += [(step * settle, points[-1][1]), (step * settle + PRESET_EDGE, level)]
            if pin == edge_pin:
                points += [(start, points[-1][1]), (start + ramp, vdd if edge_rises else 0.0)]
            text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
            lines.append(f"v{copy}_{pin} {pin.lower()}_{copy} 0 pwl({text})")
        return lines

    def _instance(self, copy, load):
        nodes = []
        for port in self.ports:
            if port == "VDD":
                nodes.append(f"vdd_{copy}")
            elif port == "VSS":
                nodes.append("0")
            else:
                nodes.append(f"{port.lower()}_{copy}")
        lines = [f"vsupply{copy} vdd_{copy} 0 {self.corner.vdd}", f"x{copy} {' '.join(nodes)} {self.name}"]
        if load is not None:
            lines += [f"c{copy}_{output} {output.lower()}_{copy} 0 {{load}}" for output in self.model.outputs]
        return lines

    def deck(self):
        vdd = self.corner.vdd
        lines = [f"{self.name} characterisation at {self.corner.name}",
                 f".lib cornerMOSlv.lib mos_{self.corner.process}",
                 f".include {self.netlist_path}",
                 f".temp {self.corner.temp:g}",
                 f".param load={self.loads[0]}p"]
        # Sources are written for the first grid point; each run rewrites them with alter
        settle, ramp, start, stop = self.times(self.slews[0], self.loads[0])
        for copy, arc in enumerate(self.copies):
            lines += self._sources(copy, arc.path, arc.pin, arc.input_rises, settle, ramp, start)
            lines += self._instance(copy, True)
        lines += [".control", "set noaskquit"]
        for i, j in self.points:
            lines += self._run(i, j, self.slews[i], self.loads[j])

        # Leakage of every stable state at its operating point, in a circuit of its own
        if self.states:
            lines += ["source leakage.sp", "op"]
        for number in range(len(self.states)):
            lines += [f"let leak_{number} = i(vleak{number})", f'echo "leak_{number} = $&leak_{number}"']
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def leakage_deck(self):
        vdd = self.corner.vdd
        lines = [f"{self.name} leakage at {self.corner.name}",
                 f".lib cornerMOSlv.lib mos_{self.corner.process}",
                 f".include {self.netlist_path}",
                 f".temp {self.corner.temp:g}"]
        for number, (vector, state) in enumerate(self.states):
            nodes = []
            for port in self.ports:
                nodes.append(f"vdd_{number}" if port == "VDD" else "0" if port == "VSS" else f"{port.lower()}_{number}")
            lines += [f"vleak{number} vdd_{number} 0 {vdd}", f"x{number} {' '.join(nodes)} {self.name}"]
            lines += [f"v{number}_{pin} {pin.lower()}_{number} 0 {level * vdd:g}"
                      for pin, level in zip(self.model.inputs, vector)]
            for output, level in self.model.levels(vector, state).items():
                lines.append(f".nodeset v({output.lower()}_{number})={level * vdd:g}")
        lines += [".end", ""]
        return "\n".join(lines)

    def _run(self, i, j, slew, load):
        vdd = self.corner.vdd
        settle, ramp, start, stop = self.times(slew, load)
        lines = [f"alterparam load={load}p", "reset"]
        for copy, arc in enumerate(self.copies):
            for line in self._sources(copy, arc.path, arc.pin, arc.input_rises, settle, ramp, start):
                name, _, _, waveform = line.split(" ", 3)
                lines.append(f"alter @{name}[pwl] = [ {waveform[len('pwl('):-1]} ]")
        lines.append(f"tran 1p {stop:.6e} 0 {LARGEST_STEP:.0e}")
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        window = 0.25 * settle
        for copy, item in enumerate(self.copies):
            supply = f"i(vsupply{copy})"
            if isinstance(item, Quiet):
                lines += [f"meas tran pin_{copy} integ i(v{copy}_{item.pin}) from={start:.6e} to={stop:.6e}",
                          f'echo "pin_{copy}_{i}_{j} = $&pin_{copy}"']
                continue
            pin = item.pin.lower()
            rise_in = "rise" if item.input_rises else "fall"
            where = f"td={start:.6e}"
            measures = {name: [] for name in MEASURED}
            for number, arc in zip(self.numbers[copy], item.arcs):
                output = arc.output.lower()
                rise_out = "rise" if arc.output_rises else "fall"
                first, last = (low, high) if arc.output_rises else (high, low)
                measures["dly"].append(
                    f"meas tran dly_{number} trig v({pin}_{copy}) val={half:.6g} {rise_in}=1 {where} "
                    f"targ v({output}_{copy}) val={half:.6g} {rise_out}=1 {where}")
                measures["slw"].append(
                    f"meas tran slw_{number} trig v({output}_{copy}) val={first:.6g} {rise_out}=1 {where} "
                    f"targ v({output}_{copy}) val={last:.6g} {rise_out}=1 {where}")
                measures["first"].append(f"meas tran first_{number} find v({output}_{copy}) at={start:.6e}")
                measures["final"].append(
                    f"meas tran final_{number} find v({output}_{copy}) at={stop - PRESET_EDGE:.6e}")
            measures["chg"].append(f"meas tran chg_{copy} integ {supply} from={start:.6e} to={stop:.6e}")
            measures["pin"].append(f"meas tran pin_{copy} integ i(v{copy}_{item.pin}) from={start:.6e} to={stop:.6e}")
            measures["before"].append(f"meas tran before_{copy} avg {supply} from={start - window:.6e} to={start:.6e}")
            measures["after"].append(f"meas tran after_{copy} avg {supply} from={stop - window:.6e} to={stop:.6e}")
            for name in MEASURED:
                lines += measures[name]
            for name in MEASURED:
                for number in (self.numbers[copy] if name in PER_ARC else [copy]):
                    lines.append(f'echo "{name}_{number}_{i}_{j} = $&{name}_{number}"')

        # Drop the run's vectors once measured, or a cell with many copies keeps gigabytes of them
        lines.append("destroy all")
        return lines

    def collect(self, output):
        """Tables from the session's output; any missing or unsettled value fails the cell."""
        return combine([self.measure(output)], self.name)

    def _names(self, copy, point):
        """Every measurement of one copy at one grid point."""
        i, j = point
        item = self.copies[copy]
        if isinstance(item, Quiet):
            return [f"pin_{copy}_{i}_{j}"]
        return [f"{name}_{number}_{i}_{j}" for name in MEASURED
                for number in (self.numbers[copy] if name in PER_ARC else [copy])]

    def wanted(self):
        return [f"leak_{number}" for number in range(len(self.states))] + \
            [name for copy in range(len(self.copies)) for point in self.points for name in self._names(copy, point)]

    def values(self, output):
        """The session's measurements by name; any missing or garbled one fails."""
        return spice.measurements(output, self.wanted())

    def found(self, output):
        """The measurements that the output holds, and the (copy, point) pairs that lack one; a missing
        leakage fails."""
        wanted, present = set(self.wanted()), {}
        for line in output.splitlines():
            match = spice.LINE.match(line)
            if match and match.group(1) in wanted:
                if match.group(1) in present:
                    raise spice.SpiceError(f"measurement {match.group(1)} is printed twice")
                present[match.group(1)] = float(match.group(2))
        leakage = [f"leak_{number}" for number in range(len(self.states))]
        missing = [name for name in leakage if name not in present]
        if missing:
            raise spice.SpiceError(f"ngspice printed no value for {', '.join(missing)}")
        lacking = {(copy, point) for copy in range(len(self.copies)) for point in self.points
                   if any(name not in present for name in self._names(copy, point))}
        return present, lacking

    def unsettled(self, values):
        """The (copy, point) pairs at which some output had not settled."""
        found = set()
        for copy, item in enumerate(self.edges):
            for number, arc in zip(self.numbers[copy], item.arcs):
                for i, j in self.points:
                    try:
                        self._check_settled(arc, {name: values[f"{name}_{number}_{i}_{j}"]
                                                  for name in ("first", "final")}, i, j)
                    except Unsettled:
                        found.add((copy, (i, j)))
        return found

    def renamed(self, bench, values):
        """A retry's measurements under this session's names, with the hold scale of each (copy, point)."""
        names, scales = {}, {}
        for copy, item in enumerate(bench.copies):
            mine = self.copies.index(item)
            numbers = dict(zip(bench.numbers[copy], self.numbers[mine])) if isinstance(item, Edge) else {}
            for i, j in bench.points:
                scales[(mine, (i, j))] = bench.scale
                for name in bench._names(copy, (i, j)):
                    kind, number = name.split("_")[0], int(name.split("_")[1])
                    new = numbers[number] if kind in PER_ARC else mine
                    if name in values:
                        names[f"{kind}_{new}_{i}_{j}"] = values[name]
        return names, scales

    def measure(self, output, retries=()):
        """Each arc's tables for every side state, the capacitances found and the leakage, from the output.
        Each retry is a (bench, output) that ran some of the copies again at some points with longer holds, and
        its values replace theirs."""
        values, _ = self.found(output)
        scales = {}
        for bench, text in retries:
            names, given = self.renamed(bench, bench.found(text)[0])
            values |= names
            scales |= given
        missing = [name for name in self.wanted() if name not in values]
        if missing:
            raise spice.SpiceError(f"ngspice printed no value for {', '.join(missing[:8])}")
        vdd = self.corner.vdd
        arcs = {}
        capacitance = {pin: {"rise": [], "fall": []} for pin in self.model.inputs}
        middle = (len(self.slews) // 2, len(self.loads) // 2)
        for copy, item in enumerate(self.copies):
            edge = "rise" if item.input_rises else "fall"
            if isinstance(item, Quiet):
                capacitance[item.pin][edge].append(abs(values[f"pin_{copy}_{middle[0]}_{middle[1]}"]) / vdd * 1e12)
                continue
            tables = [{"delay": [], "transition": [], "energy": []} for _ in item.arcs]
            for i, slew in enumerate(self.slews):
                for table in tables:
                    for rows in table.values():
                        rows.append([])
                for j, load in enumerate(self.loads):
                    shared = {name: values[f"{name}_{copy}_{i}_{j}"] for name in MEASURED if name not in PER_ARC}
                    settle, ramp, start, stop = self.times(slew, load, scales.get((copy, (i, j)), self.scale))
                    leak = (shared["before"] + shared["after"]) / 2 * (stop - start)
                    supplied = -(shared["chg"] - leak) * vdd
                    stored = sum(load * 1e-12 * vdd * vdd for arc in item.arcs if arc.output_rises)
                    for number, arc, table in zip(self.numbers[copy], item.arcs, tables):
                        value = shared | {name: values[f"{name}_{number}_{i}_{j}"] for name in PER_ARC}
                        self._check_settled(arc, value, i, j)
                        # A strong cell with a light load can cross before its slow input does, as the kit's own
                        # tables show, but never before the input edge begins
                        if value["dly"] <= -ramp / 2 or value["slw"] <= 0:
                            raise CharacteriseError(f"{self.name}: {self._label(arc)} at point {i},{j} has a "
                                                    f"delay of {value['dly']:.3e} s and a transition of "
                                                    f"{value['slw']:.3e} s")
                        table["delay"][-1].append(value["dly"] * 1e9)
                        table["transition"][-1].append(value["slw"] * 1e9)
                        # Split the edge's energy evenly over the outputs it moves, so that a power tool
                        # adding up the switching outputs counts it once
                        table["energy"][-1].append((supplied - stored) / len(item.arcs) * 1e12)
                    if (i, j) == middle:
                        capacitance[item.pin][edge].append(abs(shared["pin"]) / vdd * 1e12)
            for arc, table in zip(item.arcs, tables):
                key = (arc.pin, arc.output, arc.input_rises, arc.output_rises)
                arcs.setdefault(key, []).append((table["delay"], table["transition"], table["energy"], arc))

        leakage = []
        for number, (vector, state) in enumerate(self.states):
            levels = dict(zip(self.model.inputs, vector)) | self.model.levels(vector, state)
            leakage.append({"levels": levels, "value": -values[f"leak_{number}"] * vdd * 1e12})
        return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage}

    def _label(self, arc):
        return f"{arc.pin} {'rise' if arc.input_rises else 'fall'} to {arc.output} from {arc.vector}"

    def _check_settled(self, arc, value, i, j):
        vdd = self.corner.vdd
        begin, end = (0.0, vdd) if arc.output_rises else (vdd, 0.0)
        for name, target in (("first", begin), ("final", end)):
            if abs(value[name] - target) > SETTLED * vdd:
                raise Unsettled(f"{self.name}: {self._label(arc)} at point {i},{j}: the output is "
                                        f"{value[name]:.3f} V, not {target:.3f} V, at the {name} sample")


def combine(parts, name):
    """Tables of a cell from the measurements of its sessions: per arc, the slowest side state at each grid point,
    the mean capacitance of each pin edge, and the leakage of every stable state."""
    arcs, capacitance, leakage = {}, {}, []
    for part in parts:
        for key, candidates in part["arcs"].items():
            arcs.setdefault(key, []).extend(candidates)
        for pin, by_edge in part["capacitance"].items():
            for edge, found in by_edge.items():
                capacitance.setdefault(pin, {"rise": [], "fall": []})[edge].extend(found)
        leakage += part["leakage"]

    chosen_arcs = []
    for (pin, output, input_rises, output_rises), candidates in sorted(arcs.items()):
        delays, transitions, picked = slowest([(c[0], c[1]) for c in candidates])
        energies = [[candidates[picked[i][j]][2][i][j] for j in range(len(delays[0]))] for i in range(len(delays))]
        sides = [{"vector": list(c[3].vector), "state": c[3].state} for c in candidates]
        chosen_arcs.append({"pin": pin, "output": output, "input_rises": input_rises,
                            "output_rises": output_rises, "sense": candidates[0][3].unate,
                            "delay": delays, "transition": transitions, "energy": energies,
                            "sides": sides, "picked": picked})

    for pin, by_edge in capacitance.items():
        for edge, found in by_edge.items():
            if not found:
                raise CharacteriseError(f"{name}: no {edge} edge of {pin} was simulated")
        capacitance[pin] = {edge: sum(found) / len(found) for edge, found in by_edge.items()}
    return {"arcs": chosen_arcs, "capacitance": capacitance, "leakage": leakage}


def sessions(copies, limit=SESSION_COPIES):
    """Copies in shares of at most limit, sorted by path length, so that short paths skip the long presets."""
    count = -(-len(copies) // limit)
    if count <= 1:
        return [copies]
    ordered = sorted(copies, key=lambda item: len(item.path))
    return [ordered[number * len(ordered) // count:(number + 1) * len(ordered) // count] for number in range(count)]


def quickest(model):
    """The shortest presets to every stable state when inputs may change together. A step changes a set of inputs
    at once only where every order of those changes leads to the same state, so that no race decides it."""
    start = model.start()
    paths = {start: [start[0]]}
    frontier = [start]
    while frontier:
        following = []
        for vector, state in frontier:
            for size in range(1, len(model.inputs) + 1):
                for group in itertools.combinations(range(len(model.inputs)), size):
                    ends = set()
                    for order in itertools.permutations(group):
                        here, level = list(vector), state
                        for index in order:
                            here[index] = 1 - here[index]
                            level = model.next_state(tuple(here), level)
                        ends.add((tuple(here), level))
                    reached = ends.pop()
                    if not ends and reached not in paths:
                        paths[reached] = paths[(vector, state)] + [reached[0]]
                        following.append(reached)
        frontier = following
    return paths


def plan(name, netlist_path, model, corner, slews, loads, folder):
    """(folder, share, leakage) of each session of a cell at a corner; a single session takes the whole cell.
    Split sessions reach their states by the quickest presets."""
    copies = Bench(name, netlist_path, model, corner, slews, loads).copies
    if len(sessions(copies)) == 1:
        return [(Path(folder), None, True)]
    paths = quickest(model)
    copies = [replace(item, path=paths[(item.vector, item.state)]) for item in copies]
    return [(Path(folder) / f"session{number}", share, number == 0)
            for number, share in enumerate(sessions(copies))]


def output(deck, folder, process_kit=None):
    """ngspice's output of a deck. A run whose only problems are measurements that found no crossing still gives
    it, because those copies are run again with longer holds."""
    try:
        return spice.run(deck, folder, process_kit)
    except spice.SpiceError as error:
        if not str(error).startswith("ngspice reported a problem"):
            raise
        text = (Path(folder) / "ngspice.out").read_text()
        problems = [line for line in text.splitlines() if spice.FAILED.match(line)]
        if not problems or not all(MEASURE_FAILED.match(line) for line in problems):
            raise
        return text


def run_session(name, netlist_path, model, corner, slews, loads, folder, share=None, leakage=True,
                process_kit=None):
    """One session's measurements and the largest hold scale that they needed."""
    bench = Bench(name, netlist_path, model, corner, slews, loads, SCALES[0], share, leakage)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "leakage.sp").write_text(bench.leakage_deck())
    text = output(bench.deck(), folder, process_kit)
    values, lacking = bench.found(text)

    # Run copies whose output had not settled within the hold time, or never crossed, again at those points alone
    # with longer holds
    pending, retries, largest = lacking | bench.unsettled(values), [], SCALES[0]
    for scale in SCALES[1:]:
        if not pending:
            break
        share = [bench.copies[copy] for copy in sorted({copy for copy, _ in pending})]
        points = sorted({point for _, point in pending})
        again = Bench(name, netlist_path, model, corner, slews, loads, scale, share, leakage=False, points=points)
        text_again = output(again.deck(), Path(folder) / f"hold{scale}", process_kit)
        retries.append((again, text_again))
        values, lacking = again.found(text_again)
        pending = {(bench.copies.index(again.copies[copy]), point)
                   for copy, point in lacking | again.unsettled(values)}
        largest = scale
    return bench.measure(text, retries), largest


def result(name, model, corner, slews, loads, area, measured):
    """A cell's characterisation at one corner from the (measurements, hold scale) of its sessions."""
    return {"cell": name, "corner": corner.as_dict(), "hold_scale": max(scale for _, scale in measured),
            "grid": {"slew": slews, "load": loads}, "area": area,
            "model": {"inputs": model.inputs, "outputs": model.outputs, "node": model.node, "table": model.table},
            **combine([part for part, _ in measured], name)}


def characterise(name, netlist_path, model, corner, slews, loads, folder, area, process_kit=None):
    measured = [run_session(name, netlist_path, model, corner, slews, loads, where, share, leakage, process_kit)
                for where, share, leakage in plan(name, netlist_path, model, corner, slews, loads, folder)]
    return result(name, model, corner, slews, loads, area, measured)


def _session(arguments):
    try:
        return run_session(*arguments), None
    except (CharacteriseError, spice.SpiceError, logic.LogicError, KitError) as error:
        return None, str(error)


def finish(target, cell, outcomes):
    """Write a cell's tables from its sessions' outcomes, or remove any old ones; the first problem, if any."""
    name, model, corner, slews, loads, area = cell
    problems = [problem for _, problem in outcomes if problem]
    if not problems:
        try:
            text = json.dumps(result(name, model, corner, slews, loads, area,
                                     [measured for measured, _ in outcomes]), indent=1)
        except CharacteriseError as error:
            problems.append(str(error))
    if problems:
        Path(target).unlink(missing_ok=True)
        return problems[0]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(target).with_name(f".{Path(target).name}.partial")
    partial.write_text(text)
    partial.replace(target)
    return None


def lef_area(lef_path):
    """Cell area in um2 from the SIZE of a LEF abstract."""
    try:
        match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(lef_path).read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {lef_path}: {error}") from error
    if not match:
        raise CharacteriseError(f"{lef_path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit-cells", action="store_true",
                        help="the cells are the kit's: function and area come from its typical Liberty")
    parser.add_argument("--kit-builds", type=Path,
                        help="the cells are kit builds of this file: function and parts come from it")
    parser.add_argument("--limits", type=Path, required=True)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--runs", type=Path, default=Path("build/runs/char"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corners", default="", help="only these corners of the limits file, by name")
    parser.add_argument("--pick", default=",".join(map(str, PICK)),
                        help="which of the kit's seven index points to use, by position")
    parser.add_argument("--extra-loads", default="",
                        help="loads in pF to add between the kit's, where interpolation needs them")
    arguments = parser.parse_args(argv)
    try:
        process_kit = find_kit()
        pick = tuple(int(word) for word in arguments.pick.split(","))
        if sorted(set(pick)) != list(pick) or pick[0] != 0 or pick[-1] != 6:
            raise CharacteriseError(f"--pick {arguments.pick} must rise and include both ends, 0 and 6")
        slews, loads = grid(process_kit, pick)
        extra = [float(word) for word in arguments.extra_loads.split(",") if word.strip()]
        if any(not loads[0] < load < loads[-1] or load in loads for load in extra):
            raise CharacteriseError(f"--extra-loads {arguments.extra_loads} must lie strictly inside the grid")
        loads = sorted(loads + extra)
        jobs = []
        for name in arguments.cells:
            if arguments.kit_cells:
                model, area = kit_model(process_kit, name), kit_area(process_kit, name)
            elif arguments.kit_builds:
                build = kit_build(arguments.kit_builds, name)
                model = logic.load(build["function"], name)
                area = sum(kit_area(process_kit, part) for part in build["parts"])
            else:
                model = logic.load(Path("cells") / name / "function.toml", name)
                area = lef_area(arguments.lef / f"{name}.lef")
            chosen = [corner for corner in corners(arguments.limits)
                      if not arguments.corners or corner.name in arguments.corners.split(",")]
            if not chosen:
                raise CharacteriseError(f"no corner {arguments.corners} in {arguments.limits}")
            for corner in chosen:
                cell = (name, model, corner, slews, loads, area)
                target = arguments.out / corner.name / f"{name}.json"
                netlist = arguments.netlists / f"{name}.spice"
                try:
                    steps = [(name, netlist, model, corner, slews, loads, where, share, leakage)
                             for where, share, leakage in plan(name, netlist, model, corner, slews, loads,
                                                               arguments.runs / corner.name / name)]
                    jobs.append((cell, target, steps, None))
                except CharacteriseError as error:
                    jobs.append((cell, target, [], str(error)))
    except (CharacteriseError, logic.LogicError, KitError, liberty.LibertyError, ValueError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    # Run every session of every cell in one pool, so that a cell's sessions run side by side
    failed = 0
    steps = [step for _, _, cell_steps, _ in jobs for step in cell_steps]
    with ProcessPoolExecutor(max_workers=max(1, min(arguments.workers, len(steps)))) as pool:
        outcomes = pool.map(_session, steps)
        for cell, target, cell_steps, problem in jobs:
            found = [next(outcomes) for _ in cell_steps]
            if problem:
                Path(target).unlink(missing_ok=True)
            else:
                problem = finish(target, cell, found)
            name, corner = cell[0], cell[2].name
            if problem:
                print(f"characterise: error: {name} at {corner}: {problem}", file=sys.stderr)
                failed += 1
            else:
                print(f"characterise: {name} at {corner}")
    return 1 if failed else 0


def kit_build(path, name):
    """Function file and parts of a kit build, from the datasheets' table."""
    try:
        builds, _ = datasheet.settings(path)
    except datasheet.DatasheetError as error:
        raise CharacteriseError(str(error)) from error
    if name not in builds:
        raise CharacteriseError(f"no kit build {name} in {path}")
    return builds[name]


def kit_area(process_kit, name):
    return float(kit_typical(process_kit).one("cell", name).get("area"))


def kit_model(process_kit, name):
    """The function of a kit cell, from the kit's typical Liberty."""
    cell = kit_typical(process_kit).one("cell", name)
    pins = cell.all("pin")
    inputs = [pin.names[0] for pin in pins if pin.get("direction") == "input"]
    outputs = {pin.names[0]: pin.get("function") for pin in pins if pin.get("direction") == "output"}
    if not inputs or not outputs or None in outputs.values():
        raise CharacteriseError(f"kit cell {name} has no plain function in the kit's typical Liberty")
    return logic.Model(name, inputs, outputs)


if __name__ == "__main__":
    sys.exit(main())
