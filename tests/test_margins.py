# Keeper margins: fights, limits, worst corners, bad output and checks against second simulations

import json
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from wutrack import spice
from wutrack.benches import margins
from wutrack.timing import characterise, logic
from wutrack.benches.margins import REFERENCE, SKEWED, MarginsError

CASES = "tests/cases/margins"
COLD_FS = SKEWED[1]
BENCH_RATIOS = ["fall_ratio", "rise_ratio"]
WCHB_RATIOS = ["fall_ratio", "rise_ratio", "clear_ratio"]
CLEAR_LINE = "MPR0 X0 RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1"


def model(root, cell):
    return logic.load(root / "cells" / cell / "function.toml", cell)


def plan(root, cell):
    return margins.fights(model(root, cell), margins.elements(root / "benches/margins.toml")[cell])


def middle(process_kit):
    slews, loads = characterise.kit_indices(process_kit)
    return slews[len(slews) // 2], loads[len(loads) // 2]


# Table and fights

def test_every_c_element_has_its_state_nodes_listed(root):
    cells = tomllib.loads((root / "signoff/wutrack.toml").read_text())["library"]["cells"]
    table = margins.elements(root / "benches/margins.toml")
    for cell in cells:
        function = tomllib.loads((root / "cells" / cell / "function.toml").read_text())
        print(f"{cell}: {'state table' if 'state' in function else 'no state'}")
        if "state" in function:
            assert cell in table, f"{cell} has a state table but no entry in benches/margins.toml"


@pytest.mark.parametrize("text", ["[wu_c2_1]\nnode = 'X'\n", "[[wu_c2_1]]\nnode = 'X'\n",
                                  "[[wu_c2_1]]\nnode = 'X'\noutput = 'Y'\n[[wu_c2_1]]\nnode = 'x'\noutput = 'Y'\n",
                                  "[[wu_c2_1]\nnode = 'X'\n",
                                  "[[wu_wchb_buf]]\nnode = 'X0'\noutput = 'R0'\nclear = ''\n",
                                  "[[wu_wchb_buf]]\nnode = 'X0'\noutput = 'R0'\nclear = ['RESET_B']\n",
                                  "[[wu_wchb_buf]]\nnode = 'X0'\noutput = 'R0'\nreset = 'RESET_B'\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "margins.toml").write_text(text)
    with pytest.raises(MarginsError):
        margins.elements(tmp_path / "margins.toml")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MarginsError, match="cannot read"):
        margins.elements(tmp_path / "margins.toml")


def test_fights_come_from_the_function(root):
    found = {}
    for cell in ("wu_c2_1", "wu_ac2_1"):
        for fight in plan(root, cell):
            found[(cell, fight.name)] = (sorted(map(margins.word, fight.flipping)),
                                         sorted(map(margins.word, fight.holding)),
                                         sorted(edge.label for edge in fight.edges))
            print(cell, fight.name, found[(cell, fight.name)])
    assert found[("wu_c2_1", "fall")] == (["HH"], ["HL", "LH"], ["A rise from LH", "B rise from HL"])
    assert found[("wu_c2_1", "rise")] == (["LL"], ["HL", "LH"], ["A fall from HL", "B fall from LH"])
    assert found[("wu_ac2_1", "fall")] == (["HH"], ["LH"], ["A rise from LH", "B rise from HL"])
    assert found[("wu_ac2_1", "rise")] == (["HL", "LL"], ["LH"], ["B fall from HH", "B fall from LH"])


def test_wchb_fights_come_from_the_function(root):
    fights = {fight.name: fight for fight in plan(root, "wu_wchb_buf")}
    for fight in fights.values():
        labels = [edge.label for edge in fight.edges]
        print(fight.name, fight.direction, fight.puller, list(map(margins.word, fight.flipping)), labels)
        assert len(set(labels)) == len(labels), f"{fight.name} runs an edge twice"
    assert sorted(fights) == ["x0_clear", "x0_fall", "x0_rise", "x1_clear", "x1_fall", "x1_rise"]

    # Vectors are L0 L1 RACK_B RESET_B
    flipping = {name: sorted(map(margins.word, fight.flipping)) for name, fight in fights.items()}
    assert flipping["x0_rise"] == ["LHLH", "LLLH"]
    assert flipping["x0_fall"] == ["HLHH"], "the dual-rail code never sets L0 and L1 high together"
    assert flipping["x1_fall"] == ["LHHH"]
    assert flipping["x1_rise"] == ["HLLH", "LLLH"]
    assert flipping["x0_clear"] == flipping["x1_clear"] == ["HLHL", "HLLL", "LHHL", "LHLL", "LLHL", "LLLL"]
    holding = sorted(map(margins.word, fights["x0_rise"].holding))
    assert holding == ["HLLH", "LHHH", "LLHH"]
    assert sorted(map(margins.word, fights["x0_clear"].holding)) == holding

    # LHHH holds X0 and moves X1
    assert "LHHH" in holding and "LHHH" in flipping["x1_fall"]

    # RESET_B falling belongs to the clear alone; rising, it ends a fall fight
    clear = sorted(edge.label for edge in fights["x0_clear"].edges)
    assert clear == ["RESET_B fall from HLHH", "RESET_B fall from HLLH", "RESET_B fall from LHHH",
                     "RESET_B fall from LLHH"]
    assert not [edge for edge in fights["x0_rise"].edges if edge.pin == "RESET_B"]
    assert "RESET_B rise from HLHL" in [edge.label for edge in fights["x0_fall"].edges]
    assert (fights["x0_clear"].direction, fights["x0_clear"].puller) == ("rise", "clear device")


def test_clear_pin_must_be_an_input(root):
    with pytest.raises(MarginsError, match="clear pin RESET of X0 is not an input"):
        margins.fights(model(root, "wu_wchb_buf"), [margins.Element("X0", "R0", "RESET")])


def test_clear_pin_that_does_not_clear_fails(root):
    with pytest.raises(MarginsError, match="L1 low at LLHH does not clear R0"):
        margins.fights(model(root, "wu_wchb_buf"), [margins.Element("X0", "R0", "L1")])


def test_clear_devices_come_from_the_schematic(root):
    table = margins.elements(root / "benches/margins.toml")
    inputs = model(root, "wu_wchb_buf").inputs
    found = [margins.clears(root / "cells/wu_wchb_buf/wu_wchb_buf.cdl", "wu_wchb_buf", element, inputs)
             for element in table["wu_wchb_buf"]]
    print(found)
    assert found == [[("MPR0", "sg13_lv_pmos", "0.74u", "0.13u")], [("MPR1", "sg13_lv_pmos", "0.74u", "0.13u")]]
    for cell in ("wu_c2_1", "wu_c2_2", "wu_ac2_1"):
        for element in table[cell]:
            assert margins.clears(root / "cells" / cell / f"{cell}.cdl", cell, element, ["A", "B"]) == []


def broken_wchb(root, folder, line):
    """A cells folder whose wu_wchb_buf has its X0 clear line replaced."""
    cell = folder / "wu_wchb_buf"
    cell.mkdir(parents=True)
    shutil.copy(root / "cells/wu_wchb_buf/function.toml", cell)
    text = (root / "cells/wu_wchb_buf/wu_wchb_buf.cdl").read_text()
    assert CLEAR_LINE in text
    (cell / "wu_wchb_buf.cdl").write_text(text.replace(CLEAR_LINE, line))
    return cell / "wu_wchb_buf.cdl"


@pytest.mark.parametrize("line, message", [
    ("", "no clear device on X0"),
    ("MPR0 X0 RESET_B pa0 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1", "no clear device on X0"),
    ("MPR0 X0 L0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1", "MPR0 .* alone joins X0"),
    ("MNR0 X0 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1", "MNR0 .* alone joins X0"),
    ("MPR0 X0 RESET_B VDD VDD sg13_lv_pmos w=0.74u ng=1", "no w or l"),
], ids=["removed", "not from VDD", "other gate", "NMOS", "no length"])
def test_broken_clear_device_fails(root, tmp_path, line, message):
    schematic = broken_wchb(root, tmp_path, line)
    element = margins.elements(root / "benches/margins.toml")["wu_wchb_buf"][0]
    with pytest.raises(MarginsError, match=message) as caught:
        margins.clears(schematic, "wu_wchb_buf", element, model(root, "wu_wchb_buf").inputs)
    print(caught.value)


def test_clear_left_out_of_the_table_fails(root):
    with pytest.raises(MarginsError, match="MPR0 .* names no clear for it"):
        margins.clears(root / "cells/wu_wchb_buf/wu_wchb_buf.cdl", "wu_wchb_buf", margins.Element("X0", "R0"),
                       model(root, "wu_wchb_buf").inputs)


def plan_only(root, tmp_path, table, cells_folder):
    """Run main on wu_wchb_buf where planning must fail, so that no ngspice run starts."""
    (tmp_path / "empty").write_text("")
    status = margins.main(["wu_wchb_buf", "--table", str(table), "--cells-folder", str(cells_folder),
                           "--netlists", str(tmp_path / "netlists"), "--pending", str(tmp_path / "empty"),
                           "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")])
    assert status == 1 and not (tmp_path / "runs").exists() and not (tmp_path / "out").exists()


def test_missing_or_garbled_wchb_entry_fails_before_any_run(root, tmp_path, capsys):
    entries = (root / "benches/margins.toml").read_text().split("[[wu_wchb_buf]]")
    assert len(entries) == 3

    # No entry
    (tmp_path / "none.toml").write_text(entries[0])
    plan_only(root, tmp_path, tmp_path / "none.toml", root / "cells")
    assert "names no state node of wu_wchb_buf" in capsys.readouterr().err

    # Entries without their clear
    (tmp_path / "unclear.toml").write_text(entries[0] + "".join(f"[[wu_wchb_buf]]{entry.replace('clear = ', '# ')}"
                                                                for entry in entries[1:]))
    plan_only(root, tmp_path, tmp_path / "unclear.toml", root / "cells")
    assert "names no clear for it" in capsys.readouterr().err

    # An output that the function lacks
    (tmp_path / "wrong.toml").write_text((root / "benches/margins.toml").read_text().replace('"R1"', '"R2"'))
    plan_only(root, tmp_path, tmp_path / "wrong.toml", root / "cells")
    assert "R2 is not an output of the function" in capsys.readouterr().err


def test_missing_clear_device_fails_before_any_run(root, tmp_path, capsys):
    broken_wchb(root, tmp_path / "cells", "")
    plan_only(root, tmp_path, root / "benches/margins.toml", tmp_path / "cells")
    printed = capsys.readouterr().err
    print(printed)
    assert "has no clear device on X0: a PMOS from VDD to X0 with its gate on RESET_B" in printed


# Limits, worst picks and the pending file

def figures(ratio, times, tt_times=(100e-12, 100e-12), switched=(True, True)):
    edges = [{"edge": label, "switched": done, "time": time if done else None, "before": 0.0, "after": 1.2}
             for label, time, done in zip(("A fall from HL", "B fall from LH"), times, switched)]
    return {"fights": {"rise": {"node": "X", "puller": "stack", "ratio": ratio, "vector": "LL", "edges": edges}}}


def clear_figures(ratio, times):
    edges = [{"edge": label, "switched": True, "time": time, "before": 0.0, "after": 1.2}
             for label, time in zip(("RESET_B fall from HLHH", "RESET_B fall from LLHH"), times)]
    return {"fights": {"x0_clear": {"node": "X0", "puller": "clear device", "ratio": ratio, "vector": "HLHL",
                                    "edges": edges}}}


def clear_row(at_skewed):
    found = {REFERENCE.name: clear_figures(4.0, (100e-12, 100e-12)), SKEWED[0].name: at_skewed}
    return margins.judge("wu_wchb_buf", found, set())[1]


def rows(at_skewed, listed=()):
    found = {REFERENCE.name: figures(3.0, (100e-12, 100e-12))}
    found[SKEWED[0].name] = at_skewed
    return margins.judge("wu_c2_1", found, set(listed))


@pytest.mark.parametrize("ratio, times, result", [
    (1.99, (100e-12, 100e-12), "missed"),
    (2.0, (100e-12, 100e-12), "met"),
    (3.0, (201e-12, 100e-12), "missed"),
    (3.0, (200e-12, 100e-12), "met"),
    (3.0, (100e-12, 200e-12), "met"),
])
def test_limits(ratio, times, result):
    row = rows(figures(ratio, times))[1]
    print(ratio, times, row["result"], row["reasons"])
    assert row["corner"] == SKEWED[0].name and row["result"] == result


@pytest.mark.parametrize("ratio, times, result", [
    (1.99, (100e-12, 100e-12), "missed"),
    (2.0, (100e-12, 100e-12), "met"),
    (4.0, (201e-12, 100e-12), "missed"),
    (4.0, (100e-12, 201e-12), "missed"),
    (4.0, (200e-12, 200e-12), "met"),
])
def test_clear_limits(ratio, times, result):
    row = clear_row(clear_figures(ratio, times))
    print(ratio, times, row["result"], row["reasons"])
    assert row["key"] == f"margins:wu_wchb_buf:x0_clear:{SKEWED[0].name}" and row["result"] == result
    if ratio < 2.0:
        assert row["reasons"] == ["the clear device carries 1.990 times the keeper current at HLHL, less than 2.0"]
    elif result == "missed":
        assert row["reasons"][0].startswith("X0 crosses mid-rail on RESET_B fall from ")


def test_slowest_clear_edge_either_order():
    for times, edge in (((150e-12, 120e-12), "RESET_B fall from HLHH"), ((120e-12, 150e-12), "RESET_B fall from LLHH")):
        row = clear_row(clear_figures(4.0, times))
        assert row["edge"] == edge and row["slowdown"] == pytest.approx(1.5)


def test_slowest_edge_either_order():
    for times, edge in (((150e-12, 120e-12), "A fall from HL"), ((120e-12, 150e-12), "B fall from LH")):
        row = rows(figures(3.0, times))[1]
        assert row["edge"] == edge and row["slowdown"] == pytest.approx(1.5)


def test_worst_corner_either_order():
    first, second = SKEWED[0].name, SKEWED[1].name
    for ratios, slowdowns, weakest, slowest in (((2.5, 3.5), (1.2, 1.6), first, second),
                                                ((3.5, 2.5), (1.6, 1.2), second, first)):
        made = [{"cell": "wu_c2_1", "fight": "rise", "corner": REFERENCE.name, "ratio": 1.0, "slowdown": 1.0}]
        made += [{"cell": "wu_c2_1", "fight": "rise", "corner": corner, "ratio": ratio, "slowdown": slowdown}
                 for corner, ratio, slowdown in zip((first, second), ratios, slowdowns)]
        found = margins.worst(made)[("wu_c2_1", "rise")]
        print(found)
        assert found["ratio"] == (weakest, min(ratios)) and found["slowdown"] == (slowest, max(slowdowns))


def test_least_and_greatest_either_order():
    assert margins.least({"LL": 2.5, "HL": 2.4}) == ("HL", 2.4)
    assert margins.least({"HL": 2.4, "LL": 2.5}) == ("HL", 2.4)
    assert margins.greatest({"a": 1.1, "b": 1.3}) == ("b", 1.3)
    assert margins.greatest({"b": 1.3, "a": 1.1}) == ("b", 1.3)


def test_edge_that_does_not_switch_misses():
    row = rows(figures(3.0, (100e-12, 100e-12), switched=(True, False)))[1]
    print(row["reasons"])
    assert row["result"] == "missed" and "does not switch on B fall from LH" in row["reasons"][0]


def test_node_that_does_not_switch_at_tt_misses_everywhere():
    found = {REFERENCE.name: figures(3.0, (100e-12, 100e-12), switched=(False, True)),
             SKEWED[0].name: figures(3.0, (100e-12, 100e-12))}
    made = margins.judge("wu_c2_1", found, set())
    assert [row["result"] for row in made] == ["missed", "missed"]
    assert "no time at tt_1p20V_25C" in made[1]["reasons"][0]


def test_pending_rows(capsys):
    key = f"margins:wu_c2_1:rise:{SKEWED[0].name}"

    # Listed miss
    made = rows(figures(1.5, (100e-12, 100e-12)), listed=[key])
    assert margins.verdict(made, {key}, ["wu_c2_1"]) == []
    assert f"missed, listed: {key}: the stack carries 1.500 times" in capsys.readouterr().out

    # Unlisted miss
    made = rows(figures(1.5, (100e-12, 100e-12)))
    problems = margins.verdict(made, set(), ["wu_c2_1"])
    assert len(problems) == 1 and problems[0].startswith(key)

    # Listed but met
    made = rows(figures(2.5, (100e-12, 100e-12)), listed=[key])
    problems = margins.verdict(made, {key}, ["wu_c2_1"])
    print(problems)
    assert problems == [f"{key} now meets its limits: remove its row from the pending file"]

    # Listed for a fight that was not run
    stale = "margins:wu_c2_1:middle:tt_1p20V_25C"
    assert margins.failures(rows(figures(2.5, (1e-10, 1e-10))), {stale}, ["wu_c2_1"])
    assert not margins.failures(rows(figures(2.5, (1e-10, 1e-10))), {"margins:wu_c2_2:rise:tt_1p20V_25C"},
                                ["wu_c2_1"])


def test_pending_file_is_read(tmp_path):
    (tmp_path / "pending").write_text("library:wu_c2_2   Release 1: not drawn yet\n"
                                      "margins:wu_c2_2:rise:fs_1p32V_m40C   Release 1: stack too weak\n")
    assert margins.pending(tmp_path / "pending") == {"margins:wu_c2_2:rise:fs_1p32V_m40C"}
    with pytest.raises(MarginsError):
        margins.pending(tmp_path / "missing")


# Session output

def session(root, process_kit):
    slew, load = middle(process_kit)
    return margins.Session("wu_ac2_1", root / "build/extracted/wu_ac2_1.spice", model(root, "wu_ac2_1"),
                           plan(root, "wu_ac2_1"), REFERENCE, slew, load)


def wchb_session(root, process_kit):
    # The schematic serves here: a session reads its netlist only to add the state nodes to the ports
    slew, load = middle(process_kit)
    return margins.Session("wu_wchb_buf", root / "cells/wu_wchb_buf/wu_wchb_buf.cdl", model(root, "wu_wchb_buf"),
                           plan(root, "wu_wchb_buf"), REFERENCE, slew, load)


def fake_output(made, dc=None, switched=None, versions=("ngspice-45", "ngspice-45")):
    operating = [f"** {versions[0]} : Circuit level simulation program"]
    for number, (fight, vector, kind) in enumerate(made.points):
        sense = 1 if fight.direction == "rise" else -1
        value = sense * (3e-5 if kind == "flip" else -1e-5)
        operating.append(f"dc_{number} = {(dc or {}).get(number, value)}")
    transient = [f"** {versions[1]} : Circuit level simulation program"]
    for number, (fight, edge) in enumerate(made.edges):
        before, after = (0.0, 1.2) if fight.direction == "rise" else (1.2, 0.0)
        done = (switched or {}).get(number, 1)
        transient += [f"before_{number}            =  {before:e}", f"after_{number} = {after if done else before:e}",
                      f"switched_{number} = {done}"]
        if done:
            transient.append(f"time_{number}              =  1.0e-10 targ=  9.6e-09 trig=  9.5e-09")
    return {"op": "\n".join(operating) + "\n", "tran": "\n".join(transient) + "\n"}


def numbers(made, name, kind):
    return [number for number, (fight, _, found) in enumerate(made.points) if fight.name == name and found == kind]


def test_complete_output_gives_figures(root, process_kit):
    made = session(root, process_kit)
    found = made.collect(fake_output(made))["fights"]
    print(found["rise"]["ratios"], found["fall"]["ratios"])
    assert found["rise"]["ratio"] == pytest.approx(4.0) and found["fall"]["ratio"] == pytest.approx(4.0)
    assert all(edge["switched"] and edge["time"] == 1e-10 for edge in found["rise"]["edges"])


def test_wchb_decks_hold_each_node_and_walk_each_edge(root, process_kit):
    made = wchb_session(root, process_kit)
    assert made.ports == ["LACK_B", "R0", "R1", "L0", "L1", "RACK_B", "RESET_B", "VDD", "VSS", "X0", "X1"]
    operating, transient = made.deck("op"), made.deck("tran")
    print(f"wu_wchb_buf: {len(made.points)} operating points, {len(made.edges)} edges")
    assert (len(made.points), len(made.edges)) == (36, 20)
    assert "tran " not in operating and ".include ../wu_wchb_buf.spice" in operating

    # The first clear point has RESET_B low, R0 high and X0 at mid-rail
    number = numbers(made, "x0_clear", "flip")[0]
    assert made.points[number][1] == (0, 0, 0, 0)
    for line in (f"vd{number}_RESET_B reset_b_d{number} 0 0", f"vd{number}_out r0_d{number} 0 1.2",
                 f"vd{number}_node x0_d{number} 0 0.6"):
        assert line in operating.splitlines()
    assert "op" not in transient.splitlines() and "xd0 " not in transient
    assert transient.count("\nxt") == 20 and made.stop > made.start > 0

    found = made.collect(fake_output(made))["fights"]
    assert {name: figure["ratio"] for name, figure in found.items()} == {
        name: pytest.approx(4.0) for name in ("x0_rise", "x0_fall", "x0_clear", "x1_rise", "x1_fall", "x1_clear")}
    assert found["x0_clear"]["puller"] == "clear device"


def test_least_flipping_vector_either_order(root, process_kit):
    made = session(root, process_kit)
    flips = numbers(made, "rise", "flip")
    assert len(flips) == 2
    for weaker, stronger in (flips, flips[::-1]):
        found = made.collect(fake_output(made, dc={weaker: 1.5e-5, stronger: 2e-5}))["fights"]["rise"]
        vector = margins.word(made.points[weaker][1])
        assert (found["vector"], found["ratio"]) == (vector, pytest.approx(2.5))


def test_least_clear_vector_either_order(root, process_kit):
    made = wchb_session(root, process_kit)
    flips = numbers(made, "x1_clear", "flip")
    assert len(flips) == 6
    for weaker, stronger in ((flips[0], flips[-1]), (flips[-1], flips[0])):
        found = made.collect(fake_output(made, dc={weaker: 1.4e-5, stronger: 1.5e-5}))["fights"]
        vector = margins.word(made.points[weaker][1])
        print(weaker, vector, found["x1_clear"]["ratio"])
        assert (found["x1_clear"]["vector"], found["x1_clear"]["ratio"]) == (vector, pytest.approx(2.4))
        assert found["x0_clear"]["ratio"] == pytest.approx(4.0)


def test_larger_clear_keeper_either_order(root, process_kit):
    made = wchb_session(root, process_kit)
    holds = numbers(made, "x0_clear", "hold")
    assert len(holds) == 3
    for larger, smaller in ((holds[0], holds[1]), (holds[1], holds[0])):
        found = made.collect(fake_output(made, dc={larger: -2e-5, smaller: -1e-5}))["fights"]["x0_clear"]
        print(found["keepers"], found["ratio"])
        assert found["keeper"] == pytest.approx(2e-5) and found["ratio"] == pytest.approx(2.5)


def test_truncated_output_fails(root, process_kit):
    made = session(root, process_kit)
    for part in margins.PARTS:
        outputs = fake_output(made)
        outputs[part] = outputs[part][: len(outputs[part]) // 2]
        with pytest.raises(spice.SpiceError, match="no value for"):
            made.collect(outputs)


def test_missing_output_fails(root, process_kit):
    made = session(root, process_kit)
    with pytest.raises(spice.SpiceError):
        made.collect({"op": "", "tran": ""})
    for part in margins.PARTS:
        outputs = fake_output(made)
        del outputs[part]
        with pytest.raises(spice.SpiceError, match=f"the {part} run printed 0 version lines"):
            made.collect(outputs)


def test_runs_of_two_versions_fail(root, process_kit):
    made = session(root, process_kit)
    with pytest.raises(spice.SpiceError, match="ngspice-44, ngspice-45"):
        made.collect(fake_output(made, versions=("ngspice-45", "ngspice-44")))


@pytest.mark.parametrize("part, old, new", [("op", "dc_2 = -1e-05", "dc_2 = -1e-0.5"),
                                            ("tran", "switched_2 = 1", "switched_2 = 0.5"),
                                            ("tran", "switched_2 = 1", "switched_2 = yes"),
                                            ("op", "** ngspice-45", "ngspice"), ("tran", "** ngspice-45", "ngspice")])
def test_garbled_output_fails(root, process_kit, part, old, new):
    made = session(root, process_kit)
    outputs = fake_output(made)
    assert old in outputs[part]
    outputs[part] = outputs[part].replace(old, new)
    with pytest.raises(spice.SpiceError):
        made.collect(outputs)


def test_switched_edge_without_time_fails(root, process_kit):
    made = session(root, process_kit)
    outputs = fake_output(made)
    outputs["tran"] = "\n".join(line for line in outputs["tran"].splitlines() if not line.startswith("time_1 "))
    with pytest.raises(spice.SpiceError, match="time_1"):
        made.collect(outputs)


def test_keeper_that_helps_the_stack_fails(root, process_kit):
    made = session(root, process_kit)
    hold, fight = next((number, fight) for number, (fight, _, kind) in enumerate(made.points) if kind == "hold")
    helping = 1e-5 if fight.direction == "rise" else -1e-5
    with pytest.raises(MarginsError, match="does not oppose the stack"):
        made.collect(fake_output(made, dc={hold: helping}))


def test_keeper_that_helps_the_clear_fails(root, process_kit):
    made = wchb_session(root, process_kit)
    hold = numbers(made, "x1_clear", "hold")[2]
    with pytest.raises(MarginsError, match="x1_clear fight the keeper .* does not oppose the clear device"):
        made.collect(fake_output(made, dc={hold: 1e-5}))


# Netlists

def test_state_node_is_exposed_without_case(root):
    text, ports = margins.expose((root / "build/extracted/wu_c2_1.spice").read_text(), "wu_c2_1", ["X"])
    print(ports)
    assert ports == ["Y", "A", "B", "VDD", "VSS", "x"]
    assert ".subckt wu_c2_1 Y A B VDD VSS x\n" in text


def test_netlist_without_the_state_node_fails(root, process_kit, tmp_path):
    slew, load = middle(process_kit)
    with pytest.raises(MarginsError, match="no net X"):
        margins.measure("wu_c2_1", root / CASES / "no_node/wu_c2_1.spice", model(root, "wu_c2_1"),
                        plan(root, "wu_c2_1"), REFERENCE, slew, load, tmp_path / "run")
    assert not list((tmp_path / "run").rglob("ngspice.out"))


def test_cut_stack_never_switches(root, tmp_path, capsys):
    # The N stack of this copy has no path to VSS, so X never falls and every row misses
    arguments = ["wu_c2_1", "--netlists", str(root / CASES / "cut"), "--table", str(root / "benches/margins.toml"),
                 "--cells-folder", str(root / "cells"), "--runs", str(tmp_path / "runs"), "--workers", "2"]
    (tmp_path / "empty").write_text("")
    status = margins.main(arguments + ["--pending", str(tmp_path / "empty"), "--out", str(tmp_path / "unlisted")])
    printed = capsys.readouterr()
    assert status == 1
    assert "margins:wu_c2_1:fall:tt_1p20V_25C: X does not switch on A rise from LH" in printed.err
    result = json.loads((tmp_path / "unlisted/margins.json").read_text())
    assert {row["result"] for row in result["rows"]} == {"missed"}
    fall = [row for row in result["rows"] if row["fight"] == "fall"]
    assert all(row["ratio"] < 0.1 for row in fall), "a cut stack carries no current"

    # The same misses, listed, pass and are printed
    keys = [row["key"] for row in result["rows"]]
    (tmp_path / "pending").write_text("".join(f"{key}   cut stack\n" for key in keys))
    status = margins.main(arguments + ["--pending", str(tmp_path / "pending"), "--out", str(tmp_path / "listed")])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    assert printed.out.count("margins: missed, listed: ") == len(keys)
    with capsys.disabled():
        print(f"\ncut stack: {len(keys)} misses fail unlisted and pass listed")


# Second simulations

@pytest.fixture(scope="module")
def measured(root, process_kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("margins")
    slew, load = middle(process_kit)
    cell_model, cell_plan = model(root, "wu_c2_1"), plan(root, "wu_c2_1")
    netlist = root / "build/extracted/wu_c2_1.spice"
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner.name: pool.submit(margins.measure, "wu_c2_1", netlist, cell_model, cell_plan, corner, slew,
                                         load, folder / corner.name) for corner in (REFERENCE, COLD_FS)}
        return {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("corner", [REFERENCE, COLD_FS], ids=lambda corner: corner.name)
def test_ratio_agrees_with_the_schematic_bench(root, tmp_path, measured, corner):
    # A factor of 2 or a ratio taken the wrong way up would show here
    deck = spice.at_corner((root / "benches/c2_keeper_ratio.sp").read_text(), corner.process, corner.vdd, corner.temp)
    bench = spice.measurements(spice.run(deck, tmp_path / "bench"), BENCH_RATIOS)
    found = measured[corner.name]["fights"]
    for fight in ("fall", "rise"):
        print(f"{corner.name} {fight}: extracted {found[fight]['ratio']:.3f}, schematic {bench[f'{fight}_ratio']:.3f}")
        assert found[fight]["ratio"] == pytest.approx(bench[f"{fight}_ratio"], rel=0.10)


def test_switching_time_agrees_with_a_hand_written_bench(root, tmp_path, measured):
    # The bench edges A with B held high and probes X inside the cell. The B edge of the same fight
    # is about 8% slower and the rise fight about 50% slower, so 3% catches a swapped edge or sense.
    deck = (root / CASES / "c2_a_rise.sp").read_text().replace("{netlist}", str(root / "build/extracted/wu_c2_1.spice"))
    hand = spice.measurements(spice.run(deck, tmp_path / "hand"), ["hand_time"])["hand_time"]
    edges = {edge["edge"]: edge["time"] for edge in measured[REFERENCE.name]["fights"]["fall"]["edges"]}
    print(f"A rise from LH: margins {edges['A rise from LH'] * 1e12:.1f} ps, hand-written bench {hand * 1e12:.1f} ps")
    assert edges["A rise from LH"] == pytest.approx(hand, rel=0.03)
    assert edges["B rise from HL"] != pytest.approx(hand, rel=0.03)


def test_document_is_plain_and_repeatable(root, measured):
    found = {"wu_c2_1": dict(measured)}
    made = margins.judge("wu_c2_1", found["wu_c2_1"], set())
    results = {"cells": ["wu_c2_1"], "slew": 0.3294, "load": 0.0648}
    sizes = {"wu_c2_1": margins.keepers(root / "cells/wu_c2_1/wu_c2_1.cdl", "wu_c2_1", margins.Element("X", "Y"))}
    texts = [margins.document(results, made, sizes, {}, "python -m wutrack.benches.margins wu_c2_1",
                              ["build/extracted/wu_c2_1.spice"], "ngspice-45") for _ in range(2)]
    assert texts[0] == texts[1]
    assert texts[0].startswith("<!-- Written by wutrack/benches/margins.py with `make margins`. Do not edit by hand. -->\n")
    assert str(root) not in texts[0]
    assert "In wu_c2_1 every keeper device is 0.15 um wide and 0.59 um long." in texts[0]
    assert "clear" not in texts[0] and "wu_wchb_buf" not in texts[0]


# Second simulations of wu_wchb_buf on its schematic

@pytest.fixture(scope="module")
def wchb_measured(root, process_kit, tmp_path_factory):
    # The kit's devices are subcircuits in ngspice, so each M line of the CDL becomes an X line
    folder = tmp_path_factory.mktemp("wchb")
    text, count = re.subn(r"(?m)^M", "X", (root / "cells/wu_wchb_buf/wu_wchb_buf.cdl").read_text())
    assert count == 24
    (folder / "wu_wchb_buf.spice").write_text(text)
    slew, load = middle(process_kit)
    return margins.measure("wu_wchb_buf", folder / "wu_wchb_buf.spice", model(root, "wu_wchb_buf"),
                           plan(root, "wu_wchb_buf"), REFERENCE, slew, load, folder / "run")


def test_wchb_ratios_agree_with_a_hand_written_bench(root, tmp_path, wchb_measured):
    # The bench holds each pull and its keeper alone, with no other device of the cell. Both sides are
    # the schematic, so 1% is loose; the clear is 1.33 times the rise, so taking one for the other shows.
    deck = spice.at_corner((root / "benches/wchb_keeper_ratio.sp").read_text(), "tt", 1.2, 25)
    bench = spice.measurements(spice.run(deck, tmp_path / "bench"), WCHB_RATIOS)
    found = wchb_measured["fights"]
    for name, figure in found.items():
        kind = name.split("_")[1]
        print(f"{name}: margins {figure['ratio']:.3f} at {figure['vector']}, bench {bench[f'{kind}_ratio']:.3f}")
        assert figure["ratio"] == pytest.approx(bench[f"{kind}_ratio"], rel=0.01)
    assert bench["clear_ratio"] > 1.2 * bench["rise_ratio"]


def test_wchb_nodes_switch_on_every_edge(wchb_measured):
    for name, figure in wchb_measured["fights"].items():
        times = [edge["time"] for edge in figure["edges"] if edge["switched"]]
        print(f"{name}: {len(times)} of {len(figure['edges'])} edges switch, "
              f"{min(times) * 1e12:.1f} to {max(times) * 1e12:.1f} ps")
        assert len(times) == len(figure["edges"]) and min(times) > 0


def test_wchb_document(root, wchb_measured):
    made = margins.judge("wu_wchb_buf", {REFERENCE.name: wchb_measured}, set())
    table = margins.elements(root / "benches/margins.toml")["wu_wchb_buf"]
    schematic = root / "cells/wu_wchb_buf/wu_wchb_buf.cdl"
    inputs = model(root, "wu_wchb_buf").inputs
    sizes = {"wu_wchb_buf": [device for element in table for device in margins.keepers(schematic, "wu_wchb_buf",
                                                                                        element)]}
    clearing = {"wu_wchb_buf": [(element, margins.clears(schematic, "wu_wchb_buf", element, inputs))
                                for element in table]}
    results = {"cells": ["wu_wchb_buf"], "slew": 0.3294, "load": 0.0648}
    texts = [margins.document(results, made, sizes, clearing, "python -m wutrack.benches.margins wu_wchb_buf",
                              ["build/extracted/wu_wchb_buf.spice"], "ngspice-45") for _ in range(2)]
    assert texts[0] == texts[1]
    assert "In wu_wchb_buf every keeper device is 0.15 um wide and 0.59 um long." in texts[0]
    assert "The clear devices are MPR0 on X0 and MPR1 on X1, each 0.74/0.13 um." in texts[0]
    assert "stack or clear device carries at least 2.0 times" in texts[0]
    assert "benches/wchb_keeper_ratio.sp" in texts[0]
    rows = [line for line in texts[0].splitlines() if line.startswith("| x")]
    assert [row.split(" | ")[0] for row in rows] == ["| x0_rise", "| x0_fall", "| x0_clear", "| x1_rise",
                                                     "| x1_fall", "| x1_clear"]
