# Characteriser: decks, reading, side states, retries and second simulations

import json
from dataclasses import replace
from pathlib import Path

import pytest

from wutrack import spice
from wutrack.timing import characterise, deck as decks, liberty, logic, session, tables
from wutrack.timing.deck import (HOLD_POINTS, LARGEST_STEP, OPTIONS, TRANSITION_POINTS, CharacteriseError, Cell,
                                 Deck, Edge, Quiet, copies, hold, leakage_deck, subcircuit_ports)

ROOT = Path(__file__).resolve().parent.parent
TT = spice.Corner("tt", "tt", 1.2, 25)
LEAK = -1e-10
INVERTER = logic.Model("cinv", ["A"], {"Y": "!A"})
ASYMMETRIC = logic.Model("acel", ["A", "B"], {"Y": "IQ"}, "IQ", ["H H : - : H", "- L : - : L", "L H : - : N"])
WCHB = logic.load(ROOT / "cells/wu_wchb_buf/function.toml", "wu_wchb_buf")
SRST = logic.load(ROOT / "cells/wu_srst/function.toml", "wu_srst")
PORTS = {"cinv": "Y A VDD VSS", "acel": "Y A B VDD VSS", "wu_wchb_buf": "LACK_B R0 R1 L0 L1 RACK_B RESET_B VDD VSS",
         "wu_srst": "ACK D R0 R1 REQ RESET_B VDD VSS"}


def make_cell(tmp_path, model, loads=(0.001, 0.01)):
    netlist = tmp_path / f"{model.name}.spice"
    netlist.write_text(f".subckt {model.name} {PORTS[model.name]}\n.ends\n")
    rail_loads = (0.0034, 0.0214) if model.rails else ()
    return Cell(model.name, netlist, model, TT, (0.02, 0.1), tuple(loads), 1.0, loads[0], rail_loads=rail_loads)


def every_point(cell):
    return [(i, j) for i in range(len(cell.slews)) for j in range(len(cell.loads))]


def make_deck(tmp_path, model, presets=True, points=None, items=None, scale=1):
    cell = make_cell(tmp_path, model)
    return Deck(cell, items or copies(model), points or every_point(cell), presets, scale)


def fake_output(deck, **changes):
    """Settled values for every measurement of a deck, with some changed by name."""
    vdd = deck.corner.vdd
    lines = []
    for number, copy in enumerate(deck.copies):
        for i, j in deck.points:
            if isinstance(copy, Quiet):
                values = {f"pin_{number}_{i}_{j}": 3e-15}
            else:
                values = {f"{name}_{number}_{i}_{j}": value for name, value in
                          (("chg", -1e-15), ("pin", 3e-15), ("before", LEAK), ("after", LEAK))}
                for label, arc in zip(deck.numbers[number], copy.arcs):
                    begin, end = (0.0, vdd) if arc.output_rises else (vdd, 0.0)
                    values |= {f"{name}_{label}_{i}_{j}": value for name, value in
                               (("dly", 2e-11), ("slw", 3e-11), ("first", begin), ("final", end))}
            lines += [f"{name} = {changes.get(name, value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def leaks(model):
    return {state: LEAK for state in model.reachable()}


# Decks

def test_one_copy_measures_every_output_that_its_edge_moves(tmp_path):
    deck = make_deck(tmp_path, WCHB)
    text = deck.text()
    arcs = WCHB.arcs()
    driving = {(arc.pin, arc.input_rises, arc.vector, arc.state) for arc in arcs}
    edges = [copy for copy in deck.copies if isinstance(copy, Edge)]
    print(f"{len(arcs)} arcs on {len(edges)} copies, {len(deck.copies) - len(edges)} quiet")
    assert len(edges) == len(driving) < len(arcs)
    assert sorted(number for numbers in deck.numbers for number in numbers) == list(range(len(arcs)))
    both = [number for number, copy in enumerate(deck.copies)
            if isinstance(copy, Edge) and {arc.output for arc in copy.arcs} == {"R0", "LACK_B"}]
    assert both, "L0 rising into an empty buffer moves R0 and LACK_B"
    number = both[0]
    assert text.count(f"\nx{number} ") == 1
    for label, arc in zip(deck.numbers[number], deck.copies[number].arcs):
        assert f"meas tran dly_{label} trig v({arc.pin.lower()}_{number})" in text
        assert f"targ v({arc.output.lower()}_{number})" in text
    assert all(f"c{number}_{output} " in text for output in ("R0", "R1", "LACK_B"))


def test_dual_rail_code_drives_no_vector_with_both_rails_high(tmp_path):
    deck = make_deck(tmp_path, WCHB)
    for copy in deck.copies:
        after = tables.end_state(WCHB, copy)[0] if isinstance(copy, Edge) else copy.vector
        assert all(not (vector[0] and vector[1]) for vector in (*copy.path, copy.vector, after)), copy


def test_started_deck_sets_outputs_and_has_no_preset(tmp_path):
    model_copies = copies(WCHB)
    deep = max(model_copies, key=lambda copy: len(copy.path))
    preset = make_deck(tmp_path, WCHB, True, [(1, 1)], [deep])
    started = make_deck(tmp_path, WCHB, False, [(1, 1)], [deep])
    levels = WCHB.levels(deep.vector, deep.state)
    assert ".ic " not in preset.text()
    for output, level in levels.items():
        assert f".ic v({output.lower()}_0)={level * 1.2:g}" in started.text()
    step, _, start, _, _ = preset.times(0.1, 0.01)
    assert start == pytest.approx(len(deep.path) * step) and started.times(0.1, 0.01)[2] < step
    print(f"preset edge at {start:.3e} s, started edge at {started.times(0.1, 0.01)[2]:.3e} s")


def test_largest_step_grows_with_the_hold_past_the_fine_load(tmp_path):
    deck = make_deck(tmp_path, INVERTER)
    fine, heavy = deck.cell.loads
    assert deck.largest_step(fine) == LARGEST_STEP
    assert deck.largest_step(heavy) == pytest.approx(hold(heavy) / HOLD_POINTS)
    assert hold(heavy) / HOLD_POINTS > LARGEST_STEP
    assert f"tran 1p {deck.times(0.1, heavy)[4]:.6e} 0 {hold(heavy) / HOLD_POINTS:.6e}" in deck.text()
    assert deck.text().count(f"\n{OPTIONS}\n") == 1


@pytest.mark.parametrize("share, limited", [(0.99, True), (1.01, False)])
def test_largest_step_keeps_points_in_the_fastest_transition(tmp_path, share, limited):
    # A pace just under the hold's step shortens it; just over leaves it
    cell = make_cell(tmp_path, INVERTER)
    heavy = cell.loads[1]
    pace = hold(heavy) / HOLD_POINTS * TRANSITION_POINTS / heavy * share
    deck = Deck(replace(cell, pace=pace), copies(INVERTER), [(0, 1)])
    expected = pace * heavy / TRANSITION_POINTS if limited else hold(heavy) / HOLD_POINTS
    assert deck.largest_step(heavy) == pytest.approx(expected)
    assert deck.largest_step(cell.loads[0]) == LARGEST_STEP
    slow = Deck(replace(cell, pace=1e-12), copies(INVERTER), [(0, 1)])
    assert slow.largest_step(heavy) == LARGEST_STEP, "never below the 10 ps floor"


def test_fastest_transition_is_the_least_at_its_own_point_in_either_order():
    for transitions in ([40e-12, 25e-12], [25e-12, 40e-12]):
        records = {(key, (0, 0)): {"arcs": [{"dly": 1e-11, "slw": slw}]} for key, slw in enumerate(transitions)}
        records |= {(key, (0, 1)): {"arcs": [{"dly": 1e-11, "slw": 3 * slw}]} for key, slw in enumerate(transitions)}
        assert tables.fastest(one_arc_copies(2), records, (0, 0)) == pytest.approx(25e-12)
        assert tables.fastest(one_arc_copies(2), records, (0, 1)) == pytest.approx(75e-12)
    with pytest.raises(CharacteriseError, match="not screened at point 0,2"):
        tables.fastest(one_arc_copies(2), records, (0, 2))
    records = {(0, (0, 0)): {"arcs": [{"dly": 1e-11, "slw": 0.0}]}}
    with pytest.raises(CharacteriseError, match="transition"):
        tables.fastest(one_arc_copies(1), records, (0, 0))
    with pytest.raises(CharacteriseError, match="no edge copy"):
        tables.fastest({}, {}, (0, 0))


@pytest.mark.parametrize("share, limited", [(0.99, True), (1.01, False)])
def test_light_load_step_keeps_points_in_the_fastest_transition(tmp_path, share, limited):
    # A transition at the least load just under eight 10 ps steps shortens the step there; just over leaves it
    cell = make_cell(tmp_path, INVERTER, loads=(0.001, 0.02, 0.05))
    cell = replace(cell, fine_load=0.02)
    least = TRANSITION_POINTS * LARGEST_STEP * share
    deck = Deck(replace(cell, fastest=((0.001, least), (0.05, 3 * least))), copies(INVERTER), [(0, 0)])
    assert deck.largest_step(0.001) == pytest.approx(least / TRANSITION_POINTS if limited else LARGEST_STEP)
    assert deck.largest_step(0.02) == LARGEST_STEP


def test_light_load_step_follows_the_line_through_both_screened_points(tmp_path):
    cell = replace(make_cell(tmp_path, INVERTER, loads=(0.001, 0.02, 0.05)), fine_load=0.02)
    for first, second in ((16e-12, 48e-12), (48e-12, 16e-12)):
        deck = Deck(replace(cell, fastest=((0.001, first), (0.05, second))), copies(INVERTER), [(0, 0)])
        on_line = first + (second - first) * (0.02 - 0.001) / (0.05 - 0.001)
        assert deck.largest_step(0.001) == pytest.approx(first / TRANSITION_POINTS)
        assert deck.largest_step(0.02) == pytest.approx(on_line / TRANSITION_POINTS)
        assert deck.largest_step(0.05) == Deck(cell, copies(INVERTER), [(0, 0)]).largest_step(0.05), \
            "past the fine load the hold's rule holds"
    text = Deck(replace(cell, fastest=((0.001, 16e-12), (0.05, 48e-12))), copies(INVERTER), [(0, 0)]).text()
    assert f" 0 {16e-12 / TRANSITION_POINTS:.6e}\n" in text
    unscreened = Deck(cell, copies(INVERTER), [(0, 0)])
    assert unscreened.largest_step(0.001) == LARGEST_STEP, "the screening deck itself keeps 10 ps"
    wrong = Deck(replace(cell, fastest=((0.05, 16e-12), (0.001, 48e-12))), copies(INVERTER), [(0, 0)])
    with pytest.raises(CharacteriseError, match="not above the least load"):
        wrong.largest_step(0.001)


def test_screening_runs_the_least_load_too(root, process_kit, tmp_path):
    group = characterise.Group("library", ["wu_c2_1"], root / "signoff/wutrack.limits.toml", tmp_path / "out",
                               tmp_path / "runs", root / "build/extracted", root / "build/lef", corner_names=("ff",))
    task, = group.tasks(process_kit)
    (_, kind, function, arguments), = task.start()
    assert kind == "screen" and arguments[2] == [task.screen, (task.screen[0], 0)] and task.screen[1] > 0


def srst_records(rail, plain):
    """Screening records of every wu_srst copy, each arc's transition rail or plain by its output (ns)."""
    found = {}
    for key, copy in enumerate(copies(SRST)):
        if isinstance(copy, Edge):
            arcs = [{"dly": 1e-10, "slw": (rail if arc.output in SRST.rails else plain) * 1e-9} for arc in copy.arcs]
            found[(key, (0, 0))] = {"arcs": arcs}
    return found


@pytest.mark.parametrize("rail, plain", [(0.06, 0.2), (0.2, 0.06)])
def test_fastest_transition_leaves_out_the_rails_in_either_order(rail, plain):
    keyed = dict(enumerate(copies(SRST)))
    assert tables.fastest(keyed, srst_records(rail, plain), (0, 0), SRST.rails) == pytest.approx(plain * 1e-9)
    assert tables.fastest(keyed, srst_records(rail, plain), (0, 0)) == pytest.approx(min(rail, plain) * 1e-9)


def test_fastest_transition_without_a_plain_arc_limits_no_step(tmp_path):
    keyed = {key: copy for key, copy in enumerate(copies(SRST)) if decks.drives_rails_only(SRST, copy)}
    records = {pair: record for pair, record in srst_records(0.06, 0.2).items() if pair[0] in keyed}
    assert keyed and tables.fastest(keyed, records, (0, 0), SRST.rails) == 0.0


def test_a_deck_that_moves_a_rail_keeps_the_fine_step(tmp_path):
    cell = replace(make_cell(tmp_path, SRST, loads=(0.001, 0.3)), pace=3e-9 / 1e-12 * 1e-3)
    heavy = cell.loads[1]
    moving = [copy for copy in copies(SRST) if isinstance(copy, Edge) and
              any(arc.output in SRST.rails for arc in copy.arcs)]
    plain = [copy for copy in copies(SRST) if isinstance(copy, Edge) and
             all(arc.output not in SRST.rails for arc in copy.arcs)]
    assert moving and plain
    assert Deck(cell, moving[:1] + plain[:1], [(0, 1)]).largest_step(heavy) == LARGEST_STEP
    light = replace(cell, fastest=((0.001, 8e-12), (0.3, 50e-12)))
    assert Deck(light, moving[:1], [(0, 0)]).largest_step(0.001) == LARGEST_STEP
    assert Deck(light, plain[:1], [(0, 0)]).largest_step(0.001) == pytest.approx(1e-12)
    step = Deck(cell, plain[:1], [(0, 1)]).largest_step(heavy)
    assert step > 4 * LARGEST_STEP and step == pytest.approx(min(hold(heavy) / HOLD_POINTS,
                                                                  cell.pace * heavy / TRANSITION_POINTS))


def test_only_the_hold_after_the_edge_grows_with_the_scale(tmp_path):
    edge = copies(WCHB)[5]
    once = make_deck(tmp_path, WCHB, True, [(1, 0)], [edge])
    twice = make_deck(tmp_path, WCHB, True, [(1, 0)], [edge], scale=2)
    first, second = once.times(0.1, 0.001), twice.times(0.1, 0.001)
    assert second[:3] == first[:3], "the preset and the edge stay where they were"
    assert second[3] == 2 * first[3]


def test_deck_needs_ports_copies_and_points(tmp_path):
    cell = make_cell(tmp_path, WCHB)
    with pytest.raises(CharacteriseError, match="a copy and a grid point"):
        Deck(cell, [], [(0, 0)])
    with pytest.raises(CharacteriseError, match="a copy and a grid point"):
        Deck(cell, copies(WCHB), [])
    cell.netlist.write_text(".subckt wu_wchb_buf LACK_B R0 R1 L0 L1 RACK_B VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no port RESET_B"):
        Deck(cell, copies(WCHB), [(0, 0)])
    with pytest.raises(CharacteriseError, match="no subcircuit"):
        subcircuit_ports(cell.netlist, "wu_c2_1")
    with pytest.raises(CharacteriseError, match="cannot read"):
        subcircuit_ports(tmp_path / "none.spice", "wu_c2_1")


def test_leakage_deck_sets_every_state(tmp_path):
    cell = make_cell(tmp_path, WCHB)
    states = sorted(WCHB.reachable())
    text = leakage_deck(cell, states)
    assert text.count("\nvleak") == len(states)
    assert tables.leakage("".join(f"leak_{n} = -2e-10\n" for n in range(len(states))), len(states)) == \
        [-2e-10] * len(states)
    with pytest.raises(spice.SpiceError, match=f"leak_{len(states) - 1}"):
        tables.leakage("".join(f"leak_{n} = -2e-10\n" for n in range(len(states) - 1)), len(states))
    with pytest.raises(spice.SpiceError, match="leak_0"):
        tables.leakage("leak_0 = -2e-1x0\n", 1)


# Reading

def test_complete_output_gives_a_record_for_every_copy_and_point(tmp_path):
    deck = make_deck(tmp_path, INVERTER)
    records, lacking = tables.read(deck, fake_output(deck))
    assert lacking == set() and len(records) == len(deck.copies) * 4
    record = records[(0, (1, 1))]
    assert record["arcs"][0]["dly"] == 2e-11 and record["stop"] > record["start"] > 0


@pytest.mark.parametrize("change", ["truncate", "garble", "drop"])
def test_missing_or_garbled_values_leave_the_pair_lacking(tmp_path, change):
    deck = make_deck(tmp_path, INVERTER)
    text = fake_output(deck)
    if change == "truncate":
        text = text[: len(text) // 2]
    elif change == "garble":
        text = text.replace("dly_1_1_0 = 2e-11", "dly_1_1_0 = 2e-1x1")
    else:
        text = "\n".join(line for line in text.splitlines() if not line.startswith("after_1_1_0 "))
    records, lacking = tables.read(deck, text)
    print(f"{change}: lacking {sorted(lacking)}")
    assert lacking and (1, (1, 0)) in lacking and (1, (1, 0)) not in records


def test_a_value_printed_twice_fails(tmp_path):
    deck = make_deck(tmp_path, INVERTER)
    with pytest.raises(spice.SpiceError, match="printed twice"):
        tables.read(deck, fake_output(deck) + "dly_0_0_0 = 1e-11\n")


# Settling and quiet supply

def settled_record(tmp_path, model=INVERTER, **changes):
    deck = make_deck(tmp_path, model, points=[(1, 1)])
    records, _ = tables.read(deck, fake_output(deck, **changes))
    return deck, records


@pytest.mark.parametrize("share, found", [(0.019, False), (0.021, True)])
def test_output_off_its_rail_by_more_than_the_settled_share(tmp_path, share, found):
    deck, _ = settled_record(tmp_path)
    arc = deck.copies[0].arcs[0]
    end = 1.2 * (1 - share) if arc.output_rises else 1.2 * share
    _, records = settled_record(tmp_path, **{"final_0_1_1": end})
    problems = tables.problems(deck.cell, deck.copies[0], records[(0, (1, 1))], leaks(INVERTER))
    print(problems)
    assert bool(problems) == found


@pytest.mark.parametrize("extra, found", [(0.99, False), (1.01, True)])
def test_supply_still_drawing_past_the_quiet_limit(tmp_path, extra, found):
    limit = tables.QUIET_CURRENT + tables.QUIET_SHARE * abs(LEAK)
    for sign in (1, -1):
        deck, records = settled_record(tmp_path, **{"after_0_1_1": LEAK + sign * extra * limit})
        problems = tables.problems(deck.cell, deck.copies[0], records[(0, (1, 1))], leaks(INVERTER))
        assert bool(problems) == found, (sign, problems)


def test_an_end_state_without_leakage_fails(tmp_path):
    deck, records = settled_record(tmp_path)
    with pytest.raises(CharacteriseError, match="no leakage"):
        tables.problems(deck.cell, deck.copies[0], records[(0, (1, 1))], {})


# Figures

def test_delay_before_the_input_edge_begins_fails(tmp_path):
    deck, records = settled_record(tmp_path)
    ramp = records[(0, (1, 1))]["ramp"]
    _, late = settled_record(tmp_path, **{"dly_0_1_1": -ramp / 2 + 1e-13})
    assert tables.figures(deck.cell, deck.copies[0], late[(0, (1, 1))], (1, 1))[0]["delay"] < 0
    _, early = settled_record(tmp_path, **{"dly_0_1_1": -ramp / 2 - 1e-13})
    with pytest.raises(CharacteriseError, match="delay of"):
        tables.figures(deck.cell, deck.copies[0], early[(0, (1, 1))], (1, 1))
    _, flat = settled_record(tmp_path, **{"slw_0_1_1": 0})
    with pytest.raises(CharacteriseError, match="transition of"):
        tables.figures(deck.cell, deck.copies[0], flat[(0, (1, 1))], (1, 1))


def test_energy_takes_the_load_charge_from_a_rising_output_only(tmp_path):
    # The inverter's two copies draw the same supply charge; only the one whose output rises has C V2 taken off
    deck = make_deck(tmp_path, INVERTER, points=[(1, 1)])
    records, _ = tables.read(deck, fake_output(deck, chg_0_1_1=-40e-15, chg_1_1_1=-40e-15))
    load, vdd = deck.cell.loads[1], 1.2
    found = {}
    for number, copy in enumerate(deck.copies):
        record = records[(number, (1, 1))]
        leak = LEAK * (record["stop"] - record["start"])
        supplied = -(-40e-15 - leak) * vdd
        stored = load * 1e-12 * vdd * vdd if copy.arcs[0].output_rises else 0.0
        found[copy.arcs[0].output_rises] = tables.energy(deck.cell, copy, record, 1)
        assert found[copy.arcs[0].output_rises] == pytest.approx((supplied - stored) * 1e12)
    print(f"rising {found[True]:.5f} pJ, falling {found[False]:.5f} pJ")
    assert found[False] - found[True] == pytest.approx(load * 1e-12 * vdd * vdd * 1e12)


def test_energy_of_an_edge_is_split_over_the_outputs_it_moves(tmp_path):
    deck = make_deck(tmp_path, WCHB, points=[(1, 1)])
    number = next(number for number, copy in enumerate(deck.copies)
                  if isinstance(copy, Edge) and {arc.output for arc in copy.arcs} == {"R0", "LACK_B"})
    copy = deck.copies[number]
    records, _ = tables.read(deck, fake_output(deck, **{f"chg_{number}_1_1": -40e-15}))
    record = records[(number, (1, 1))]
    load, vdd = deck.cell.loads[1], 1.2
    supplied = -(-40e-15 - LEAK * (record["stop"] - record["start"])) * vdd
    stored = load * 1e-12 * vdd * vdd * sum(arc.output_rises for arc in copy.arcs)
    share = (supplied - stored) / 2 * 1e12
    figures = tables.figures(deck.cell, copy, record, (1, 1))
    assert [values["energy"] for values in figures] == pytest.approx([share, share])


# Side states

def records_with_delays(delays):
    """Screening records of one-arc copies keyed 0, 1, ... with the given delays in seconds, each with a
    transition of half its delay, so that the slowest transitions are the slowest delays."""
    return {(key, (0, 0)): {"arcs": [{"dly": delay, "slw": delay / 2}]} for key, delay in enumerate(delays)}


def one_arc_copies(count):
    arc = WCHB.arcs()[0]
    return {key: Edge(arc.pin, arc.input_rises, arc.vector, arc.state, tuple(arc.path), (arc,))
            for key in range(count)}


@pytest.mark.parametrize("share, kept", [(0.019, True), (0.021, False)])
def test_screening_sweeps_side_states_within_the_band_in_either_order(share, kept):
    top = 100e-12
    for delays in ([top, top * (1 - share), top / 2], [top / 2, top * (1 - share), top]):
        found = tables.screened(one_arc_copies(3), records_with_delays(delays), (0, 0))
        slowest = delays.index(top)
        print(delays, found)
        assert slowest in found and delays.index(top / 2) not in found
        assert (1 in found) == kept


@pytest.mark.parametrize("share, kept", [(0.019, True), (0.021, False)])
def test_screening_also_sweeps_the_slowest_transition_in_either_order(share, kept):
    # Equal delays but for the third, which leads; the first has the slowest transition, the second trails it
    top = 300e-12
    for order in (False, True):
        transitions = [top, top * (1 - share), top / 2]
        delays = [50e-12, 50e-12, 100e-12]
        if order:
            transitions, delays = transitions[::-1], delays[::-1]
        records = {(key, (0, 0)): {"arcs": [{"dly": delay, "slw": slw}]}
                   for key, (delay, slw) in enumerate(zip(delays, transitions))}
        found = tables.screened(one_arc_copies(3), records, (0, 0))
        print(delays, transitions, found)
        assert transitions.index(top) in found and delays.index(100e-12) in found
        assert (transitions.index(top * (1 - share)) in found) == kept


@pytest.mark.parametrize("share, found", [(0.024, False), (0.026, True)])
def test_a_started_deck_that_differs_from_the_preset_is_swept_again(share, found):
    edges = one_arc_copies(1)
    for sign in (1, -1):
        preset = {(0, (0, 0)): {"arcs": [{"dly": 100e-12, "slw": 40e-12}]}}
        started = {(0, (0, 0)): {"arcs": [{"dly": 100e-12, "slw": 40e-12 * (1 + sign * share)}]}}
        assert bool(tables.disagreeing(edges, started, preset, (0, 0))) == found


@pytest.mark.parametrize("gap, found", [(0.9e-12, False), (1.1e-12, True)])
def test_small_delays_differ_by_a_picosecond_before_a_preset_sweep(gap, found):
    preset = {(0, (0, 0)): {"arcs": [{"dly": 10e-12, "slw": 30e-12}]}}
    started = {(0, (0, 0)): {"arcs": [{"dly": 10e-12 + gap, "slw": 30e-12}]}}
    assert bool(tables.disagreeing(one_arc_copies(1), started, preset, (0, 0))) == found


@pytest.mark.parametrize("share, picked", [(0.009, 0), (0.011, 1)])
def test_choice_keeps_the_first_of_near_equal_side_states(share, picked):
    # The first candidate trails the slowest by share; within 1% it is kept, so a small change cannot flip it
    candidates = [[[1.0 - share]], [[1.0]]]
    assert tables.choose(candidates, [(0, 0)]) == [[picked]]
    assert tables.choose(candidates[::-1], [(0, 0)]) == [[0]]


def test_choice_takes_the_slowest_in_either_order():
    slow, fast = [[3.0, 1.0]], [[2.0, 4.0]]
    assert tables.choose([slow, fast], [(0, 0), (0, 1)]) == [[0, 1]]
    assert tables.choose([fast, slow], [(0, 0), (0, 1)]) == [[1, 0]]
    with pytest.raises(CharacteriseError, match="no side state"):
        tables.choose([], [(0, 0)])


def wchb_tables(tmp_path, changes=None):
    deck = make_deck(tmp_path, WCHB)
    records, lacking = tables.read(deck, fake_output(deck, **(changes or {})))
    assert not lacking
    keyed = dict(enumerate(deck.copies))
    edges = [key for key, copy in keyed.items() if isinstance(copy, Edge)]
    grid = {(key, point): record for (key, point), record in records.items() if key in edges}
    return deck, tables.combine(deck.cell, keyed, grid, records, (1, 1), deck.points, leaks(WCHB))


def test_tables_hold_every_arc_with_reset_and_two_node_side_states(tmp_path):
    deck, found = wchb_tables(tmp_path)
    keys = {(arc["pin"], arc["output"], arc["input_rises"], arc["output_rises"]) for arc in found["arcs"]}
    assert keys == {(arc.pin, arc.output, arc.input_rises, arc.output_rises) for arc in WCHB.arcs()}
    assert {("RESET_B", "R0", False, False), ("RESET_B", "R0", True, True), ("RESET_B", "LACK_B", True, False)} <= keys
    senses = {(arc["pin"], arc["output"]): arc["sense"] for arc in found["arcs"]}
    assert senses[("RESET_B", "R0")] == "positive_unate" and senses[("L0", "LACK_B")] == "negative_unate"
    assert all(len(side["state"]) == 2 for arc in found["arcs"] for side in arc["sides"])
    assert len(found["leakage"]) == len(WCHB.reachable())
    assert set(found["capacitance"]) == {"L0", "L1", "RACK_B", "RESET_B"}
    assert found["capacitance"]["L0"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    assert found["leakage"][0]["value"] == pytest.approx(-LEAK * 1.2 * 1e12)
    json.loads(json.dumps(found))


# The side state with the longer delay gives its own transition, the longer or (as the arcs check takes it)
# the shorter of the two
@pytest.mark.parametrize("slower_first", [True, False])
@pytest.mark.parametrize("slow_transition, fast_transition", [(7e-11, 5e-11), (5e-11, 8e-11)])
def test_slowest_two_node_side_state_is_taken_with_its_own_transition(tmp_path, slower_first, slow_transition,
                                                                      fast_transition):
    deck = make_deck(tmp_path, WCHB)
    sides = [(number, label, arc) for number, copy in enumerate(deck.copies) if isinstance(copy, Edge)
             for label, arc in zip(deck.numbers[number], copy.arcs)
             if (arc.pin, arc.output, arc.output_rises) == ("RESET_B", "LACK_B", True)]
    assert len(sides) >= 2 and sides[0][2].state != sides[1][2].state
    slow, fast = (sides[0], sides[1]) if slower_first else (sides[1], sides[0])
    changes = {f"dly_{slow[1]}_1_1": 9e-11, f"dly_{fast[1]}_1_1": 6e-11, f"slw_{slow[1]}_1_1": slow_transition,
               f"slw_{fast[1]}_1_1": fast_transition}
    _, found = wchb_tables(tmp_path, changes)
    arc, = [arc for arc in found["arcs"] if (arc["pin"], arc["output"], arc["output_rises"]) ==
            ("RESET_B", "LACK_B", True)]
    picked = arc["sides"][arc["picked"][1][1]]
    print(f"picked {picked} of {len(arc['sides'])} side states")
    assert arc["delay"][1][1] == pytest.approx(0.09)
    assert arc["transition"][1][1] == pytest.approx(slow_transition * 1e9)
    assert (tuple(picked["vector"]), picked["state"]) == (slow[2].vector, slow[2].state)


def test_an_arc_with_no_swept_side_state_fails(tmp_path):
    deck = make_deck(tmp_path, INVERTER)
    records, _ = tables.read(deck, fake_output(deck))
    keyed = dict(enumerate(deck.copies))
    grid = {pair: record for pair, record in records.items() if pair[0] == 0}
    with pytest.raises(CharacteriseError, match="was swept"):
        tables.combine(deck.cell, keyed, grid, records, (1, 1), deck.points, leaks(INVERTER))
    del grid[(0, (0, 1))]
    with pytest.raises(CharacteriseError, match="not simulated at point"):
        tables.combine(deck.cell, keyed, grid, records, (1, 1), deck.points, leaks(INVERTER))


def test_an_edge_that_moves_no_output_still_gives_a_capacitance(tmp_path):
    deck = make_deck(tmp_path, ASYMMETRIC)
    quiet = [(number, copy) for number, copy in enumerate(deck.copies) if isinstance(copy, Quiet)]
    assert [(copy.pin, copy.input_rises) for _, copy in quiet] == [("A", False)]
    number, copy = quiet[0]
    assert copy.vector[0] == 1, "A can fall only from a state with A high"
    records, lacking = tables.read(deck, fake_output(deck, **{f"pin_{number}_1_1": -6e-15}))
    keyed = dict(enumerate(deck.copies))
    grid = {pair: record for pair, record in records.items() if not isinstance(keyed[pair[0]], Quiet)}
    found = tables.combine(deck.cell, keyed, grid, records, (1, 1), deck.points, leaks(ASYMMETRIC))
    assert found["capacitance"]["A"]["fall"] == pytest.approx(6e-15 / 1.2 * 1e12)
    assert found["capacitance"]["A"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    del records[(number, (1, 1))]
    with pytest.raises(CharacteriseError, match="screening point"):
        tables.combine(deck.cell, keyed, grid, records, (1, 1), deck.points, leaks(ASYMMETRIC))


# Sessions: a copy that has not settled runs again alone, or from its preset

def test_an_unsettled_copy_runs_again_alone_with_a_longer_hold(tmp_path, monkeypatch):
    cell = make_cell(tmp_path, WCHB)
    items = list(enumerate(copies(WCHB)))
    slow = next(key for key, copy in items if isinstance(copy, Edge) and len(copy.arcs) == 2)
    arc = items[slow][1].arcs[1]
    late = 0.9 if arc.output_rises else 0.3
    decks = []

    def run(text, folder, process_kit=None):
        decks.append((Path(folder).name, text))
        deck = Deck(cell, [copy for _, copy in items], [(1, 0), (1, 1)]) if not decks[1:] else \
            Deck(cell, [items[slow][1]], [(1, 0)], True, 2)
        if len(decks) == 1:
            label = deck.numbers[slow][1]
            return fake_output(deck, **{f"final_{label}_1_0": late})
        return fake_output(deck, **{f"dly_{deck.numbers[0][1]}_1_0": 7e-11})

    monkeypatch.setattr(spice, "run", run)
    records, cpu, retries, left = session.measure(cell, items, [(1, 0), (1, 1)], True, leaks(WCHB),
                                                  tmp_path / "run")
    print(retries)
    assert len(decks) == 2, "one session and one copy run again, not the whole session"
    assert decks[1][1].count("\nx") == 1 and decks[1][1].count("\ntran ") == 1
    assert [(retry["scale"], retry["points"]) for retry in retries] == [(2, [(1, 0)])] and left == []
    assert records[(slow, (1, 0))]["arcs"][1]["dly"] == 7e-11 and records[(slow, (1, 0))]["scale"] == 2
    assert records[(slow, (1, 1))]["scale"] == 1 and len(records) == len(items) * 2


def test_a_copy_that_never_settles_fails_after_the_longest_hold(tmp_path, monkeypatch):
    cell = make_cell(tmp_path, INVERTER)
    items = list(enumerate(copies(INVERTER)))
    calls = []

    def run(text, folder, process_kit=None):
        calls.append(text)
        scale = session.SCALES[len(calls) - 1]
        deck = Deck(cell, [copy for _, copy in items] if len(calls) == 1 else [items[1][1]], [(0, 0)], True, scale)
        return fake_output(deck, **{f"final_{deck.numbers[-1][0]}_0_0": 0.6})

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(tables.Unsettled, match=f"{session.SCALES[-1]} times the hold"):
        session.measure(cell, items, [(0, 0)], True, leaks(INVERTER), tmp_path / "run")
    assert len(calls) == len(session.SCALES)


def test_a_started_copy_that_does_not_settle_is_left_to_its_preset(tmp_path, monkeypatch):
    # Started from initial conditions, a copy may begin in another state and never switch: no hold helps it
    cell = make_cell(tmp_path, INVERTER)
    items = list(enumerate(copies(INVERTER)))
    calls = []

    def run(text, folder, process_kit=None):
        calls.append(text)
        deck = Deck(cell, [copy for _, copy in items], [(0, 0), (0, 1)], False)
        return "\n".join(line for line in fake_output(deck).splitlines() if not line.startswith("dly_1_0_1 "))

    monkeypatch.setattr(spice, "run", run)
    records, cpu, retries, left = session.measure(cell, items, [(0, 0), (0, 1)], False, leaks(INVERTER),
                                                  tmp_path / "run")
    assert len(calls) == 1 and retries == [] and left == [1]
    assert set(records) == {(0, (0, 0)), (0, (0, 1))}, "none of the copy's points is kept"


def test_a_cell_sweeps_an_unsettled_started_copy_from_its_preset(tmp_path, monkeypatch, process_kit):
    # The inverter's falling-output copy never switches when started; its tables come from the preset sweep
    made = []
    original = Deck.__init__

    def remember(self, *arguments, **keywords):
        original(self, *arguments, **keywords)
        made.append(self)

    def run(text, folder, process_kit=None):
        if " leakage at " in text.splitlines()[0]:
            return "".join(f"leak_{number} = {LEAK}\n" for number in range(text.count("\nvleak")))
        deck = made[-1]
        changes = {}
        for number, copy in enumerate(deck.copies):
            if isinstance(copy, Edge) and not copy.arcs[0].output_rises:
                for i, j in deck.points:
                    label = deck.numbers[number][0]
                    changes[f"dly_{label}_{i}_{j}"] = 5e-11 if deck.presets else 2e-11
                    if not deck.presets:
                        changes[f"final_{label}_{i}_{j}"] = 1.2
        return fake_output(deck, **changes)

    monkeypatch.setattr(Deck, "__init__", remember)
    monkeypatch.setattr(spice, "run", run)
    netlist = make_cell(tmp_path, INVERTER).netlist
    result = characterise.characterise("cinv", netlist, INVERTER, TT, [0.02, 0.1], [0.001, 0.01], tmp_path / "runs",
                                       1.0, process_kit)
    falling, = [arc for arc in result["arcs"] if not arc["output_rises"]]
    rising, = [arc for arc in result["arcs"] if arc["output_rises"]]
    print(result["screened"], result["cost"])
    assert result["screened"]["unsettled_started"] == ["A rise from (0,)"]
    assert result["screened"]["preset"] == ["A rise from (0,)"]
    assert falling["delay"] == [[0.05, 0.05], [0.05, 0.05]] and rising["delay"] == [[0.02, 0.02], [0.02, 0.02]]
    assert result["cost"]["sessions"] == 3 and result["cost"]["retries"] == []


@pytest.mark.parametrize("problem, kept", [
    ("Error: measure  slw_3  trig(TARG) : out of interval\nError: &slw_3: no such variable.\n"
     " meas tran slw_3 trig v(r0_2) val=0.24 rise=1 td=1e-09 targ v(r0_2) val=0.96 rise=1 td=1e-09 failed!", True),
    ("Error: measure  slw_3  trig(TARG) : out of interval\ndoAnalyses: TRAN:  Timestep too small", False),
    ("Error: unknown subckt: x0 l0_0 wu_wchb_buf", False),
    ("PPerror: syntax error in line segment", False),
])
def test_only_measurements_without_a_crossing_let_a_run_go_on(tmp_path, monkeypatch, problem, kept):
    def run(deck, folder, process_kit=None):
        (Path(folder) / "ngspice.out").write_text(f"dly_0_0_0 = 1e-11\n{problem}\n")
        raise spice.SpiceError(f"ngspice reported a problem on {folder}/deck.sp: Error")

    monkeypatch.setattr(spice, "run", run)
    (tmp_path / "run").mkdir()
    if kept:
        assert session.output("deck", tmp_path / "run")[0].startswith("dly_0_0_0 = 1e-11")
    else:
        with pytest.raises(spice.SpiceError):
            session.output("deck", tmp_path / "run")


# Presets, shares and the hold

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


def test_quickest_presets_of_the_wchb_buffer_reach_each_state_by_legal_vectors():
    paths = characterise.quickest(WCHB)
    single = WCHB.reachable()
    assert set(paths) == set(single)
    print(f"longest preset {max(map(len, paths.values()))} vectors, one input at a time "
          f"{max(map(len, single.values()))}")
    assert max(map(len, paths.values())) < max(map(len, single.values()))
    for (vector, state), path in paths.items():
        level = WCHB.start()[1]
        for step in path[1:]:
            assert WCHB.is_legal(step)
            level = WCHB.next_state(step, level)
        assert (path[-1], level) == (vector, state)


@pytest.mark.parametrize("count", [1, 12, 13, 25])
def test_shares_keep_order_and_size(count):
    found = characterise.shares(list(range(count)))
    assert [item for share in found for item in share] == list(range(count))
    assert max(map(len, found)) <= characterise.SESSION_COPIES
    assert len(found) == -(-count // characterise.SESSION_COPIES)


def test_hold_factor_follows_the_kits_drive(process_kit, root):
    corners = {corner.name: corner for corner in spice.corners(root / "signoff/wutrack.limits.toml", True)}
    factors = {name: characterise.drive(process_kit, corner) for name, corner in corners.items()}
    print(factors)
    assert factors["tt"] == pytest.approx(characterise.HOLD_MARGIN)
    assert factors["ff"] < factors["tt"] < factors["ss"]
    with pytest.raises(CharacteriseError, match="no Liberty"):
        characterise.drive(process_kit, spice.Corner("fs", "fs", 1.08, 125))


def test_corners_come_from_the_locked_limits(root):
    found = {corner.name: corner for corner in spice.corners(root / "signoff/wutrack.limits.toml")}
    assert found["ss"] == spice.Corner("ss", "ss", 1.08, 125)
    assert found["fs_1p08V_125C"] == spice.Corner("fs_1p08V_125C", "fs", 1.08, 125)
    assert found["sf_1p32V_m40C"] == spice.Corner("sf_1p32V_m40C", "sf", 1.32, -40)
    with_liberty = [corner.name for corner in spice.corners(root / "signoff/wutrack.limits.toml", liberty_only=True)]
    assert with_liberty == ["tt", "ss", "ff"]
    with pytest.raises(spice.SpiceError):
        spice.corners(root / "signoff/pending")


@pytest.mark.parametrize("pick, extra, message", [
    ((0, 1, 5, 6), (), "screening and datasheet"),
    ((0, 3, 5, 6), (), "screening and datasheet"),
    ((1, 3, 5, 6), (), "both ends"),
    ((0, 3, 1, 5, 6), (), "must rise"),
    ((0, 1, 3, 5, 6), (10.0,), "strictly inside"),
])
def test_a_bad_grid_fails(process_kit, root, pick, extra, message):
    group = characterise.Group("library", ["wu_c2_1"], root / "signoff/wutrack.limits.toml", Path("out"),
                               Path("runs"), root / "build/extracted", root / "build/lef", pick, extra)
    with pytest.raises(CharacteriseError, match=message):
        group.tasks(process_kit)


def test_kit_build_is_read_from_the_datasheets_table(root, tmp_path):
    build = characterise.kit_build(root / "kitbuild/datasheets.toml", "kitbuild_ac2")
    assert build["parts"] == ["sg13g2_o21ai_1", "sg13g2_inv_1"]
    with pytest.raises(CharacteriseError, match="no kit build"):
        characterise.kit_build(root / "kitbuild/datasheets.toml", "nokit_build")
    (tmp_path / "bad.toml").write_text("[build.x\n")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.kit_build(tmp_path / "bad.toml", "x")


def test_failed_run_writes_no_table(tmp_path, process_kit):
    netlist = tmp_path / "cinv.spice"
    netlist.write_text(".subckt cinv Y A VDD VSS\nx1 Y A VDD VDD no_such_model w=1u l=1u\n.ends\n")
    cell = Cell("cinv", netlist, INVERTER, TT, (0.02,), (0.001,), 1.0, 0.001)
    target = tmp_path / "out" / "cinv.json"
    target.parent.mkdir()
    target.write_text("{}")
    task = characterise.Task(cell, [(0, 0)], (0, 0), target, tmp_path / "run", 1.0, process_kit)
    failed = characterise.run([task], 1)
    print(task.problem)
    assert failed == 1 and task.problem and not target.exists()


# Second simulations on the built netlists

def built(root, path):
    found = root / path
    if not found.is_file():
        pytest.fail(f"{found} is missing: run make first")
    return json.loads(found.read_text())


SECOND_DELAY = """second simulation of sg13g2_inv_1 delay, transition and energy
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vin a 0 pwl(0 0 2n 0 {end_rise:.6e} 1.2 8n 1.2 {end_fall:.6e} 0)
x1 y a vdd 0 sg13g2_inv_1
cload y 0 {load}p
.tran 1p 14n 0 10p
.control
run
meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran fall_charge integ i(vdd) from=2n to=7n
meas tran rise_charge integ i(vdd) from=8n to=13n
meas tran high_leak avg i(vdd) from=6n to=7n
meas tran low_leak avg i(vdd) from=12n to=13n
.endc
.end
"""
SECOND_NAMES = ["rise", "fall", "rise_slew", "fall_slew", "rise_charge", "fall_charge", "high_leak", "low_leak"]


def inverter_second(root, tmp_path, slew, load):
    """Delays, transitions (s) and internal energies (pJ) of sg13g2_inv_1 from a plain deck of its own."""
    ramp = slew / 0.6 * 1e-9
    deck = SECOND_DELAY.format(netlist=(root / "build/extracted/sg13g2_inv_1.spice").resolve(), end_rise=2e-9 + ramp,
                               end_fall=8e-9 + ramp, load=load)
    found = spice.measurements(spice.run(deck, tmp_path / "second"), SECOND_NAMES)

    # Take the supply charge of each edge, less the end state's leakage over its 5 ns, and the load's C V2
    # from the rising output alone
    stored = load * 1e-12 * 1.2 * 1.2
    found["energy_fall"] = -(found["fall_charge"] - found["high_leak"] * 5e-9) * 1.2 * 1e12
    found["energy_rise"] = (-(found["rise_charge"] - found["low_leak"] * 5e-9) * 1.2 - stored) * 1e12
    return found


def test_inverter_delay_and_transition_match_a_second_simulation(root, tmp_path):
    # A factor of 2 or a swapped edge would show here
    result = built(root, "build/kitref/char/tt/sg13g2_inv_1.json")
    slew, load = result["grid"]["slew"][1], result["grid"]["load"][3]
    second = inverter_second(root, tmp_path, slew, load)
    for name in ("delay", "transition"):
        found = {arc["output_rises"]: arc[name][1][3] for arc in result["arcs"]}
        mine = {True: second["rise" if name == "delay" else "rise_slew"] * 1e9,
                False: second["fall" if name == "delay" else "fall_slew"] * 1e9}
        print(f"{name} at slew {slew} ns, load {load} pF: tables {found}, second simulation {mine}")
        assert abs(found[True] - found[False]) > 0.03 * found[True], "the edges must differ for this test to bite"
        assert found[True] == pytest.approx(mine[True], rel=0.02)
        assert found[False] == pytest.approx(mine[False], rel=0.02)


def inverter_records(root, tmp_path, process_kit, tables_module):
    """The characteriser's own deck of sg13g2_inv_1 at one point, read and turned into energies by a module."""
    group = characterise.Group("kit", ["sg13g2_inv_1"], root / "signoff/kitref.limits.toml", tmp_path / "out",
                               tmp_path / "runs", root / "build/extracted", pick=characterise.KIT_PICK,
                               extra_loads=characterise.KIT_EXTRA_LOADS, corner_names=("tt",))
    task, = group.tasks(process_kit)
    edges = [copy for copy in task.copies.values() if isinstance(copy, Edge)]
    deck = Deck(task.cell, edges, [(1, 3)], False)
    text, _ = session.output(deck.text(), tmp_path / "deck", process_kit)
    records, lacking = tables_module.read(deck, text)
    assert not lacking
    return {copy.arcs[0].output_rises: tables_module.energy(task.cell, copy, records[(number, (1, 3))], 3)
            for number, copy in enumerate(edges)}, task.cell


ENERGY_TOLERANCE = (0.05, 0.0002)


def energies_agree(found, second):
    return all(abs(found[rises] - second[f"energy_{'rise' if rises else 'fall'}"]) <=
               max(ENERGY_TOLERANCE[0] * abs(second[f"energy_{'rise' if rises else 'fall'}"]), ENERGY_TOLERANCE[1])
               for rises in (True, False))


def test_inverter_energy_of_each_edge_matches_a_second_simulation(root, tmp_path, process_kit, planted):
    result = built(root, "build/kitref/char/tt/sg13g2_inv_1.json")
    slew, load = result["grid"]["slew"][1], result["grid"]["load"][3]
    second = inverter_second(root, tmp_path, slew, load)
    table = {arc["output_rises"]: arc["energy"][1][3] for arc in result["arcs"]}
    found, cell = inverter_records(root, tmp_path, process_kit, tables)
    print(f"slew {slew} ns, load {load} pF: tables {table}, deck {found}, second simulation "
          f"rise {second['energy_rise']:.5f} fall {second['energy_fall']:.5f} pJ")
    assert abs(second["energy_rise"] - second["energy_fall"]) > 10 * ENERGY_TOLERANCE[1], \
        "the edges must differ for this test to bite"
    assert energies_agree(table, second) and energies_agree(found, second)

    # Check that the planted edge swap is caught, though rise plus fall is unchanged
    wrong = planted("energy_inverted_edge.patch", "wutrack/timing/tables.py", "planted_tables")
    swapped, _ = inverter_records(root, tmp_path / "planted_run", process_kit, wrong)
    print(f"with the planted bug: {swapped}")
    assert sum(swapped.values()) == pytest.approx(sum(found.values()))
    assert not energies_agree(swapped, second)


SECOND_PIN = """second simulation of {name} pin charge
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
{sources}
x1 {nodes} {name}
cload y 0 {load}p
.tran 1p {stop:.6e} 0 10p
.control
run
meas tran charge integ i(v{pin}) from={edge:.6e} to={stop:.6e}
.endc
.end
"""


def walk(root, name, model, path, edge=None):
    """Input sources that walk a cell along a path of input vectors, 3 ns a step, and the node list of its
    extracted subcircuit; edge, as (pin, time, ramp, rises), adds one last input edge."""
    sources = []
    for index, pin in enumerate(model.inputs):
        points = [(0.0, path[0][index])]
        for step, levels in enumerate(path[1:], 1):
            if levels[index] != points[-1][1]:
                points += [(step * 3e-9, points[-1][1]), (step * 3e-9 + 20e-12, levels[index])]
        if edge and pin == edge[0]:
            points += [(edge[1], points[-1][1]), (edge[1] + edge[2], 1 if edge[3] else 0)]
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(" +
                       " ".join(f"{time:.6e} {level * 1.2:g}" for time, level in points) + ")")
    ports = subcircuit_ports(root / "build/extracted" / f"{name}.spice", name)
    return "\n".join(sources), " ".join({"VDD": "vdd", "VSS": "0"}.get(port, port.lower()) for port in ports)


def pin_charge(root, tmp_path, name, model, copy, slew, load):
    """Charge over swing of one input edge from its state, in pF, from a plain deck that walks there one
    input at a time, 3 ns a step."""
    path = model.reachable()[(copy.vector, copy.state)]
    edge = 3e-9 * len(path)
    sources, nodes = walk(root, name, model, path, (copy.pin, edge, slew / 0.6 * 1e-9, copy.input_rises))
    deck = SECOND_PIN.format(name=name, netlist=(root / "build/extracted" / f"{name}.spice").resolve(),
                             sources=sources, nodes=nodes, load=load, pin=copy.pin.lower(), edge=edge,
                             stop=edge + 6e-9)
    label = f"{copy.pin}_{'rise' if copy.input_rises else 'fall'}_{''.join(map(str, copy.vector))}"
    charge = spice.measurements(spice.run(deck, tmp_path / label), ["charge"])["charge"]
    return abs(charge) / 1.2 * 1e12


def screened_capacitance(root, tmp_path, process_kit, tables_module):
    """wu_ac2_1's pin capacitance from the characteriser's screening session, combined by a module."""
    group = characterise.Group("library", ["wu_ac2_1"], root / "signoff/wutrack.limits.toml", tmp_path / "out",
                               tmp_path / "runs", root / "build/extracted", root / "build/lef", corner_names=("tt",))
    task, = group.tasks(process_kit)
    found = session.screen(task.cell, list(task.copies.items()), [task.screen], tmp_path / "screen", process_kit)
    edges = {pair: record for pair, record in found["records"].items() if isinstance(task.copies[pair[0]], Edge)}
    return tables_module.combine(task.cell, task.copies, edges, found["records"], task.screen, [task.screen],
                                 found["leaks"])["capacitance"], task


def test_rise_and_fall_capacitance_match_a_second_simulation(root, tmp_path, process_kit, planted):
    # wu_ac2_1's A draws less charge falling than rising, so swapped labels show
    result = built(root, "build/char/tt/wu_ac2_1.json")
    table = result["capacitance"]["A"]
    found, task = screened_capacitance(root, tmp_path, process_kit, tables)
    slew, load = task.cell.slews[task.screen[0]], task.cell.loads[task.screen[1]]
    model = task.cell.model
    second = {"rise": [], "fall": []}
    for copy in task.copies.values():
        if copy.pin == "A":
            second["rise" if copy.input_rises else "fall"].append(
                pin_charge(root, tmp_path, "wu_ac2_1", model, copy, slew, load))
    second = {edge: sum(charges) / len(charges) for edge, charges in second.items()}
    print(f"A at slew {slew} ns, load {load} pF: tables {table}, screening {found['A']}, second simulation {second}")
    assert abs(second["rise"] - second["fall"]) > 0.15 * second["rise"], "the edges must differ for this test to bite"
    for edge in ("rise", "fall"):
        assert table[edge] == pytest.approx(second[edge], rel=0.05)
        assert found["A"][edge] == pytest.approx(second[edge], rel=0.05)

    # Check that the planted label swap is caught, though the mean is unchanged
    wrong = planted("capacitance_swapped_labels.patch", "wutrack/timing/tables.py", "planted_tables")
    swapped, _ = screened_capacitance(root, tmp_path / "planted_run", process_kit, wrong)
    print(f"with the planted bug: {swapped['A']}")
    assert swapped["A"]["rise"] + swapped["A"]["fall"] == pytest.approx(found["A"]["rise"] + found["A"]["fall"])
    assert swapped["A"]["rise"] != pytest.approx(second["rise"], rel=0.05)


SECOND_LEAK = """second simulation of {name} leakage
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
{sources}
x1 {nodes} {name}
.tran 1p {stop:.6e} 0 10u
.control
run
meas tran leak avg i(vdd) from={quiet:.6e} to={stop:.6e}
.endc
.end
"""


def state_leakage(root, tmp_path, name, model, vector, state):
    """Supply current of a stable state in pA, after a plain deck has walked there one input at a time and
    waited 10 ms, so that floating stack nodes reach their own leakage balance as the operating point has them."""
    path = model.reachable()[(vector, state)]
    sources, nodes = walk(root, name, model, path)
    stop = 3e-9 * len(path) + 10e-3
    deck = SECOND_LEAK.format(name=name, netlist=(root / "build/extracted" / f"{name}.spice").resolve(),
                              sources=sources, nodes=nodes, quiet=stop - 1e-3, stop=stop)
    label = "".join(map(str, vector)) + f"_{state}"
    return -spice.measurements(spice.run(deck, tmp_path / label), ["leak"])["leak"] * 1e12


def deck_leakage(root, tmp_path, process_kit, deck_module, name="wu_c2_1"):
    """A cell's supply current in each stable state from the characteriser's leakage deck, written by a module."""
    group = characterise.Group("library", [name], root / "signoff/wutrack.limits.toml", tmp_path / "out",
                               tmp_path / "runs", root / "build/extracted", root / "build/lef", corner_names=("tt",))
    task, = group.tasks(process_kit)
    states = sorted(task.cell.model.reachable())
    text, _ = session.output(deck_module.leakage_deck(task.cell, states), tmp_path / "leakage", process_kit)
    return {state: -current * 1e12 for state, current in zip(states, tables.leakage(text, len(states)))}, task


@pytest.mark.parametrize("name", ["wu_c2_1", "wu_wchb_buf"])
def test_leakage_of_each_state_matches_a_second_simulation(root, tmp_path, process_kit, name):
    # A C-element's held states have both output levels at the same inputs and leak differently; wu_wchb_buf's
    # state nodes are set only through its outputs in the leakage deck
    result = built(root, f"build/char/tt/{name}.json")
    found, task = deck_leakage(root, tmp_path, process_kit, decks, name)
    model = task.cell.model
    table = {tuple(entry["levels"][pin] for pin in [*model.inputs, *model.outputs]): entry["value"] / 1.2
             for entry in result["leakage"]}
    for vector, state in sorted(found):
        levels = model.levels(vector, state)
        second = state_leakage(root, tmp_path, name, model, vector, state)
        tabled = table[(*vector, *(levels[pin] for pin in model.outputs))]
        print(f"{vector} {state}: deck {found[(vector, state)]:.1f} pA, tables {tabled:.1f} pA, "
              f"second simulation {second:.1f} pA")
        assert found[(vector, state)] == pytest.approx(second, rel=0.05)
        assert tabled == pytest.approx(second, rel=0.05)


def test_a_leakage_state_set_the_wrong_way_is_caught(root, tmp_path, process_kit, planted):
    found, task = deck_leakage(root, tmp_path, process_kit, decks)
    model = task.cell.model
    held = [(vector, state) for vector, state in found if (vector, 1 - state) in found]
    second = {pair: state_leakage(root, tmp_path, "wu_c2_1", model, *pair) for pair in held}
    print(f"held states: {second}")
    assert any(abs(second[(vector, 0)] - second[(vector, 1)]) > 0.1 * second[(vector, 0)] for vector, _ in held), \
        "the held states must differ for this test to bite"
    assert all(found[pair] == pytest.approx(second[pair], rel=0.05) for pair in held)

    # Plant the wrong-way state
    wrong = planted("leakage_state_inverted.patch", "wutrack/timing/deck.py", "planted_deck")
    swapped, _ = deck_leakage(root, tmp_path / "planted_run", process_kit, wrong)
    print(f"with the planted bug: {swapped}")
    assert any(swapped[pair] != pytest.approx(second[pair], rel=0.05) for pair in held)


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
    result = built(root, "build/kitref/char/tt/sg13g2_inv_1.json")
    deck = SECOND_CAPACITANCE.format(netlist=(root / "build/extracted/sg13g2_inv_1.spice").resolve())
    second = spice.measurements(spice.run(deck, tmp_path / "second"), ["capacitance"])["capacitance"] * 1e12
    figure = result["capacitance"]["A"]
    mean = (figure["rise"] + figure["fall"]) / 2
    print(f"charge over swing {mean:.5f} pF, small-signal mean {second:.5f} pF")
    assert mean == pytest.approx(second, rel=0.3)


def test_internal_energy_at_the_greatest_load_holds_in_a_five_times_longer_window(root, tmp_path, process_kit):
    # The arc whose committed energy at badd238 was negative and larger than the energy itself: the supply
    # still drew charge when the integral ended. The second window runs five times longer.
    result = built(root, "build/char/tt/wu_wchb_buf.json")
    arc, = [arc for arc in result["arcs"] if (arc["pin"], arc["output"], arc["input_rises"], arc["output_rises"]) ==
            ("L1", "LACK_B", False, True)]
    i, j = len(result["grid"]["slew"]) - 1, len(result["grid"]["load"]) - 1
    side = arc["sides"][arc["picked"][i][j]]
    group = characterise.Group("library", ["wu_wchb_buf"], root / "signoff/wutrack.limits.toml", tmp_path / "out",
                               tmp_path / "runs", root / "build/extracted", root / "build/lef", corner_names=("tt",))
    task, = group.tasks(process_kit)
    copy, = [copy for copy in task.copies.values() if isinstance(copy, Edge) and
             (copy.pin, copy.input_rises, list(copy.vector), copy.state) == ("L1", False, side["vector"],
                                                                             tuple(side["state"]))]
    presets = tables.label(copy) in result["screened"]["preset"]
    deck = Deck(task.cell, [copy], [(i, j)], presets, scale=5)
    text, _ = session.output(deck.text(), tmp_path / "long", process_kit)
    record = tables.read(deck, text)[0][(0, (i, j))]

    # Supply charge less the settled current over the window, less C V2 for each output that rises
    vdd, load = task.cell.corner.vdd, task.cell.loads[j]
    supplied = -(record["chg"] - record["after"] * (record["stop"] - record["start"])) * vdd
    stored = sum(load * 1e-12 * vdd * vdd for item in copy.arcs if item.output_rises)
    second = (supplied - stored) / len(copy.arcs) * 1e12
    first = arc["energy"][i][j]
    print(f"L1 fall to LACK_B at {result['grid']['slew'][i]} ns, {load} pF, presets {presets}: table {first:.5f} pJ, "
          f"five times the window {second:.5f} pJ, hold {record['stop'] - record['start']:.3e} s")
    assert first > 0
    assert abs(first - second) <= max(0.05 * abs(second), 0.0005)


def test_no_session_of_the_wchb_buffer_runs_again_whole_at_ss(root):
    # Each session's copies are counted: the screen, the sweep shares and any preset shares, and no more. A copy
    # that had to run again would be listed alone under retries.
    result = built(root, "build/char/ss/wu_wchb_buf.json")
    cost, screened = result["cost"], result["screened"]
    planned = 1 + len(characterise.shares(screened["swept"])) + \
        (len(characterise.shares(screened["preset"])) if screened["preset"] else 0)
    print(f"{cost['sessions']} sessions, {len(cost['retries'])} copies run again, {cost['cpu_s']} CPU s")
    assert cost["sessions"] == planned
    assert cost["retries"] == []


SECOND_FAST = """second simulation of wu_wchb_buf LACK_B falls at ff
.lib cornerMOSlv.lib mos_ff
.include {netlist}
.temp -40
.param vdd=1.32
vdd vdd 0 {{vdd}}
vreset reset_b 0 pwl(0 0 1n 0 1.02n {{vdd}})
vrack rack_b 0 {{vdd}}
vlow low 0 0
vin in 0 pwl(0 0 3n 0 {end:.6e} {{vdd}})

* L0 rises with L1 low, and L1 with L0 low: the one side state of each arc, RACK_B high after reset
x0 lack0 r00 r10 in low rack_b reset_b vdd 0 wu_wchb_buf
x1 lack1 r01 r11 low in rack_b reset_b vdd 0 wu_wchb_buf
c0a lack0 0 {load}p
c0b r00 0 {load}p
c0c r10 0 {load}p
c1a lack1 0 {load}p
c1b r01 0 {load}p
c1c r11 0 {load}p

.tran 0.1p 5n 0 {step}
.control
run
meas tran l0_delay trig v(in) val=0.66 rise=1 targ v(lack0) val=0.66 fall=1
meas tran l1_delay trig v(in) val=0.66 rise=1 targ v(lack1) val=0.66 fall=1
meas tran l0_transition trig v(lack0) val=1.056 fall=1 targ v(lack0) val=0.264 fall=1
meas tran l1_transition trig v(lack1) val=1.056 fall=1 targ v(lack1) val=0.264 fall=1
.endc
.end
"""
FAST_NAMES = ["l0_delay", "l1_delay", "l0_transition", "l1_transition"]


def re_simulates(table, second):
    """The requirements' bound on a table entry against a second simulation: within 5% or 2 ps (ns)."""
    return abs(table - second) <= max(0.05 * abs(second), 0.002)


@pytest.mark.parametrize("table, second, holds", [
    (0.01799, 0.016, True), (0.01801, 0.016, False), (0.01399, 0.016, False),
    (0.1049, 0.1, True), (0.1051, 0.1, False), (0.0951, 0.1, True), (0.0949, 0.1, False)])
def test_re_simulation_bound_is_5_percent_or_2_ps(table, second, holds):
    assert re_simulates(table, second) == holds


def liberty_entry(path, cell, output, pin, name, slew, load):
    """One entry of a Liberty table (ns) at a slew and load of its indices."""
    found = liberty.read(path).one("cell", cell).one("pin", output)
    timing, = [group for group in found.all("timing") if group.get("related_pin") == pin]
    table = timing.one(name)
    slews, loads = (liberty.numbers(table.get(index)[0][0]) for index in ("index_1", "index_2"))
    return liberty.table_values(table)[slews.index(slew)][loads.index(load)]


def test_fast_lack_fall_at_the_least_load_matches_a_step_of_a_fifth_picosecond(root, tmp_path):
    # ff, 1.32 V, -40 C: the fastest edges of the library at the grid's least load, where a time step near the
    # edge's own length lengthens the measured transition
    slew, load = 0.3294, 0.001
    netlist = root / "build/extracted/wu_wchb_buf.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    assert subcircuit_ports(netlist, "wu_wchb_buf") == "LACK_B R0 R1 L0 L1 RACK_B RESET_B VDD VSS".split()
    deck = SECOND_FAST.format(netlist=netlist.resolve(), end=3e-9 + slew / 0.6 * 1e-9, load=load, step="0.2p")
    second = spice.measurements(spice.run(deck, tmp_path / "second"), FAST_NAMES)
    library = root / "lib/wutrack_fast_1p32V_m40C.lib"
    failed = []
    for pin in ("L0", "L1"):
        for name, table_name in (("delay", "cell_fall"), ("transition", "fall_transition")):
            table = liberty_entry(library, "wu_wchb_buf", "LACK_B", pin, table_name, slew, load)
            mine = second[f"{pin.lower()}_{name}"] * 1e9
            print(f"{pin} rise to LACK_B fall, {name} at {slew} ns and {load} pF: table {table * 1e3:.2f} ps, "
                  f"second simulation {mine * 1e3:.2f} ps")
            if not re_simulates(table, mine):
                failed.append(f"{pin} {name}")
    assert not failed


# Single-track rails

def pwl(text, name):
    """Time and level pairs of one PWL source of a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    before = [level for at, level in points if at <= time]
    return before[-1]


def test_no_copy_drives_a_rail_high_from_outside():
    found = copies(SRST)
    print(sorted({(copy.pin, copy.input_rises) for copy in found}))
    assert not any(copy.pin in SRST.rails and copy.input_rises for copy in found)
    assert any(isinstance(copy, Edge) and copy.pin == "R0" and not copy.input_rises for copy in found)


def test_a_rail_is_pulled_only_through_its_switch_while_the_path_pulls_it(tmp_path):
    copy = next(copy for copy in copies(SRST) if isinstance(copy, Edge) and copy.pin == "R0")
    deck = make_deck(tmp_path, SRST, points=[(0, 0)], items=[copy])
    text = deck.text()
    step, ramp, start, _, _ = deck.times(0.02, deck.timing_load(0))
    switch, level = pwl(text, "v0_R0_on"), pwl(text, "v0_R0")
    print(f"path {copy.path}, switch {switch}")
    assert "s0_R0 r0_0 r0_src_0 r0_on_0 0 railswitch" in text and "c0_R0 " not in text and "c0_R1 " in text
    assert level_at(switch, start - 3 * decks.PRESET_EDGE) == 0 and level_at(switch, start) == 1
    assert level_at(level, start) == pytest.approx(1.2) and level_at(level, start + ramp) == 0
    assert all(level_at(pwl(text, "v0_R1_on"), time) == 0 for time, _ in pwl(text, "v0_R1_on"))


SRST_NETLIST = """* a stand-in for wu_srst's netlist: its state nodes, a resistor piece and a continuation
.subckt wu_srst ACK D R0 R1 REQ RESET_B VDD VSS
Xf f fn VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xs0 s0 REQ VSS VSS
+ sg13_lv_nmos w=0.9u l=0.13u
Ms1 s1 D VSS VSS nmos w=0.9u
R1 ack__a_1 ACK 12.5
C1 rn0 VSS 0.1f
.ends
"""


def srst_cell(tmp_path, netlist=SRST_NETLIST):
    cell = make_cell(tmp_path, SRST)
    cell.netlist.write_text(netlist)
    return cell


def test_internal_nodes_leave_out_ports_and_read_continuations(tmp_path):
    nodes = decks.internal_nodes(srst_cell(tmp_path).netlist, "wu_srst")
    print(nodes)
    assert nodes == ["f", "fn", "s0", "s1", "ack__a_1", "rn0"]


@pytest.mark.parametrize("case, netlist, message", [
    ("unknown element", SRST_NETLIST.replace("C1 rn0", "Q1 rn0"), "element Q1"),
    ("no elements", ".subckt wu_srst ACK D R0 R1 REQ RESET_B VDD VSS\n.ends\n", "no elements"),
    ("continuation first", SRST_NETLIST.replace("Xf f fn VDD VDD sg13_lv_pmos w=0.15u l=0.13u", "+ w=1u"),
     "continuation line opens"),
    ("missing state node", SRST_NETLIST.replace("Xs0 s0", "Xs0 sx"), "no internal node S0"),
])
def test_a_netlist_without_its_state_nodes_or_with_an_unread_element_fails(tmp_path, case, netlist, message):
    with pytest.raises(CharacteriseError, match=message):
        decks.snapshot_nodes(srst_cell(tmp_path, netlist))


def test_a_cell_with_rails_starts_from_its_state_nodes_only(tmp_path):
    cell = srst_cell(tmp_path)
    assert decks.snapshot_nodes(cell) == ["ACK", "R0", "R1", ".f", ".s0", ".s1"]
    with pytest.raises(CharacteriseError, match="starts only from its state's node voltages"):
        Deck(cell, copies(SRST), [(0, 0)], presets=False).text()
    copy = next(copy for copy in copies(SRST) if isinstance(copy, Edge) and copy.pin == "R0")
    start = (("ACK", 0.0), ("R0", 1.2), ("R1", 0.0), (".f", 1.2), (".s0", 1.2), (".s1", 1.2))
    text = Deck(cell, [replace(copy, start=start, guess=((".rn0", 0.05),))], [(0, 0)], presets=False).text()
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ic == [".ic v(ack_0)=0", ".ic v(r0_0)=1.2", ".ic v(r1_0)=0", ".ic v(x0.f)=1.2", ".ic v(x0.s0)=1.2",
                  ".ic v(x0.s1)=1.2"]
    assert [line for line in text.splitlines() if line.startswith(".nodeset")] == [".nodeset v(x0.rn0)=0.05"]
    # The copy's own rail is pulled from the edge on, and the walk's path is not simulated
    step, ramp, start_time, _, _ = Deck(cell, [replace(copy, start=start)], [(0, 0)], presets=False).times(0.02, 0.0214)
    assert start_time == decks.LEAD
    assert len(pwl(text, "v0_D")) == 1


def test_rails_need_a_load_for_every_column(tmp_path):
    cell = replace(make_cell(tmp_path, SRST), rail_loads=(0.0034,))
    with pytest.raises(CharacteriseError, match="rail loads"):
        cell.load("R0", 0)
    assert make_cell(tmp_path, SRST).load("R0", 1) == 0.0214 and make_cell(tmp_path, SRST).load("ACK", 1) == 0.01


def test_a_deck_of_rail_edges_alone_holds_for_the_rail_load(tmp_path):
    edges = [copy for copy in copies(SRST) if isinstance(copy, Edge)]
    alone = [copy for copy in edges if decks.drives_rails_only(SRST, copy)]
    mixed = [copy for copy in edges if not decks.drives_rails_only(SRST, copy)]
    assert alone and mixed
    cell = make_cell(tmp_path, SRST)
    assert Deck(cell, alone, [(0, 1)]).timing_load(1) == 0.0214
    assert Deck(cell, mixed, [(0, 1)]).timing_load(1) == 0.01
    assert Deck(cell, alone + mixed, [(0, 1)]).timing_load(1) == 0.01


def test_rail_rise_capacitance_is_its_fall_and_a_driven_rise_fails(tmp_path):
    cell = make_cell(tmp_path, SRST)
    found = dict(enumerate(copies(SRST)))
    screened = {(key, (0, 0)): {"pin": -2.4e-15 if copy.pin == "R0" else 1.2e-15} for key, copy in found.items()}
    capacitance = tables.pin_capacitance(cell, found, screened, (0, 0))
    print(capacitance)
    assert capacitance["R0"] == {"rise": pytest.approx(2.0e-3), "fall": pytest.approx(2.0e-3)}
    assert capacitance["REQ"] == {"rise": pytest.approx(1.0e-3), "fall": pytest.approx(1.0e-3)}
    found[len(found)] = Quiet("R0", True, (0, 0, 1, 0, 0), 0, ((0, 0, 0, 0, 0),))
    screened[(len(found) - 1, (0, 0))] = {"pin": 1e-15}
    with pytest.raises(CharacteriseError, match="driven high from outside"):
        tables.pin_capacitance(cell, found, screened, (0, 0))


def test_walk_deck_holds_each_state_after_its_path_and_writes_every_vector(tmp_path):
    cell = srst_cell(tmp_path)
    paths = SRST.reachable()
    states = sorted(paths)
    text = decks.walk_deck(cell, states, paths)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    last_edge = max(time for number in range(len(states)) for pin in SRST.inputs
                    for time, _ in pwl(text, f"v{number}_{pin}"))
    print(f"last input edge {last_edge:.3e} s, stop {stop:.3e} s")
    assert stop - last_edge >= hold(cell.loads[0], cell.drive) - decks.PRESET_EDGE - 1e-15
    assert text.index("set filetype=binary") < text.index(f"write {decks.WALK_RAW}") < text.index(".endc")
    assert text.count("\nx") == len(states)


def test_held_leakage_deck_sets_every_walked_node_and_leaves_the_rails_undriven(tmp_path):
    cell = srst_cell(tmp_path)
    states = sorted(SRST.reachable())
    walked = {state: [(node, 0.6) for node in decks.walked_nodes(cell)] for state in states}
    text = decks.held_leakage_deck(cell, states, walked)
    assert text.count(".nodeset") == len(states) * len(decks.walked_nodes(cell))
    assert ".nodeset v(x3.rn0)=0.6" in text and ".nodeset v(r1_3)=0.6" in text
    assert not any(line.startswith(("v3_R0 ", "v3_R1 ", "s3_")) for line in text.splitlines())
    assert "v3_REQ req_3 0 " in text and "\nop\n" in text
    assert text.count('echo "node_') == len(states) * len(decks.walked_nodes(cell))
    walked[states[2]] = walked[states[2]][:-1]
    with pytest.raises(CharacteriseError, match="do not hold the same nodes"):
        decks.held_leakage_deck(cell, states, walked)


def raw_file(path, names, rows, flags="real", cut=0):
    import struct
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows)}\nVariables:\n" +
              "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(header.encode() + body[:len(body) - cut])
    return path


def test_last_point_of_a_raw_file_and_its_faults(tmp_path):
    names = ["time", "v(a_0)", "v(x0.f)"]
    good = raw_file(tmp_path / "good.raw", names, [(0.0, 0.1, 1.1), (1e-9, 0.2, 1.2)])
    assert spice.last_point(good) == {"time": 1e-9, "v(a_0)": 0.2, "v(x0.f)": 1.2}
    faults = [raw_file(tmp_path / "cut.raw", names, [(0.0, 0.1, 1.1), (1e-9, 0.2, 1.2)], cut=8),
              raw_file(tmp_path / "complex.raw", names, [(0.0, 0.1, 1.1)], flags="complex"),
              raw_file(tmp_path / "empty.raw", names, []),
              tmp_path / "missing.raw"]
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n")
    for path in faults + [tmp_path / "text.raw"]:
        with pytest.raises(spice.SpiceError):
            spice.last_point(path)


def held_run(monkeypatch, tmp_path, volts):
    """held_states on the stand-in netlist with ngspice replaced: every walked node at 0.6 V, and each state's
    operating point at the model's levels and every other node at 0.3 V, changed by volts (state number, node,
    voltage)."""
    cell = srst_cell(tmp_path)
    paths = SRST.reachable()
    states = sorted(paths)
    nodes = decks.walked_nodes(cell)

    def output(text, folder, process_kit=None):
        if "walk at" in text.splitlines()[0]:
            names = ["time"] + [f"v({decks.node_name(number, node)})" for number in range(len(states))
                                for node in decks.walked_nodes(cell)]
            raw_file(Path(folder) / decks.WALK_RAW, names, [[0.0] + [0.6] * (len(names) - 1)])
            return "", 1.0
        lines = []
        for number, (vector, state) in enumerate(states):
            levels = SRST.levels(vector, state) | dict(zip(SRST.inputs, vector)) | \
                {f".{pin.lower()}": level for pin, level in SRST.internal_levels(vector, state).items()} | \
                {".f": state}
            lines.append(f"leak_{number} = -1e-9")
            for index, node in enumerate(nodes):
                value = volts.get((number, node), levels[node] * 1.2 if node in levels else 0.3)
                lines.append(f"node_{number}_{index} = {value}")
        return "\n".join(lines) + "\n", 2.0

    Path(tmp_path / "walk").mkdir()
    monkeypatch.setattr(session, "output", output)
    return session.held_states(cell, states, paths, tmp_path, None), states


def test_held_states_start_each_copy_from_its_operating_point(monkeypatch, tmp_path):
    (leaks_found, starts, cpu), states = held_run(monkeypatch, tmp_path, {})
    state = next(state for state in states if state[1] == 1 and state[0][3] == 1)
    assert cpu == 3.0 and leaks_found[state] == -1e-9
    fixed, guessed = starts[state]
    assert dict(fixed) == {"ACK": 0.0, "R0": 1.2, "R1": 0.0, ".f": 1.2, ".s0": 1.2, ".s1": 1.2}
    others = [node for node in decks.walked_nodes(srst_cell(tmp_path)) if node not in dict(fixed)]
    assert others and guessed == tuple((node, 0.3) for node in others)


@pytest.mark.parametrize("node, volts", [("R1", 0.577), (".f", 0.25), (".f", 0.95)])
def test_an_operating_point_off_its_state_fails(monkeypatch, tmp_path, node, volts):
    # R1 at its keeper's trip point; the sent flag just past a fifth of the supply from either level
    states = sorted(SRST.reachable())
    number = states.index(next(state for state in states if state[1] == (1 if volts < 0.6 else 0)))
    with pytest.raises(CharacteriseError, match=f"leaves {node.lstrip('.')} at"):
        held_run(monkeypatch, tmp_path, {(number, node): volts})


def test_an_operating_point_just_inside_its_level_passes(monkeypatch, tmp_path):
    states = sorted(SRST.reachable())
    number = states.index(next(state for state in states if state[1] == 1))
    (_, starts, _), _ = held_run(monkeypatch, tmp_path, {(number, ".f"): 0.97})
    assert dict(starts[states[number]][0])[".f"] == 0.97
