# Liberty files as the flow and OpenSTA read them

import json
from pathlib import Path

import pytest

from wutrack.timing import liberty, logic, verilog

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted(ROOT.glob("lib/*.lib")) + sorted(ROOT.glob("build/kitref/*.lib"))


def test_there_are_libraries_to_read():
    assert len(list(ROOT.glob("lib/*.lib"))) == 3
    assert len(list(ROOT.glob("build/kitref/*.lib"))) == 3


@pytest.mark.parametrize("path", LIBRARIES, ids=[path.name for path in LIBRARIES])
def test_flow_and_opensta_read_without_complaint(path):
    problems = liberty.flow_problems(path)
    print(f"{path.name}: {problems or 'clean'}")
    assert problems == []


def test_function_on_a_state_node_stops_the_flow(tmp_path):
    # The style that the plan's review found: read_liberty -lib passes it, the synthesis line does not
    text = (ROOT / "lib/wutrack_typ_1p20V_25C.lib").read_text()
    bad = tmp_path / "function.lib"
    bad.write_text(text.replace('state_function : "IQ";', 'state_function : "IQ";\n      function : "IQ";'))
    problems = liberty.flow_problems(bad)
    print(problems)
    assert any("Can't resolve wire name IQ" in problem for problem in problems)


def test_missing_template_is_reported(tmp_path):
    text = (ROOT / "lib/wutrack_typ_1p20V_25C.lib").read_text()
    bad = tmp_path / "template.lib"
    bad.write_text(text.replace("lu_table_template (delay_5x5)", "lu_table_template (delay_other)"))
    assert any("OpenSTA" in problem for problem in liberty.flow_problems(bad))


@pytest.mark.parametrize("text", ["", "library (x) {\n  a : 1;\n", "cell (x) { }", "library (x) { a : 1; } }"])
def test_garbled_liberty_fails_to_parse(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_writer_refuses_mixed_grids(root):
    result = json.loads((root / "build/char/tt/wu_c2_1.json").read_text())
    other = json.loads(json.dumps(result))
    other["grid"]["load"] = other["grid"]["load"][:-1]
    with pytest.raises(liberty.LibertyError, match="another grid"):
        liberty.write([result, other], "mixed", root / "build" / "mixed.lib", "a test")


# Cells with several outputs and state nodes, from a hand-made result

WCHB = ROOT / "tests/cases/wchb_models/wu_wchb_buf_tt.json"
WCHB_ROWS = ["- - - L : - - : L L", "L L L H : - - : L L", "L H L H : - - : L N", "H H H H : - - : H H",
             "H L H H : - - : H N", "L H H H : - - : N H", "L L H H : - - : N N", "H L L H : - - : N L",
             "H H L H : - - : N N"]


def wchb_result():
    return json.loads(WCHB.read_text())


def wchb_library(tmp_path, result=None):
    path = tmp_path / "wchb.lib"
    liberty.write([result or wchb_result()], "wchb", path, "tests/test_liberty.py")
    return path


def test_two_nodes_share_one_joined_statetable(tmp_path):
    cell = liberty.read(wchb_library(tmp_path)).one("cell", "wu_wchb_buf")
    table = cell.one("statetable")
    print(table.names, table.get("table"))
    assert table.names == ["L0 L1 RACK_B RESET_B", "IQ0 IQ1"]
    assert [row.strip() for row in table.get("table").split(",")] == WCHB_ROWS


def test_outputs_read_the_nodes_without_a_function(tmp_path):
    cell = liberty.read(wchb_library(tmp_path)).one("cell", "wu_wchb_buf")
    for output, node in (("R0", "IQ0"), ("R1", "IQ1")):
        pin = cell.one("pin", output)
        assert (pin.get("internal_node"), pin.get("state_function"), pin.get("function")) == (node, node, None)
    pin = cell.one("pin", "LACK_B")
    assert (pin.get("internal_node"), pin.get("state_function"), pin.get("function")) == \
        (None, "!(IQ0 | IQ1)", None)


def test_every_arc_of_the_result_has_its_timing_and_sense(tmp_path):
    result = wchb_result()
    cell = liberty.read(wchb_library(tmp_path, result)).one("cell", "wu_wchb_buf")
    expected = {(arc["pin"], arc["output"]): arc["sense"] for arc in result["arcs"]}
    found = {}
    for output in result["model"]["outputs"]:
        for timing in cell.one("pin", output).all("timing"):
            found[(timing.get("related_pin"), output)] = timing.get("timing_sense")
            assert timing.get("timing_type") == "combinational"
            assert len(timing.all("cell_rise")) == len(timing.all("cell_fall")) == 1
    print(f"{len(found)} timing groups")
    assert found == expected
    assert found[("RESET_B", "R0")] == "positive_unate" and found[("RESET_B", "LACK_B")] == "negative_unate"
    assert ("L0", "R1") not in found and ("L1", "R0") not in found


def test_two_node_library_reads_cleanly_in_the_flow_and_opensta(tmp_path):
    problems = liberty.flow_problems(wchb_library(tmp_path))
    print(problems or "clean")
    assert problems == []


def test_function_on_a_node_output_stops_the_flow(tmp_path):
    path = wchb_library(tmp_path)
    path.write_text(path.read_text().replace('state_function : "IQ0";', 'state_function : "IQ0";\n'
                                             '      function : "IQ0";'))
    problems = liberty.flow_problems(path)
    print(problems)
    assert any("Can't resolve wire name IQ0" in problem for problem in problems)


def test_rows_of_a_node_that_overlap_with_different_next_states_fail(tmp_path):
    result = wchb_result()
    result["model"]["table"][1].append("- H - H : - : L")
    with pytest.raises(liberty.LibertyError, match="IQ1 overlap"):
        wchb_library(tmp_path, result)
    assert not (tmp_path / "wchb.lib").exists()


@pytest.mark.parametrize("change, message", [
    (lambda model: model["table"].pop(), "each state node needs its own state table"),
    (lambda model: model["node"].__setitem__(1, "IQ0"), "must differ"),
    (lambda model: model["table"][0].__setitem__(1, "L - L : - : L"), "cannot read the state table row"),
    (lambda model: model["outputs"].__setitem__("LACK_B", "!(IQ0 | IQ2)"), "reads IQ2"),
])
def test_garbled_two_node_model_fails_with_its_reason(tmp_path, change, message):
    result = wchb_result()
    change(result["model"])
    with pytest.raises(liberty.LibertyError, match=message):
        wchb_library(tmp_path, result)


def test_missing_or_garbled_result_stops_the_writer(tmp_path, capsys):
    target = tmp_path / "out.lib"
    target.write_text("old")
    assert liberty.main(["wchb", str(target), str(tmp_path / "none.json")]) == 1
    assert not target.exists()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(WCHB.read_text()[:-40])
    assert liberty.main(["wchb", str(target), str(garbled)]) == 1
    missing = wchb_result()
    del missing["arcs"]
    (tmp_path / "missing.json").write_text(json.dumps(missing))
    assert liberty.main(["wchb", str(target), str(tmp_path / "missing.json")]) == 1
    said = capsys.readouterr().err
    print(said)
    assert said.count("liberty: error:") == 3 and not target.exists()


@pytest.mark.parametrize("first, second, expected", [
    (["L - : - : L", "H - : - : H"], ["- L : - : L", "- H : - : H"],
     ["L L : - - : L L", "L H : - - : L H", "H L : - - : H L", "H H : - - : H H"]),
    (["L - : - : L", "H - : - : N"], ["L H : - : H", "H - : - : L", "L L : - : N"],
     ["L H : - - : L H", "L L : - - : L N", "H - : - - : N L"]),
])
def test_joined_rows_drop_clashing_inputs(first, second, expected):
    model = logic.Model("pair", ["A", "B"], {"Y": "P", "Z": "Q"}, ("P", "Q"), (first, second))
    assert liberty.statetable_rows(model) == expected


# Single-track rails

SRST_RESULT = Path(__file__).resolve().parent / "cases/srst_probe/wu_srst_tt.json"


def srst_views(tmp_path, change=None):
    result = json.loads(SRST_RESULT.read_text())
    if change:
        change(result)
    path = tmp_path / "wu_srst.lib"
    liberty.write([result], "wu_srst_typ", path, "a test")
    return result, path


def test_rails_are_inout_pins_with_the_rail_load_index_and_pass_the_flow(tmp_path):
    result, path = srst_views(tmp_path)
    cell = liberty.read(path).one("cell", "wu_srst")
    pins = {pin.names[0]: pin for pin in cell.all("pin")}
    print({name: pin.get("direction") for name, pin in pins.items()})
    assert {name for name, pin in pins.items() if pin.get("direction") == "inout"} == {"R0", "R1"}
    assert pins["R0"].get("three_state") == "RESET_B & S0" and pins["R0"].get("function") == "RESET_B"
    assert float(pins["R0"].get("max_capacitance")) == result["rail_load"][-1]
    assert float(pins["ACK"].get("max_capacitance")) == result["grid"]["load"][-1]
    assert pins["S0"].get("direction") == pins["F"].get("direction") == "internal"
    enable = [timing for timing in pins["R0"].all("timing") if timing.get("timing_type") == "three_state_enable"]
    assert {timing.get("related_pin") for timing in enable} == {"REQ", "RESET_B"}
    table = enable[0].all("cell_rise")[0]
    assert liberty.numbers(table.get("index_2")[0][0]) == result["rail_load"]
    assert liberty.flow_problems(path) == []


def test_a_rail_without_rail_loads_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="without rail loads"):
        srst_views(tmp_path, lambda result: result.pop("rail_load"))


def test_rail_model_drives_its_rails_and_leaves_them_to_the_keeper(tmp_path):
    _, path = srst_views(tmp_path)
    text = verilog.module(liberty.read(path).one("cell", "wu_srst"), "wu_srst_typ")
    print(text)
    assert "inout R0, R1;" in text and "assign R0 = (RESET_B & S0) ? 1'bz : RESET_B;" in text
    assert "(REQ => R0)" in text and "(R0 => ACK)" in text and "(D =>" not in text
