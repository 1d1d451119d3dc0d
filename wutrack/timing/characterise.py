# Timing, capacitance, leakage and energy from ngspice runs on extracted netlists

import argparse
import itertools
import json
import os
import re
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import replace
from pathlib import Path

from wutrack import spice
from wutrack.kit import KitError, kit as find_kit
from wutrack.timing import datasheet, liberty, logic, session, tables
from wutrack.timing.deck import CharacteriseError, Cell, Edge, copies, drives_rails_only

# Five of the kit's seven index points, ends included
PICK = (0, 1, 3, 5, 6)
# The kit reference keeps all seven, with two more loads where the kit's tables bend most
KIT_PICK = (0, 1, 2, 3, 4, 5, 6)
KIT_EXTRA_LOADS = (0.004, 0.0122)
# Positions in the kit's indices of the point where side states are screened and pin capacitance is taken,
# and of the point that the datasheets quote
SCREEN = (3, 3)
DATASHEET = (1, 1)
# More copies than this are split into sessions
SESSION_COPIES = 12
# The hold formula settles wu_wchb_buf's slowest output at tt with this margin; other corners scale it by their
# drive, taken from sg13g2_inv_1 in the kit's Liberty
HOLD_MARGIN = 1.5
DRIVE_CELL = "sg13g2_inv_1"
KIT_LIBERTY = {"tt": "typ", "ss": "slow", "ff": "fast"}
CONFIGURATION = Path("signoff/wutrack.toml")
KIT_CONFIGURATION = Path("signoff/kitref.toml")
KIT_BUILDS = Path("kitbuild/datasheets.toml")
# Loads of a single-track rail in pF: from the least (2 fF of wire) to the greatest (20 fF of wire) that the
# sender's driver sees, each with the 1.4 fF of the receiving pin (doc/stfb_sizing.md, Rail loads)
RAIL_LOADS = (0.0034, 0.0079, 0.0124, 0.0169, 0.0214)


_parsed = {}


def parsed(path):
    """A Liberty file, parsed once for each process."""
    if str(path) not in _parsed:
        _parsed[str(path)] = liberty.read(path)
    return _parsed[str(path)]


def kit_liberty(process_kit, corner):
    """The kit's Liberty at a corner's process, supply and temperature, parsed."""
    if corner.process not in KIT_LIBERTY:
        raise CharacteriseError(f"the kit has no Liberty at process {corner.process}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    degrees = f"{corner.temp:g}".replace("-", "m")
    name = f"sg13g2_stdcell_{KIT_LIBERTY[corner.process]}_{volts}V_{degrees}C.lib"
    return parsed(process_kit.file(process_kit.stdcell / "lib" / name))


def kit_typical(process_kit):
    """The kit's typical Liberty, parsed."""
    return parsed(process_kit.file(process_kit.stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))


def kit_indices(process_kit):
    """The kit's 7 by 7 delay indices (ns, pF), from its typical Liberty."""
    template = kit_typical(process_kit).one("lu_table_template", "TIMING_DELAY_7x7ds1")
    return liberty.numbers(template.get("index_1")[0][0]), liberty.numbers(template.get("index_2")[0][0])


def grid(process_kit, pick=PICK):
    slews, loads = kit_indices(process_kit)
    if len(slews) != 7 or len(loads) != 7:
        raise CharacteriseError("the kit's delay template is not 7 by 7")
    return [slews[i] for i in pick], [loads[i] for i in pick]


def transitions(library):
    """Every entry of the rise and fall transition tables of the drive cell."""
    cell = library.one("cell", DRIVE_CELL)
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            for name in ("rise_transition", "fall_transition"):
                for table in timing.all(name):
                    found += [value for row in liberty.table_values(table) for value in row]
    if not found:
        raise CharacteriseError(f"{DRIVE_CELL} has no transition table in the kit's Liberty")
    return found


def drive(process_kit, corner):
    """The hold factor of a corner: the margin, times the mean ratio of the drive cell's transitions there to
    those at the typical corner."""
    typical = transitions(kit_typical(process_kit))
    here = transitions(kit_liberty(process_kit, corner))
    if len(here) != len(typical):
        raise CharacteriseError(f"{DRIVE_CELL}'s tables differ in size between the kit's corners")
    return HOLD_MARGIN * sum(a / b for a, b in zip(here, typical)) / len(here)


def quickest(model):
    """The shortest presets to every stable state when inputs may change together. A step changes a set of inputs
    at once only where every order of those changes passes through legal vectors and leads to the same state, so
    that no race decides it. A cell with rails steps one input at a time, since its own drive moves them."""
    if model.rails:
        return model.reachable()
    start = model.start()
    paths = {start: [start[0]]}
    frontier = [start]
    while frontier:
        following = []
        for vector, state in frontier:
            for size in range(1, len(model.inputs) + 1):
                for group in itertools.combinations(range(len(model.inputs)), size):
                    ends, legal = set(), True
                    for order in itertools.permutations(group):
                        here, level = list(vector), state
                        for index in order:
                            here[index] = 1 - here[index]
                            legal = legal and model.is_legal(tuple(here))
                            level = model.next_state(tuple(here), level) if legal else level
                        ends.add((tuple(here), level))
                    reached = ends.pop()
                    if legal and not ends and reached not in paths:
                        paths[reached] = paths[(vector, state)] + [reached[0]]
                        following.append(reached)
        frontier = following
    return paths


def shares(items, limit=SESSION_COPIES):
    """Items in shares of at most limit, in their order."""
    count = -(-len(items) // limit)
    return [items[number * len(items) // count:(number + 1) * len(items) // count] for number in range(count)]


class Task:
    """One cell at one corner: every copy screened at one point with presets, the slowest side states swept over
    the grid from initial conditions, and swept again with presets where the two disagree at the screening point
    or where a started copy did not settle."""

    def __init__(self, cell, points, screen, target, folder, area, process_kit=None):
        self.cell, self.points, self.screen = cell, list(points), screen
        self.target, self.folder, self.area, self.process_kit = Path(target), Path(folder), area, process_kit
        if screen not in self.points:
            raise CharacteriseError(f"{cell.name}: the screening point {screen} is not a point of the grid")
        cell.ports()
        paths = quickest(cell.model)
        self.copies = {key: replace(copy, path=tuple(paths[(copy.vector, copy.state)]))
                       for key, copy in enumerate(copies(cell.model))}
        self.grid, self.cpu, self.sessions, self.retries = {}, 0.0, 0, []
        self.problem, self.outstanding, self.swept, self.preset, self.unstarted = None, 0, [], [], []

    def _job(self, kind, function, *arguments):
        self.outstanding += 1
        return (self, kind, function, arguments)

    @property
    def least(self):
        """The point of the screening slew at the least load, where the fastest transition bounds the step."""
        return (self.screen[0], 0)

    def start(self):
        items = list(self.copies.items())
        points = [self.screen] if self.screen == self.least else [self.screen, self.least]
        return [self._job("screen", session.screen, self.cell, items, points, self.folder / "screen",
                          self.process_kit)]

    def _sweeps(self, kind, keys, presets):
        # Copies that move rails alone hold for the rail's load, so they share no session with the others
        items = [(key, self.copies[key]) for key in keys]
        groups = [[item for item in items if drives_rails_only(self.cell.model, item[1]) == alone]
                  for alone in (False, True)]
        return [self._job(kind, session.sweep, self.cell, share, self.points, presets, self.leaks,
                          self.folder / f"{kind}{number}", self.process_kit)
                for number, share in enumerate(share for group in groups if group for share in shares(group))]

    def receive(self, kind, result):
        """Take one job's result; the jobs that follow from it."""
        self.outstanding -= 1
        self.cpu += result["cpu"]
        self.sessions += 1
        self.retries += result["retries"]
        if kind == "screen":
            self.leaks, self.screened = result["leaks"], result["records"]
            rails = self.cell.model.rails
            load = self.cell.loads[self.screen[1]]
            fastest = [(self.cell.loads[point[1]], tables.fastest(self.copies, self.screened, point, rails))
                       for point in (self.least, self.screen)]
            self.cell = replace(self.cell, pace=fastest[1][1] / load,
                                fastest=tuple(fastest) if fastest[0][1] and self.least != self.screen else ())
            self.swept = tables.screened(self.copies, self.screened, self.screen)
            # A cell with rails holds a state, such as a sent flag, that no initial condition on its pins sets, so
            # its copies start from every node voltage of their state's operating point
            if self.cell.model.rails:
                starts = result["starts"]
                self.copies = {key: replace(copy, start=starts[(copy.vector, copy.state)][0],
                                            guess=starts[(copy.vector, copy.state)][1])
                               for key, copy in self.copies.items()}
            return self._sweeps("sweep", self.swept, False)
        self.grid |= result["records"]
        self.unstarted += result.get("unstarted", [])
        if kind == "sweep" and self.outstanding == 0:
            edges = {key: self.copies[key] for key in self.swept if key not in self.unstarted}
            self.preset = sorted(set(tables.disagreeing(edges, self.grid, self.screened, self.screen)) |
                                 set(self.unstarted))
            if self.preset:
                return self._sweeps("preset", self.preset, True)
        return []

    def fail(self, problem):
        self.outstanding -= 1
        self.problem = self.problem or problem

    @property
    def done(self):
        return self.outstanding == 0

    def result(self):
        model = self.cell.model
        found = tables.combine(self.cell, self.copies, self.grid, self.screened, self.screen, self.points,
                               self.leaks)
        return {"cell": self.cell.name, "corner": self.cell.corner.as_dict(),
                "grid": {"slew": list(self.cell.slews), "load": list(self.cell.loads)},
                "points": [list(point) for point in self.points], "area": self.area,
                "model": {"inputs": model.inputs, "outputs": model.outputs, "node": model.node, "table": model.table,
                          "legal": model.legal, "rails": model.rails, "internal": model.internal},
                **({"rail_load": list(self.cell.rail_loads)} if model.rails else {}),
                **found,
                "screened": {"point": list(self.screen), "copies": len(self.copies),
                             "pace_ns_per_pf": round(self.cell.pace * 1e9, 4),
                             "fastest_ns": [[load, round(transition * 1e9, 5)] for load, transition in
                                            self.cell.fastest],
                             "swept": [tables.label(self.copies[key]) for key in self.swept],
                             "preset": [tables.label(self.copies[key]) for key in self.preset],
                             "unsettled_started": [tables.label(self.copies[key]) for key in sorted(self.unstarted)]},
                "cost": {"cpu_s": round(self.cpu, 1), "sessions": self.sessions, "retries": self.retries}}

    def finish(self):
        """Write the cell's tables, or remove any old ones; the problem, if any."""
        if not self.problem:
            try:
                text = json.dumps(self.result(), indent=1)
            except CharacteriseError as error:
                self.problem = str(error)
        if self.problem:
            self.target.unlink(missing_ok=True)
            return self.problem
        self.target.parent.mkdir(parents=True, exist_ok=True)
        partial = self.target.with_name(f".{self.target.name}.partial")
        partial.write_text(text)
        partial.replace(self.target)
        return None

    def summary(self):
        retried = len({item["copy"] for item in self.retries})
        return (f"{self.cell.name} at {self.cell.corner.name}: {len(self.swept)} of {len(self.copies)} copies swept"
                f"{f', {len(self.preset)} of them with presets' if self.preset else ''}, {self.sessions} sessions, "
                f"{retried} copies run again alone, {self.cpu:.1f} CPU s")


PROBLEMS = (CharacteriseError, spice.SpiceError, logic.LogicError, KitError, OSError)


def run(tasks, workers):
    """Every task's jobs in one pool; the number of tasks that failed."""
    failed = 0
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        running = {}

        def submit(jobs):
            for task, kind, function, arguments in jobs:
                running[pool.submit(function, *arguments)] = (task, kind)

        for task in tasks:
            submit(task.start())
        while running:
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                task, kind = running.pop(future)
                try:
                    result = future.result()
                except PROBLEMS as error:
                    task.fail(str(error))
                else:
                    if task.problem:
                        task.outstanding -= 1
                    else:
                        try:
                            submit(task.receive(kind, result))
                        except PROBLEMS as error:
                            task.problem = task.problem or str(error)
                if task.done:
                    problem = task.finish()
                    if problem:
                        print(f"characterise: error: {task.cell.name} at {task.cell.corner.name}: {problem}",
                              file=sys.stderr)
                        failed += 1
                    else:
                        print(f"characterise: {task.summary()}")
    return failed


def characterise(name, netlist_path, model, corner, slews, loads, folder, area, process_kit=None,
                 screen=None, points=None):
    """One cell at one corner, run in this process; its tables."""
    process_kit = process_kit or find_kit()
    slews, loads = list(slews), list(loads)
    cell = Cell(name, Path(netlist_path), model, corner, tuple(slews), tuple(loads), drive(process_kit, corner),
                kit_indices(process_kit)[1][1])
    points = points or [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    screen = screen or (len(slews) // 2, len(loads) // 2)
    task = Task(cell, points, screen, Path(folder) / f"{name}.json", folder, area, process_kit)
    jobs = task.start()
    while jobs:
        _, kind, function, arguments = jobs.pop(0)
        jobs += task.receive(kind, function(*arguments))
    return task.result()


def lef_area(lef_path):
    """Cell area in um2 from the SIZE of a LEF abstract."""
    try:
        match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(lef_path).read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {lef_path}: {error}") from error
    if not match:
        raise CharacteriseError(f"{lef_path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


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


def configured_cells(path):
    try:
        return list(tomllib.loads(Path(path).read_text())["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"cannot read the cells of {path}: {error}") from error


class Group:
    """Cells characterised alike: where their netlists and functions come from, their corners and grid."""

    def __init__(self, kind, cells, limits, out, runs, netlists, lef=None, pick=PICK, extra_loads=(),
                 corner_names=(), datasheet_only=False, builds=KIT_BUILDS):
        self.kind, self.cells, self.limits, self.out, self.runs = kind, list(cells), limits, out, runs
        self.netlists, self.lef, self.pick, self.extra_loads = netlists, lef, tuple(pick), tuple(extra_loads)
        self.corner_names, self.datasheet_only, self.builds = tuple(corner_names), datasheet_only, builds

    def tasks(self, process_kit):
        if sorted(set(self.pick)) != list(self.pick) or self.pick[0] != 0 or self.pick[-1] != 6:
            raise CharacteriseError(f"the picked points {self.pick} must rise and include both ends, 0 and 6")
        if not set(SCREEN) <= set(self.pick) or not set(DATASHEET) <= set(self.pick):
            raise CharacteriseError(f"the picked points {self.pick} must hold the screening and datasheet points")
        slews, loads = grid(process_kit, self.pick)
        kit_slews, kit_loads = kit_indices(process_kit)
        if any(not loads[0] < load < loads[-1] or load in loads for load in self.extra_loads):
            raise CharacteriseError(f"the extra loads {self.extra_loads} must lie strictly inside the grid")
        loads = sorted(loads + list(self.extra_loads))
        screen = (slews.index(kit_slews[SCREEN[0]]), loads.index(kit_loads[SCREEN[1]]))
        entry = (slews.index(kit_slews[DATASHEET[0]]), loads.index(kit_loads[DATASHEET[1]]))
        points = [entry, screen] if self.datasheet_only else \
            [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        try:
            chosen = [corner for corner in spice.corners(self.limits, liberty_only=True)
                      if not self.corner_names or corner.name in self.corner_names]
        except spice.SpiceError as error:
            raise CharacteriseError(str(error)) from error
        if not chosen:
            raise CharacteriseError(f"no corner {', '.join(self.corner_names)} with Liberty in {self.limits}")

        found = []
        for name in self.cells:
            if self.kind == "kit":
                model, area = kit_model(process_kit, name), kit_area(process_kit, name)
            elif self.kind == "build":
                build = kit_build(self.builds, name)
                model = logic.load(build["function"], name)
                area = sum(kit_area(process_kit, part) for part in build["parts"])
            else:
                model = logic.load(Path("cells") / name / "function.toml", name)
                area = lef_area(self.lef / f"{name}.lef")
            for corner in chosen:
                cell = Cell(name, Path(self.netlists) / f"{name}.spice", model, corner, tuple(slews), tuple(loads),
                            drive(process_kit, corner), kit_loads[1],
                            rail_loads=RAIL_LOADS if model.rails and len(loads) == len(RAIL_LOADS) else ())
                found.append(Task(cell, points, screen, self.out / corner.name / f"{name}.json",
                                  self.runs / corner.name / name, area, process_kit))
        return found


def project_groups():
    """The library, the kit reference cells and the kit builds of the project, as its configurations list them."""
    builds, _ = datasheet.settings(KIT_BUILDS)
    return [
        Group("library", configured_cells(CONFIGURATION), Path("signoff/wutrack.limits.toml"), Path("build/char"),
              Path("build/runs/char"), Path("build/extracted"), Path("build/lef")),
        Group("kit", configured_cells(KIT_CONFIGURATION), Path("signoff/kitref.limits.toml"),
              Path("build/kitref/char"), Path("build/runs/kitref"), Path("build/extracted"), pick=KIT_PICK,
              extra_loads=KIT_EXTRA_LOADS),
        Group("build", sorted(builds), Path("signoff/kitref.limits.toml"), Path("build/kitref/char"),
              Path("build/runs/kitref"), Path("build/kitref"), corner_names=("tt",), datasheet_only=True),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--project", action="store_true",
                        help="the library, the kit reference cells and the kit builds, in one pool")
    parser.add_argument("--kit-cells", action="store_true",
                        help="the cells are the kit's: function and area come from its typical Liberty")
    parser.add_argument("--kit-builds", type=Path,
                        help="the cells are kit builds of this file, at the datasheet and screening points only")
    parser.add_argument("--limits", type=Path, default=Path("signoff/wutrack.limits.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, default=Path("build/char"))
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
        if arguments.project:
            if arguments.cells:
                raise CharacteriseError("--project takes no cell names")
            groups = project_groups()
        elif not arguments.cells:
            raise CharacteriseError("name the cells, or give --project")
        else:
            kind = "kit" if arguments.kit_cells else "build" if arguments.kit_builds else "library"
            groups = [Group(kind, arguments.cells, arguments.limits, arguments.out, arguments.runs, arguments.netlists,
                            arguments.lef, tuple(int(word) for word in arguments.pick.split(",")),
                            tuple(float(word) for word in arguments.extra_loads.split(",") if word.strip()),
                            tuple(word for word in arguments.corners.split(",") if word),
                            datasheet_only=kind == "build", builds=arguments.kit_builds or KIT_BUILDS)]
        tasks = [task for group in groups for task in group.tasks(process_kit)]
    except (CharacteriseError, logic.LogicError, KitError, liberty.LibertyError, datasheet.DatasheetError,
            ValueError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    print(f"characterise: {len(tasks)} cells and corners on {arguments.workers} workers")
    return 1 if run(tasks, arguments.workers) else 0


if __name__ == "__main__":
    sys.exit(main())
