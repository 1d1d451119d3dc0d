# Liberty functions and state tables

import pytest

from wutrack.timing import logic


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


# Two state nodes: wu_wchb_buf

def test_two_node_model_keeps_a_state_for_each_node(root):
    model = logic.load(root / "cells/wu_wchb_buf/function.toml", "wu_wchb_buf")
    assert model.nodes == ["IQ0", "IQ1"] and model.rows == [] and len(model.tables) == 2
    assert model.start() == ((0, 0, 0, 0), (0, 0))
    assert model.next_state((1, 0, 1, 1), (0, 0)) == (1, 0)
    assert model.next_state((0, 0, 1, 1), (1, 0)) == (1, 0), "R0 holds while RACK_B is high"
    assert model.next_state((1, 1, 1, 0), (1, 1)) == (0, 0), "RESET_B low clears both rails"
    assert model.levels((1, 0, 1, 1), (1, 0)) == {"R0": 1, "R1": 0, "LACK_B": 0}
    assert model.next_state((1, 0, 1, 1), None) is None, "an unknown state stays unknown where a node holds"


def test_two_node_arcs_include_the_reset(root):
    model = logic.load(root / "cells/wu_wchb_buf/function.toml", "wu_wchb_buf")
    arcs = model.arcs()
    pairs = {(arc.pin, arc.output, arc.input_rises, arc.output_rises) for arc in arcs}
    print(f"{len(arcs)} arcs over {len(model.reachable())} stable states, {len(pairs)} kinds")
    assert ("RESET_B", "R0", False, False) in pairs and ("RESET_B", "LACK_B", False, True) in pairs
    assert ("RESET_B", "R1", True, True) in pairs, "RESET_B rising sets R1 when L1 and RACK_B are high"
    assert not any(arc.pin == "L0" and arc.output == "R1" for arc in arcs)
    assert all(arc.unate == "negative_unate" for arc in arcs if arc.output == "LACK_B")
    assert all(arc.unate == "positive_unate" for arc in arcs if arc.output != "LACK_B")
    rise = [arc for arc in arcs if (arc.pin, arc.output, arc.input_rises) == ("RESET_B", "R0", True)]
    assert {(arc.vector[0], arc.vector[2]) for arc in rise} == {(1, 1)}


def test_single_node_model_keeps_its_old_form(root):
    model = logic.load(root / "cells/wu_c2_1/function.toml", "wu_c2_1")
    assert model.node == "IQ" and model.nodes == ["IQ"] and model.rows == model.tables[0]
    assert model.start() == ((0, 0), 0)


@pytest.mark.parametrize("nodes, tables, message", [
    (("P", "Q"), (["L L : - : L"],), "each state node needs its own state table"),
    (("P", "P"), (["L L : - : L"], ["L L : - : L"]), "must differ"),
    (("P", "A"), (["L L : - : L"], ["L L : - : L"]), "must differ"),
    (("P", "Q"), (["L L : - : L"], []), "needs a state table"),
    (("P", "Q"), (["L L : - : L"], ["L L : - : X"]), "unknown entry"),
])
def test_garbled_two_node_model_fails(nodes, tables, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.Model("pair", ["A", "B"], {"Y": "P", "Z": "Q"}, nodes, tables)


def test_two_node_function_file_without_a_node_fails(tmp_path):
    (tmp_path / "bad.toml").write_text('inputs = ["A"]\n[outputs]\nY = "P"\n[[state]]\ntable = ["L : - : L"]\n')
    with pytest.raises(logic.LogicError, match="needs inputs and outputs"):
        logic.load(tmp_path / "bad.toml", "c")


# Dual-rail code on wu_wchb_buf's inputs

def test_dual_rail_code_keeps_both_rails_from_rising_together(root, tmp_path):
    text = (root / "cells/wu_wchb_buf/function.toml").read_text()
    model = logic.load(root / "cells/wu_wchb_buf/function.toml", "wu_wchb_buf")
    (tmp_path / "free.toml").write_text(text.replace('legal = "!(L0 & L1)"', ""))
    free = logic.load(tmp_path / "free.toml", "free")
    assert model.legal == "!(L0 & L1)"
    assert all(not (vector[0] and vector[1]) for vector, _ in model.reachable())
    assert all(not (path[0] and path[1]) for path in (step for steps in model.reachable().values() for step in steps))
    for arc in model.arcs():
        index = model.inputs.index(arc.pin)
        after = tuple(1 - level if i == index else level for i, level in enumerate(arc.vector))
        assert not (after[0] and after[1]), f"{arc} drives both rails high"
    print(f"{len(model.reachable())} states and {len(model.arcs())} arcs with the code, "
          f"{len(free.reachable())} and {len(free.arcs())} without")
    assert len(model.arcs()) < len(free.arcs())
    assert ((1, 1, 1, 1), (1, 1)) in free.reachable() and ((1, 1, 1, 1), (1, 1)) not in model.reachable()
    assert (1, 1, 0, 0) not in model.vectors() and len(model.vectors()) == 12


@pytest.mark.parametrize("legal, message", [
    ("!(A & C)", "not inputs"),
    ("A & !A", "no input vector is legal"),
    ("A &", "cannot read"),
    ("A", "all inputs low is not a legal vector"),
])
def test_bad_legal_function_fails(legal, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.Model("c", ["A", "B"], {"Y": "IQ"}, "IQ", ["L L : - : L", "H H : - : H", "L H : - : N",
                                                        "H L : - : N"], legal).reachable()


def test_legal_that_is_not_text_fails(tmp_path):
    (tmp_path / "bad.toml").write_text('inputs = ["A"]\nlegal = 1\n[outputs]\nY = "A"\n')
    with pytest.raises(logic.LogicError, match="must be a function"):
        logic.load(tmp_path / "bad.toml", "c")


# Single-track rails

def converter(root):
    return logic.load(root / "cells/wu_srst/function.toml", "wu_srst")


def test_converter_sends_the_rail_of_its_data_and_stops(root):
    model = converter(root)
    index = {pin: number for number, pin in enumerate(model.inputs)}
    for data, rail in ((0, "R0"), (1, "R1")):
        vector, state = model.settle((data, 0, 1, 0, 0), 0)
        vector, state = model.settle(tuple(1 if pin == "REQ" else level for pin, level in zip(model.inputs, vector)),
                                     state)
        print(f"D={data}: {dict(zip(model.inputs, vector))}, flag {state}")
        assert vector[index[rail]] == 1 and sum(vector[index[name]] for name in ("R0", "R1")) == 1
        assert state == 1 and model.driven(vector, state)[rail] is None


def test_only_a_rail_that_the_cell_leaves_to_its_keeper_may_be_pulled_low(root):
    model = converter(root)
    rails = [model.inputs.index(rail) for rail in model.rails]
    for (vector, state) in model.reachable():
        driven = model.driven(vector, state)
        moved = {model.inputs[index] for index, _ in model.moves(vector, state)}
        for rail, position in zip(model.rails, rails):
            pulled = vector[position] == 1 and driven[rail] is None
            assert (rail in moved) == pulled, f"{rail} from {vector}, {state}"


def test_reset_clears_the_rails_forgets_the_token_and_holds_ack_low(root):
    model = converter(root)
    for (vector, state) in model.reachable():
        levels = dict(zip(model.inputs, vector))
        if not levels["RESET_B"]:
            assert levels["R0"] == levels["R1"] == 0 and state == 0 and model.levels(vector, state)["ACK"] == 0


def test_arcs_of_the_converter_reach_its_rails_and_ack(root):
    arcs = {(arc.pin, arc.input_rises, arc.output, arc.output_rises) for arc in converter(root).arcs()}
    print(sorted(arcs))
    assert {("REQ", True, "R0", True), ("REQ", True, "R1", True), ("R0", False, "ACK", True),
            ("R1", False, "ACK", True), ("REQ", False, "ACK", False), ("RESET_B", False, "R0", False)} <= arcs
    assert not any(arc[0] in ("R0", "R1") and arc[1] for arc in arcs), "nothing outside drives a rail high"


@pytest.mark.parametrize("rails, internal, message", [
    ({"Q": {"function": "A", "three_state": "A"}}, {}, "rail Q must also be an input"),
    ({"R": {"function": "A"}}, {}, "needs a function and a three_state"),
    ({"R": {"function": "A", "three_state": "S"}}, {}, "reads S"),
    ({"R": {"function": "A", "three_state": "S"}}, {"S": "Z"}, "internal pin S reads Z"),
    ({}, {"A": "R"}, "internal pins must differ"),
])
def test_garbled_rails_fail(rails, internal, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.Model("rail", ["A", "R"], {"Y": "A"}, rails=rails, internal=internal)


def test_rails_that_never_settle_fail():
    # The cell drives its own rail to the inverse of itself, so no level holds
    model = logic.Model("ring", ["A", "R"], {"Y": "A"}, rails={"R": {"function": "!R", "three_state": "0"}})
    with pytest.raises(logic.LogicError, match="do not settle"):
        model.settle((1, 0), None)
