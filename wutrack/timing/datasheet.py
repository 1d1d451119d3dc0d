# One-page datasheets beside the kit's gates

import argparse
import itertools
import json
import re
import sys
import tomllib
from pathlib import Path

from wutrack import netlist, spice
from wutrack.timing import liberty
from wutrack.timing.verilog import ENTRY

DATASHEETS = Path("kitbuild/datasheets.toml")
LIMITS = Path("signoff/wutrack.limits.toml")
LEVELS = {"L": "0", "H": "1", "-": "–"}


class DatasheetError(Exception):
    pass


def settings(path=DATASHEETS):
    """Kit builds and the references of each datasheet."""
    try:
        data = tomllib.loads(Path(path).read_text())
        builds, sheets = data["build"], data["datasheet"]
        for name, build in builds.items():
            if not build["parts"] or not isinstance(build["about"], str) or not build["function"]:
                raise DatasheetError(f"kit build {name} in {path} needs parts, about and function")
        for cell, sheet in sheets.items():
            if not sheet["beside"]:
                raise DatasheetError(f"the datasheet of {cell} in {path} sets the cell beside nothing")
        return builds, sheets
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def kit_build_netlist(name, extracted, target, folder=DATASHEETS.parent):
    """A kit build's wrapper with the extracted netlists of its parts, in one file."""
    builds, _ = settings(Path(folder) / DATASHEETS.name)
    if name not in builds:
        raise DatasheetError(f"no kit build {name} in {Path(folder) / DATASHEETS.name}")
    wrapper = Path(folder) / f"{name}.cdl"
    try:
        parts = [wrapper.read_text()]
    except OSError as error:
        raise DatasheetError(f"cannot read {wrapper}: {error}") from error
    for part in dict.fromkeys(builds[name]["parts"]):
        path = Path(extracted) / f"{part}.spice"
        if not path.is_file():
            raise DatasheetError(f"no extracted netlist {path}")
        parts.append(path.read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    heading = f"* {name}: written by python -m wutrack.timing.datasheet from {wrapper}\n"
    Path(target).write_text(heading + "\n".join(parts))


def figures(result, slew=None, load=None):
    """Worst delays and transitions, input capacitance, energy and leakage at one grid point, by default
    the Verilog model's entry; another grid must hold that point too."""
    slews, loads = result["grid"]["slew"], result["grid"]["load"]
    slew = slews[ENTRY[0]] if slew is None else slew
    load = loads[ENTRY[1]] if load is None else load
    if slew not in slews or load not in loads:
        raise DatasheetError(f"{result['cell']} was not characterised at {slew} ns and {load} pF")
    row, column = slews.index(slew), loads.index(load)

    def worst(key, rises):
        values = [arc[key][row][column] for arc in result["arcs"] if arc["output_rises"] == rises]
        if not values:
            raise DatasheetError(f"{result['cell']} has no {'rising' if rises else 'falling'} arc")
        return max(values)

    energies = [arc["energy"][row][column] for arc in result["arcs"]]
    capacitances = [value for pin in result["capacitance"].values() for value in pin.values()]
    leakage = [item["value"] for item in result["leakage"]]
    return {
        "slew": slew, "load": load, "area": result["area"],
        "rise": worst("delay", True), "fall": worst("delay", False),
        "rise_transition": worst("transition", True), "fall_transition": worst("transition", False),
        "capacitance": max(capacitances), "energy": sum(energies) / len(energies),
        "leakage": sum(leakage) / len(leakage),
    }


def arc_figures(result, slew, load):
    """Rise and fall delay and mean energy of each input and output pair at one grid point."""
    slews, loads = result["grid"]["slew"], result["grid"]["load"]
    if slew not in slews or load not in loads:
        raise DatasheetError(f"{result['cell']} was not characterised at {slew} ns and {load} pF")
    row, column = slews.index(slew), loads.index(load)
    found = {}
    for arc in result["arcs"]:
        item = found.setdefault((arc["pin"], arc["output"]), {"energies": []})
        edge = "rise" if arc["output_rises"] else "fall"
        if edge in item:
            raise DatasheetError(f"{result['cell']} has two {edge} tables from {arc['pin']} to {arc['output']}")
        item[edge] = arc["delay"][row][column]
        item["energies"].append(arc["energy"][row][column])
    for item in found.values():
        energies = item.pop("energies")
        item["energy"] = sum(energies) / len(energies)
    return found


def load_result(folder, corner, cell):
    """A cell's characterisation result at one corner, which must be there and be that cell's at that corner."""
    path = Path(folder) / corner / f"{cell}.json"
    if not path.is_file():
        raise DatasheetError(f"no {corner} result for {cell}: {path} is missing")
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = (result.get("cell"), result.get("corner", {}).get("name"))
    if found != (cell, corner):
        raise DatasheetError(f"{path} holds {found[0]} at {found[1]}, not {cell} at {corner}")
    return result


def source_text(path):
    """The prose of a cell's datasheet source, and the function of each pin from its | Pin | Function | table."""
    try:
        lines = Path(path).read_text().strip().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    start = next((number for number, line in enumerate(lines) if line.startswith("|")), len(lines))
    rows = [[item.strip() for item in line.strip().strip("|").split("|")] for line in lines[start:]]
    if not rows or rows[0] != ["Pin", "Function"] or any(not line.startswith("|") for line in lines[start:]):
        raise DatasheetError(f"{path} must end in a table with the columns Pin and Function")
    functions = {}
    for row in rows[2:]:
        if len(row) != 2 or not row[0] or not row[1]:
            raise DatasheetError(f"{path}: cannot read the pin row {' | '.join(row)}")
        if row[0] in functions:
            raise DatasheetError(f"{path}: pin {row[0]} is given twice")
        functions[row[0]] = row[1]
    return "\n".join(lines[:start]).strip(), functions


def lef_size(path):
    """Width and height in um of a LEF abstract's SIZE."""
    try:
        match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not match:
        raise DatasheetError(f"{path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def ports(cell, schematic, result, functions):
    """Direction, function and rise and fall capacitance (pF, None for an output or supply) of each port."""
    unknown = sorted(set(functions) - set(schematic.ports))
    if unknown:
        raise DatasheetError(f"{cell}: the datasheet source names {', '.join(unknown)}, which the schematic lacks")
    model = result["model"]
    rows = []
    for port in schematic.ports:
        if port not in functions:
            raise DatasheetError(f"{cell}: pin {port} has no function in the datasheet source")
        if port in netlist.SUPPLIES:
            rows.append((port, "supply", functions[port], None))
            continue
        direction = schematic.directions.get(port, "").lower()
        rail = direction == "inout" and port in model.get("rails", {})
        if (direction == "input" and port in model["inputs"] and port not in model.get("rails", {})) or rail:
            capacitance = result["capacitance"].get(port)
            if not capacitance or "rise" not in capacitance or "fall" not in capacitance:
                raise DatasheetError(f"{cell}: the {result['corner']['name']} result has no rise and fall "
                                     f"capacitance of pin {port}")
            rows.append((port, direction, functions[port], (capacitance["rise"], capacitance["fall"])))
        elif direction == "output" and port in model["outputs"]:
            rows.append((port, direction, functions[port], None))
        else:
            raise DatasheetError(f"{cell}: pin {port} is {direction or 'without direction'} in the schematic, "
                                 "which the characterised function does not match")
    return rows


def max_load(cell, results, key="load"):
    """The greatest load of the tables, which the Liberty gives as max_capacitance; every corner must agree.
    With key "rail_load", the greatest rail load, which is a single-track pin's max_capacitance."""
    loads = {corner: (result["grid"]["load"] if key == "load" else result[key])[-1] for corner, result in results}
    if len(set(loads.values())) != 1:
        raise DatasheetError(f"{cell}: the corners end their {key.replace('_', ' ')} grids differently ({loads})")
    return next(iter(loads.values()))


def rail_load(result, load):
    """The rail load of the column that holds a grid load: the load of an arc into a rail."""
    return result["rail_load"][result["grid"]["load"].index(load)]


def output_order(model):
    """Each output and then each rail, by number, for ordering arcs."""
    return {pin: number for number, pin in enumerate(list(model["outputs"]) + list(model.get("rails", {})))}


def state_table(result):
    """Inputs, levels of the state nodes before and levels of the outputs after, for each row of the Liberty
    statetable whose inputs the input code allows; a node that holds is split into its two levels."""
    try:
        model = liberty._model_of(result)
        joined = liberty.statetable_rows(model)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from error
    if not model.sequential:
        raise DatasheetError(f"{model.name} has no state table")
    rows, dropped = [], False
    for text in joined:
        inputs, before, after = (part.split() for part in text.split(":"))
        vectors = [vector for vector in model.vectors()
                   if all(level == "-" or (level == "H") == bool(bit) for level, bit in zip(inputs, vector))]
        if not vectors:
            dropped = True
            continue
        choices = [["L", "H"] if level == "-" and following == "N" else [level]
                   for level, following in zip(before, after)]
        for levels in itertools.product(*choices):
            state = tuple(int((level if following == "N" else following) == "H")
                          for level, following in zip(levels, after))
            outputs = {tuple(sorted(model.levels(vector, state if len(state) > 1 else state[0]).items()))
                       for vector in vectors}
            if len(outputs) != 1:
                raise DatasheetError(f"{model.name}: the outputs of statetable row {text} depend on an input "
                                     "that the row leaves open")
            rows.append((inputs, list(levels), dict(outputs.pop())))
    return model, rows, dropped


def state_lines(result):
    model, rows, dropped = state_table(result)
    carriers = {}
    for output, expression in model.outputs.items():
        if expression.strip() in model.nodes:
            carriers.setdefault(expression.strip(), output)
    before = [f"{carriers.get(node, node)} before" for node in model.nodes]
    after = [f"{output} after" for output in model.outputs]
    lines = ["## State table", "",
             "The table gives the outputs once the inputs have settled, from the state before. A dash marks a "
             "level that does not matter."]
    if dropped:
        lines[-1] += f" Rows whose inputs break the input code {model.legal} are left out."
    lines += ["", "| " + " | ".join(model.inputs + before + after) + " |",
              "|" + "---|" * (len(model.inputs) + len(before) + len(after))]
    for inputs, levels, outputs in rows:
        items = [LEVELS[level] for level in inputs + levels] + [str(outputs[output]) for output in model.outputs]
        lines.append("| " + " | ".join(items) + " |")
    return lines


def corner_arcs(cell, results, slew, load):
    """Input edge and, for each corner, delay and transition of each arc and output edge at one grid point."""
    found = {}
    for corner, result in results:
        slews, loads = result["grid"]["slew"], result["grid"]["load"]
        if slew not in slews or load not in loads:
            raise DatasheetError(f"{cell} was not characterised at {slew} ns and {load} pF at {corner}")
        row, column = slews.index(slew), loads.index(load)
        for arc in result["arcs"]:
            key = (arc["pin"], arc["output"], arc["output_rises"])
            item = found.setdefault(key, {"input_rises": arc["input_rises"]})
            if corner in item:
                raise DatasheetError(f"{cell} has two {'rise' if key[2] else 'fall'} tables from {key[0]} to "
                                     f"{key[1]} at {corner}")
            if item["input_rises"] != arc["input_rises"]:
                raise DatasheetError(f"{cell}: the {'rise' if key[2] else 'fall'} of {key[1]} follows the other "
                                     f"edge of {key[0]} at {corner}")
            item[corner] = (arc["delay"][row][column], arc["transition"][row][column])
    for key, item in found.items():
        missing = [corner for corner, _ in results if corner not in item]
        if missing:
            raise DatasheetError(f"{cell} has no {' or '.join(missing)} table from {key[0]} to {key[1]} "
                                 f"({'rise' if key[2] else 'fall'})")
    return found


def timing_lines(cell, results, slew, load):
    found = corner_arcs(cell, results, slew, load)
    model = results[0][1]["model"]
    inputs = {pin: number for number, pin in enumerate(model["inputs"])}
    outputs = output_order(model)
    names = [corner for corner, _ in results]
    into_rails = (f" An arc into a rail has the rail load of the same column, {rail_load(results[0][1], load) * 1000:g} fF."
                  if model.get("rails") else "")
    lines = ["## Timing", "",
             f"Every arc of {cell} is given at an input transition of {_ps(slew)} ps and a load of "
             f"{load * 1000:g} fF, at each corner of the Liberty files below. Where an arc starts from several "
             f"side states, the slowest is given.{into_rails}", "",
             "| Corner | Models | Supply (V) | Temperature (°C) |", "|---|---|---|---|"]
    for corner, result in results:
        temperature = f"{result['corner']['temp']:g}".replace("-", "−")
        lines.append(f"| {corner} | mos_{result['corner']['process']} | {result['corner']['vdd']:g} | "
                     f"{temperature} |")
    lines += ["", "| From | To |" + "".join(f" Delay {name} (ps) |" for name in names) +
              "".join(f" Transition {name} (ps) |" for name in names),
              "|" + "---|" * (2 + 2 * len(names))]
    for key in sorted(found, key=lambda key: (outputs[key[1]], inputs[key[0]], not key[2])):
        item = found[key]
        lines.append(f"| {key[0]} {'rise' if item['input_rises'] else 'fall'} | {key[1]} "
                     f"{'rise' if key[2] else 'fall'} |" + "".join(f" {_ps(item[name][0])} |" for name in names) +
                     "".join(f" {_ps(item[name][1])} |" for name in names))
    return lines


def _ps(value):
    return f"{value * 1000:.1f}"


def _arcs(cell, result, builds, slew, load):
    """A table of every arc of a cell with several outputs, beside the same arcs of its kit builds."""
    own = arc_figures(result, slew, load)
    theirs = [(name, arc_figures(item, slew, load)) for name, item in builds]
    order = {pin: number for number, pin in enumerate(result["model"]["inputs"])}
    outputs = output_order(result["model"])
    keys = sorted(own, key=lambda key: (outputs[key[1]], order[key[0]]))
    lines = ["## Arcs", "",
             f"Each arc of {cell} is given at the transition and load above: the delay of its slowest side state "
             "for each output edge, and the mean energy of its edges."]
    for name, figures_of in theirs:
        missing = sorted({pin for pin, _ in own} - {pin for pin, _ in figures_of}, key=order.get)
        if missing:
            lines[-1] += (f" {name} has no {' or '.join(missing)}, so the arcs from "
                          f"{'them' if len(missing) > 1 else 'it'} are shown for {cell} alone.")
    header = "| From | To |" + "".join(f" {name} rise delay (ps) | {name} fall delay (ps) | {name} energy (fJ) |"
                                      for name in [cell] + [name for name, _ in theirs])
    lines += ["", header, "|" + "---|" * (2 + 3 * (1 + len(theirs)))]

    def cells(item):
        if item is None:
            return " – | – | – |"
        delays = [_ps(item[edge]) if edge in item else "–" for edge in ("rise", "fall")]
        return f" {delays[0]} | {delays[1]} | {item['energy'] * 1000:.2f} |"

    for key in keys:
        lines.append(f"| {key[0]} | {key[1]} |" + cells(own[key]) +
                     "".join(cells(figures_of.get(key)) for _, figures_of in theirs))
    return lines


def page(cell, results, references, picture, source, size, sources, builds):
    """The datasheet of a cell from its results at every corner, the typical corner's first."""
    result = results[0][1]
    description, functions = source
    schematic = netlist.read(Path("cells") / cell / f"{cell}.cdl", cell)
    own = figures(result)
    rows = [(cell, own)] + [(name, figures(item, own["slew"], own["load"])) for name, item in references]
    if abs(size[0] * size[1] - result["area"]) > 1e-6:
        raise DatasheetError(f"{cell}: the LEF's {size[0]:g} by {size[1]:g} um differs from the characterised "
                             f"area of {result['area']:.4f} um²")
    lines = [f"# {cell}", "",
             f"<!-- written by python -m wutrack.timing.datasheet from {', '.join(sources)} -->", "",
             description, "",
             f"![layout of {cell}]({picture})", "",
             "## Ports", "",
             f"Pin capacitances are at the typical corner (mos_tt, {result['corner']['vdd']:g} V, "
             f"{result['corner']['temp']:g} °C).", "",
             "| Port | Direction | Function | Rise capacitance (fF) | Fall capacitance (fF) |",
             "|---|---|---|---|---|"]
    for port, direction, function, capacitance in ports(cell, schematic, result, functions):
        figures_of = [f"{value * 1000:.2f}" for value in capacitance] if capacitance else ["–", "–"]
        lines.append(f"| {port} | {direction} | {function} | {figures_of[0]} | {figures_of[1]} |")
    lines += [""] + state_lines(result)
    lines += ["", "## Size and load", "",
              "Every output can drive up to the max load, the greatest load that the cell was characterised at, "
              "which the Liberty files give as max_capacitance."]
    if result["model"].get("rails"):
        lines[-1] += (" A single-track rail is characterised from the least to the greatest rail load that its own "
                      "driver sees, and the greatest is its max_capacitance (max rail load).")
        lines += ["", "| Width (um) | Height (um) | Max load (fF) | Max rail load (fF) |", "|---|---|---|---|",
                  f"| {size[0]:.2f} | {size[1]:.2f} | {max_load(cell, results) * 1000:g} | "
                  f"{max_load(cell, results, 'rail_load') * 1000:g} |"]
    else:
        lines += ["", "| Width (um) | Height (um) | Max load (fF) |", "|---|---|---|",
                  f"| {size[0]:.2f} | {size[1]:.2f} | {max_load(cell, results) * 1000:g} |"]
    lines += [""] + timing_lines(cell, results, own["slew"], own["load"])
    into_rails = (f" (an arc into a rail at a rail load of {rail_load(result, own['load']) * 1000:g} fF)"
                  if result["model"].get("rails") else "")
    lines += ["", "## Beside the kit", "",
              f"The figures are at the typical corner (mos_tt, {result['corner']['vdd']:g} V, "
              f"{result['corner']['temp']:g} °C), with an input transition of {_ps(own['slew'])} ps and a load of "
              f"{own['load'] * 1000:g} fF{into_rails}. Delays and transitions are the slowest arc of each edge. "
              "Energy is the "
              "mean internal energy of one output transition, and leakage the mean over the stable states. Every "
              "cell here was characterised by the same code on its extracted netlist.", "",
              "| Cell | Area (um²) | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) "
              "| Largest input capacitance (fF) | Energy (fJ) | Leakage (pW) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, item in rows:
        lines.append(f"| {name} | {item['area']:.2f} | {_ps(item['rise'])} | {_ps(item['fall'])} | "
                     f"{_ps(item['rise_transition'])} | {_ps(item['fall_transition'])} | "
                     f"{item['capacitance'] * 1000:.2f} | {item['energy'] * 1000:.2f} | {item['leakage']:.1f} |")
    lines.append("")
    lines += [f"{name} is {builds[name]['about']}." for name, _ in references if name in builds]
    if len({arc["output"] for arc in result["arcs"]}) > 1:
        lines += [""] + _arcs(cell, result, [(name, item) for name, item in references if name in builds],
                              own["slew"], own["load"])
    lines += ["", "These figures come from `make`, which extracts every cell with `signoff extract`, characterises it "
              "at every corner with `python -m wutrack.timing.characterise` and writes this page from the results "
              "and the LEF abstract named above.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's datasheet, or a kit build's netlist.")
    parser.add_argument("cell", help="a library cell, or with --netlist a kit build")
    parser.add_argument("--results", type=Path, default=Path("build/char"),
                        help="the folder of the library's results, one folder for each corner")
    parser.add_argument("--kit-results", type=Path, default=Path("build/kitref/char/tt"))
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the corners, those with Liberty files")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheets"))
    parser.add_argument("--netlist", type=Path, help="write the kit build's netlist here and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            kit_build_netlist(arguments.cell, arguments.extracted, arguments.netlist)
            print(f"datasheet: {arguments.netlist}")
            return 0
        builds, sheets = settings()
        if arguments.cell not in sheets:
            raise DatasheetError(f"{DATASHEETS} has no datasheet entry for {arguments.cell}")
        corners = [corner.name for corner in spice.corners(arguments.limits, liberty_only=True)]
        if not corners or corners[0] != "tt":
            raise DatasheetError(f"{arguments.limits} must list the typical corner tt first")

        # Load every corner's result and the kit cells beside it
        results = [(corner, load_result(arguments.results, corner, arguments.cell)) for corner in corners]
        beside = sheets[arguments.cell]["beside"]
        kit_sources = [arguments.kit_results / f"{name}.json" for name in beside]
        references = [(name, json.loads(path.read_text())) for name, path in zip(beside, kit_sources)]
        lef = arguments.lef / f"{arguments.cell}.lef"
        sources = [arguments.results / corner / f"{arguments.cell}.json" for corner in corners] + kit_sources + [lef]

        text = page(arguments.cell, results, references, f"{arguments.cell}.png",
                    source_text(Path("cells") / arguments.cell / "datasheet.md"), lef_size(lef),
                    [str(path) for path in sources], builds)
    except (OSError, ValueError, KeyError, DatasheetError, netlist.NetlistError, spice.SpiceError) as error:
        print(f"datasheet: error: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    target = arguments.out / f"{arguments.cell}.md"
    target.write_text(text)
    print(f"datasheet: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
