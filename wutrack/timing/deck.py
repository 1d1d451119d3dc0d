# Characterisation decks

import re
from dataclasses import dataclass
from pathlib import Path

PRESET_EDGE = 20e-12
# Largest time step: 10 ps in any deck that moves a rail, whose loads lie under the cell's fine load. Up to the fine
# load no more than 10 ps and an eighth of the fastest output transition, taken on the line through its screened
# figures at the least load and at the screening point; past it a hundredth of the hold, and no more than an eighth
# of the fastest output transition that the screening point foretells at that load, nor less than 10 ps
LARGEST_STEP = 10e-12
HOLD_POINTS = 100
TRANSITION_POINTS = 8
# KLU for the sparse matrix of many copies; a truncation tolerance of 1, not ngspice's 7, so that the step stays
# short through each edge and the supply charge is integrated fully
OPTIONS = ".options klu trtol=1"
HOLD_BASE = 1e-9
HOLD_PER_FARAD = 30e-9 / 1e-12
# Time from the start of a deck that begins in its state to the input edge
LEAD = 0.2e-9
SUPPLIES = ("VDD", "VSS")
# A receiver's pull on a rail, through a switch stiff enough that the rail follows its source
RAIL_SWITCH_OHMS = 10
# Largest step of a walk into a state: its edges are the PWL corners, where ngspice breaks the step anyway
WALK_STEP = 100e-12
MEASURED = ("dly", "slw", "chg", "pin", "before", "after", "first", "final")
# Measured for each output that an edge moves; the others once for the copy
PER_ARC = ("dly", "slw", "first", "final")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """An input edge from one stable state and the arcs it drives, all measured on one copy of the cell."""
    pin: str
    input_rises: bool
    vector: tuple
    state: object
    path: tuple
    arcs: tuple
    # A cell with rails starts from its state's operating point: (node, volts) pairs, where a node is a port's
    # name or an internal node of the netlist after a dot; start holds the state nodes, guess every other node
    start: tuple = ()
    guess: tuple = ()


@dataclass(frozen=True)
class Quiet:
    """An input edge that moves no output, simulated only for the pin's capacitance."""
    pin: str
    input_rises: bool
    vector: tuple
    state: object
    path: tuple
    start: tuple = ()
    guess: tuple = ()


@dataclass(frozen=True)
class Hold:
    """A stable state reached through its input path and then held, for its leakage."""
    vector: tuple
    state: object
    path: tuple
    pin: object = None
    input_rises: bool = False


def edges(arcs):
    """Arcs grouped by the edge that drives them, in the order of each edge's first arc."""
    found = {}
    for arc in arcs:
        found.setdefault((arc.pin, arc.input_rises, arc.vector, arc.state), []).append(arc)
    return [Edge(group[0].pin, group[0].input_rises, group[0].vector, group[0].state, tuple(group[0].path),
                 tuple(group)) for group in found.values()]


def quiet_edges(model, arcs):
    """Input edges that no arc has (A falling in an asymmetric C-element), which still need a capacitance."""
    found = []
    reachable = model.reachable()
    for index, pin in enumerate(model.inputs):
        for rises in (True, False):
            if any(arc.pin == pin and arc.input_rises == rises for arc in arcs):
                continue
            # Nothing outside the cell drives a rail high
            if pin in model.rails and rises:
                continue
            starts = []
            for (vector, state), path in reachable.items():
                after = tuple(1 - level if i == index else level for i, level in enumerate(vector))
                if vector[index] == (0 if rises else 1) and model.is_legal(after):
                    starts.append((len(path), vector, state, path))
            if not starts:
                raise CharacteriseError(f"{model.name}: no stable state lets {pin} {'rise' if rises else 'fall'}")
            _, vector, state, path = min(starts, key=lambda start: start[:3])
            found.append(Quiet(pin, rises, vector, state, tuple(path)))
    return found


def copies(model):
    """Every copy that a cell's characterisation may simulate: the driving edges, then the quiet ones."""
    arcs = model.arcs()
    if not arcs:
        raise CharacteriseError(f"{model.name}: the function has no arc")
    return edges(arcs) + quiet_edges(model, arcs)


def drives_rails_only(model, copy):
    """Whether an edge copy moves rails alone, so that its timing follows the rail load and not the output's."""
    return bool(model.rails) and isinstance(copy, Edge) and all(arc.output in model.rails for arc in copy.arcs)


def subcircuit_ports(netlist_path, name):
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {netlist_path}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist_path} has no subcircuit {name}")
    return match.group(1).split()


def internal_nodes(netlist_path, name):
    """The nodes of a subcircuit that are not its ports, in the order first met. Only MOS, subcircuit, resistor,
    capacitor and diode elements are read; any other fails."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {netlist_path}: {error}") from error
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0] == "+":
            if not lines:
                raise CharacteriseError(f"{netlist_path}: a continuation line opens {name}")
            lines[-1] += words[1:]
        else:
            lines.append(words)
    if not lines:
        raise CharacteriseError(f"{netlist_path} has no elements in subcircuit {name}")
    ports = {port.lower() for port in subcircuit_ports(netlist_path, name)}
    found = {}
    for words in lines:
        letter = words[0][0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        if letter == "m":
            nodes = plain[:4]
        elif letter == "x":
            nodes = plain[:-1]
        elif letter in "rcd":
            nodes = plain[:2]
        else:
            raise CharacteriseError(f"{netlist_path}: element {words[0]} of {name} is not read")
        for node in nodes:
            if node.lower() not in ports and node != "0":
                found.setdefault(node.lower(), None)
    return list(found)


def hold(load, drive=1.0, per_farad=HOLD_PER_FARAD):
    """Time for an output to settle after an edge, from the load in pF and the corner's drive factor."""
    return drive * (HOLD_BASE + per_farad * load * 1e-12)


@dataclass(frozen=True)
class Cell:
    """What every deck of one cell at one corner shares."""
    name: str
    netlist: Path
    model: object
    corner: object
    slews: tuple
    loads: tuple
    drive: float
    fine_load: float
    # The fastest output transition at the screening point over its load, in s per pF; 0 before screening
    pace: float = 0.0
    # The fastest output transition in s at the screening slew, as (load in pF, transition) at the least load and at
    # the screening point; empty before screening
    fastest: tuple = ()
    # Loads of the single-track rails, from the least to the greatest that the cell's own driver sees
    rail_loads: tuple = ()

    def load(self, pin, column):
        """The load in pF on an output or rail at one column of the grid."""
        if pin in self.model.rails:
            if len(self.rail_loads) != len(self.loads):
                raise CharacteriseError(f"{self.name}: its rails need {len(self.loads)} rail loads")
            return self.rail_loads[column]
        return self.loads[column]

    def ports(self):
        ports = subcircuit_ports(self.netlist, self.name)
        missing = (set(self.model.inputs) | set(self.model.outputs) | set(SUPPLIES)) - set(ports)
        if missing:
            raise CharacteriseError(f"{self.name}: the netlist has no port {', '.join(sorted(missing))}")
        return ports


class Deck:
    """One session's deck: a copy of the cell for each given edge, run at each given grid point.

    A preset deck drives every copy into its state through its input path before the edge; otherwise each copy
    starts in its state from initial conditions on its outputs. Only the hold after the edge grows with scale."""

    def __init__(self, cell, items, points, presets=True, scale=1):
        self.cell, self.model, self.corner = cell, cell.model, cell.corner
        self.copies, self.points = list(items), list(points)
        self.presets, self.scale = presets, scale
        if not self.copies or not self.points:
            raise CharacteriseError(f"{cell.name}: a deck needs a copy and a grid point")
        self.ports = cell.ports()
        self.numbers = []
        for copy in self.copies:
            first = sum(len(numbers) for numbers in self.numbers)
            self.numbers.append(list(range(first, first + len(copy.arcs))) if isinstance(copy, Edge) else [])
        self.steps = max(len(copy.path) for copy in self.copies) - 1 if presets else 0
        edges = [copy for copy in self.copies if isinstance(copy, Edge)]
        self.rails_only = bool(edges) and all(drives_rails_only(self.model, copy) for copy in edges)
        self.moves_rails = any(arc.output in self.model.rails for copy in edges for arc in copy.arcs)

    def timing_load(self, column):
        """The load in pF that sets the hold and the step: the rail's in a deck that moves rails alone."""
        if self.rails_only:
            return self.cell.load(next(iter(self.model.rails)), column)
        return self.cell.loads[column]

    def times(self, slew, load):
        """Preset step, ramp, edge start, hold after the edge and stop, in seconds."""
        step = hold(load, self.cell.drive)
        after = step * self.scale
        ramp = slew * 1e-9 / 0.6
        start = (self.steps + 1) * step if self.presets else LEAD
        # A cell with rails walks its path at the fine load's pace, because only the outputs' levels at the edge
        # depend on the load, and waits one whole hold before the edge
        if self.presets and self.model.rails:
            walk = hold(min(load, self.cell.fine_load), self.cell.drive)
            return walk, ramp, self.steps * walk + step, after, self.steps * walk + step + ramp + after
        return step, ramp, start, after, start + ramp + after

    def largest_step(self, load):
        """The largest time step at a load in pF, the same for every hold scale. A deck that moves a rail keeps
        the fine load's step, because the rail's own load, and not the grid's, sets its transition."""
        if self.moves_rails:
            return LARGEST_STEP
        if load <= self.cell.fine_load:
            if not self.cell.fastest:
                return LARGEST_STEP
            (least, first), (screen, second) = self.cell.fastest
            if screen <= least:
                raise CharacteriseError(f"{self.cell.name}: the screening load {screen} pF is not above the least "
                                        f"load {least} pF")
            transition = max(min(first, second), first + (second - first) * (load - least) / (screen - least))
            return min(LARGEST_STEP, transition / TRANSITION_POINTS)
        step = hold(load, self.cell.drive) / HOLD_POINTS
        if self.cell.pace:
            step = min(step, self.cell.pace * load / TRANSITION_POINTS)
        return max(LARGEST_STEP, step)

    def _sources(self, number, copy, slew, load):
        """The PWL sources of one copy: each input, and for each rail its level and the control of the switch
        that joins it to the rail while something outside pulls the rail."""
        vdd = self.corner.vdd
        step, ramp, start, _, _ = self.times(slew, load)
        index = self.model.inputs.index(copy.pin) if copy.pin else None
        path = copy.path if self.presets else (copy.vector,)
        lines = []
        for position, pin in enumerate(self.model.inputs):
            if pin in self.model.rails:
                lines += self._rail(number, copy, position, path, step, ramp, start)
                continue
            points = [(0.0, path[0][position] * vdd)]
            for count, vector in enumerate(path[1:], 1):
                level = vector[position] * vdd
                if level != points[-1][1]:
                    points += [(count * step, points[-1][1]), (count * step + PRESET_EDGE, level)]
            if position == index:
                points += [(start, points[-1][1]), (start + ramp, vdd if copy.input_rises else 0.0)]
            text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
            lines.append(f"v{number}_{pin} {pin.lower()}_{number} 0 pwl({text})")
        return lines

    def _rail(self, number, copy, position, path, step, ramp, start):
        """A rail's level and switch. The switch closes where the path pulls the rail low from outside, for half
        a step as a receiver's acknowledge, and from the edge on where the rail is the copy's own edge."""
        vdd = self.corner.vdd
        pin = self.model.inputs[position]
        plain = [i for i, name in enumerate(self.model.inputs) if name not in self.model.rails]
        level = [(0.0, path[0][position] * vdd)]
        switch = [(0.0, 0.0)]
        for count, (before, vector) in enumerate(zip(path, path[1:]), 1):
            pulled = vector[position] < before[position] and all(before[i] == vector[i] for i in plain)
            if pulled:
                time = count * step
                level += [(time, vdd), (time + PRESET_EDGE, 0.0)]
                switch += [(time - PRESET_EDGE, 0.0), (time, 1.0), (time + step / 2, 1.0),
                           (time + step / 2 + PRESET_EDGE, 0.0)]
            elif vector[position] * vdd != level[-1][1]:
                level += [(count * step, level[-1][1]), (count * step + PRESET_EDGE, vector[position] * vdd)]
        if copy.pin == pin:
            level += [(start, vdd), (start + ramp, 0.0)]
            switch += [(start - 2 * PRESET_EDGE, 0.0), (start - PRESET_EDGE, 1.0)]
        waveforms = []
        for name, node, points in ((pin, f"{pin.lower()}_src_{number}", level),
                                   (f"{pin}_on", f"{pin.lower()}_on_{number}", switch)):
            points = [point for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]]
            text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
            waveforms.append(f"v{number}_{name} {node} 0 pwl({text})")
        return waveforms

    def _instance(self, number, copy):
        nodes = ["0" if port == "VSS" else f"vdd_{number}" if port == "VDD" else f"{port.lower()}_{number}"
                 for port in self.ports]
        lines = [f"vsupply{number} vdd_{number} 0 {self.corner.vdd}", f"x{number} {' '.join(nodes)} {self.cell.name}"]
        load = f"{self.cell.fine_load}p" if self.rails_only else "{load}"
        lines += [f"c{number}_{output} {output.lower()}_{number} 0 {load}" for output in self.model.outputs]
        for rail in self.model.rails:
            node = rail.lower()
            # The edge's own rail is driven from outside, and its pin charge must hold no load
            if rail != copy.pin:
                lines.append(f"c{number}_{rail} {node}_{number} 0 {{railload}}")
            lines.append(f"s{number}_{rail} {node}_{number} {node}_src_{number} {node}_on_{number} 0 railswitch")
        if not self.presets and self.model.rails:
            if not copy.start:
                raise CharacteriseError(f"{self.cell.name}: a cell with rails starts only from its state's node "
                                        "voltages, or is driven into its state by its preset")
            lines += [f".ic v({node_name(number, node)})={volts:.6g}" for node, volts in copy.start]
            # The other nodes only guide the first operating point, which would otherwise need gmin stepping
            lines += [f".nodeset v({node_name(number, node)})={volts:.6g}" for node, volts in copy.guess]
        elif not self.presets:
            levels = self.model.levels(copy.vector, copy.state)
            lines += [f".ic v({output.lower()}_{number})={levels[output] * self.corner.vdd:g}"
                      for output in self.model.outputs]
        return lines

    def text(self):
        first_slew, first_load = self.cell.slews[self.points[0][0]], self.cell.loads[self.points[0][1]]
        lines = [f"{self.cell.name} characterisation at {self.corner.name}",
                 f".lib cornerMOSlv.lib mos_{self.corner.process}",
                 f".include {Path(self.cell.netlist).resolve()}",
                 f".temp {self.corner.temp:g}",
                 OPTIONS,
                 f".param load={first_load}p"]
        if self.model.rails:
            lines += [f".param railload={self.cell.load(next(iter(self.model.rails)), self.points[0][1])}p",
                      f".model railswitch sw vt=0.5 vh=0.1 ron={RAIL_SWITCH_OHMS:g} roff=1e12"]
        for number, copy in enumerate(self.copies):
            lines += self._sources(number, copy, first_slew, self.timing_load(self.points[0][1]))
            lines += self._instance(number, copy)
        lines += [".control", "set noaskquit"]
        for i, j in self.points:
            lines += self._run(i, j)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def _run(self, i, j):
        vdd = self.corner.vdd
        slew, load = self.cell.slews[i], self.cell.loads[j]
        timing = self.timing_load(j)
        step, ramp, start, after, stop = self.times(slew, timing)
        lines = [f"alterparam load={load}p"]
        if self.model.rails:
            lines.append(f"alterparam railload={self.cell.load(next(iter(self.model.rails)), j)}p")
        lines.append("reset")
        for number, copy in enumerate(self.copies):
            for line in self._sources(number, copy, slew, timing):
                name, _, _, waveform = line.split(" ", 3)
                lines.append(f"alter @{name}[pwl] = [ {waveform[len('pwl('):-1]} ]")
        lines.append(f"tran 1p {stop:.6e} 0 {self.largest_step(timing):.6e}")
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        before = min(0.25 * step, start / 2)
        tail = 0.05 * after
        for number, copy in enumerate(self.copies):
            supply = f"i(vsupply{number})"
            if isinstance(copy, Quiet):
                lines += [f"meas tran pin_{number} integ i(v{number}_{copy.pin}) from={start:.6e} to={stop:.6e}",
                          f'echo "pin_{number}_{i}_{j} = $&pin_{number}"']
                continue
            pin = copy.pin.lower()
            rise_in = "rise" if copy.input_rises else "fall"
            where = f"td={start:.6e}"
            measures = {name: [] for name in MEASURED}
            for arc_number, arc in zip(self.numbers[number], copy.arcs):
                output = arc.output.lower()
                rise_out = "rise" if arc.output_rises else "fall"
                first, last = (low, high) if arc.output_rises else (high, low)
                measures["dly"].append(
                    f"meas tran dly_{arc_number} trig v({pin}_{number}) val={half:.6g} {rise_in}=1 {where} "
                    f"targ v({output}_{number}) val={half:.6g} {rise_out}=1 {where}")
                measures["slw"].append(
                    f"meas tran slw_{arc_number} trig v({output}_{number}) val={first:.6g} {rise_out}=1 {where} "
                    f"targ v({output}_{number}) val={last:.6g} {rise_out}=1 {where}")
                measures["first"].append(f"meas tran first_{arc_number} find v({output}_{number}) at={start:.6e}")
                measures["final"].append(
                    f"meas tran final_{arc_number} find v({output}_{number}) at={stop - PRESET_EDGE:.6e}")
            measures["chg"].append(f"meas tran chg_{number} integ {supply} from={start:.6e} to={stop:.6e}")
            measures["pin"].append(
                f"meas tran pin_{number} integ i(v{number}_{copy.pin}) from={start:.6e} to={stop:.6e}")
            measures["before"].append(
                f"meas tran before_{number} avg {supply} from={start - before:.6e} to={start:.6e}")
            measures["after"].append(f"meas tran after_{number} avg {supply} from={stop - tail:.6e} to={stop:.6e}")
            for name in MEASURED:
                lines += measures[name]
            for name in MEASURED:
                for label in (self.numbers[number] if name in PER_ARC else [number]):
                    lines.append(f'echo "{name}_{label}_{i}_{j} = $&{name}_{label}"')

        # Drop the run's vectors once measured, or a deck with many copies keeps gigabytes of them
        lines.append("destroy all")
        return lines

    def names(self, number, point):
        """Every measurement of one copy at one grid point."""
        i, j = point
        if isinstance(self.copies[number], Quiet):
            return [f"pin_{number}_{i}_{j}"]
        return [f"{name}_{label}_{i}_{j}" for name in MEASURED
                for label in (self.numbers[number] if name in PER_ARC else [number])]

    def wanted(self):
        return [name for number in range(len(self.copies)) for point in self.points
                for name in self.names(number, point)]


# The raw file in which a walk leaves every vector
WALK_RAW = "walk.raw"


def walk_deck(cell, states, paths):
    """Every stable state of a cell with rails, each copy walked into its state through its path and held for one
    hold at the least load, because a state node such as a sent flag has no operating point of its own. Every
    vector is written to WALK_RAW, whose last point holds each node's voltage."""
    copies = [Hold(vector, state, tuple(paths[(vector, state)])) for vector, state in states]
    deck = Deck(cell, copies, [(0, 0)], presets=True)
    slew, load = cell.slews[0], cell.loads[0]
    _, _, stop, _, _ = deck.times(slew, load)
    lines = [f"{cell.name} walk at {cell.corner.name}", f".lib cornerMOSlv.lib mos_{cell.corner.process}",
             f".include {Path(cell.netlist).resolve()}", f".temp {cell.corner.temp:g}", OPTIONS,
             f".param load={load}p", f".param railload={cell.load(next(iter(cell.model.rails)), 0)}p",
             f".model railswitch sw vt=0.5 vh=0.1 ron={RAIL_SWITCH_OHMS:g} roff=1e12"]
    for number, copy in enumerate(copies):
        lines += deck._sources(number, copy, slew, load)
        lines += deck._instance(number, copy)
    lines += [".control", "set noaskquit", f"tran 1p {stop:.6e} 0 {WALK_STEP:.6e}", "set filetype=binary",
              f"write {WALK_RAW}", ".endc", ".end", ""]
    return "\n".join(lines)


def walked_nodes(cell):
    """Every node of a copy that a walk leaves and an operating point starts from: the outputs, the rails and
    each internal node of the netlist (after a dot)."""
    return list(cell.model.outputs) + list(cell.model.rails) + \
        [f".{node}" for node in internal_nodes(cell.netlist, cell.name)]


def snapshot_nodes(cell):
    """The state nodes that start a copy of a cell with rails in its state: the outputs, the rails, and the state
    and internal pins of its function, which must be internal nodes of the netlist (after a dot)."""
    inside = list(cell.model.nodes) + list(cell.model.internal)
    present = set(internal_nodes(cell.netlist, cell.name))
    missing = [pin for pin in inside if pin.lower() not in present]
    if missing:
        raise CharacteriseError(f"{cell.name}: the netlist has no internal node {', '.join(missing)}")
    return list(cell.model.outputs) + list(cell.model.rails) + [f".{pin.lower()}" for pin in inside]


def node_name(number, node):
    """The deck's name of a snapshot node in copy number."""
    return f"x{number}{node}" if node.startswith(".") else f"{node.lower()}_{number}"


def held_leakage_deck(cell, states, walked):
    """The supply current of every stable state of a cell with rails at its operating point, each copy's nodes set
    to the voltages that its walk left (walked maps a state to its (node, volts) pairs), so that a node that
    floated in the walk settles to its leakage. The rails are joined to nothing outside, as while no receiver
    pulls them. The voltage of every walked node is printed too, in the order of the walk's pairs."""
    vdd = cell.corner.vdd
    ports = cell.ports()
    orders = {tuple(node for node, _ in pairs) for pairs in walked.values()}
    if len(orders) != 1:
        raise CharacteriseError(f"{cell.name}: the walked states do not hold the same nodes")
    nodes = orders.pop()
    lines = [f"{cell.name} held leakage at {cell.corner.name}", f".lib cornerMOSlv.lib mos_{cell.corner.process}",
             f".include {Path(cell.netlist).resolve()}", f".temp {cell.corner.temp:g}"]
    for number, state in enumerate(states):
        vector = state[0]
        names = ["0" if port == "VSS" else f"vdd_{number}" if port == "VDD" else f"{port.lower()}_{number}"
                 for port in ports]
        lines += [f"vleak{number} vdd_{number} 0 {vdd}", f"x{number} {' '.join(names)} {cell.name}"]
        lines += [f"v{number}_{pin} {pin.lower()}_{number} 0 {level * vdd:g}"
                  for pin, level in zip(cell.model.inputs, vector) if pin not in cell.model.rails]
        lines += [f".nodeset v({node_name(number, node)})={volts:.6g}" for node, volts in walked[state]]
    lines += [".control", "set noaskquit", "op"]
    for number in range(len(states)):
        lines += [f"let leak_{number} = i(vleak{number})", f'echo "leak_{number} = $&leak_{number}"']
        for index, node in enumerate(nodes):
            lines += [f"let node_{number}_{index} = v({node_name(number, node)})",
                      f'echo "node_{number}_{index} = $&node_{number}_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, states):
    """The supply current of every stable state at its operating point, one copy each."""
    vdd = cell.corner.vdd
    ports = cell.ports()
    lines = [f"{cell.name} leakage at {cell.corner.name}",
             f".lib cornerMOSlv.lib mos_{cell.corner.process}",
             f".include {Path(cell.netlist).resolve()}",
             f".temp {cell.corner.temp:g}"]
    for number, (vector, state) in enumerate(states):
        nodes = ["0" if port == "VSS" else f"vdd_{number}" if port == "VDD" else f"{port.lower()}_{number}"
                 for port in ports]
        lines += [f"vleak{number} vdd_{number} 0 {vdd}", f"x{number} {' '.join(nodes)} {cell.name}"]
        lines += [f"v{number}_{pin} {pin.lower()}_{number} 0 {level * vdd:g}"
                  for pin, level in zip(cell.model.inputs, vector)]
        for output, level in cell.model.levels(vector, state).items():
            lines.append(f".nodeset v({output.lower()}_{number})={level * vdd:g}")
    lines += [".control", "set noaskquit", "op"]
    for number in range(len(states)):
        lines += [f"let leak_{number} = i(vleak{number})", f'echo "leak_{number} = $&leak_{number}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
