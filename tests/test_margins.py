# Keeper margins: fights, limits, worst corners, bad output and checks against second simulations

import json
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from wutrack import characterise, logic, margins, spice
from wutrack.margins import REFERENCE, SKEWED, MarginsError

CASES = "tests/cases/margins"
COLD_FS = SKEWED[1]
BENCH_RATIOS = ["fall_ratio", "rise_ratio"]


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
                                  "[[wu_c2_1]\nnode = 'X'\n"])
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


# Limits, worst picks and the pending file

def figures(ratio, times, tt_times=(100e-12, 100e-12), switched=(True, True)):
    edges = [{"edge": label, "switched": done, "time": time if done else None, "before": 0.0, "after": 1.2}
             for label, time, done in zip(("A fall from HL", "B fall from LH"), times, switched)]
    return {"fights": {"rise": {"node": "X", "ratio": ratio, "vector": "LL", "edges": edges}}}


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


def fake_output(made, dc=None, switched=None):
    lines = ["** ngspice-45 : Circuit level simulation program"]
    for number, (fight, vector, kind) in enumerate(made.points):
        sense = 1 if fight.direction == "rise" else -1
        value = sense * (3e-5 if kind == "flip" else -1e-5)
        lines.append(f"dc_{number} = {(dc or {}).get(number, value)}")
    for number, (fight, edge) in enumerate(made.edges):
        before, after = (0.0, 1.2) if fight.direction == "rise" else (1.2, 0.0)
        done = (switched or {}).get(number, 1)
        lines += [f"before_{number}            =  {before:e}", f"after_{number} = {after if done else before:e}",
                  f"switched_{number} = {done}"]
        if done:
            lines.append(f"time_{number}              =  1.0e-10 targ=  9.6e-09 trig=  9.5e-09")
    return "\n".join(lines) + "\n"


def test_complete_output_gives_figures(root, process_kit):
    made = session(root, process_kit)
    found = made.collect(fake_output(made))["fights"]
    print(found["rise"]["ratios"], found["fall"]["ratios"])
    assert found["rise"]["ratio"] == pytest.approx(4.0) and found["fall"]["ratio"] == pytest.approx(4.0)
    assert all(edge["switched"] and edge["time"] == 1e-10 for edge in found["rise"]["edges"])


def test_least_flipping_vector_either_order(root, process_kit):
    made = session(root, process_kit)
    flips = [number for number, (fight, _, kind) in enumerate(made.points) if fight.name == "rise" and kind == "flip"]
    assert len(flips) == 2
    for weaker, stronger in (flips, flips[::-1]):
        found = made.collect(fake_output(made, dc={weaker: 1.5e-5, stronger: 2e-5}))["fights"]["rise"]
        vector = margins.word(made.points[weaker][1])
        assert (found["vector"], found["ratio"]) == (vector, pytest.approx(2.5))


def test_truncated_output_fails(root, process_kit):
    made = session(root, process_kit)
    text = fake_output(made)
    with pytest.raises(spice.SpiceError, match="no value for"):
        made.collect(text[: len(text) // 2])


def test_missing_output_fails(root, process_kit):
    with pytest.raises(spice.SpiceError):
        session(root, process_kit).collect("")


@pytest.mark.parametrize("old, new", [("dc_2 = -1e-05", "dc_2 = -1e-0.5"), ("switched_2 = 1", "switched_2 = 0.5"),
                                      ("switched_2 = 1", "switched_2 = yes"), ("** ngspice-45", "ngspice")])
def test_garbled_output_fails(root, process_kit, old, new):
    made = session(root, process_kit)
    text = fake_output(made)
    assert old in text
    with pytest.raises(spice.SpiceError):
        made.collect(text.replace(old, new))


def test_switched_edge_without_time_fails(root, process_kit):
    made = session(root, process_kit)
    text = "\n".join(line for line in fake_output(made).splitlines() if not line.startswith("time_1 "))
    with pytest.raises(spice.SpiceError, match="time_1"):
        made.collect(text)


def test_keeper_that_helps_the_stack_fails(root, process_kit):
    made = session(root, process_kit)
    hold, fight = next((number, fight) for number, (fight, _, kind) in enumerate(made.points) if kind == "hold")
    helping = 1e-5 if fight.direction == "rise" else -1e-5
    with pytest.raises(MarginsError, match="does not oppose"):
        made.collect(fake_output(made, dc={hold: helping}))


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
    assert not (tmp_path / "run" / "ngspice.out").exists()


def test_cut_stack_never_switches(root, tmp_path, capsys):
    # The N stack of this copy has no path to VSS, so X never falls and every row misses
    arguments = ["wu_c2_1", "--netlists", str(root / CASES / "cut"), "--table", str(root / "benches/margins.toml"),
                 "--cells-folder", str(root / "cells"), "--runs", str(tmp_path / "runs")]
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
    texts = [margins.document(results, made, sizes, "python -m wutrack.margins wu_c2_1",
                              ["build/extracted/wu_c2_1.spice"], "ngspice-45") for _ in range(2)]
    assert texts[0] == texts[1]
    assert texts[0].startswith("<!-- Written by wutrack/margins.py with `make margins`. Do not edit by hand. -->\n")
    assert str(root) not in texts[0]
    assert "both keeper devices are 0.15 um wide and 0.59 um long" in texts[0]
