# Verilog models with delays from the typical Liberty

import argparse
import sys
from pathlib import Path

from wutrack import liberty, logic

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
    tables = cell.all("statetable")
    if len(outputs) != 1:
        raise liberty.LibertyError(f"{name}: one output is supported, found {len(outputs)}")
    output = outputs[0]
    lines = [f"// {name}: written by python -m wutrack.verilog from {library_name}",
             "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join([output] + inputs)});",
             f"  output {output};", f"  input {', '.join(inputs)};", ""]
    if tables:
        table = tables[0]
        node = table.names[1]
        pin = cell.one("pin", output)
        if pin.get("internal_node") != node or pin.get("state_function") != node:
            raise liberty.LibertyError(f"{name}: output {output} must be the state node {node}")
        lines += ["  // State", f"  {name}_state state ({output}, {', '.join(inputs)});", ""]
    else:
        function = cell.one("pin", output).get("function")
        lines += ["  // Function", f"  assign {output} = {_expression(function)};", ""]
    lines += ["  // Timing", "  specify"]
    for pin in inputs:
        found = delays(cell, pin, output)
        if set(found) == {"rise", "fall"}:
            lines.append(f"    ({pin} => {output}) = ({found['rise']:.4f}, {found['fall']:.4f});")
        elif len(found) == 1:
            # The input moves the output one way only (A of an asymmetric C-element), so one delay serves
            lines.append(f"    ({pin} => {output}) = {next(iter(found.values())):.4f};")
        else:
            raise liberty.LibertyError(f"{name}: arc {pin} to {output} has no delay")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    if tables:
        lines += _primitive(name, inputs, tables[0])
    return "\n".join(lines)


def _expression(function):
    return function.replace("*", "&").replace("+", "|")


def _primitive(name, inputs, table):
    rows = [row.strip() for row in table.get("table", "").split(",")]
    try:
        model = logic.Model(name, inputs, {"Q": table.names[1]}, table.names[1], rows)
    except logic.LogicError as error:
        raise liberty.LibertyError(str(error)) from error
    lines = [f"primitive {name}_state (q, {', '.join(word.lower() for word in inputs)});", "  output q;", "  reg q;",
             f"  input {', '.join(word.lower() for word in inputs)};", "  initial q = 1'b0;", "  table"]
    for values, current, after in model.rows:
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
