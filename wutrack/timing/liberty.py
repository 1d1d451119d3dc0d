# Liberty files: a reader for the kit's and our own, and the writer of our own

import argparse
import itertools
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from wutrack.timing import logic


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or (group.names and group.names[0] == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: expected one {kind} {name or ''}, found {len(found)}")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)


TOKENS = re.compile(r'"(?:\\.|[^"\\])*"|[{}();:,]|\\\n|[^\s{}();:,"]+', re.S)


def parse(text, where="Liberty"):
    """The top group of a Liberty text."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    tokens = [token for token in TOKENS.findall(text) if token != "\\\n"]
    position = 0

    def fail(message):
        raise LibertyError(f"{where}: {message} near token {position}")

    def word(token):
        return token[1:-1].replace("\\\n", "") if token.startswith('"') else token

    def group_body(group):
        nonlocal position
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return group
            name = token
            position += 1
            if position >= len(tokens):
                fail("truncated")
            if tokens[position] == ":":
                position += 1
                values = []
                while position < len(tokens) and tokens[position] != ";":
                    if tokens[position] in "{}":
                        fail(f"attribute {name} has no ';'")
                    values.append(word(tokens[position]))
                    position += 1
                position += 1
                group.attributes[name] = " ".join(values)
            elif tokens[position] == "(":
                position += 1
                arguments = []
                while position < len(tokens) and tokens[position] != ")":
                    if tokens[position] != ",":
                        arguments.append(word(tokens[position]))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    group.groups.append(group_body(Group(name, arguments)))
                elif position < len(tokens) and tokens[position] == ";":
                    position += 1
                    group.attributes.setdefault(name, []).append(arguments)
                else:
                    fail(f"{name}(...) is neither a group nor a complex attribute")
            else:
                fail(f"unexpected {tokens[position]!r} after {name}")
        fail("missing '}'")

    if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
        raise LibertyError(f"{where}: not a Liberty library")
    position = 2
    arguments = []
    while position < len(tokens) and tokens[position] != ")":
        arguments.append(word(tokens[position]))
        position += 1
    position += 1
    if position >= len(tokens) or tokens[position] != "{":
        raise LibertyError(f"{where}: not a Liberty library")
    position += 1
    top = group_body(Group(tokens[0], arguments))
    if position != len(tokens):
        fail("text after the library's closing brace")
    return top


def read(path):
    try:
        return parse(Path(path).read_text(), str(path))
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error


def numbers(text):
    return [float(value) for value in text.replace('"', " ").replace(",", " ").split()]


def table_values(group):
    """A timing or power table as rows of floats."""
    values = group.get("values")
    if not values:
        raise LibertyError(f"table {group.kind} has no values")
    return [numbers(row) for row in values[0]]


# Writer

UNITS = """  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : {max_transition};
  default_max_capacitance : {max_capacitance};
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
"""


def _row(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(kind, template, slews, loads, rows, indent):
    lines = [f"{indent}{kind} ({template}) {{",
             f'{indent}  index_1 ("{_row(slews)}");',
             f'{indent}  index_2 ("{_row(loads)}");',
             f"{indent}  values ( \\"]
    lines += [f'{indent}    "{_row(row)}"' + (", \\" if number < len(rows) - 1 else " \\")
              for number, row in enumerate(rows)]
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def when_text(pins, levels):
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in pins)


def _model_of(result):
    """The function of a characterised cell, with one node name and table or a list of each."""
    data = result["model"]
    node, table = data["node"], data["table"]
    if not isinstance(node, str):
        node, table = tuple(node), tuple(table)
    try:
        return logic.Model(result["cell"], list(data["inputs"]), dict(data["outputs"]), node, table,
                           data.get("legal", ""), dict(data.get("rails", {})), dict(data.get("internal", {})))
    except (logic.LogicError, TypeError, ValueError) as error:
        raise LibertyError(f"{result['cell']}: {error}") from error


def _joined(levels):
    """One level that all of levels allow, '-' where none is fixed, None where two clash."""
    fixed = set(levels) - {"-"}
    if len(fixed) > 1:
        return None
    return fixed.pop() if fixed else "-"


def clash(first, second):
    """Whether two rows of one node's table, each (levels with the current state last, next state), can hold at
    once and give different next states."""
    overlap = [_joined(pair) for pair in zip(first[0], second[0])]
    if None in overlap:
        return False
    current = overlap[-1]
    settled = [current if after == "N" and current != "-" else after for after in (first[1], second[1])]
    return settled[0] != settled[1]


def statetable_rows(function):
    """Rows of one statetable over every state node of a model.

    Each row joins one row of each node's table, and rows whose input levels clash are left out. Liberty reads
    a table without order, so two rows of one node that can hold at once must give the same next state."""
    for node, rows in zip(function.nodes, function.tables):
        for first, second in itertools.combinations(rows, 2):
            if clash((first[0] + [first[1]], first[2]), (second[0] + [second[1]], second[2])):
                raise LibertyError(f"{function.name}: rows {' '.join(first[0])} and {' '.join(second[0])} of "
                                   f"{node} overlap with different next states")
    joined = []
    for combination in itertools.product(*function.tables):
        inputs = [_joined(levels) for levels in zip(*(row[0] for row in combination))]
        if None in inputs:
            continue
        joined.append(f"{' '.join(inputs)} : {' '.join(row[1] for row in combination)} : "
                      f"{' '.join(row[2] for row in combination)}")
    return joined


def write(results, library_name, path, generator):
    """A Liberty library of the characterised cells of one corner."""
    if not results:
        raise LibertyError("no characterised cell to write")
    first = results[0]
    slews, loads = first["grid"]["slew"], first["grid"]["load"]
    for result in results:
        if result["grid"] != first["grid"] or result["corner"] != first["corner"]:
            raise LibertyError(f"{result['cell']} was characterised on another grid or corner")
    corner = first["corner"]
    template = f"delay_{len(slews)}x{len(loads)}"
    power = f"energy_{len(slews)}x{len(loads)}"
    lines = [f"/* {library_name}: written by {generator} from ngspice runs on the extracted netlists */", "",
             f"library ({library_name}) {{",
             UNITS.format(max_transition=f"{slews[-1]:g}", max_capacitance=f"{loads[-1]:g}",
                          temp=f"{corner['temp']:g}", vdd=f"{corner['vdd']:g}").rstrip("\n"),
             f"  operating_conditions ({library_name}) {{",
             "    process : 1;", f"    temperature : {corner['temp']:g};", f"    voltage : {corner['vdd']:g};", "  }",
             f"  default_operating_conditions : {library_name};",
             f"  lu_table_template ({template}) {{",
             "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }",
             f"  power_lut_template ({power}) {{",
             "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }"]
    if any(result["model"].get("rails") and not result.get("rail_load") for result in results):
        raise LibertyError("a cell with rails was characterised without rail loads")
    rail_loads = {tuple(result["rail_load"]) for result in results if result["model"].get("rails")}
    if len(rail_loads) > 1:
        raise LibertyError("the cells with rails were characterised on different rail loads")
    if rail_loads:
        loads_of_rails = rail_loads.pop()
        lines += [f"  lu_table_template ({template}_rail) {{",
                  "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads_of_rails)}");', "  }",
                  f"  power_lut_template ({power}_rail) {{",
                  "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads_of_rails)}");', "  }"]
    for result in results:
        lines += _cell(result, template, power)
    lines += ["}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(path).with_name(f".{Path(path).name}.partial")
    partial.write_text("\n".join(lines))
    partial.replace(path)


def _cell(result, template, power):
    slews, loads = result["grid"]["slew"], result["grid"]["load"]
    model = result["model"]
    function = _model_of(result)
    pins = model["inputs"] + list(model["outputs"])
    leakage = result["leakage"]
    lines = [f"  cell ({result['cell']}) {{", f"    area : {result['area']:.4f};",
             f"    cell_leakage_power : {sum(item['value'] for item in leakage) / len(leakage):.6g};"]
    for item in leakage:
        lines += ["    leakage_power () {", f"      value : {item['value']:.6g};",
                  f'      when : "{when_text(pins, item["levels"])}";', "    }"]
    rails = model.get("rails", {})
    for pin in model["inputs"]:
        if pin in rails:
            continue
        capacitance = result["capacitance"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {(capacitance['rise'] + capacitance['fall']) / 2:.6g};",
                  f"      rise_capacitance : {capacitance['rise']:.6g};",
                  f"      fall_capacitance : {capacitance['fall']:.6g};", "    }"]
    # Internal pins that a rail's three_state reads, declared so that the flow's synthesis read resolves them
    read = set().union(*(logic.names(tree) for tree in function.internal_trees.values())) if function.internal else set()
    for node in function.nodes:
        if node in read:
            lines += [f"    pin ({node}) {{", "      direction : internal;", f'      internal_node : "{node}";', "    }"]
    for pin, expression in model.get("internal", {}).items():
        lines += [f"    pin ({pin}) {{", "      direction : internal;", f'      function : "{expression}";', "    }"]
    if function.sequential:
        rows = ", \\\n".join(f"                 {row}" for row in statetable_rows(function)).lstrip()
        lines += [f'    statetable ("{" ".join(model["inputs"])}", "{" ".join(function.nodes)}") {{',
                  f'      table : "{rows}";', "    }"]
    for rail, entry in rails.items():
        capacitance = result["capacitance"][rail]
        lines += [f"    pin ({rail}) {{", "      direction : inout;",
                  f"      capacitance : {(capacitance['rise'] + capacitance['fall']) / 2:.6g};",
                  f"      rise_capacitance : {capacitance['rise']:.6g};",
                  f"      fall_capacitance : {capacitance['fall']:.6g};",
                  f"      max_capacitance : {result['rail_load'][-1]:g};",
                  f'      function : "{entry["function"]}";', f'      three_state : "{entry["three_state"]}";']
        lines += _timings(result, rail, "three_state_enable", f"{template}_rail", f"{power}_rail")
        lines.append("    }")
    for output, expression in model["outputs"].items():
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f"      max_capacitance : {loads[-1]:g};"]
        if function.sequential:
            read = [node for node in function.nodes if node in logic.names(function.trees[output])]
            if len(read) == 1:
                lines.append(f'      internal_node : "{read[0]}";')
            lines.append(f'      state_function : "{expression}";')
        else:
            lines.append(f'      function : "{expression}";')
        lines += _timings(result, output, "combinational", template, power)
        lines.append("    }")
    lines.append("  }")
    return lines


def _timings(result, output, kind, template, power):
    """The timing and internal power groups of every arc into one output or rail."""
    slews = result["grid"]["slew"]
    loads = result["rail_load"] if kind == "three_state_enable" else result["grid"]["load"]
    lines = []
    for pin in result["model"]["inputs"]:
        arcs = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output"] == output]
        if not arcs:
            continue
        senses = {arc["sense"] for arc in arcs}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        # A pin that both drives a rail and enables it (RESET_B of wu_srst) has no single sense to the enable
        entry = result["model"].get("rails", {}).get(output)
        if entry and all(pin in logic.names(logic.parse(entry[key])) for key in ("function", "three_state")):
            sense = "non_unate"
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for arc in sorted(arcs, key=lambda arc: not arc["output_rises"]):
            edge = "rise" if arc["output_rises"] else "fall"
            lines += _table(f"cell_{edge}", template, slews, loads, arc["delay"], "        ")
            lines += _table(f"{edge}_transition", template, slews, loads, arc["transition"], "        ")
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for arc in sorted(arcs, key=lambda arc: not arc["output_rises"]):
            edge = "rise" if arc["output_rises"] else "fall"
            lines += _table(f"{edge}_power", power, slews, loads, arc["energy"], "        ")
        lines.append("      }")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Liberty library from characterisation results.")
    parser.add_argument("name")
    parser.add_argument("output", type=Path)
    parser.add_argument("results", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        results = [json.loads(path.read_text()) for path in arguments.results]
        write(results, arguments.name, arguments.output, "python -m wutrack.timing.liberty")
    except (OSError, ValueError, KeyError, LibertyError) as error:
        arguments.output.unlink(missing_ok=True)
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    print(f"liberty: {arguments.output}")
    return 0


def flow_problems(path):
    """What the flow's two Yosys read_liberty lines and OpenSTA say about a Liberty file; empty when clean."""
    problems = []
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            problems.append(f"{tool} is not on PATH")
    if problems:
        return problems
    path = Path(path).resolve()
    lines = [f"read_liberty -overwrite -setattr liberty_cell -lib {path}",
             f"read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {path}"]
    for line in lines:
        result = subprocess.run(["yosys", "-q", "-p", line], capture_output=True, text=True)
        said = (result.stdout + result.stderr).strip()
        if result.returncode or said:
            problems.append(f"yosys {line.split(' -setattr liberty_cell ')[1].rsplit(' ', 1)[0]}: "
                            f"exit {result.returncode}: {said[:300]}")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {path}\nexit\n")
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True)
    said = (result.stdout + result.stderr).strip()
    if result.returncode or said:
        problems.append(f"OpenSTA: exit {result.returncode}: {said[:300]}")
    return problems


if __name__ == "__main__":
    sys.exit(main())
