# Datasheets, their figures and their settings

import json
import tomllib

import pytest

from wutrack import datasheet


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
