# One-page datasheets beside the kit's gates

import argparse
import json
import sys
import tomllib
from pathlib import Path

from wutrack import netlist
from wutrack.timing.verilog import ENTRY

DATASHEETS = Path("kitbuild/datasheets.toml")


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


def _ps(value):
    return f"{value * 1000:.1f}"


def _arcs(cell, result, builds, slew, load):
    """A table of every arc of a cell with several outputs, beside the same arcs of its kit builds."""
    own = arc_figures(result, slew, load)
    theirs = [(name, arc_figures(item, slew, load)) for name, item in builds]
    order = {pin: number for number, pin in enumerate(result["model"]["inputs"])}
    outputs = {pin: number for number, pin in enumerate(result["model"]["outputs"])}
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


def page(cell, result, references, picture, function_text, sources, builds):
    schematic = netlist.read(Path("cells") / cell / f"{cell}.cdl", cell)
    own = figures(result)
    rows = [(cell, own)] + [(name, figures(item, own["slew"], own["load"])) for name, item in references]
    lines = [f"# {cell}", "",
             f"<!-- written by python -m wutrack.timing.datasheet from {', '.join(sources)} -->", "",
             function_text, "",
             f"![layout of {cell}]({picture})", "",
             "## Ports", "", "| Port | Direction |", "|---|---|"]
    lines += [f"| {port} | {schematic.directions.get(port, 'INOUT').lower()} |" for port in schematic.ports]
    lines += ["", "## Beside the kit", "",
              f"The figures are at the typical corner (mos_tt, {result['corner']['vdd']:g} V, "
              f"{result['corner']['temp']:g} °C), with an input transition of {_ps(own['slew'])} ps and a load of "
              f"{own['load'] * 1000:g} fF. Delays and transitions are the slowest arc of each edge. Energy is the "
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
              "with `python -m wutrack.timing.characterise` and writes this page from the results named above.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's datasheet, or a kit build's netlist.")
    parser.add_argument("cell", help="a library cell, or with --netlist a kit build")
    parser.add_argument("--results", type=Path, default=Path("build/char/tt"))
    parser.add_argument("--kit-results", type=Path, default=Path("build/kitref/char/tt"))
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
        beside = sheets[arguments.cell]["beside"]
        sources = [arguments.results / f"{arguments.cell}.json"]
        sources += [arguments.kit_results / f"{name}.json" for name in beside]
        loaded = [json.loads(path.read_text()) for path in sources]
        description = (Path("cells") / arguments.cell / "datasheet.md").read_text().strip()
        picture = f"{arguments.cell}.png"
        text = page(arguments.cell, loaded[0], list(zip(beside, loaded[1:])), picture,
                    description, [str(path) for path in sources], builds)
    except (OSError, ValueError, KeyError, DatasheetError, netlist.NetlistError) as error:
        print(f"datasheet: error: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    target = arguments.out / f"{arguments.cell}.md"
    target.write_text(text)
    print(f"datasheet: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
