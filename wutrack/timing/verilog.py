# Verilog models with delays from the typical Liberty

import argparse
import itertools
import re
import sys
from pathlib import Path

from wutrack.timing import liberty, logic

# The specify delays are this entry of each table: the second transition and the second load
ENTRY = (1, 1)

LEVEL = {"L": "0", "H": "1", "-": "?", "N": "-"}


def delays(cell, pin, output):
    """(rise, fall) delay in ns of an arc, at ENTRY of its cell_rise and cell_fall tables."""
    found = {}
    for timing in cell.one("pin", output).all("timing"):
        if timing.get("related_pin") != pin:
            continue
        for edge in ("rise", "fall"):
            tables = timing.all(f"cell_{edge}")
            if tables:
                found[edge] = liberty.table_values(tables[0])[ENTRY[0]][ENTRY[1]]
    return found


def module(cell, library_name):
    name = cell.names[0]
    pins = cell.all("pin")
    inputs = [pin.names[0] for pin in pins if pin.get("direction") == "input"]
    outputs = [pin.names[0] for pin in pins if pin.get("direction") == "output"]
    rails = [pin.names[0] for pin in pins if pin.get("direction") == "inout"]
    internal = [pin.names[0] for pin in pins if pin.get("direction") == "internal" and pin.get("function")]
    tables = cell.all("statetable")
    if not outputs:
        raise liberty.LibertyError(f"{name}: no output pin")
    if len(tables) > 1:
        raise liberty.LibertyError(f"{name}: one statetable is supported, found {len(tables)}")
    lines = [f"// {name}: written by python -m wutrack.timing.verilog from {library_name}",
             "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(outputs + inputs + rails)});",
             f"  output {', '.join(outputs)};", f"  input {', '.join(inputs)};"]
    if rails:
        lines.append(f"  inout {', '.join(rails)};")
    lines.append("")
    # A rail is read like an input by the cell's own state and functions
    readable = inputs + rails

    # Drive each state node from a primitive of its own, straight onto the output that is that node
    primitives, carriers = [], {}
    if tables:
        states = node_tables(name, readable, tables[0])
        for output in outputs:
            pin = cell.one("pin", output)
            node = pin.get("internal_node")
            if node in states and pin.get("state_function") == node:
                carriers.setdefault(node, output)
        wires = [node for node in states if node not in carriers]
        lines.append("  // State")
        if wires:
            lines.append(f"  wire {', '.join(wires)};")
        for node, (columns, rows) in states.items():
            primitive, instance = (f"{name}_state", "state") if len(states) == 1 else \
                (f"{name}_{node.lower()}", node.lower())
            lines.append(f"  {primitive} {instance} ({', '.join([carriers.get(node, node)] + columns)});")
            primitives += _primitive(primitive, columns, rows)
        lines.append("")

    # Assign the outputs that are functions of inputs and nodes
    assigned = [output for output in outputs if output not in carriers.values()]
    if assigned or internal:
        lines.append("  // Function")
        if internal:
            lines.append(f"  wire {', '.join(internal)};")
        for pin in internal:
            lines.append(f"  assign {pin} = {_function(cell, pin, readable, carriers)};")
        for output in assigned:
            lines.append(f"  assign {output} = {_function(cell, output, readable + internal, carriers)};")
        lines.append("")

    # Drive each rail while its three_state is false and leave it to the keeper, as z, otherwise
    if rails:
        lines.append("  // Rails")
        for rail in rails:
            pin = cell.one("pin", rail)
            if not pin.get("function") or not pin.get("three_state"):
                raise liberty.LibertyError(f"{name}: rail {rail} needs a function and a three_state")
            off = _function(cell, rail, readable + internal, carriers, "three_state")
            lines.append(f"  assign {rail} = ({off}) ? 1'bz : {_function(cell, rail, readable + internal, carriers)};")
        lines.append("")

    lines += ["  // Timing", "  specify"]
    moved = set()
    for output in outputs + rails:
        driven = False
        for pin in readable:
            found = delays(cell, pin, output)
            if set(found) == {"rise", "fall"}:
                lines.append(f"    ({pin} => {output}) = ({found['rise']:.4f}, {found['fall']:.4f});")
            elif len(found) == 1:
                # The input moves the output one way only (A of an asymmetric C-element), so one delay serves
                lines.append(f"    ({pin} => {output}) = {next(iter(found.values())):.4f};")
            elif len(outputs) + len(rails) == 1:
                raise liberty.LibertyError(f"{name}: arc {pin} to {output} has no delay")
            else:
                continue
            driven = True
            moved.add(pin)
        if not driven:
            raise liberty.LibertyError(f"{name}: output {output} has no delay from any input")
    # An input that no Liberty arc starts from (wu_srst's D, which only chooses the rail) needs no path
    related = {timing.get("related_pin") for pin in pins for timing in pin.all("timing")}
    unmoved = [pin for pin in readable if pin not in moved and (pin in related or not rails)]
    if unmoved:
        raise liberty.LibertyError(f"{name}: input {', '.join(unmoved)} has no delay to any output")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines + primitives)


def _function(cell, output, inputs, carriers, attribute="function"):
    """An output's function in Verilog, reading each node from the output that carries it."""
    pin = cell.one("pin", output)
    text = pin.get(attribute) if attribute != "function" else pin.get("state_function") or pin.get("function")
    if not text:
        raise liberty.LibertyError(f"{cell.names[0]}: output {output} has no function")
    try:
        unknown = logic.names(logic.parse(text)) - set(inputs) - set(_nodes(cell))
    except logic.LogicError as error:
        raise liberty.LibertyError(f"{cell.names[0]}: output {output}: {error}") from error
    if unknown:
        raise liberty.LibertyError(f"{cell.names[0]}: output {output} reads {', '.join(sorted(unknown))}")
    for node, carrier in carriers.items():
        text = re.sub(rf"\b{re.escape(node)}\b", carrier, text)
    return _expression(text)


def _nodes(cell):
    tables = cell.all("statetable")
    return tables[0].names[1].split() if tables and len(tables[0].names) == 2 else []


def _expression(function):
    return function.replace("*", "&").replace("+", "|")


def node_tables(name, inputs, table):
    """Each state node's inputs and rows (inputs, current, next) from a statetable.

    A table over several nodes is split into one table for each node, rows that differ in one level only are
    merged back, and inputs that a node does not read are dropped, so that each node gets a primitive of its own.
    The next state of a node may read the inputs and that node only."""
    if len(table.names) != 2 or table.names[0].split() != inputs:
        raise liberty.LibertyError(f"{name}: the statetable must read the inputs {' '.join(inputs)} in order")
    nodes = table.names[1].split()
    rows = [row.strip() for row in table.get("table", "").split(",")]
    if len(nodes) == 1:
        try:
            model = logic.Model(name, inputs, {"Q": nodes[0]}, nodes[0], rows)
        except logic.LogicError as error:
            raise liberty.LibertyError(str(error)) from error
        return {nodes[0]: (inputs, model.rows)}
    if not nodes or len(set(nodes)) != len(nodes):
        raise liberty.LibertyError(f"{name}: the statetable names no state node, or one twice")

    # Read the joined rows
    joined = []
    for row in rows:
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(nodes), len(nodes)]:
            raise liberty.LibertyError(f"{name}: cannot read the state table row {row!r}")
        if any(word not in "LH-" for word in parts[0] + parts[1]) or any(word not in "LHN" for word in parts[2]):
            raise liberty.LibertyError(f"{name}: the state table row {row!r} has an unknown entry")
        joined.append(parts)

    # Split them node by node
    found = {}
    for index, node in enumerate(nodes):
        projected = list(dict.fromkeys((tuple(levels + [current[index]]), after[index])
                                       for levels, current, after in joined))
        for first, second in itertools.combinations(projected, 2):
            if liberty.clash(first, second):
                raise liberty.LibertyError(f"{name}: the next state of {node} reads another state node")
        projected = _merged(projected)
        for vector in itertools.product("LH", repeat=len(inputs) + 1):
            if not any(all(level in ("-", wanted) for level, wanted in zip(levels, vector)) for levels, _ in projected):
                raise liberty.LibertyError(f"{name}: the statetable leaves {node} open at "
                                           f"{' '.join(vector[:-1])} with {node} {vector[-1]}")
        read = [column for column in range(len(inputs)) if any(levels[column] != "-" for levels, _ in projected)]
        if not read:
            raise liberty.LibertyError(f"{name}: state node {node} reads no input")
        found[node] = ([inputs[column] for column in read],
                       [([levels[column] for column in read], levels[-1], after) for levels, after in projected])
    return found


def _merged(rows):
    """Rows with equal next states that differ in one level, L against H, joined until none are left; then rows
    that another row covers are dropped."""
    rows = list(rows)
    joined = True
    while joined:
        joined = False
        for first, second in itertools.combinations(range(len(rows)), 2):
            (one, after), (other, other_after) = rows[first], rows[second]
            differ = [column for column in range(len(one)) if one[column] != other[column]]
            if after == other_after and len(differ) == 1 and {one[differ[0]], other[differ[0]]} == {"L", "H"}:
                rows[first] = (one[:differ[0]] + ("-",) + one[differ[0] + 1:], after)
                del rows[second]
                joined = True
                break
    return [(levels, after) for number, (levels, after) in enumerate(rows)
            if not any(other != number and covering_after == after and levels != covering and
                       all(level in ("-", mine) for level, mine in zip(covering, levels))
                       for other, (covering, covering_after) in enumerate(rows))]


def _primitive(name, inputs, rows):
    lines = [f"primitive {name} (q, {', '.join(word.lower() for word in inputs)});", "  output q;", "  reg q;",
             f"  input {', '.join(word.lower() for word in inputs)};", "  initial q = 1'b0;", "  table"]
    for values, current, after in rows:
        lines.append(f"    {' '.join(LEVEL[word] for word in values)} : {LEVEL[current]} : {LEVEL[after]};")
    lines += ["  endtable", "endprimitive", ""]
    return lines


def write(library_path, cell_name, target):
    top = liberty.read(library_path)
    text = module(top.one("cell", cell_name), Path(library_path).name)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.partial")
    partial.write_text(text)
    partial.replace(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models from a Liberty library.")
    parser.add_argument("library", type=Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=Path("build/verilog"))
    arguments = parser.parse_args(argv)
    failed = 0
    for name in arguments.cells:
        target = arguments.out / f"{name}.v"
        try:
            write(arguments.library, name, target)
            print(f"verilog: {target}")
        except liberty.LibertyError as error:
            target.unlink(missing_ok=True)
            print(f"verilog: error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
