# Timing, capacitance, leakage and energy from ngspice runs on extracted netlists

import argparse
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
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
MEASURED = ("dly", "slw", "chg", "pin", "before", "after", "first", "final")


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
class Quiet:
    """An input edge that moves no output, simulated only for the pin's capacitance."""
    pin: str
    input_rises: bool
    vector: tuple
    state: object
    path: list


class Bench:
    """One session's deck: a copy of the cell for each arc and each stable state, swept over the grid."""

    def __init__(self, name, netlist_path, model, corner, slews, loads, scale=1):
        self.name, self.model, self.corner, self.scale = name, model, corner, scale
        self.netlist_path = Path(netlist_path).resolve()
        self.ports = subcircuit_ports(netlist_path, name)
        missing = set(model.inputs) | set(model.outputs) | set(SUPPLIES)
        missing -= set(self.ports)
        if missing:
            raise CharacteriseError(f"{name}: the netlist has no port {', '.join(sorted(missing))}")
        self.slews, self.loads = slews, loads
        self.arcs = model.arcs()
        if not self.arcs:
            raise CharacteriseError(f"{name}: the function has no arc")
        self.states = sorted(model.reachable())
        self.presets = max(len(path) for path in model.reachable().values()) - 1
        self.quiet = self._quiet_edges()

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

    def times(self, slew, load):
        settle = hold(load, self.scale)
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
        self.copies = list(self.arcs) + self.quiet
        settle, ramp, start, stop = self.times(self.slews[0], self.loads[0])
        for copy, arc in enumerate(self.copies):
            lines += self._sources(copy, arc.path, arc.pin, arc.input_rises, settle, ramp, start)
            lines += self._instance(copy, True)
        lines += [".control", "set noaskquit"]
        for i, slew in enumerate(self.slews):
            for j, load in enumerate(self.loads):
                lines += self._run(i, j, slew, load)

        # Leakage of every stable state at its operating point, in a circuit of its own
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
            tag = f"{copy}_{i}_{j}"
            if isinstance(item, Quiet):
                lines += [f"meas tran pin_{copy} integ i(v{copy}_{item.pin}) from={start:.6e} to={stop:.6e}",
                          f'echo "pin_{tag} = $&pin_{copy}"']
                continue
            pin, output = item.pin.lower(), item.output.lower()
            rise_in, rise_out = ("rise" if item.input_rises else "fall"), ("rise" if item.output_rises else "fall")
            first, last = (low, high) if item.output_rises else (high, low)
            where = f"td={start:.6e}"
            lines += [
                f"meas tran dly_{copy} trig v({pin}_{copy}) val={half:.6g} {rise_in}=1 {where} "
                f"targ v({output}_{copy}) val={half:.6g} {rise_out}=1 {where}",
                f"meas tran slw_{copy} trig v({output}_{copy}) val={first:.6g} {rise_out}=1 {where} "
                f"targ v({output}_{copy}) val={last:.6g} {rise_out}=1 {where}",
                f"meas tran chg_{copy} integ {supply} from={start:.6e} to={stop:.6e}",
                f"meas tran pin_{copy} integ i(v{copy}_{item.pin}) from={start:.6e} to={stop:.6e}",
                f"meas tran before_{copy} avg {supply} from={start - window:.6e} to={start:.6e}",
                f"meas tran after_{copy} avg {supply} from={stop - window:.6e} to={stop:.6e}",
                f"meas tran first_{copy} find v({output}_{copy}) at={start:.6e}",
                f"meas tran final_{copy} find v({output}_{copy}) at={stop - PRESET_EDGE:.6e}",
            ]
            lines += [f'echo "{name}_{tag} = $&{name}_{copy}"' for name in MEASURED]
        return lines

    def collect(self, output):
        """Tables from the session's output; any missing or unsettled value fails the cell."""
        wanted = [f"leak_{number}" for number in range(len(self.states))]
        for copy, item in enumerate(self.copies):
            names = ("pin",) if isinstance(item, Quiet) else MEASURED
            for i in range(len(self.slews)):
                for j in range(len(self.loads)):
                    wanted += [f"{name}_{copy}_{i}_{j}" for name in names]
        values = spice.measurements(output, wanted)
        vdd = self.corner.vdd
        arcs = {}
        capacitance = {pin: {"rise": [], "fall": []} for pin in self.model.inputs}
        middle = (len(self.slews) // 2, len(self.loads) // 2)
        for copy, item in enumerate(self.copies):
            if isinstance(item, Quiet):
                edge = "rise" if item.input_rises else "fall"
                capacitance[item.pin][edge].append(abs(values[f"pin_{copy}_{middle[0]}_{middle[1]}"]) / vdd * 1e12)
                continue
            delays, transitions, energies = [], [], []
            for i, slew in enumerate(self.slews):
                delay_row, transition_row, energy_row = [], [], []
                for j, load in enumerate(self.loads):
                    value = {name: values[f"{name}_{copy}_{i}_{j}"] for name in MEASURED}
                    self._check_settled(item, value, i, j)
                    settle, ramp, start, stop = self.times(slew, load)
                    # A strong cell with a light load can cross before its slow input does, as the kit's own
                    # tables show, but never before the input edge begins
                    if value["dly"] <= -ramp / 2 or value["slw"] <= 0:
                        raise CharacteriseError(f"{self.name}: {self._label(item)} at point {i},{j} has a "
                                                f"delay of {value['dly']:.3e} s and a transition of {value['slw']:.3e} s")
                    leak = (value["before"] + value["after"]) / 2 * (stop - start)
                    supplied = -(value["chg"] - leak) * vdd
                    stored = load * 1e-12 * vdd * vdd if item.output_rises else 0.0
                    delay_row.append(value["dly"] * 1e9)
                    transition_row.append(value["slw"] * 1e9)
                    energy_row.append((supplied - stored) * 1e12)
                    if (i, j) == middle:
                        edge = "rise" if item.input_rises else "fall"
                        capacitance[item.pin][edge].append(abs(value["pin"]) / vdd * 1e12)
                delays.append(delay_row)
                transitions.append(transition_row)
                energies.append(energy_row)
            key = (item.pin, item.output, item.input_rises, item.output_rises)
            arcs.setdefault(key, []).append((delays, transitions, energies, item))

        chosen_arcs = []
        for (pin, output, input_rises, output_rises), candidates in sorted(arcs.items()):
            delays, transitions, picked = slowest([(c[0], c[1]) for c in candidates])
            energies = [[candidates[picked[i][j]][2][i][j] for j in range(len(self.loads))]
                        for i in range(len(self.slews))]
            sides = [{"vector": list(c[3].vector), "state": c[3].state} for c in candidates]
            chosen_arcs.append({"pin": pin, "output": output, "input_rises": input_rises,
                                "output_rises": output_rises, "sense": candidates[0][3].unate,
                                "delay": delays, "transition": transitions, "energy": energies,
                                "sides": sides, "picked": picked})

        for pin, edges in capacitance.items():
            for edge, found in edges.items():
                if not found:
                    raise CharacteriseError(f"{self.name}: no {edge} edge of {pin} was simulated")
            capacitance[pin] = {edge: sum(found) / len(found) for edge, found in edges.items()}

        leakage = []
        for number, (vector, state) in enumerate(self.states):
            levels = dict(zip(self.model.inputs, vector)) | self.model.levels(vector, state)
            leakage.append({"levels": levels, "value": -values[f"leak_{number}"] * vdd * 1e12})
        return {"arcs": chosen_arcs, "capacitance": capacitance, "leakage": leakage}

    def _label(self, arc):
        return f"{arc.pin} {'rise' if arc.input_rises else 'fall'} to {arc.output} from {arc.vector}"

    def _check_settled(self, arc, value, i, j):
        vdd = self.corner.vdd
        begin, end = (0.0, vdd) if arc.output_rises else (vdd, 0.0)
        for name, target in (("first", begin), ("final", end)):
            if abs(value[name] - target) > SETTLED * vdd:
                raise Unsettled(f"{self.name}: {self._label(arc)} at point {i},{j}: the output is "
                                        f"{value[name]:.3f} V, not {target:.3f} V, at the {name} sample")


def characterise(name, netlist_path, model, corner, slews, loads, folder, area, process_kit=None):
    # A weak cell that has not settled within the hold time is run again with longer holds
    for scale in SCALES:
        bench = Bench(name, netlist_path, model, corner, slews, loads, scale)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "leakage.sp").write_text(bench.leakage_deck())
        try:
            output = spice.run(bench.deck(), folder, process_kit)
            tables = bench.collect(output)
            break
        except (Unsettled, spice.SpiceError) as error:
            unsettled = isinstance(error, Unsettled) or "meas tran" in str(error)
            if not unsettled or scale == SCALES[-1]:
                raise
    return {"cell": name, "corner": corner.as_dict(), "hold_scale": scale, "grid": {"slew": slews, "load": loads}, "area": area,
            "model": {"inputs": model.inputs, "outputs": model.outputs, "node": model.node, "table": model.table},
            **tables}


def _job(arguments):
    name, netlist_path, model, corner, slews, loads, folder, area, target = arguments
    try:
        result = characterise(name, netlist_path, model, corner, slews, loads, folder, area)
    except (CharacteriseError, spice.SpiceError, logic.LogicError, KitError) as error:
        Path(target).unlink(missing_ok=True)
        return name, corner.name, str(error)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(target).with_name(f".{Path(target).name}.partial")
    partial.write_text(json.dumps(result, indent=1))
    partial.replace(target)
    return name, corner.name, None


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
                jobs.append((name, arguments.netlists / f"{name}.spice", model, corner, slews, loads,
                             arguments.runs / corner.name / name, area,
                             arguments.out / corner.name / f"{name}.json"))
    except (CharacteriseError, logic.LogicError, KitError, liberty.LibertyError, ValueError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    failed = 0
    with ProcessPoolExecutor(max_workers=max(1, min(arguments.workers, len(jobs)))) as pool:
        for name, corner, problem in pool.map(_job, jobs):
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
