# Routed block netlist against the library's cell list

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from wutrack.kit import kit

INSTANCE = re.compile(r"^\s*(\w+)\s+(?:#\(.*?\)\s*)?(\w+)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "reg", "always", "if", "for"}


def instantiated(text):
    """Cell names that a structural Verilog netlist instantiates."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"^\s*module\b", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise ValueError("no module in the netlist")
    return {cell for cell, _ in INSTANCE.findall(text) if cell not in KEYWORDS}


def library_cells(root):
    return tomllib.loads((root / "signoff/wutrack.toml").read_text())["library"]["cells"]


def test_block_uses_every_library_cell(root):
    cells = library_cells(root)
    used = instantiated((root / "block/wutrack_block.v").read_text())
    print(f"library cells {cells}; the block instantiates {sorted(used)}")
    assert cells, "the configuration lists no cell"
    assert set(cells) <= used, f"the block leaves out {sorted(set(cells) - used)}"
    assert "sg13g2_inv_1" in used


def test_a_cell_left_out_is_found(root):
    text = (root / "block/wutrack_block.v").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("wu_c2_1 "))
    assert "wu_c2_1" not in instantiated(cut)


def test_a_cell_named_only_in_a_comment_is_not_counted():
    text = "module top (a);\n  input a;\n  // wu_c2_1 stage0 (.A(a));\n  sg13g2_inv_1 i (.A(a));\nendmodule\n"
    assert instantiated(text) == {"sg13g2_inv_1"}


@pytest.mark.parametrize("text", ["", "sg13g2_inv_1 i (.A(a));", "module top (a);\n  input a;\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        instantiated(text)


# Timing of the handshake loops

BLOCK = "build/block/results/ihp-sg13g2/wutrack_block/base"
STEP = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((\w+)\)\s*$")
DISABLED = re.compile(r"^(\S+) (\S+) (\S+) ((?:constraint|loop|constant|cond_default)(?:, \w+)*)$")


def run_sta(root, tmp_path, design, netlist, sdc, commands, spef=None, name="sta"):
    """OpenSTA's output for a netlist with the kit's and the library's typical Liberty and an SDC."""
    kit_liberty = kit().file(kit().stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    lines = [f"read_liberty {kit_liberty}", f"read_liberty {root / 'build/lib/wutrack_typ_1p20V_25C.lib'}",
             f"read_verilog {netlist}", f"link_design {design}"]
    if spef:
        lines.append(f"read_spef {spef}")
    lines += [f"read_sdc {sdc}", *commands]
    script = tmp_path / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300,
                            env={**os.environ, "WUTRACK_ROOT": str(root)})
    print(result.stdout[-3000:], result.stderr[-2000:])
    if result.returncode or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"sta failed on {script}: {result.stderr.strip() or result.stdout.strip()[-500:]}")
    return result.stdout


def path_steps(text):
    """The cell pins of one full path report, as (delay in ns, pin, cell), or None for no path."""
    if "No paths found." in text:
        return None
    if "data arrival time" not in text:
        raise ValueError("no path report in the output")
    arrival = text.split("data arrival time")[0]
    return [(float(delay), pin, cell) for delay, _, _, pin, cell in
            (match.groups() for match in map(STEP.match, arrival.splitlines()) if match)]


def loops(text):
    """The loops of check_setup -verbose -loops, each as its list of pins."""
    found = re.search(r"There are (\d+) combinational loops", text)
    if not found:
        return []
    listed, current = [], []
    for line in text[found.end():].splitlines()[1:]:
        line = line.strip()
        if re.fullmatch(r"\S+/\S+", line):
            current.append(line)
        elif line == "| loop cut point":
            continue
        elif line.startswith("---") and current:
            listed.append(current)
            current = []
        else:
            break
    if current or len(listed) != int(found.group(1)):
        raise ValueError(f"{found.group(1)} loops announced, {len(listed)} listed whole")
    return listed


def disabled_arcs(text):
    """report_disabled_edges as {(instance, from, to): reasons}."""
    arcs = {}
    for line in text.splitlines():
        match = DISABLED.match(line.strip())
        if match:
            arcs[match.group(1, 2, 3)] = set(match.group(4).split(", "))
    return arcs


def uncut(listed, arcs):
    """Loops that hold no arc cut by a constraint."""
    def cut(loop):
        pins = [pin.rsplit("/", 1) for pin in loop]
        return any(first[0] == second[0] and "constraint" in arcs.get((first[0], first[1], second[1]), ())
                   for first, second in zip(pins, pins[1:]))
    return [loop for loop in listed if not cut(loop)]


def block_report(root, tmp_path, sdc, name="block"):
    netlist, spef = root / BLOCK / "6_final.v", root / BLOCK / "6_final.spef"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make block first")
    paths = {"forward": ("l0_in", "r0_out"), "request": ("req_in", "req_out"), "acknowledge": ("rack_b_in",
                                                                                               "lack_b_out")}
    commands = ["check_setup -verbose -loops", "puts \"== disabled\"", "report_disabled_edges", "puts \"== end\""]
    for label, (source, target) in paths.items():
        commands += [f"puts \"== {label}\"", f"report_checks -from [get_ports {source}] -to [get_ports {target}] "
                     "-format full -digits 4", "puts \"== end\""]
    commands += ["puts \"== untimed\"", "wutrack_report_untimed"] if name == "block" else []
    text = run_sta(root, tmp_path, "wutrack_block", netlist, sdc, commands, spef=spef, name=name)
    parts = dict(re.findall(r"^== (\w+)\n(.*?)^== end$", text, re.M | re.S))
    return text, parts


def test_routed_block_times_a_forward_and_an_acknowledge_path(root, tmp_path):
    text, parts = block_report(root, tmp_path, root / "block/wutrack_block.sdc")
    for label, cells in (("forward", ["buffer0/R0", "buffer1/R0"]), ("request", ["stage0/Y", "stage5/Y"]),
                         ("acknowledge", ["buffer1/LACK_B", "buffer0/LACK_B"])):
        steps = path_steps(parts[label])
        print(f"{label}: {steps}")
        assert steps, f"no {label} path"
        pins = [pin for _, pin, _ in steps]
        assert all(pin in pins for pin in cells), f"the {label} path misses {cells}: {pins}"
        assert all(delay > 0.01 for delay, pin, cell in steps if cell.startswith("wu_")), \
            f"a library arc of the {label} path has no delay"

    # Check that every loop holds one of the recipe's cuts
    arcs = disabled_arcs(parts["disabled"])
    listed = loops(text)
    print(f"{len(listed)} loops, cuts {sorted(arc for arc, why in arcs.items() if 'constraint' in why)}")
    assert listed, "the block has handshake loops, so OpenSTA must list them"
    assert not uncut(listed, arcs)


def test_block_without_the_cuts_leaves_its_loops_uncut(root, tmp_path):
    text = (root / "block/wutrack_block.sdc").read_text()
    copy = tmp_path / "uncut.sdc"
    copy.write_text("\n".join(line for line in text.splitlines() if not line.startswith("wutrack_cut")) + "\n")
    text, parts = block_report(root, tmp_path, copy, name="uncut")
    left = uncut(loops(text), disabled_arcs(parts["disabled"]))
    print(f"{len(left)} loops with no cut: {left}")
    assert len(left) == 7


def three_stage(root, tmp_path, commands, name="three"):
    cases = root / "tests/cases/sta"
    return run_sta(root, tmp_path, "three_stage", cases / "three_stage.v", cases / "three_stage.sdc", commands,
                   name=name)


def test_untimed_arcs_are_those_that_openstas_own_loop_search_cut(root, tmp_path):
    text = three_stage(root, tmp_path, ["report_disabled_edges", "wutrack_report_untimed"])
    arcs = disabled_arcs(text)
    listed = set(re.findall(r"^wutrack: untimed (\S+) (\S+) (\S+), cut by OpenSTA", text, re.M))
    expected = {arc for arc, why in arcs.items() if "loop" in why and "constraint" not in why}
    print(f"untimed {sorted(listed)}")
    assert expected and listed == expected


@pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA 3.1.0 breaks every loop itself while it levelizes, "
                   "without regard to set_disable_timing, and here it cuts s2 RACK_B to LACK_B, so the "
                   "acknowledge chain is untimed")
def test_three_stage_pipeline_times_its_acknowledge_chain(root, tmp_path):
    text = three_stage(root, tmp_path, ["report_checks -from [get_ports out_ack_b] -to [get_ports in_ack_b] "
                                        "-format full -digits 4"])
    assert path_steps(text)


@pytest.mark.parametrize("command, message", [
    ("wutrack_cut_c [get_cells s1] RACK_B", "s1 is wu_wchb_buf, not a Wutrack C-element"),
    ("wutrack_cut_c {} A", "no C-element to cut at A"),
    ("wutrack_instances wu_c2_1", "no instance of wu_c2_1"),
])
def test_recipe_refuses_bad_input(root, tmp_path, command, message):
    with pytest.raises(RuntimeError, match=message):
        three_stage(root, tmp_path, [command], name="bad")


def test_cut_c_refuses_a_pin_that_is_not_an_input(root, tmp_path):
    netlist = tmp_path / "join.v"
    netlist.write_text("module join (a, b, y);\n  input a, b;\n  output y;\n"
                       "  wu_c2_1 c (.A(a), .B(b), .Y(y));\nendmodule\n")
    sdc = tmp_path / "join.sdc"
    sdc.write_text(f"source {root / 'sdc/wutrack_loops.tcl'}\n")
    for pin in ("Y", "Q"):
        with pytest.raises(RuntimeError, match=f"wu_c2_1 has no input {pin}"):
            run_sta(root, tmp_path, "join", netlist, sdc, [f"wutrack_cut_c [get_cells c] {pin}"], name=f"pin_{pin}")


# Parsers of the STA output

def test_path_steps_read_the_cell_pins_and_fail_on_garbage():
    text = ("  0.0500    1.0500 ^ input3/X (sg13g2_buf_1)\n  0.1200    1.1700 ^ buffer0/R0 (wu_wchb_buf)\n"
            "           1.1700   data arrival time\n")
    assert path_steps(text) == [(0.05, "input3/X", "sg13g2_buf_1"), (0.12, "buffer0/R0", "wu_wchb_buf")]
    assert path_steps("No paths found.\n") is None
    with pytest.raises(ValueError):
        path_steps("Startpoint: l0_in\n")


def test_loops_need_every_announced_loop_whole():
    text = "Warning: There are 2 combinational loops in the design.\n  a/Y\n  b/A\n  | loop cut point\n  a/Y\n  ---\n"
    with pytest.raises(ValueError):
        loops(text)
    assert loops(text.replace("2 combinational", "1 combinational")) == [["a/Y", "b/A", "a/Y"]]


@pytest.mark.parametrize("reasons, left", [("constraint", 0), ("loop", 1), ("constraint, loop", 0)])
def test_a_loop_counts_as_cut_only_at_a_constraint(reasons, left):
    listed = [["a/Y", "b/A", "b/Y", "a/B", "a/Y"]]
    assert len(uncut(listed, disabled_arcs(f"b A Y {reasons}\n"))) == left
    assert len(uncut(listed, disabled_arcs(f"a B Y {reasons}\n"))) == left


# User's example block

def example_files(root, config):
    """The library files that an example config.mk hands to the flow, as make expands them."""
    names = ["VERILOG_FILES", "SDC_FILE", "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS",
             "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS"]
    show = "show: ; @" + "; ".join(f"echo '{name}=$({name})'" for name in names)
    result = subprocess.run(["make", "--no-print-directory", "-f", str(config), "--eval", show, "show"],
                            capture_output=True, text=True, check=True, cwd="/")
    values = dict(line.split("=", 1) for line in result.stdout.splitlines())
    return {name: values[name].split() for name in names}


def test_example_names_only_committed_views_and_the_gds_of_make_views(root):
    found = example_files(root, root / "examples/pipeline/config.mk")
    print(found)
    used = instantiated((root / "examples/pipeline/pipeline.v").read_text())
    for name, paths in found.items():
        assert paths, f"{name} is empty"
        for path in map(Path, paths):
            assert path.is_absolute() and root in path.parents, path
            if name != "ADDITIONAL_GDS":
                assert path.is_file() and path.relative_to(root).parts[0] != "build", path
    assert {Path(path).stem for path in found["ADDITIONAL_LEFS"]} == {cell for cell in used if cell.startswith("wu_")}
    assert [Path(path).relative_to(root).parent.as_posix() for path in found["ADDITIONAL_GDS"]] == \
        ["build/gds"] * len(found["ADDITIONAL_GDS"])
