# Keeper margins at the skewed corners

import argparse
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wutrack import spice
from wutrack.timing import characterise, logic
from wutrack.spice import Corner
from wutrack.timing.deck import LARGEST_STEP, PRESET_EDGE, CharacteriseError, hold
from wutrack.kit import KitError, kit as find_kit

LEAST_RATIO = 2.0
GREATEST_SLOWDOWN = 2.0
# The margins decks keep the hold that their figures were first measured with
SETTLE_PER_FARAD = 20e-9 / 1e-12
REFERENCE = Corner("tt_1p20V_25C", "tt", 1.2, 25)
SKEWED = (
    Corner("fs_1p08V_125C", "fs", 1.08, 125),
    Corner("fs_1p32V_m40C", "fs", 1.32, -40),
    Corner("sf_1p08V_125C", "sf", 1.08, 125),
    Corner("sf_1p32V_m40C", "sf", 1.32, -40),
)
CORNERS = (REFERENCE,) + SKEWED
DIRECTIONS = ("rise", "fall")
PARTS = ("op", "tran")
VERSION = re.compile(r"(?m)^\*\* (ngspice-\S+) : Circuit level simulation program")


class MarginsError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    node: str
    output: str
    clear: str = ""


@dataclass(frozen=True)
class Edge:
    pin: str
    rises: bool
    vector: tuple
    path: tuple

    @property
    def label(self):
        return f"{self.pin} {'rise' if self.rises else 'fall'} from {word(self.vector)}"


@dataclass(frozen=True)
class Fight:
    name: str
    direction: str
    element: Element
    flipping: tuple
    holding: tuple
    edges: tuple
    puller: str = "stack"


def word(vector):
    return "".join("H" if level else "L" for level in vector)


def elements(path):
    """The state nodes of each cell, from the margins table."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginsError(f"cannot read {path}: {error}") from error
    table = {}
    for cell, entries in data.items():
        if not isinstance(entries, list) or not entries:
            raise MarginsError(f"{path}: {cell} needs one [[{cell}]] entry for each state node")
        found = []
        for entry in entries:
            if not isinstance(entry, dict) or not {"node", "output"} <= set(entry) <= {"node", "output", "clear"} \
                    or not all(isinstance(value, str) and value for value in entry.values()):
                raise MarginsError(f"{path}: each entry of {cell} needs a node and an output, and at most a clear")
            found.append(Element(entry["node"], entry["output"], entry.get("clear", "")))
        nodes = [element.node.lower() for element in found]
        if len(set(nodes)) != len(nodes):
            raise MarginsError(f"{path}: {cell} names a state node twice")
        table[cell] = found
    return table


def fights(model, cell_elements):
    """The fights of each state node: the vectors that flip it, the vectors that hold it, and the edges
    from a stable state that make it switch. A node with a clear pin has a third fight, the clear."""
    if not model.sequential:
        raise MarginsError(f"{model.name}: the function has no state table")
    reachable = model.reachable()
    states = sorted({state for _, state in reachable})
    vectors = model.vectors()
    arcs = model.arcs()
    found = []
    for element in cell_elements:
        output = element.output
        if output not in model.outputs:
            raise MarginsError(f"{model.name}: {output} is not an output of the function")
        if element.clear and element.clear not in model.inputs:
            raise MarginsError(f"{model.name}: the clear pin {element.clear} of {element.node} is not an input")
        clear = model.inputs.index(element.clear) if element.clear else None

        # Judge holding by this node's output alone, so a vector that holds it may move another node
        holding = tuple(vector for vector in vectors if all(
            model.levels(vector, model.next_state(vector, state))[output] == model.levels(vector, state)[output]
            for state in states))

        for direction in DIRECTIONS:
            # The node drives the output through an inverter, so a rising node starts from a high output
            old = 1 if direction == "rise" else 0
            held = sorted({state for vector, state in reachable if model.levels(vector, state)[output] == old})
            flipping = tuple(vector for vector in vectors if any(
                model.levels(vector, model.next_state(vector, state))[output] != old for state in held))
            candidates = [arc for arc in arcs if arc.output == output and arc.output_rises == (old == 0)]

            # Leave the clear pin's vectors and falling edges to the clear fight
            if clear is not None and direction == "rise":
                flipping = tuple(vector for vector in flipping if vector[clear])
                candidates = [arc for arc in candidates if not (arc.pin == element.clear and not arc.input_rises)]
            found.append(build_fight(model, element, direction, direction, flipping, holding, candidates, "stack",
                               len(cell_elements)))

        if clear is None:
            continue

        # Clear the node with its output high, against the keeper that holds it there
        held = sorted({state for vector, state in reachable if model.levels(vector, state)[output] == 1})
        flipping = tuple(vector for vector in vectors if not vector[clear])
        for vector in flipping:
            if any(model.levels(vector, model.next_state(vector, state))[output] != 0 for state in held):
                raise MarginsError(f"{model.name}: {element.clear} low at {word(vector)} does not clear {output}")
        candidates = [arc for arc in arcs if arc.output == output and not arc.output_rises
                      and arc.pin == element.clear and not arc.input_rises]
        found.append(build_fight(model, element, "clear", "rise", flipping, holding, candidates, "clear device",
                           len(cell_elements)))
    return found


def build_fight(model, element, kind, direction, flipping, holding, arcs, puller, count):
    """One fight, named for its node where the cell has several, with one edge for each pin, sense and vector.
    The edges from the same vector differ only in the states of other nodes, which share no device
    with this one, so the first (shortest) walk stands for them all."""
    name = kind if count == 1 else f"{element.node.lower()}_{kind}"
    edges = {}
    for arc in arcs:
        edges.setdefault((arc.pin, arc.input_rises, arc.vector), Edge(arc.pin, arc.input_rises, arc.vector,
                                                                      tuple(arc.path)))
    for what, items in (("input vector flips", flipping), ("input vector holds", holding),
                        ("single input edge moves", edges)):
        if not items:
            raise MarginsError(f"{model.name}: no {what} {element.node} in its {name} fight")
    return Fight(name, direction, element, flipping, holding, tuple(edges.values()), puller)


def expose(text, cell, nodes):
    """The netlist with each state node added to the subcircuit's ports, and the new port list."""
    text = re.sub(r"\n\+", " ", text)
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if not header:
        raise MarginsError(f"the netlist has no subcircuit {cell}")
    end = re.compile(r"^\.ends\b", re.I | re.M).search(text, header.end())
    if not end:
        raise MarginsError(f"the subcircuit {cell} has no .ends")
    nets = {}
    for line in text[header.end():end.start()].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.$":
            continue
        terminals = [part for part in words[1:] if "=" not in part]
        terminals = terminals[:-1] if words[0][0].lower() in "xm" else terminals[:2]
        for net in terminals:
            nets.setdefault(net.lower(), net)
    ports = header.group(1).split()
    added = []
    for node in nodes:
        if node.lower() in (port.lower() for port in ports + added):
            continue
        if node.lower() not in nets:
            raise MarginsError(f"{cell}: the netlist has no net {node} (matched without case)")
        added.append(nets[node.lower()])
    line = f".subckt {cell} {' '.join(ports + added)}"
    return text[:header.start()] + line + text[header.end():], ports + added


class Session:
    """The two ngspice runs of a cell at a corner: one of the held operating points and one of every
    triggering edge."""

    def __init__(self, cell, netlist_path, model, cell_fights, corner, slew, load):
        self.cell, self.model, self.fights, self.corner = cell, model, cell_fights, corner
        try:
            text = Path(netlist_path).read_text()
        except OSError as error:
            raise MarginsError(f"{cell}: cannot read {netlist_path}: {error}") from error
        self.netlist, self.ports = expose(text, cell, [fight.element.node for fight in cell_fights])
        wanted = list(model.inputs) + [fight.element.output for fight in cell_fights] + ["VDD", "VSS"]
        missing = sorted({name for name in wanted if name.lower() not in {port.lower() for port in self.ports}})
        if missing:
            raise MarginsError(f"{cell}: the netlist has no port {', '.join(missing)}")
        self.slew, self.load = slew, load
        self.points = [(fight, vector, kind) for fight in cell_fights
                       for kind, vectors in (("flip", fight.flipping), ("hold", fight.holding)) for vector in vectors]
        self.edges = [(fight, edge) for fight in cell_fights for edge in fight.edges]
        self.settle = hold(load, per_farad=SETTLE_PER_FARAD)
        # The kit's slew is 20% to 80%, so the full ramp is that over 0.6
        self.ramp = slew * 1e-9 / 0.6
        self.start = max(len(edge.path) for _, edge in self.edges) * self.settle
        self.stop = self.start + self.ramp + self.settle

    def _instance(self, tag):
        nodes = []
        for port in self.ports:
            nodes.append("vdd" if port.upper() == "VDD" else "0" if port.upper() == "VSS" else f"{port.lower()}_{tag}")
        return f"x{tag} {' '.join(nodes)} {self.cell}"

    def _waveform(self, index, edge):
        vdd = self.corner.vdd
        points = [(0.0, edge.path[0][index] * vdd)]
        for step, vector in enumerate(edge.path[1:], 1):
            level = vector[index] * vdd
            if level != points[-1][1]:
                points += [(step * self.settle, points[-1][1]), (step * self.settle + PRESET_EDGE, level)]
        if self.model.inputs[index] == edge.pin:
            points += [(self.start, points[-1][1]), (self.start + self.ramp, vdd if edge.rises else 0.0)]
        return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)

    def deck(self, part):
        vdd, half = self.corner.vdd, self.corner.vdd / 2
        lines = [f"{self.cell} keeper margins at {self.corner.name}, {part}",
                 f".lib cornerMOSlv.lib mos_{self.corner.process}",
                 f".include ../{self.cell}.spice",
                 f".temp {self.corner.temp:g}",
                 f"vsupply vdd 0 {vdd:g}"]

        # Hold the node at mid-rail and the output at its old level
        if part == "op":
            for number, (fight, vector, kind) in enumerate(self.points):
                tag = f"d{number}"
                old = vdd if fight.direction == "rise" else 0.0
                lines.append(self._instance(tag))
                lines += [f"v{tag}_{pin} {pin.lower()}_{tag} 0 {level * vdd:g}"
                          for pin, level in zip(self.model.inputs, vector)]
                lines.append(f"v{tag}_out {fight.element.output.lower()}_{tag} 0 {old:g}")
                lines.append(f"v{tag}_node {fight.element.node.lower()}_{tag} 0 {half:g}")
            lines += [".control", "set noaskquit", "version", "op"]
            for number in range(len(self.points)):
                lines += [f"let dc_{number} = i(vd{number}_node)", f'echo "dc_{number} = $&dc_{number}"']
            lines += [".endc", ".end", ""]
            return "\n".join(lines)

        # Walk each copy to its held state, then apply the edge
        for number, (fight, edge) in enumerate(self.edges):
            tag = f"t{number}"
            lines.append(self._instance(tag))
            lines += [f"v{tag}_{pin} {pin.lower()}_{tag} 0 pwl({self._waveform(index, edge)})"
                      for index, pin in enumerate(self.model.inputs)]
            lines.append(f"c{tag} {fight.element.output.lower()}_{tag} 0 {self.load:g}p")
        lines += [".control", "set noaskquit", "version",
                  f"tran 1p {self.stop:.6e} 0 {LARGEST_STEP:.0e}"]

        # A node that never crosses mid-rail would fail the crossing measurement, so it is tested first
        for number, (fight, edge) in enumerate(self.edges):
            tag = f"t{number}"
            node, pin = f"v({fight.element.node.lower()}_{tag})", f"v({edge.pin.lower()}_{tag})"
            was, becomes = ("lt", "gt") if fight.direction == "rise" else ("gt", "lt")
            lines += [
                f"meas tran before_{number} find {node} at={self.start:.6e}",
                f"meas tran after_{number} find {node} at={self.stop - PRESET_EDGE:.6e}",
                f"if before_{number} {was} {half:g} and after_{number} {becomes} {half:g}",
                f"meas tran time_{number} trig {pin} val={half:g} {'rise' if edge.rises else 'fall'}=1 "
                f"td={self.start:.6e} targ {node} val={half:g} {fight.direction}=1 td={self.start:.6e}",
                f'echo "switched_{number} = 1"',
                "else",
                f'echo "switched_{number} = 0"',
                "end",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def collect(self, outputs):
        """Figures of every fight from the output of each part; anything missing or garbled fails."""
        versions = set()
        for part in PARTS:
            found = VERSION.findall(outputs.get(part, ""))
            if len(found) != 1:
                raise spice.SpiceError(f"{self.cell} at {self.corner.name}: the {part} run printed {len(found)} "
                                       "version lines")
            versions.update(found)
        if len(versions) != 1:
            raise spice.SpiceError(f"{self.cell} at {self.corner.name}: the runs used {', '.join(sorted(versions))}")
        values = spice.measurements(outputs["op"], [f"dc_{number}" for number in range(len(self.points))])
        values.update(spice.measurements(outputs["tran"], [f"{name}_{number}" for number in range(len(self.edges))
                                                           for name in ("before", "after", "switched")]))
        switched = {}
        for number in range(len(self.edges)):
            flag = values[f"switched_{number}"]
            if flag not in (0.0, 1.0):
                raise spice.SpiceError(f"{self.cell} at {self.corner.name}: switched_{number} is {flag:g}")
            switched[number] = flag == 1.0
        times = spice.measurements(outputs["tran"], [f"time_{number}" for number, done in switched.items() if done])

        figures = {}
        for fight in self.fights:
            sense = 1 if fight.direction == "rise" else -1
            currents = {(kind, word(vector)): values[f"dc_{number}"]
                        for number, (owner, vector, kind) in enumerate(self.points) if owner is fight}

            # The source carries stack less keeper where the cell flips, and the keeper alone where it holds
            keepers = {vector: -sense * current for (kind, vector), current in currents.items() if kind == "hold"}
            for vector, current in keepers.items():
                if current <= 0:
                    raise MarginsError(f"{self.cell} at {self.corner.name}: in the {fight.name} fight the keeper "
                                       f"carries {current:.3e} A at {vector}, so it does not oppose the {fight.puller}")
            keeper = max(keepers.values())
            stacks = {vector: sense * current + keeper
                      for (kind, vector), current in currents.items() if kind == "flip"}
            ratios = {vector: stack / keeper for vector, stack in stacks.items()}
            vector, ratio = least(ratios)
            edges = []
            for number, (owner, edge) in enumerate(self.edges):
                if owner is not fight:
                    continue
                edges.append({"edge": edge.label, "switched": switched[number],
                              "time": times.get(f"time_{number}"), "before": values[f"before_{number}"],
                              "after": values[f"after_{number}"]})
            figures[fight.name] = {"node": fight.element.node, "direction": fight.direction,
                                   "puller": fight.puller, "keeper": keeper,
                                   "keepers": keepers, "stacks": stacks, "ratios": ratios, "ratio": ratio,
                                   "vector": vector, "edges": edges}
        return {"cell": self.cell, "corner": self.corner.as_dict(), "ngspice": versions.pop(), "slew": self.slew,
                "load": self.load, "fights": figures}


def least(values):
    """The key and value of the smallest value; the first one wins a tie."""
    if not values:
        raise MarginsError("nothing to choose from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def greatest(values):
    if not values:
        raise MarginsError("nothing to choose from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def measure(cell, netlist_path, model, cell_fights, corner, slew, load, folder, process_kit=None):
    """Both runs of a cell at a corner, each in its own folder beside the netlist."""
    session = Session(cell, netlist_path, model, cell_fights, corner, slew, load)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(session.netlist)
    return session.collect({part: spice.run(session.deck(part), folder / part, process_kit) for part in PARTS})


def judge(cell, figures, listed):
    """Rows of every fight at every corner, each with its result and the reasons for a miss.
    figures maps corner name to a session's figures; listed holds the pending keys."""
    if REFERENCE.name not in figures:
        raise MarginsError(f"{cell}: no run at {REFERENCE.name} to compare with")
    reference = figures[REFERENCE.name]["fights"]
    rows = []
    for fight in reference:
        typical = {edge["edge"]: edge for edge in reference[fight]["edges"]}
        for corner in CORNERS:
            if corner.name not in figures:
                continue
            found = figures[corner.name]["fights"][fight]
            reasons, slowdowns, times = [], {}, {}
            for edge in found["edges"]:
                label, base = edge["edge"], typical[edge["edge"]]
                if not edge["switched"]:
                    reasons.append(f"{found['node']} does not switch on {label} "
                                   f"({edge['before']:.3f} V before the edge, {edge['after']:.3f} V after)")
                    continue
                if corner is REFERENCE:
                    continue
                if not base["switched"]:
                    reasons.append(f"{label} has no time at {REFERENCE.name} to compare with")
                    continue
                if base["time"] <= 0:
                    raise MarginsError(f"{cell}: {label} in the {fight} fight crosses mid-rail "
                                       f"{-base['time'] * 1e12:.1f} ps ahead of its input at {REFERENCE.name}")
                slowdowns[label] = edge["time"] / base["time"]
                times[label] = (base["time"], edge["time"])
            row = {"cell": cell, "fight": fight, "corner": corner.name, "process": corner.process,
                   "vdd": corner.vdd, "temp": corner.temp, "ratio": found["ratio"], "vector": found["vector"],
                   "edge": None, "time_tt": None, "time": None, "slowdown": None}
            if corner is REFERENCE:
                if not reasons:
                    label, base = greatest({edge["edge"]: edge["time"] for edge in found["edges"]})
                    row.update(edge=label, time_tt=base, time=base, slowdown=1.0)
            else:
                if found["ratio"] < LEAST_RATIO:
                    reasons.append(f"the {found['puller']} carries {found['ratio']:.3f} times the keeper current at "
                                   f"{found['vector']}, less than {LEAST_RATIO}")
                if slowdowns:
                    label, slowdown = greatest(slowdowns)
                    row.update(edge=label, time_tt=times[label][0], time=times[label][1], slowdown=slowdown)
                    if slowdown > GREATEST_SLOWDOWN:
                        reasons.append(f"{found['node']} crosses mid-rail on {label} {slowdown:.3f} times as late "
                                       f"as at {REFERENCE.name}, more than {GREATEST_SLOWDOWN}")
            key = f"margins:{cell}:{fight}:{corner.name}"
            if reasons:
                result = "missed, listed" if key in listed else "missed"
            elif corner is REFERENCE:
                result = "reference, listed" if key in listed else "reference"
            else:
                result = "met, listed" if key in listed else "met"
            row.update(key=key, result=result, reasons=reasons)
            rows.append(row)
    return rows


def failures(rows, listed, cells):
    """What fails the run: unlisted misses, listed keys that are met, and listed keys of these cells that
    name no fight or corner."""
    problems = []
    for row in rows:
        if row["result"] == "missed":
            problems.append(f"{row['key']}: {'; '.join(row['reasons'])}")
        elif row["result"].endswith(", listed") and not row["reasons"]:
            problems.append(f"{row['key']} now meets its limits: remove its row from the pending file")
    keys = {row["key"] for row in rows}
    for key in sorted(listed):
        parts = key.split(":")
        if len(parts) == 4 and parts[1] in cells and key not in keys:
            problems.append(f"{key} is listed but names no fight or corner that was run")
        elif len(parts) != 4:
            problems.append(f"{key} is listed but is not of the form margins:CELL:FIGHT:CORNER")
    return problems


def verdict(rows, listed, cells):
    """Print every row and each failure; return the failures."""
    for row in rows:
        reasons = f": {'; '.join(row['reasons'])}" if row["reasons"] else ""
        print(f"margins: {row['result']}: {row['key']}{reasons}")
    problems = failures(rows, listed, cells)
    for problem in problems:
        print(f"margins: error: {problem}", file=sys.stderr)
    return problems


def pending(path):
    """The margins keys of the pending file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MarginsError(f"cannot read {path}: {error}") from error
    return {line.split()[0] for line in text.splitlines() if line.strip().startswith("margins:")}


def worst(rows):
    """Per cell and fight, the least ratio and the greatest slowdown over the skewed corners, with their corners."""
    found = {}
    for row in rows:
        if row["corner"] == REFERENCE.name:
            continue
        entry = found.setdefault((row["cell"], row["fight"]), ({}, {}))
        entry[0][row["corner"]] = row["ratio"]
        if row["slowdown"] is not None:
            entry[1][row["corner"]] = row["slowdown"]
    summary = {}
    for key, (ratios, slowdowns) in found.items():
        summary[key] = {"ratio": least(ratios), "slowdown": greatest(slowdowns) if slowdowns else (None, None)}
    return summary


def devices(cdl_path):
    """Each MOS device of a CDL file as (name, drain, gate, source, model, sizes), nets in lower case."""
    try:
        text = re.sub(r"\n\+", " ", Path(cdl_path).read_text())
    except OSError as error:
        raise MarginsError(f"cannot read {cdl_path}: {error}") from error
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("M"):
            continue
        drain, gate, source = (name.lower() for name in words[1:4])
        sizes = dict(part.lower().split("=", 1) for part in words[6:] if "=" in part)
        if "w" not in sizes or "l" not in sizes:
            raise MarginsError(f"{cdl_path}: the device {words[0]} has no w or l")
        found.append((words[0], drain, gate, source, words[5], sizes))
    return found


def keepers(cdl_path, cell, element):
    """(model, width, length) of each device whose gate is the output and whose drain or source is the node."""
    found = [(model, sizes["w"], sizes["l"]) for _, drain, gate, source, model, sizes in devices(cdl_path)
             if gate == element.output.lower() and element.node.lower() in (drain, source)]
    if not found:
        raise MarginsError(f"{cdl_path}: {cell} has no keeper on {element.node}")
    return sorted(found)


def clears(cdl_path, cell, element, inputs):
    """(name, model, width, length) of each clear device of the node: a PMOS from VDD to the node with its
    gate on the clear pin. Any other device that alone joins the node to a supply from an input fails,
    so that a clear left out of the margins table cannot pass as a stack."""
    node, pins = element.node.lower(), {pin.lower() for pin in inputs}
    found, strays = [], []
    for name, drain, gate, source, model, sizes in devices(cdl_path):
        if node not in (drain, source):
            continue
        other = source if drain == node else drain
        if other not in ("vdd", "vss") or gate not in pins:
            continue
        if gate == element.clear.lower() and other == "vdd" and model.lower().endswith("pmos"):
            found.append((name, model, sizes["w"], sizes["l"]))
        else:
            strays.append(f"{name} ({model}, gate {gate}, to {other})")
    if strays:
        named = f"names {element.clear} as its only clear" if element.clear else "names no clear for it"
        raise MarginsError(f"{cdl_path}: {', '.join(strays)} alone joins {element.node} of {cell} to a supply "
                           f"from an input, but the margins table {named}")
    if element.clear and not found:
        raise MarginsError(f"{cdl_path}: {cell} has no clear device on {element.node}: a PMOS from VDD to "
                           f"{element.node} with its gate on {element.clear}")
    return sorted(found)


def micrometres(value):
    return f"{float(value.rstrip('u')):g}" if value.endswith("u") else value


def condition(corner):
    temperature = f"−{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    return f"{corner.vdd:.2f} V, {temperature} °C"


def joined(names):
    names = list(names)
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def rails_text(sizes, clearing):
    """The paragraphs on the two-rail buffer and on the clear fights, each where the run has them."""
    lines = []
    if "wu_wchb_buf" in sizes:
        lines += [
            "wu_wchb_buf has such a C-element on each rail. X0 drives R0 and X1 drives R1, each through an "
            "inverter and each with a keeper of its own, and each fight carries its node's name, as in x0_rise. "
            "A rail's P stack is RACK_B and the rail's input in series, and its N stack adds RESET_B in series "
            "to those two. Each node is judged on its own output, so a vector that holds one node may move the "
            "other, and edges that differ only in the other rail's state are run once.",
            "",
        ]
    if not clearing:
        return lines
    cells = joined(clearing)
    pins = joined(sorted({element.clear for found in clearing.values() for element, _ in found}))
    placed = [f"{joined(name for name, _, _, _ in parts)} on {element.node}"
              for found in clearing.values() for element, parts in found]
    shapes = {(width, length) for found in clearing.values() for _, parts in found for _, _, width, length in parts}
    if len(shapes) == 1:
        width, length = shapes.pop()
        shown = f"{joined(placed)}, each {micrometres(width)}/{micrometres(length)} um"
    else:
        shown = joined(f"{name} on {element.node} ({micrometres(width)}/{micrometres(length)} um)"
                       for found in clearing.values() for element, parts in found
                       for name, _, width, length in parts)
    return lines + [
        f"The clear is a third fight of each node of {cells}. While {pins} is low, a PMOS from VDD pulls the "
        "node high against the NMOS keeper, whose gate is still high, and the N stack is cut. The clear devices "
        f"are {shown}.",
        "",
    ]


def document(results, rows, sizes, clearing, command, netlists, version):
    """The margins document, the same for the same figures. clearing maps a cell to its elements with a
    clear, each with its clear devices."""
    corners = {corner.name: corner for corner in CORNERS}
    lines = ["<!-- Written by wutrack/benches/margins.py with `make margins`. Do not edit by hand. -->", "",
             "# Keeper margins", ""]

    # Design
    groups = {}
    for cell, keeper_sizes in sizes.items():
        groups.setdefault(tuple(sorted(set(keeper_sizes))), []).append(cell)
    described = []
    for shapes, cells in groups.items():
        names = joined(cells)
        if len({(width, length) for _, width, length in shapes}) == 1:
            _, width, length = shapes[0]
            described.append(f"In {names} every keeper device is {micrometres(width)} um wide and "
                             f"{micrometres(length)} um long.")
        else:
            parts = ", ".join(f"{model} {micrometres(width)}/{micrometres(length)} um"
                              for model, width, length in shapes)
            described.append(f"The keeper devices of {names} are {parts}.")
    lines += [
        "A C-element holds its state node X with a weak keeper, an inverter from the output Y back onto X. "
        "When the inputs agree, one stack must overpower the keeper to move X, so the keeper is made weak by "
        "length. " + " ".join(described) + " In wu_c2_1 that length is the longest that six sites leave: the "
        "two rows fill the cell to its 0.11 um edge margins, and each side of the keeper gate keeps 0.14 um to its "
        "contact column because its narrow Activ steps out there (Cnt.c plus Gat.d).",
        "",
        "In the fall fight the N stack pulls X down against the PMOS keeper while Y is still low. In the rise "
        "fight the P stack pulls X up against the NMOS keeper while Y is still high. wu_ac2_1 has the N stack "
        "of wu_c2_1 (A and B in series, 0.74/0.13 um each), but its pull-up is B alone, drawn as two 1.12/0.13 um "
        "devices in series. It therefore fights the NMOS keeper as the P stack of wu_c2_1 does, from either "
        "level of A.",
        "",
    ] + rails_text(sizes, clearing) + [
        "The PMOS to NMOS current ratio of the kit moves little between tt, ss and ff but far at fs and sf, so "
        "the fights are judged at mos_fs and mos_sf, each at 1.08 V and 125 °C and at 1.32 V and −40 °C. At each "
        f"of these corners the specification requires that the stack{' or clear device' if clearing else ''} "
        f"carries at least {LEAST_RATIO:.1f} times the keeper current with X at mid-rail, and that X crosses "
        "mid-rail within "
        f"{GREATEST_SLOWDOWN:.1f} times its time at tt after the same input edge. A node that does not switch "
        "misses both limits, and a figure exactly at its limit passes.",
        "",
        "## Method",
        "",
        "Each figure comes from the extracted netlist, with the state nodes added to the subcircuit's ports. "
        "The ratio is taken from two operating points with X held at half the supply and Y held at its old level. "
        "At a vector that flips the node, the source on X carries the stack current less the keeper current. At "
        "a vector that holds it, with both stacks off, it carries the keeper current alone, and the larger of "
        "these is used. The ratio is the stack current over the keeper current, and the table gives the least "
        "over the flipping vectors (named in the Vector column)."
        + (" In a clear fight the flipping vectors are those with the clear pin low, the clear device takes "
           "the place of the stack, and the edge is the clear pin falling." if clearing else ""),
        "",
        "The time is taken from a transient run that walks the cell from all inputs low to a held state and then "
        "applies one input edge. The edge has the kit's middle slew "
        f"({results['slew']:g} ns, 20% to 80%) and Y carries the kit's middle load ({results['load']:g} pF). "
        "The time runs from the input's mid-rail crossing to the mid-rail crossing of X. Each fight has one "
        "such edge from every held state that it can leave, and the table gives the edge that is slowest "
        "against its own time at tt.",
        "",
    ]

    # Weakest corners
    lines += ["## Weakest corners", "",
              "| Cell | Fight | Least ratio | At | Greatest time over tt | At |", "|---|---|---|---|---|---|"]
    for (cell, fight), found in worst(rows).items():
        (ratio_corner, ratio), (slowdown_corner, slowdown) = found["ratio"], found["slowdown"]
        lines.append(f"| {cell} | {fight} | {ratio:.3f} | {ratio_corner} | "
                     f"{'none' if slowdown is None else f'{slowdown:.3f}'} | {slowdown_corner or 'none'} |")
    lines.append("")

    # Tables
    for cell in results["cells"]:
        lines += [f"## {cell}", "",
                  "| Fight | Corner | Supply and temperature | Ratio | Vector | Edge | Time at tt (ps) | Time (ps) "
                  "| Time over tt | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row["cell"] != cell:
                continue
            corner = corners[row["corner"]]
            cells = [row["fight"], row["corner"], condition(corner), f"{row['ratio']:.3f}", row["vector"],
                     row["edge"] or "none",
                     f"{row['time_tt'] * 1e12:.1f}" if row["time_tt"] is not None else "none",
                     f"{row['time'] * 1e12:.1f}" if row["time"] is not None else "none",
                     f"{row['slowdown']:.3f}" if row["slowdown"] is not None else "none",
                     row["result"]]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

    # Misses
    missed = [row for row in rows if row["reasons"]]
    lines += ["## Misses", ""]
    if missed:
        lines.append("A miss marked listed is a row of signoff/pending and does not fail the run.")
        lines.append("")
        for row in missed:
            lines.append(f"- {row['key']}: {'; '.join(row['reasons'])}.")
    else:
        lines.append("Every fight meets both limits at every skewed corner, and every node switches at tt.")
    lines.append("")

    # Run
    lines += [
        "## Run",
        "",
        f"These figures were made by `{command}` with {version}, in two runs per cell and corner (the operating "
        "points and the edges), on "
        + " and ".join(f"`{path}`" for path in netlists) + " as written by `signoff extract`. `make keeper` runs "
        "the same fights on the schematic's devices alone (benches/c2_keeper_ratio.sp, no parasitics), and "
        "the unit tests check that its ratios for wu_c2_1 agree with these within 10% at tt and at fs, 1.32 V, "
        "−40 °C."
        + (" benches/wchb_keeper_ratio.sp holds the rise, fall and clear fights of wu_wchb_buf in the same way, "
           "and the unit tests check that its ratios at tt agree within 1% with those that this method gives "
           "on the schematic of wu_wchb_buf." if "wu_wchb_buf" in sizes else ""),
        "",
    ]
    return "\n".join(lines)


def _job(arguments):
    cell, netlist_path, model, cell_fights, corner, slew, load, folder = arguments
    try:
        return cell, corner.name, measure(cell, netlist_path, model, cell_fights, corner, slew, load, folder), None
    except (MarginsError, spice.SpiceError, KitError, logic.LogicError) as error:
        return cell, corner.name, None, str(error)


def shown(path):
    """A path as the document may show it: relative to here, or its name alone."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the keeper fights of C-elements at the skewed corners.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--runs", type=Path, default=Path("build/runs/margins"))
    parser.add_argument("--out", type=Path, default=Path("build/margins"))
    parser.add_argument("--table", type=Path, default=Path("benches/margins.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--cells-folder", type=Path, default=Path("cells"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    # Plan the sessions
    try:
        table = elements(arguments.table)
        listed = pending(arguments.pending)
        slews, loads = characterise.kit_indices(find_kit())
        slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
        jobs, plans, sizes, clearing = [], {}, {}, {}
        for cell in arguments.cells:
            if cell not in table:
                raise MarginsError(f"{arguments.table} names no state node of {cell}")
            model = logic.load(arguments.cells_folder / cell / "function.toml", cell)
            plans[cell] = fights(model, table[cell])
            schematic = arguments.cells_folder / cell / f"{cell}.cdl"
            sizes[cell] = [device for element in table[cell] for device in keepers(schematic, cell, element)]
            for element in table[cell]:
                found = clears(schematic, cell, element, model.inputs)
                if found:
                    clearing.setdefault(cell, []).append((element, found))
            for corner in CORNERS:
                jobs.append((cell, arguments.netlists / f"{cell}.spice", model, plans[cell], corner, slew, load,
                             arguments.runs / cell / corner.name))
            for fight in plans[cell]:
                print(f"margins: {cell} {fight.name}: flipping {', '.join(map(word, fight.flipping))}; "
                      f"holding {', '.join(map(word, fight.holding))}; edges "
                      f"{', '.join(edge.label for edge in fight.edges)}")
    except (MarginsError, KitError, logic.LogicError, CharacteriseError) as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1

    # Run them
    figures, errors = {}, []
    with ProcessPoolExecutor(max_workers=max(1, min(arguments.workers, len(jobs)))) as pool:
        for cell, corner, found, problem in pool.map(_job, jobs):
            if problem:
                errors.append(f"{cell} at {corner}: {problem}")
                print(f"margins: error: {cell} at {corner}: {problem}", file=sys.stderr)
            else:
                figures.setdefault(cell, {})[corner] = found
                print(f"margins: {cell} at {corner}")
    if errors:
        return 1

    # Judge and write
    try:
        rows = [row for cell in arguments.cells for row in judge(cell, figures[cell], listed)]
    except MarginsError as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1
    versions = {found["ngspice"] for cell in figures.values() for found in cell.values()}
    if len(versions) != 1:
        print(f"margins: error: the sessions ran different ngspice versions: {', '.join(sorted(versions))}",
              file=sys.stderr)
        return 1
    results = {"cells": arguments.cells, "slew": slew, "load": load, "limits": {"ratio": LEAST_RATIO,
               "slowdown": GREATEST_SLOWDOWN}, "ngspice": versions.pop(), "figures": figures, "rows": rows}
    command = f"python -m wutrack.benches.margins {' '.join(arguments.cells)}"
    netlists = [shown(arguments.netlists / f"{cell}.spice") for cell in arguments.cells]
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "margins.json").write_text(json.dumps(results, indent=1) + "\n")
    (arguments.out / "margins.md").write_text(document(results, rows, sizes, clearing, command, netlists,
                                                            results["ngspice"]))
    return 1 if verdict(rows, listed, arguments.cells) else 0


if __name__ == "__main__":
    sys.exit(main())
