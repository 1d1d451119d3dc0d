# Liberty functions and state tables

import pytest

from wutrack import logic


@pytest.mark.parametrize("text, levels, expected", [
    ("!((A1+A2)*B1)", {"A1": 1, "A2": 0, "B1": 1}, 0),
    ("!((A1+A2)*B1)", {"A1": 0, "A2": 0, "B1": 1}, 1),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A' + B", {"A": 1, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 0}, 1),
    ("!(A)", {"A": 0}, 1),
])
def test_expressions(text, levels, expected):
    assert logic.evaluate(logic.parse(text), levels) == expected


@pytest.mark.parametrize("text", ["A +", "(A * B", "A ) B", "", "A # B"])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_c_element_arcs(root):
    model = logic.load(root / "cells/wu_c2_1/function.toml", "wu_c2_1")
    states = model.reachable()
    assert len(states) == 6
    arcs = {(arc.pin, arc.input_rises, arc.output_rises, arc.vector) for arc in model.arcs()}
    assert arcs == {("A", True, True, (0, 1)), ("B", True, True, (1, 0)),
                    ("A", False, False, (1, 0)), ("B", False, False, (0, 1))}
    assert all(arc.unate == "positive_unate" for arc in model.arcs())


def test_kit_gate_has_one_arc_for_each_side_state():
    model = logic.Model("o21ai", ["A1", "A2", "B1"], {"Y": "!((A1+A2)*B1)"})
    sides = [arc.vector for arc in model.arcs() if arc.pin == "B1" and arc.input_rises]
    assert sorted(sides) == [(0, 1, 0), (1, 0, 0), (1, 1, 0)]


@pytest.mark.parametrize("table, message", [
    (["L L : - : L", "H H : - : X"], "unknown entry"),
    (["L L : L"], "cannot read"),
    (["L : - : L"], "cannot read"),
])
def test_garbled_state_table_fails(table, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.Model("c", ["A", "B"], {"Y": "IQ"}, "IQ", table)


def test_missing_function_file_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="cannot read"):
        logic.load(tmp_path / "none.toml", "c")
    (tmp_path / "bad.toml").write_text("inputs = [\"A\"]\n")
    with pytest.raises(logic.LogicError, match="needs inputs and outputs"):
        logic.load(tmp_path / "bad.toml", "c")
