# Characteriser: choice of side state, bad ngspice output, and checks against second simulations

import json
from pathlib import Path

import pytest

from wutrack import characterise, logic, spice
from wutrack.characterise import Bench, CharacteriseError, Corner, Quiet, Unsettled, slowest

TT = Corner("tt", "tt", 1.2, 25)
INVERTER = logic.Model("cinv", ["A"], {"Y": "!A"})


def test_slowest_side_state_either_order():
    slow = ([[3.0, 1.0]], [[30.0, 10.0]])
    fast = ([[2.0, 4.0]], [[20.0, 40.0]])
    for candidates, first in (([slow, fast], 0), ([fast, slow], 1)):
        delays, transitions, picked = slowest(candidates)
        assert delays == [[3.0, 4.0]]
        assert transitions == [[30.0, 40.0]], "the transition must come with its own side state's delay"
        assert picked == [[first, 1 - first]]


def test_slowest_needs_a_candidate():
    with pytest.raises(CharacteriseError):
        slowest([])


def bench(tmp_path):
    netlist = tmp_path / "cinv.spice"
    netlist.write_text(".subckt cinv Y A VDD VSS\n.ends\n")
    made = Bench("cinv", netlist, INVERTER, TT, [0.02, 0.1], [0.001, 0.01])
    made.deck()
    return made


def fake_output(made, quiet_pin=3e-15, **changes):
    """Settled values for every measurement of a bench at its grid points, with some changed by name."""
    lines = [f"leak_{number} = -1e-10" for number in range(len(made.states))]
    for copy, item in enumerate(made.copies):
        for i, j in made.points:
            if isinstance(item, Quiet):
                lines.append(f"pin_{copy}_{i}_{j} = {changes.get(f'pin_{copy}_{i}_{j}', quiet_pin)}")
                continue
            values = {f"{name}_{copy}_{i}_{j}": value for name, value in
                      (("chg", -1e-15), ("pin", 3e-15), ("before", -1e-10), ("after", -1e-10))}
            for number, arc in zip(made.numbers[copy], item.arcs):
                begin, end = (0.0, 1.2) if arc.output_rises else (1.2, 0.0)
                values |= {f"{name}_{number}_{i}_{j}": value for name, value in
                           (("dly", 2e-11), ("slw", 3e-11), ("first", begin), ("final", end))}
            lines += [f"{name} = {changes.get(name, value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_complete_output_gives_tables(tmp_path):
    made = bench(tmp_path)
    tables = made.collect(fake_output(made))
    assert len(tables["arcs"]) == 2
    assert tables["arcs"][0]["delay"][0][0] == pytest.approx(0.02)
    assert tables["capacitance"]["A"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    assert len(tables["leakage"]) == 2 and tables["leakage"][0]["value"] == pytest.approx(120)


def test_truncated_output_fails(tmp_path):
    made = bench(tmp_path)
    text = fake_output(made)
    with pytest.raises(spice.SpiceError, match="no value for"):
        made.collect(text[: len(text) // 2])


def test_garbled_value_fails(tmp_path):
    made = bench(tmp_path)
    text = fake_output(made).replace("dly_1_1_0 = 2e-11", "dly_1_1_0 = 2e-1x1")
    with pytest.raises(spice.SpiceError, match="dly_1_1_0"):
        made.collect(text)


def test_missing_measurement_fails(tmp_path):
    made = bench(tmp_path)
    text = "\n".join(line for line in fake_output(made).splitlines() if not line.startswith("leak_1 "))
    with pytest.raises(spice.SpiceError, match="leak_1"):
        made.collect(text)


def test_unsettled_output_fails(tmp_path):
    made = bench(tmp_path)
    arc = made.copies[0].arcs[0]
    end = 0.9 if arc.output_rises else 0.3
    with pytest.raises(Unsettled, match="final sample"):
        made.collect(fake_output(made, **{"final_0_1_1": end}))


def test_delay_before_the_input_edge_begins_fails(tmp_path):
    made = bench(tmp_path)
    ramp = made.times(made.slews[0], made.loads[0])[1]
    with pytest.raises(CharacteriseError, match="delay of"):
        made.collect(fake_output(made, **{"dly_0_0_0": -ramp / 2 - 1e-13}))


def test_output_crossing_before_the_input_mid_point_is_kept(tmp_path):
    made = bench(tmp_path)
    ramp = made.times(made.slews[0], made.loads[0])[1]
    result = made.collect(fake_output(made, **{"dly_0_0_0": -ramp / 2 + 1e-13}))
    print(f"ramp {ramp:.3e} s, first delay kept")
    assert result["arcs"]


def test_failed_run_writes_no_table(tmp_path):
    netlist = tmp_path / "cinv.spice"
    netlist.write_text(".subckt cinv Y A VDD VSS\nx1 Y A VDD VDD no_such_model w=1u l=1u\n.ends\n")
    target = tmp_path / "out" / "cinv.json"
    target.parent.mkdir()
    target.write_text("{}")
    outcome = characterise._session(("cinv", netlist, INVERTER, TT, [0.02], [0.001], tmp_path / "run"))
    problem = characterise.finish(target, ("cinv", INVERTER, TT, [0.02], [0.001], 1.0), [outcome])
    print(problem)
    assert problem and not target.exists()


def test_corners_come_from_the_locked_limits(root):
    found = {corner.name: corner for corner in characterise.corners(root / "signoff/wutrack.limits.toml")}
    assert found["ss"] == Corner("ss", "ss", 1.08, 125)
    with pytest.raises(CharacteriseError):
        characterise.corners(root / "signoff/pending")


def inverter_result(root):
    path = root / "build/kitref/char/tt/sg13g2_inv_1.json"
    return json.loads(path.read_text())


SECOND_DELAY = """second simulation of sg13g2_inv_1 delay
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 {end_rise:.6e} 1.2 5n 1.2 {start_fall:.6e} 1.2 {end_fall:.6e} 0)
x1 y a vdd 0 sg13g2_inv_1
cload y 0 {load}p
.tran 1p 10n 0 10p
.control
run
meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.endc
.end
"""


def test_inverter_delay_matches_a_second_simulation(root, tmp_path):
    # A plain deck of its own, with one ramp each way; a factor of 2 or a swapped edge would show here
    result = inverter_result(root)
    slew, load = result["grid"]["slew"][1], result["grid"]["load"][3]
    ramp = slew / 0.6 * 1e-9
    deck = SECOND_DELAY.format(netlist=(root / "build/extracted/sg13g2_inv_1.spice").resolve(),
                               end_rise=1e-9 + ramp, start_fall=5e-9, end_fall=5e-9 + ramp, load=load)
    second = spice.measurements(spice.run(deck, tmp_path / "second"), ["rise", "fall"])
    tables = {arc["output_rises"]: arc["delay"][1][3] for arc in result["arcs"]}
    print(f"slew {slew} ns, load {load} pF: tables {tables}, second simulation {second}")
    assert abs(tables[True] - tables[False]) > 0.03 * tables[True], "the edges must differ for this test to bite"
    assert tables[True] == pytest.approx(second["rise"] * 1e9, rel=0.02)
    assert tables[False] == pytest.approx(second["fall"] * 1e9, rel=0.02)


SECOND_CAPACITANCE = """second simulation of sg13g2_inv_1 input capacitance
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vin a 0 dc 0 ac 1
x1 y a vdd 0 sg13g2_inv_1
.control
let total = 0
let count = 0
foreach bias 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vin dc = $bias
  ac lin 1 10meg 10meg
  let total = total + abs(imag(i(vin))) / (2 * 3.14159265 * 10e6)
  let count = count + 1
end
let mean = total / count
echo "capacitance = $&mean"
.endc
.end
"""


def test_inverter_capacitance_matches_a_small_signal_average(root, tmp_path):
    # The small-signal capacitance averaged over the swing is charge over swing when the output
    # follows the input slowly; the transient figure carries some Miller charge on top
    result = inverter_result(root)
    deck = SECOND_CAPACITANCE.format(netlist=(root / "build/extracted/sg13g2_inv_1.spice").resolve())
    second = spice.measurements(spice.run(deck, tmp_path / "second"), ["capacitance"])["capacitance"] * 1e12
    figure = result["capacitance"]["A"]
    mean = (figure["rise"] + figure["fall"]) / 2
    print(f"charge over swing {mean:.5f} pF, small-signal mean {second:.5f} pF")
    assert mean == pytest.approx(second, rel=0.3)


ASYMMETRIC = logic.Model("acel", ["A", "B"], {"Y": "IQ"}, "IQ", ["H H : - : H", "- L : - : L", "L H : - : N"])


def test_an_edge_that_moves_no_output_still_gives_a_capacitance(tmp_path):
    netlist = tmp_path / "acel.spice"
    netlist.write_text(".subckt acel Y A B VDD VSS\n.ends\n")
    made = Bench("acel", netlist, ASYMMETRIC, TT, [0.02, 0.1], [0.001, 0.01])
    made.deck()
    assert [(quiet.pin, quiet.input_rises) for quiet in made.quiet] == [("A", False)]
    quiet = made.quiet[0]
    assert quiet.vector[0] == 1, "A can fall only from a state with A high"
    changes = {f"pin_{len(made.edges)}_1_1": -6e-15}
    lines = fake_output(made, quiet_pin=-1e-15, **changes).splitlines()
    tables = made.collect("\n".join(lines) + "\n")
    assert tables["capacitance"]["A"]["fall"] == pytest.approx(6e-15 / 1.2 * 1e12)
    assert tables["capacitance"]["A"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    with pytest.raises(spice.SpiceError, match="pin_"):
        made.collect("\n".join(line for line in lines if not line.startswith(f"pin_{len(made.edges)}_")))


def test_kit_build_is_read_from_the_datasheets_table(root, tmp_path):
    build = characterise.kit_build(root / "kitbuild/datasheets.toml", "kitbuild_ac2")
    assert build["parts"] == ["sg13g2_o21ai_1", "sg13g2_inv_1"]
    with pytest.raises(CharacteriseError, match="no kit build"):
        characterise.kit_build(root / "kitbuild/datasheets.toml", "nokit_build")
    (tmp_path / "bad.toml").write_text("[build.x\n")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.kit_build(tmp_path / "bad.toml", "x")


# Several outputs and two state nodes: wu_wchb_buf's function on an empty netlist

WCHB = logic.load(Path(__file__).resolve().parent.parent / "cells/wu_wchb_buf/function.toml", "wu_wchb_buf")


def wchb_bench(tmp_path):
    netlist = tmp_path / "wu_wchb_buf.spice"
    netlist.write_text(".subckt wu_wchb_buf LACK_B R0 R1 L0 L1 RACK_B RESET_B VDD VSS\n.ends\n")
    made = Bench("wu_wchb_buf", netlist, WCHB, TT, [0.02, 0.1], [0.001, 0.01])
    made.deck()
    return made


def numbered(made, pin, output, input_rises, output_rises):
    """(copy, measurement number, arc) of every side state of one arc."""
    return [(copy, number, arc) for copy, edge in enumerate(made.edges)
            for number, arc in zip(made.numbers[copy], edge.arcs)
            if (arc.pin, arc.output, arc.input_rises, arc.output_rises) == (pin, output, input_rises, output_rises)]


def test_one_copy_measures_every_output_that_its_edge_moves(tmp_path):
    made = wchb_bench(tmp_path)
    deck = made.deck()
    driving = {(arc.pin, arc.input_rises, arc.vector, arc.state) for arc in made.arcs}
    print(f"{len(made.arcs)} arcs on {len(made.edges)} copies")
    assert len(made.edges) == len(driving) < len(made.arcs)
    assert sorted(number for numbers in made.numbers for number in numbers) == list(range(len(made.arcs)))
    both = [copy for copy, edge in enumerate(made.edges) if {arc.output for arc in edge.arcs} == {"R0", "LACK_B"}]
    assert both, "L0 rising from an empty buffer moves R0 and LACK_B"
    copy = both[0]
    assert deck.count(f" x{copy} ") + deck.count(f"\nx{copy} ") == 1
    for number, arc in zip(made.numbers[copy], made.edges[copy].arcs):
        assert f"meas tran dly_{number} trig v({arc.pin.lower()}_{copy})" in deck
        assert f"targ v({arc.output.lower()}_{copy})" in deck
    assert all(f"c{copy}_{output} " in deck for output in ("R0", "R1", "LACK_B"))


def test_tables_hold_every_arc_with_reset_and_two_node_side_states(tmp_path):
    made = wchb_bench(tmp_path)
    tables = made.collect(fake_output(made))
    keys = {(arc["pin"], arc["output"], arc["input_rises"], arc["output_rises"]) for arc in tables["arcs"]}
    assert keys == {(arc.pin, arc.output, arc.input_rises, arc.output_rises) for arc in made.arcs}
    assert {("RESET_B", "R0", False, False), ("RESET_B", "R0", True, True), ("RESET_B", "R1", False, False),
            ("RESET_B", "LACK_B", False, True), ("RESET_B", "LACK_B", True, False)} <= keys
    senses = {(arc["pin"], arc["output"]): arc["sense"] for arc in tables["arcs"]}
    assert senses[("RESET_B", "R0")] == "positive_unate" and senses[("L0", "LACK_B")] == "negative_unate"
    states = [side["state"] for arc in tables["arcs"] for side in arc["sides"]]
    assert all(isinstance(state, tuple) and len(state) == 2 for state in states)
    assert len(tables["leakage"]) == len(WCHB.reachable())
    assert set(tables["capacitance"]) == {"L0", "L1", "RACK_B", "RESET_B"}
    print(f"{len(tables['arcs'])} arcs from {len(states)} side states")
    json.loads(json.dumps(tables))


@pytest.mark.parametrize("slower_first", [True, False])
def test_slowest_two_node_side_state_is_taken_in_either_order(tmp_path, slower_first):
    made = wchb_bench(tmp_path)
    sides = numbered(made, "RESET_B", "LACK_B", False, True)
    (_, first, first_arc), (_, second, second_arc) = sides[0], sides[1]
    assert first_arc.state != second_arc.state
    slow, fast = (first, second) if slower_first else (second, first)
    slow_arc = first_arc if slower_first else second_arc
    changes = {f"dly_{slow}_1_1": 9e-11, f"dly_{fast}_1_1": 6e-11, f"slw_{slow}_1_1": 7e-11}
    tables = made.collect(fake_output(made, **changes))
    arc, = [arc for arc in tables["arcs"] if (arc["pin"], arc["output"], arc["output_rises"]) ==
            ("RESET_B", "LACK_B", True)]
    picked = arc["sides"][arc["picked"][1][1]]
    print(f"picked {picked} of {len(arc['sides'])} side states")
    assert arc["delay"][1][1] == pytest.approx(0.09) and arc["transition"][1][1] == pytest.approx(0.07)
    assert (tuple(picked["vector"]), picked["state"]) == (slow_arc.vector, slow_arc.state)
    assert arc["delay"][0][0] == pytest.approx(0.02)


def test_energy_of_an_edge_is_split_over_the_outputs_it_moves(tmp_path):
    made = wchb_bench(tmp_path)
    copy = next(copy for copy, edge in enumerate(made.edges) if {arc.output for arc in edge.arcs} == {"R0", "LACK_B"})
    edge = made.edges[copy]
    # Make this copy the slowest side state of both its arcs, so that the tables carry its energy
    changes = {f"dly_{number}_1_1": 5e-10 for number in made.numbers[copy]}
    changes[f"chg_{copy}_1_1"] = -40e-15
    tables = made.collect(fake_output(made, **changes))
    load, vdd = made.loads[1], 1.2
    settle, ramp, start, stop = made.times(made.slews[1], load)
    leak = -1e-10 * (stop - start)
    stored = load * 1e-12 * vdd * vdd
    share = (-(-40e-15 - leak) * vdd - stored) / 2 * 1e12
    for arc in edge.arcs:
        table, = [item for item in tables["arcs"] if (item["pin"], item["output"], item["output_rises"]) ==
                  (arc.pin, arc.output, arc.output_rises)]
        print(f"{arc.pin} to {arc.output}: {table['energy'][1][1]:.5f} pJ")
        assert table["energy"][1][1] == pytest.approx(share)


def test_second_output_of_an_edge_must_be_measured_and_settled(tmp_path):
    made = wchb_bench(tmp_path)
    copy = next(copy for copy, edge in enumerate(made.edges) if len(edge.arcs) == 2)
    number, arc = made.numbers[copy][1], made.edges[copy].arcs[1]
    text = fake_output(made)
    with pytest.raises(spice.SpiceError, match=f"dly_{number}_0_1"):
        made.collect("\n".join(line for line in text.splitlines() if not line.startswith(f"dly_{number}_0_1 ")))
    with pytest.raises(Unsettled, match=f"to {arc.output} from"):
        made.collect(fake_output(made, **{f"final_{number}_1_0": 0.6}))


def test_many_copies_are_split_into_sessions_by_path_length(tmp_path):
    made = wchb_bench(tmp_path)
    shares = characterise.sessions(made.copies)
    sizes = [len(share) for share in shares]
    lengths = [[len(item.path) for item in share] for share in shares]
    print(f"{len(made.copies)} copies in sessions of {sizes}, paths {lengths}")
    assert max(sizes) <= characterise.SESSION_COPIES and sum(sizes) == len(made.copies)
    assert all(max(first) <= min(second) for first, second in zip(lengths, lengths[1:]))
    few = made.copies[:characterise.SESSION_COPIES]
    assert characterise.sessions(few) == [few], "a cell of few copies keeps one session in its own order"
    netlist = tmp_path / "wu_wchb_buf.spice"
    short = Bench("wu_wchb_buf", netlist, WCHB, TT, [0.02, 0.1], [0.001, 0.01], share=shares[0], leakage=False)
    assert short.presets == max(lengths[0]) - 1 < made.presets
    assert short.states == [] and "source leakage.sp" not in short.deck()


@pytest.mark.parametrize("later_is_slower", [True, False])
def test_sessions_combine_to_the_whole_cell_with_the_slowest_side_state(tmp_path, later_is_slower):
    made = wchb_bench(tmp_path)
    netlist = tmp_path / "wu_wchb_buf.spice"
    shares = characterise.sessions(made.copies)
    benches = [Bench("wu_wchb_buf", netlist, WCHB, TT, [0.02, 0.1], [0.001, 0.01], share=share, leakage=number == 0)
               for number, share in enumerate(shares)]

    # Give one of the two side states of RESET_B rising to R0, which lie in different sessions, a slower delay
    def where(bench):
        return [(number, arc) for copy, edge in enumerate(bench.edges)
                for number, arc in zip(bench.numbers[copy], edge.arcs)
                if (arc.pin, arc.output, arc.input_rises) == ("RESET_B", "R0", True)]
    found = [(bench, number, arc) for bench in benches for number, arc in where(bench)]
    sessions_of = {id(bench) for bench, _, _ in found}
    assert len(sessions_of) == 2, "the two side states must lie in different sessions for this test"
    (first_bench, first, first_arc), (second_bench, second, second_arc) = found
    slow, fast = (second_arc, first_arc) if later_is_slower else (first_arc, second_arc)
    changes = {id(first_bench): {f"dly_{first}_0_1": 8e-11 if slow is first_arc else 5e-11},
               id(second_bench): {f"dly_{second}_0_1": 8e-11 if slow is second_arc else 5e-11}}
    parts = [bench.measure(fake_output(bench, **changes.get(id(bench), {}))) for bench in benches]
    whole_changes = {}
    for bench, number, arc in found:
        whole_number = [n for copy, edge in enumerate(made.edges) for n, a in zip(made.numbers[copy], edge.arcs)
                        if a == arc][0]
        whole_changes[f"dly_{whole_number}_0_1"] = 8e-11 if arc is slow else 5e-11
    combined = characterise.combine(parts, "wu_wchb_buf")
    whole = made.collect(fake_output(made, **whole_changes))
    for mine, theirs in zip(combined["arcs"], whole["arcs"]):
        assert (mine["pin"], mine["output"], mine["output_rises"]) == (theirs["pin"], theirs["output"],
                                                                       theirs["output_rises"])
        assert mine["delay"] == theirs["delay"] and mine["energy"] == theirs["energy"]
        assert sorted(map(str, mine["sides"])) == sorted(map(str, theirs["sides"]))
    arc, = [arc for arc in combined["arcs"]
            if (arc["pin"], arc["output"], arc["output_rises"]) == ("RESET_B", "R0", True)]
    picked = arc["sides"][arc["picked"][0][1]]
    print(f"picked {picked} at 8e-11 s")
    assert arc["delay"][0][1] == pytest.approx(0.08) and picked["state"] == slow.state
    assert tuple(picked["vector"]) == slow.vector
    assert combined["capacitance"] == whole["capacitance"] and combined["leakage"] == whole["leakage"]


def test_unsettled_copies_alone_run_again_with_longer_holds(tmp_path):
    made = wchb_bench(tmp_path)
    copy = next(copy for copy, edge in enumerate(made.edges) if len(edge.arcs) == 2)
    number, arc = made.numbers[copy][1], made.edges[copy].arcs[1]
    late = 0.9 if arc.output_rises else 0.3
    output = fake_output(made, **{f"final_{number}_1_0": late})
    assert made.unsettled(made.values(output)) == {(copy, (1, 0))}
    with pytest.raises(Unsettled):
        made.measure(output)

    # Run that copy again at that point alone; its values and hold replace the first run's there
    again = Bench("wu_wchb_buf", made.netlist_path, WCHB, TT, [0.02, 0.1], [0.001, 0.01], scale=2,
                  share=[made.copies[copy]], leakage=False, points=[(1, 0)])
    deck = again.deck()
    assert deck.count("\ntran ") == 1 and deck.count("\nx") == 1 and "source leakage.sp" not in deck
    assert again.times(0.1, 0.001)[0] == 2 * made.times(0.1, 0.001)[0]
    text = fake_output(again, **{f"dly_{again.numbers[0][1]}_1_0": 7e-11, "chg_0_1_0": -20e-15})
    assert again.unsettled(again.values(text)) == set()
    tables = characterise.combine([made.measure(output, [(again, text)])], "wu_wchb_buf")
    table, = [item for item in tables["arcs"] if (item["pin"], item["output"], item["input_rises"],
                                                  item["output_rises"]) == (arc.pin, arc.output, arc.input_rises,
                                                                            arc.output_rises)]
    print(f"{arc.pin} to {arc.output} at 1,0: {table['delay'][1][0]} ns after the retry")
    assert table["delay"][1][0] == pytest.approx(0.07)
    settle, ramp, start, stop = again.times(0.1, 0.001)
    leak = -1e-10 * (stop - start)
    stored = sum(0.001e-12 * 1.44 for item in made.edges[copy].arcs if item.output_rises)
    assert table["energy"][1][0] == pytest.approx((-(-20e-15 - leak) * 1.2 - stored) / 2 * 1e12)


def test_a_copy_whose_measurement_found_no_crossing_is_run_again(tmp_path):
    made = wchb_bench(tmp_path)
    number = made.numbers[3][0]
    text = "\n".join(line for line in fake_output(made).splitlines() if not line.startswith(f"slw_{number}_0_1 "))
    # Add the lines that ngspice prints under each measurement's own name, once a run
    text = "dly_0 = 2.1e-11 targ= 3.1e-09 trig= 3.0e-09\n" * 2 + text
    values, lacking = made.found(text)
    assert lacking == {(3, (0, 1))}
    with pytest.raises(spice.SpiceError, match=f"slw_{number}_0_1"):
        made.measure(text)
    with pytest.raises(spice.SpiceError, match="leak_2"):
        made.found(text.replace("leak_2 = ", "leak_two = "))


@pytest.mark.parametrize("problem, kept", [
    ("Error: measure  slw_3  trig(TARG) : out of interval\nError: &slw_3: no such variable.\n"
     " meas tran slw_3 trig v(r0_2) val=0.24 rise=1 td=1e-09 targ v(r0_2) val=0.96 rise=1 td=1e-09 failed!", True),
    ("Error: measure  slw_3  trig(TARG) : out of interval\ndoAnalyses: TRAN:  Timestep too small", False),
    ("Error: unknown subckt: x0 l0_0 wu_wchb_buf", False),
])
def test_only_measurements_without_a_crossing_let_a_run_go_on(tmp_path, monkeypatch, problem, kept):
    def run(deck, folder, process_kit=None):
        (Path(folder) / "ngspice.out").write_text(f"dly_0_0_0 = 1e-11\n{problem}\n")
        raise spice.SpiceError(f"ngspice reported a problem on {folder}/deck.sp: Error")

    monkeypatch.setattr(spice, "run", run)
    (tmp_path / "run").mkdir()
    if kept:
        assert characterise.output("deck", tmp_path / "run").startswith("dly_0_0_0 = 1e-11")
    else:
        with pytest.raises(spice.SpiceError):
            characterise.output("deck", tmp_path / "run")


def test_quickest_presets_change_inputs_together_only_where_no_order_decides(root):
    model = logic.load(root / "cells/wu_c2_1/function.toml", "wu_c2_1")
    paths = characterise.quickest(model)
    assert set(paths) == set(model.reachable())
    assert paths[((1, 1), 1)] == [(0, 0), (1, 1)], "both inputs rise together: either order sets Y"
    assert len(paths[((0, 1), 1)]) == 3
    for path in paths.values():
        for before, after in zip(path, path[1:]):
            assert not (before in ((1, 0), (0, 1)) and after == tuple(1 - level for level in before)), \
                "swapping A and B while they differ is a race"


def test_quickest_presets_of_the_wchb_buffer_reach_each_state(tmp_path):
    paths = characterise.quickest(WCHB)
    single = WCHB.reachable()
    assert set(paths) == set(single)
    print(f"longest preset {max(map(len, paths.values()))} vectors, one input at a time "
          f"{max(map(len, single.values()))}")
    assert max(map(len, paths.values())) < max(map(len, single.values()))
    for (vector, state), path in paths.items():
        level = WCHB.start()[1]
        for step in path[1:]:
            level = WCHB.next_state(step, level)
        assert (path[-1], level) == (vector, state)
    plan = characterise.plan("wu_wchb_buf", wchb_bench(tmp_path).netlist_path, WCHB, TT, [0.02, 0.1],
                             [0.001, 0.01], tmp_path / "runs")
    assert len(plan) > 1 and [leakage for _, _, leakage in plan] == [True] + [False] * (len(plan) - 1)
    assert all(item.path == paths[(item.vector, item.state)] for _, share, _ in plan for item in share)
