# Datasheets, their figures and their settings

import itertools
import json
import tomllib

import pytest
from klayout import db

from wutrack import netlist, spice
from wutrack.layout import picture
from wutrack.timing import characterise, datasheet, deck, liberty, logic


def result(cell, slews, loads, delay):
    table = [[delay] * len(loads) for _ in slews]
    arcs = [{"output_rises": rises, "delay": table, "transition": table, "energy": table} for rises in (True, False)]
    return {"cell": cell, "grid": {"slew": slews, "load": loads}, "area": 1.0, "arcs": arcs,
            "capacitance": {"A": {"rise": 0.002, "fall": 0.003}}, "leakage": [{"value": 10.0}]}


def test_figures_use_the_same_point_on_another_grid():
    own = result("own", [0.01, 0.1, 1.0], [0.001, 0.02, 0.2], 0.5)
    other = result("kit", [0.01, 0.1, 0.5, 1.0], [0.001, 0.005, 0.02, 0.2], 0.7)
    other["arcs"][0]["delay"] = [[0.7, 0.7, 0.7, 0.7], [0.7, 0.9, 0.3, 0.7], [0.7] * 4, [0.7] * 4]
    mine = datasheet.figures(own)
    assert (mine["slew"], mine["load"]) == (0.1, 0.02)
    theirs = datasheet.figures(other, mine["slew"], mine["load"])
    assert theirs["rise"] == 0.3, "the kit cell must be read at 0.1 ns and 0.02 pF, not at its own second points"
    assert theirs["capacitance"] == 0.003


def test_figures_refuse_a_grid_without_the_point():
    other = result("kit", [0.01, 1.0], [0.001, 0.2], 0.7)
    with pytest.raises(datasheet.DatasheetError, match="not characterised at"):
        datasheet.figures(other, 0.1, 0.02)


def test_committed_datasheet_quotes_the_results(root):
    text = (root / "doc/datasheets/wu_c2_1.md").read_text()
    own = datasheet.figures(json.loads((root / "build/char/tt/wu_c2_1.json").read_text()))
    row = [line for line in text.splitlines() if line.startswith("| wu_c2_1 |")][0]
    assert f"| {own['rise'] * 1000:.1f} |" in row and f"| {own['fall'] * 1000:.1f} |" in row


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_figures_take_the_slowest_arc_and_largest_capacitance_in_either_order(order):
    made = result("own", [0.01, 0.1], [0.001, 0.02], 0.1)
    first, second = order
    made["arcs"] = [{"output_rises": True, "delay": [[0, 0], [0, first]], "transition": [[0, 0], [0, second]],
                     "energy": [[0, 0], [0, 1.0]]},
                    {"output_rises": True, "delay": [[0, 0], [0, second]], "transition": [[0, 0], [0, first]],
                     "energy": [[0, 0], [0, 3.0]]},
                    {"output_rises": False, "delay": [[0, 0], [0, 0.1]], "transition": [[0, 0], [0, 0.1]],
                     "energy": [[0, 0], [0, 2.0]]}]
    made["capacitance"] = {"A": {"rise": first / 100, "fall": 0.001}, "B": {"rise": 0.001, "fall": second / 100}}
    figures = datasheet.figures(made)
    assert figures["rise"] == 0.4 and figures["rise_transition"] == 0.4 and figures["fall"] == 0.1
    assert figures["capacitance"] == pytest.approx(0.004)
    assert figures["energy"] == pytest.approx(2.0)


def test_every_datasheet_reference_is_a_kit_cell_or_a_build(root):
    builds, sheets = datasheet.settings(root / "kitbuild/datasheets.toml")
    kit_cells = set(tomllib.loads((root / "signoff/kitref.toml").read_text())["library"]["cells"])
    for cell, sheet in sheets.items():
        assert (root / "cells" / cell).is_dir(), f"{cell} is not a library cell"
        for name in sheet["beside"]:
            assert name in builds or name in kit_cells, f"{cell} is set beside {name}, which is not characterised"
    for name, build in builds.items():
        assert (root / "kitbuild" / f"{name}.cdl").is_file()
        assert set(build["parts"]) <= kit_cells


@pytest.mark.parametrize("text, message", [
    ("", "cannot read"),
    ("[build.b]\nfunction = 'f'\nparts = []\nabout = 'x'\n[datasheet]\n", "needs parts"),
    ("[build]\n[datasheet.c]\nbeside = []\n", "beside nothing"),
    ("[build.b\n", "cannot read"),
])
def test_garbled_datasheet_settings_fail(tmp_path, text, message):
    path = tmp_path / "datasheets.toml"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.settings(path)


def test_kit_build_without_its_part_netlist_fails(root, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
        datasheet.kit_build_netlist("kitbuild_ac2", tmp_path, tmp_path / "out.spice", root / "kitbuild")


# The WCHB buffer's kit build and its table of arcs

HANDSHAKE = [
    # Pass a 0 token and a 1 token on L0, L1 and RACK_B, each held on the outputs once while the other side moves
    (0, 0, 0), (0, 0, 1), (1, 0, 1), (0, 0, 1), (0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0), (0, 0, 0), (0, 0, 1),
    (1, 0, 1), (1, 0, 0), (0, 0, 0), (0, 0, 1),
]
STEP = 2e-9

HANDSHAKE_DECK = """{name} through a four-phase handshake
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
{sources}
x1 lack_b r0 r1 l0 l1 rack_b vdd 0 {name}
cr0 r0 0 5f
cr1 r1 0 5f
clack lack_b 0 5f
.tran 5p {stop:.6e} 0 10p
.control
run
{measures}
.endc
.end
"""


def handshake(name, netlist, folder):
    """The outputs (R0, R1, LACK_B) at the end of each step, each read as 0, 1 or None between the rails."""
    sources = []
    for index, pin in enumerate(("l0", "l1", "rack_b")):
        points = [(0.0, HANDSHAKE[0][index] * 1.2)]
        for step, vector in enumerate(HANDSHAKE[1:], 1):
            if vector[index] * 1.2 != points[-1][1]:
                points += [(step * STEP, points[-1][1]), (step * STEP + 20e-12, vector[index] * 1.2)]
        sources.append(f"v{pin} {pin} 0 pwl({' '.join(f'{time:.6e} {level:g}' for time, level in points)})")
    names = [f"{output}_{step}" for step in range(len(HANDSHAKE)) for output in ("r0", "r1", "lack_b")]
    measures = [f"meas tran at_{output}_{step} find v({output}) at={(step + 1) * STEP - 50e-12:.6e}"
                for step in range(len(HANDSHAKE)) for output in ("r0", "r1", "lack_b")]
    measures += [f'echo "{name} = $&at_{name}"' for name in names]
    deck = HANDSHAKE_DECK.format(name=name, netlist=netlist, sources="\n".join(sources),
                                 stop=len(HANDSHAKE) * STEP, measures="\n".join(measures))
    values = spice.measurements(spice.run(deck, folder), names)

    def level(value):
        return 0 if value < 0.12 else 1 if value > 1.08 else None

    return [tuple(level(values[f"{output}_{step}"]) for output in ("r0", "r1", "lack_b"))
            for step in range(len(HANDSHAKE))]


def expected_handshake(root):
    model = logic.load(root / "kitbuild/kitbuild_wchb.toml", "kitbuild_wchb")
    state, found = model.start()[1], []
    for vector in HANDSHAKE:
        state = model.next_state(vector, state)
        levels = model.levels(vector, state)
        found.append((levels["R0"], levels["R1"], levels["LACK_B"]))
    return found


def test_kit_build_works_as_a_wchb_buffer_through_a_handshake(root, tmp_path):
    netlist = tmp_path / "kitbuild_wchb.spice"
    datasheet.kit_build_netlist("kitbuild_wchb", root / "build/extracted", netlist, root / "kitbuild")
    seen = handshake("kitbuild_wchb", netlist.resolve(), tmp_path / "run")
    expected = expected_handshake(root)
    for vector, got, wanted in zip(HANDSHAKE, seen, expected):
        print(f"L0 L1 RACK_B {vector}: R0 R1 LACK_B {got}, expected {wanted}")
    assert seen == expected
    holds = [step for step in range(1, len(HANDSHAKE)) if expected[step] == expected[step - 1] and
             expected[step][:2] != (0, 0)]
    assert holds, "the sequence must hold a token while L and RACK_B differ"


def test_the_handshake_tells_a_gate_without_hold_from_the_buffer(root, tmp_path):
    # Tie the o21ai inputs that read the outputs low, so each rail is an AND of L and RACK_B and holds nothing
    netlist = tmp_path / "kitbuild_wchb.spice"
    datasheet.kit_build_netlist("kitbuild_wchb", root / "build/extracted", netlist, root / "kitbuild")
    text = netlist.read_text()
    text = text.replace("xhold0 held0 L0 RACK_B R0 ", "xhold0 held0 L0 RACK_B VSS ")
    text = text.replace("xhold1 held1 L1 RACK_B R1 ", "xhold1 held1 L1 RACK_B VSS ")
    netlist.write_text(text)
    seen = handshake("kitbuild_wchb", netlist.resolve(), tmp_path / "run")
    wrong = [step for step, (got, wanted) in enumerate(zip(seen, expected_handshake(root))) if got != wanted]
    print(f"steps that differ: {wrong}")
    assert wrong


def test_kit_build_of_the_wchb_buffer_is_in_the_table(root, process_kit):
    builds, sheets = datasheet.settings(root / "kitbuild/datasheets.toml")
    build = builds["kitbuild_wchb"]
    area = sum(characterise.kit_area(process_kit, part) for part in build["parts"])
    print(f"kitbuild_wchb: {area:.4f} um2 of kit cells")
    assert round(area, 2) == 54.43
    assert sheets["wu_wchb_buf"]["beside"] == ["sg13g2_nor2_1", "kitbuild_wchb"]
    ports = deck.subcircuit_ports(root / "kitbuild/kitbuild_wchb.cdl", "kitbuild_wchb")
    assert ports == ["LACK_B", "R0", "R1", "L0", "L1", "RACK_B", "VDD", "VSS"]


def two_output_result(cell, pins, delay):
    """A result on a 2 by 2 grid with rise and fall arcs from each pin to R and, but for RESET_B, to Q."""
    arcs = []
    for number, pin in enumerate(pins):
        for output in ("R", "Q"):
            if output == "Q" and pin == "RESET_B":
                continue
            for rises in (True, False):
                value = delay + 0.01 * number + (0.005 if rises else 0)
                arcs.append({"pin": pin, "output": output, "output_rises": rises,
                             "delay": [[0, 0], [0, value]], "transition": [[0, 0], [0, 0.05]],
                             "energy": [[0, 0], [0, 0.002 if rises else 0.004]]})
    return {"cell": cell, "grid": {"slew": [0.01, 0.1], "load": [0.001, 0.02]}, "area": 5.0, "arcs": arcs,
            "model": {"inputs": pins, "outputs": {"R": "P", "Q": "!P"}},
            "capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in pins}, "leakage": [{"value": 10.0}]}


def test_arc_table_shows_arcs_the_build_lacks_for_the_cell_alone(root, tmp_path, monkeypatch):
    own = two_output_result("wu_pair", ["A", "RESET_B"], 0.1)
    build = two_output_result("kitbuild_pair", ["A"], 0.2)
    lines = datasheet._arcs("wu_pair", own, [("kitbuild_pair", build)], 0.1, 0.02)
    text = "\n".join(lines)
    print(text)
    assert "kitbuild_pair has no RESET_B, so the arcs from it are shown for wu_pair alone." in text
    assert "| A | R | 105.0 | 100.0 | 3.00 | 205.0 | 200.0 | 3.00 |" in text
    assert "| RESET_B | R | 115.0 | 110.0 | 3.00 | – | – | – |" in text
    assert "| A | Q |" in text and "| RESET_B | Q |" not in text
    assert text.index("| A | R |") < text.index("| RESET_B | R |") < text.index("| A | Q |")


def test_arc_table_refuses_two_tables_for_one_edge():
    own = two_output_result("wu_pair", ["A"], 0.1)
    own["arcs"].append(dict(own["arcs"][0]))
    with pytest.raises(datasheet.DatasheetError, match="two rise tables from A to R"):
        datasheet.arc_figures(own, 0.1, 0.02)


# Ports, state table, size and timing of the committed pages

CELLS = ["wu_c2_1", "wu_c2_2", "wu_ac2_1", "wu_wchb_buf"]


def page_table(text, heading, which=0):
    """The rows of a table under a heading of a page, the first by default, each a dictionary by column."""
    section = text.split(f"\n## {heading}\n", 1)[1].split("\n## ", 1)[0]
    tables = [block for block in section.split("\n\n") if block.startswith("|")]
    rows = [[item.strip() for item in line.strip().strip("|").split("|")] for line in tables[which].splitlines()]
    assert all(len(row) == len(rows[0]) for row in rows), f"a row of {heading} has a cell too many or too few"
    return [dict(zip(rows[0], row)) for row in rows[2:]]


def char(root, corner, cell):
    return json.loads((root / f"build/char/{corner}/{cell}.json").read_text())


@pytest.mark.parametrize("cell", CELLS)
def test_port_table_gives_each_pin_its_capacitance_and_function(root, cell):
    text = (root / f"doc/datasheets/{cell}.md").read_text()
    rows = {row["Port"]: row for row in page_table(text, "Ports")}
    result = char(root, "tt", cell)
    typical = liberty.read(root / "lib/wutrack_typ_1p20V_25C.lib").one("cell", cell)
    _, functions = datasheet.source_text(root / f"cells/{cell}/datasheet.md")
    for pin in result["model"]["inputs"]:
        wanted = [f"{result['capacitance'][pin][edge] * 1000:.2f}" for edge in ("rise", "fall")]
        listed = [f"{float(typical.one('pin', pin).get(f'{edge}_capacitance')) * 1000:.2f}" for edge in ("rise", "fall")]
        print(f"{cell} {pin}: page {rows[pin]['Rise capacitance (fF)']} {rows[pin]['Fall capacitance (fF)']}, "
              f"result {wanted}, Liberty {listed}")
        assert [rows[pin]["Rise capacitance (fF)"], rows[pin]["Fall capacitance (fF)"]] == wanted == listed
        assert rows[pin]["Direction"] == ("inout" if pin in result["model"].get("rails", {}) else "input")
    for pin in result["model"]["outputs"]:
        assert rows[pin]["Direction"] == "output"
    assert rows["VDD"]["Direction"] == rows["VSS"]["Direction"] == "supply"
    assert {pin: row["Function"] for pin, row in rows.items()} == functions


# wu_srst's characterisation at tt on its extracted netlist, a copy of build/char/tt/wu_srst.json written by
# python -m wutrack.timing.characterise on 2026-12-23, while wu_srst is not a cell of the library
SRST_RESULT = "tests/cases/srst_probe/wu_srst_extracted_tt.json"


def srst_result(root):
    return json.loads((root / SRST_RESULT).read_text())


def srst_ports(root, capacitance=None, rails=None):
    made = srst_result(root)
    if capacitance is not None:
        made["capacitance"] = capacitance
    if rails is not None:
        made["model"] = dict(made["model"], rails=rails)
    schematic = netlist.read(root / "cells/wu_srst/wu_srst.cdl", "wu_srst")
    _, functions = datasheet.source_text(root / "cells/wu_srst/datasheet.md")
    return datasheet.ports("wu_srst", schematic, made, functions)


def test_a_rail_is_an_inout_port_with_its_own_capacitance(root):
    rows = {port: (direction, capacitance) for port, direction, _, capacitance in srst_ports(root)}
    made = srst_result(root)
    assert rows["R0"] == ("inout", (made["capacitance"]["R0"]["rise"], made["capacitance"]["R0"]["fall"]))
    assert rows["R1"][0] == "inout" and rows["REQ"][0] == "input" and rows["ACK"] == ("output", None)


def test_a_rail_without_capacitance_or_outside_the_function_fails(root):
    made = srst_result(root)
    with pytest.raises(datasheet.DatasheetError, match="no rise and fall capacitance of pin R1"):
        srst_ports(root, capacitance={pin: value for pin, value in made["capacitance"].items() if pin != "R1"})
    with pytest.raises(datasheet.DatasheetError, match="pin R1 is inout in the schematic"):
        srst_ports(root, rails={"R0": made["model"]["rails"]["R0"]})


def test_a_rail_cell_gives_its_greatest_rail_load_and_rail_arcs_at_the_rail_load(root):
    made = srst_result(root)
    results = [("tt", made), ("ss", made)]
    assert datasheet.max_load("wu_srst", results, "rail_load") == made["rail_load"][-1] == 0.0214
    assert datasheet.max_load("wu_srst", results) == made["grid"]["load"][-1]
    uneven = dict(made, rail_load=made["rail_load"][:-1] + [0.03])
    with pytest.raises(datasheet.DatasheetError, match="rail load grids differently"):
        datasheet.max_load("wu_srst", [("tt", made), ("ss", uneven)], "rail_load")
    load = made["grid"]["load"][1]
    assert datasheet.rail_load(made, load) == made["rail_load"][1]
    lines = datasheet.timing_lines("wu_srst", [("tt", made)], made["grid"]["slew"][1], load)
    assert f"rail load of the same column, {made['rail_load'][1] * 1000:g} fF" in lines[2]
    rows = [line for line in lines if line.startswith("| REQ rise | R0 rise |")]
    assert len(rows) == 1


def test_c2_1_pins_a_and_b_differ_and_keep_their_rows(root):
    rows = {row["Port"]: row for row in page_table((root / "doc/datasheets/wu_c2_1.md").read_text(), "Ports")}
    print(f"A {rows['A']['Rise capacitance (fF)']} fF, B {rows['B']['Rise capacitance (fF)']} fF")
    assert rows["A"]["Rise capacitance (fF)"] == "2.63" and rows["B"]["Rise capacitance (fF)"] == "3.35"


@pytest.mark.parametrize("cell", CELLS)
def test_timing_table_takes_each_corner_from_its_own_result(root, cell):
    text = (root / f"doc/datasheets/{cell}.md").read_text()
    rows = page_table(text, "Timing", 1)
    slew, load = datasheet.figures(char(root, "tt", cell))["slew"], datasheet.figures(char(root, "tt", cell))["load"]
    differ = 0
    for corner in ("tt", "ss", "ff"):
        result = char(root, corner, cell)
        row, column = result["grid"]["slew"].index(slew), result["grid"]["load"].index(load)
        for arc in result["arcs"]:
            edge = "rise" if arc["output_rises"] else "fall"
            found = [item for item in rows if item["To"] == f"{arc['output']} {edge}" and
                     item["From"].split()[0] == arc["pin"]]
            assert len(found) == 1, f"{cell}: {arc['pin']} to {arc['output']} {edge} is listed {len(found)} times"
            assert found[0][f"Delay {corner} (ps)"] == f"{arc['delay'][row][column] * 1000:.1f}"
            assert found[0][f"Transition {corner} (ps)"] == f"{arc['transition'][row][column] * 1000:.1f}"
            differ += corner != "tt" and found[0][f"Delay {corner} (ps)"] != found[0]["Delay tt (ps)"]
    print(f"{cell}: {len(rows)} arc edges, {differ} ss and ff delays apart from tt")
    assert len(rows) == len(char(root, "tt", cell)["arcs"]) and differ == 2 * len(rows)


@pytest.mark.parametrize("cell", CELLS)
def test_size_and_max_load_follow_the_lef_and_the_liberty(root, cell):
    row = page_table((root / f"doc/datasheets/{cell}.md").read_text(), "Size and load")[0]
    width, height = datasheet.lef_size(root / f"build/lef/{cell}.lef")
    outputs = [pin for pin in liberty.read(root / "lib/wutrack_typ_1p20V_25C.lib").one("cell", cell).all("pin")
               if pin.get("direction") == "output"]
    limits = {float(pin.get("max_capacitance")) * 1000 for pin in outputs}
    rails = {float(pin.get("max_capacitance")) * 1000
             for pin in liberty.read(root / "lib/wutrack_typ_1p20V_25C.lib").one("cell", cell).all("pin")
             if pin.get("direction") == "inout"}
    print(f"{cell}: {row}, Liberty max_capacitance {limits} fF, of the rails {rails} fF")
    assert (row["Width (um)"], row["Height (um)"]) == (f"{width:.2f}", f"{height:.2f}")
    assert limits == {float(row["Max load (fF)"])}
    assert rails == ({float(row["Max rail load (fF)"])} if rails else set()), "a rail's max load is its max_capacitance"


@pytest.mark.parametrize("cell", CELLS)
def test_state_table_agrees_with_the_function_file(root, cell):
    model = logic.load(root / f"cells/{cell}/function.toml", cell)
    text = (root / f"doc/datasheets/{cell}.md").read_text()
    rows = page_table(text, "State table")
    covered = set()
    for row in rows:
        inputs = [row[pin] for pin in model.inputs]
        before = [value for key, value in row.items() if key.endswith(" before")]
        for vector in model.vectors():
            if any(level != "–" and int(level) != bit for level, bit in zip(inputs, vector)):
                continue
            for state in itertools.product((0, 1), repeat=len(model.nodes)):
                if any(level != "–" and int(level) != bit for level, bit in zip(before, state)):
                    continue
                start = state if len(state) > 1 else state[0]
                after = model.next_state(vector, start)
                levels = model.levels(vector, after)
                assert {pin: str(levels[pin]) for pin in model.outputs} == \
                    {pin: row[f"{pin} after"] for pin in model.outputs}, f"{cell}: row {row} at {vector}, {state}"
                covered.add((vector, state))
    print(f"{cell}: {len(rows)} rows cover {len(covered)} legal inputs and states")
    assert covered == set(itertools.product(model.vectors(), itertools.product((0, 1), repeat=len(model.nodes))))


# Failures

def test_a_missing_corner_result_fails_and_writes_no_page(root, tmp_path, monkeypatch, capsys):
    (tmp_path / "char/tt").mkdir(parents=True)
    (tmp_path / "char/tt/wu_c2_1.json").write_text((root / "build/char/tt/wu_c2_1.json").read_text())
    monkeypatch.chdir(root)
    code = datasheet.main(["wu_c2_1", "--results", str(tmp_path / "char"), "--out", str(tmp_path / "out")])
    said = capsys.readouterr().err
    print(said)
    assert code == 1 and "no ss result for wu_c2_1" in said
    assert not (tmp_path / "out/wu_c2_1.md").exists()


def test_a_result_of_another_corner_fails(root, tmp_path):
    (tmp_path / "ss").mkdir()
    (tmp_path / "ss/wu_c2_1.json").write_text((root / "build/char/tt/wu_c2_1.json").read_text())
    with pytest.raises(datasheet.DatasheetError, match="holds wu_c2_1 at tt, not wu_c2_1 at ss"):
        datasheet.load_result(tmp_path, "ss", "wu_c2_1")


def test_a_pin_without_function_or_capacitance_fails(root):
    schematic = netlist.read(root / "cells/wu_c2_1/wu_c2_1.cdl", "wu_c2_1")
    result = char(root, "tt", "wu_c2_1")
    _, functions = datasheet.source_text(root / "cells/wu_c2_1/datasheet.md")
    rows = datasheet.ports("wu_c2_1", schematic, result, functions)
    assert [row[1] for row in rows if row[0] in ("VDD", "VSS")] == ["supply", "supply"]
    with pytest.raises(datasheet.DatasheetError, match="pin B has no function"):
        datasheet.ports("wu_c2_1", schematic, result, {pin: text for pin, text in functions.items() if pin != "B"})
    with pytest.raises(datasheet.DatasheetError, match="names Z, which the schematic lacks"):
        datasheet.ports("wu_c2_1", schematic, result, {**functions, "Z": "spare"})
    del result["capacitance"]["B"]
    with pytest.raises(datasheet.DatasheetError, match="no rise and fall capacitance of pin B"):
        datasheet.ports("wu_c2_1", schematic, result, functions)


@pytest.mark.parametrize("text", ["A cell.\n", "A cell.\n\n| Pin | Use |\n|---|---|\n| A | in |\n",
                                  "A cell.\n\n| Pin | Function |\n|---|---|\n| A | in |\n| A | out |\n",
                                  "A cell.\n\n| Pin | Function |\n|---|---|\n| A |  |\n"])
def test_a_garbled_pin_table_fails(tmp_path, text):
    path = tmp_path / "datasheet.md"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_text(path)


def test_an_arc_missing_at_one_corner_fails(root):
    results = [(corner, char(root, corner, "wu_c2_1")) for corner in ("tt", "ss", "ff")]
    results[1][1]["arcs"].pop(0)
    with pytest.raises(datasheet.DatasheetError, match="has no ss table"):
        datasheet.corner_arcs("wu_c2_1", results, 0.0966, 0.0234)


# Layout picture

def test_picture_shows_every_pin_label_and_is_the_same_twice(root, tmp_path, process_kit):
    layout = db.Layout()
    layout.read(str(root / "build/gds/wu_wchb_buf.gds"))
    names = {text for text, _, _ in picture.pin_labels(layout, process_kit)}
    ports = netlist.read(root / "cells/wu_wchb_buf/wu_wchb_buf.cdl", "wu_wchb_buf").ports
    print(f"labels {sorted(names)}")
    assert names == set(ports)
    placed = picture.place_labels(picture.pin_labels(layout, process_kit), layout.dbu)
    boxes = [box for _, box in placed]
    assert not any(first.overlaps(second) for first, second in itertools.combinations(boxes, 2))
    for name in ("first.png", "second.png"):
        picture.render(root / "build/gds/wu_c2_1.gds", tmp_path / name, process_kit)
    data = (tmp_path / "first.png").read_bytes()
    print(f"{len(data)} bytes")
    assert data == (tmp_path / "second.png").read_bytes() and data.startswith(b"\x89PNG")
    assert data == (root / "doc/datasheets/wu_c2_1.png").read_bytes()
