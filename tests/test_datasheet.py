# Datasheets, their figures and their settings

import json
import tomllib

import pytest

from wutrack import spice
from wutrack.timing import characterise, datasheet, deck, logic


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
