# Stick descriptions: a good cell, and bad input that must stop the build

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from wutrack.kit import layers
from wutrack.layout.draw import LayoutError, build, um


def copy_cell(root, tmp_path, name="wu_c2_1"):
    cell = tmp_path / "cells" / name
    shutil.copytree(root / "cells" / name, cell)
    return cell


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_good_cell_is_drawn(root, tmp_path):
    copy_cell(root, tmp_path)
    cell = build("wu_c2_1", tmp_path, tmp_path / "gds")
    library = gdstk.read_gds(str(tmp_path / "gds" / "wu_c2_1.gds"))
    assert [top.name for top in library.top_level()] == ["wu_c2_1"]
    assert cell.width == 6 * 480 and cell.height == 3780
    labels = {label.text for label in library.top_level()[0].labels}
    assert labels == {"A", "B", "Y", "VDD", "VSS"}


BAD = [
    ("missing", None, None, "no stick description"),
    ("garbled", "def draw(cell):", "def draw(cell)", "cannot be read"),
    ("no draw", "def draw(cell):", "def drawing(cell):", "must define SITES"),
    ("unknown net", 'Shared("p1")', 'Shared("q1")', "unknown net 'q1'"),
    ("unknown rule", 'nm("M1.b")', 'nm("M1.zz")', "unknown design rule 'M1.zz'"),
    ("off grid", 'cell.pin("A", cell.track(1)', 'cell.pin("A", cell.track(1) + 5', "off the routing grid"),
    ("half site", "SITES = 6", "SITES = 6.5", "SITES = 6.5 is not a whole number of sites"),
    ("too narrow", "SITES = 6", "SITES = 5", "more than 5 sites"),
    ("no pin", '    cell.pin("Y", cell.track(4)', '    pass  # cell.pin("Y", cell.track(4)', "no pin for port Y"),
    ("unmatched rows", '[Contact("VDD"), Gate("A", 1.12)', '[Gate("A", 1.12)', "same number of columns"),
]


@pytest.mark.parametrize("case, old, new, message", BAD, ids=[case[0] for case in BAD])
def test_bad_description_stops_the_build(root, tmp_path, case, old, new, message):
    cell = copy_cell(root, tmp_path)
    out = tmp_path / "gds"
    build("wu_c2_1", tmp_path, out)
    assert (out / "wu_c2_1.gds").is_file()
    if old is None:
        (cell / "layout.py").unlink()
    else:
        edit(cell / "layout.py", old, new)
    with pytest.raises(LayoutError) as raised:
        build("wu_c2_1", tmp_path, out)
    print(f"{case}: {raised.value}")
    assert str(raised.value).startswith("wu_c2_1: ")
    assert message in str(raised.value)
    assert list(out.iterdir()) == [], "a failed build left a GDS behind"


def test_pin_one_grid_step_off_the_track_fails_and_on_the_track_passes(root, tmp_path):
    cell = copy_cell(root, tmp_path)
    edit(cell / "layout.py", 'cell.pin("A", cell.track(1)', 'cell.pin("A", cell.track(1) - 5')
    with pytest.raises(LayoutError, match="off the routing grid"):
        build("wu_c2_1", tmp_path, tmp_path / "gds")
    edit(cell / "layout.py", 'cell.track(1) - 5', 'cell.track(1) - 0')
    build("wu_c2_1", tmp_path, tmp_path / "gds")


def test_second_edit_of_equal_length_in_the_same_second_is_drawn(root, tmp_path, monkeypatch):
    # Two edits of the same size with the same time stamp: a loader that trusts bytecode caches draws the first.
    # Bytecode writing is switched on because PYTHONDONTWRITEBYTECODE would hide the fault.
    monkeypatch.setattr(sys, "dont_write_bytecode", False)
    cell = copy_cell(root, tmp_path)
    description = cell / "layout.py"
    edit(description, 'cell.pin("A", cell.track(1)', 'cell.pin("A", cell.track(1) - 5')
    stamp = description.stat().st_mtime_ns
    with pytest.raises(LayoutError, match="off the routing grid"):
        build("wu_c2_1", tmp_path, tmp_path / "gds")
    size = description.stat().st_size
    edit(description, "cell.track(1) - 5", "cell.track(1) - 0")
    os.utime(description, ns=(stamp, stamp))
    assert description.stat().st_size == size
    build("wu_c2_1", tmp_path, tmp_path / "gds")
    assert not (cell / "__pycache__").exists(), "the build wrote bytecode beside the description"


def test_unknown_net_in_a_wire_names_the_net(root, tmp_path):
    cell = copy_cell(root, tmp_path)
    edit(cell / "layout.py", 'cell.metal("Y", y_left', 'cell.metal("Z", y_left')
    with pytest.raises(LayoutError, match="unknown net 'Z'"):
        build("wu_c2_1", tmp_path, tmp_path / "gds")


def test_command_exits_non_zero_on_bad_input(root, tmp_path):
    cell = copy_cell(root, tmp_path)
    edit(cell / "layout.py", "SITES = 6", "SITES = 5")
    result = subprocess.run([sys.executable, "-m", "wutrack.layout.draw", "wu_c2_1", "--root", str(tmp_path),
                             "--out", str(tmp_path / "gds")], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "wu_c2_1" in result.stderr and "sites" in result.stderr


BRIDGES = [
    ("wrong net", 'cell.bridge("B", 4, 5, "n")', 'cell.bridge("B", 3, 5, "n")', "bridge of B ends on gate A"),
    ("out of order", 'cell.bridge("B", 4, 5, "n")', 'cell.bridge("B", 5, 4, "n")', "two gate columns in order"),
    ("unknown side", 'cell.bridge("B", 4, 5, "n")', 'cell.bridge("B", 4, 5, "w")', "unknown bridge side"),
    ("over the B end caps", "0.89)", "0.895)", "bridge of A has no room above the rows"),
]


@pytest.mark.parametrize("case, old, new, message", BRIDGES, ids=[case[0] for case in BRIDGES])
def test_bad_bridge_stops_the_build(root, tmp_path, case, old, new, message):
    cell = copy_cell(root, tmp_path, "wu_c2_2")
    layout = cell / "layout.py"
    if case == "over the B end caps":
        # Every PMOS stack finger 5 nm wider, one grid step past the room that the bridge needs
        layout.write_text(layout.read_text().replace(old, new))
    else:
        edit(layout, old, new)
    with pytest.raises(LayoutError) as raised:
        build("wu_c2_2", tmp_path, tmp_path / "gds")
    print(f"{case}: {raised.value}")
    assert message in str(raised.value)


def test_bridges_lie_outside_the_rows_and_join_their_gates(root, tmp_path):
    copy_cell(root, tmp_path, "wu_c2_2")
    cell = build("wu_c2_2", tmp_path, tmp_path / "gds")
    poly = [shape for layer, shape, net in cell.shapes if layer == "GatPoly"]
    below = [shape for shape in poly if shape[3] <= cell.n_floor - 70 and shape[2] - shape[0] > 130]
    above = [shape for shape in poly if shape[1] >= cell.p_ceiling + 70 and shape[2] - shape[0] > 130]
    print(f"bridges below {below}, above {above}")
    b_left, b_right = cell.gate(4)[0], cell.gate(5)[1]
    a_left, a_right = cell.gate(3)[0], cell.gate(6)[1]
    assert (b_left, b_right) in [(x0, x1) for x0, _, x1, _ in below]
    assert [(x0, x1) for x0, _, x1, _ in above] == [(a_left, a_right)]
    assert min(y0 for _, y0, _, _ in below) == cell.template.substrate_ties.activ.top + 70
    assert max(y1 for _, _, _, y1 in above) == cell.template.well_ties.activ.bottom - 70


def test_upright_poly_contact_puts_the_line_ends_above_and_below(root, tmp_path):
    copy_cell(root, tmp_path, "wu_c2_2")
    cell = build("wu_c2_2", tmp_path, tmp_path / "gds")
    contacts = [shape for layer, shape, net in cell.shapes if layer == "Cont" and net == "A"]
    metal = [shape for layer, shape, net in cell.shapes if layer == "Metal1" and net == "A"]
    assert len(contacts) == 1
    x0, y0, x1, y1 = contacts[0]
    assert (x0, y0 - 50, x1, y1 + 50) in metal


GAPS = [
    ("gap beside a gate", "Gap(), Contact(", 'Gap(), Gate("R1", 0.5), Contact(',
     "a diffusion gap must lie between two contacted columns"),
    ("narrow Metal2", "half = nm(\"M2.a\") // 2", "half = nm(\"M2.a\") // 2 - 5", "narrower than M2.a"),
    ("Metal2 at the side", "cell.metal2(\"R0\", (r0_drain[0] + r0_drain[1]) // 2 - half",
     "cell.metal2(\"R0\", nm(\"M2.b\") // 2 - 5", "nearer than half of M2.b to the cell's side"),
    ("Via1 off the grid", "cell.via1(\"R0\", east, via_row", "cell.via1(\"R0\", east + 2, via_row", "off the 5 nm grid"),
]


@pytest.mark.parametrize("case, old, new, message", GAPS, ids=[case[0] for case in GAPS])
def test_bad_gap_or_metal2_stops_the_build(root, tmp_path, case, old, new, message):
    cell = copy_cell(root, tmp_path, "wu_wchb_buf")
    layout = cell / "layout.py"
    if case == "gap beside a gate":
        # A gate after every break in both rows, so that the columns still match
        layout.write_text(layout.read_text().replace(old, new))
    else:
        edit(layout, old, new)
    with pytest.raises(LayoutError) as raised:
        build("wu_wchb_buf", tmp_path, tmp_path / "gds")
    print(f"{case}: {raised.value}")
    assert message in str(raised.value)


def test_metal2_one_grid_step_from_the_side_passes(root, tmp_path):
    cell = copy_cell(root, tmp_path, "wu_wchb_buf")
    edit(cell / "layout.py", "cell.metal2(\"R0\", (r0_drain[0] + r0_drain[1]) // 2 - half",
         "cell.metal2(\"R0\", nm(\"M2.b\") // 2 + 5")
    build("wu_wchb_buf", tmp_path, tmp_path / "gds")


def test_diffusion_gap_is_the_activ_spacing(root, tmp_path):
    copy_cell(root, tmp_path, "wu_wchb_buf")
    cell = build("wu_wchb_buf", tmp_path, tmp_path / "gds")
    gaps = [(left, right) for kind, left, right in cell.columns if kind.__name__ == "Gap"]
    print(f"gaps {gaps}")
    assert len(gaps) == 2 and all(right - left == 210 for left, right in gaps)
    activ = sorted((x0, x1) for layer, (x0, y0, x1, y1), _ in cell.shapes if layer == "Activ" and y0 >= cell.n_floor and y1 <= cell.p_ceiling)
    for left, right in gaps:
        assert not any(x0 < right and x1 > left for x0, x1 in activ)
        assert any(x1 == left for x0, x1 in activ) and any(x0 == right for x0, x1 in activ)


def shapes_of(cell, layer, net=None):
    return [box for shape_layer, box, shape_net in cell.shapes
            if shape_layer == layer and (net is None or shape_net == net)]


def test_one_row_gates_mixed_lengths_splits_and_inset(root, tmp_path):
    cell = build("wu_srst", root, tmp_path / "gds")
    gates = [(index, left, right) for index, (kind, left, right) in enumerate(cell.columns)
             if kind.__name__ == "Gate"]

    # A driver over a gap in the NMOS row leaves no NMOS diffusion under it
    index, left, right = next(gate for gate in gates if type(cell.nmos[gate[0]]).__name__ == "Gap")
    activ = shapes_of(cell, "Activ")
    under = [box for box in activ if box[0] < right and box[2] > left and cell.n_floor <= box[1] and box[3] <= cell.n_top]
    print(f"gate over a gap at {left}-{right}: NMOS diffusion {under}")
    assert not under

    # The 0.5 um staticizer keeper over a 0.13 um stack gate: each poly at its own length, the short one centred
    index, left, right = next(gate for gate in gates if um(cell.pmos[gate[0]].length) == 500)
    halves = cell.gate_poly[index]
    print(f"mixed column at {left}-{right}: {halves}")
    assert halves["p"][1] - halves["p"][0] == 500
    assert halves["n"][1] - halves["n"][0] == 130 and halves["n"][0] - left == right - halves["n"][1]

    # A split set by the description, and NMOS contacts kept 0.09 um from the channel
    number = next(k for k, gate in enumerate(gates) if cell.nmos[gate[0]].net == "FN")
    assert cell.gate_poly[gates[number][0]]["n"][3] == 1840 - 90
    assert cell.strap_top("n") == cell.n_top - 90 + 50


def test_contacts_outside_the_channel_and_turned_metal2(root, tmp_path):
    cell = build("wu_srst", root, tmp_path / "gds")

    # The reset pull-down's contact below the NMOS row is joined to its gate by poly
    contact = min(shapes_of(cell, "Cont", "RST"), key=lambda box: (box[1], box[0]))
    poly = shapes_of(cell, "GatPoly", "RST")
    print(f"RST contact {contact}, poly {poly[:4]}")
    assert contact[3] < cell.n_top
    pad = next(box for box in poly if box[0] < contact[0] and box[2] > contact[2] and box[1] < contact[1])
    gate = min((box for box in poly if box[2] - box[0] == 130 and box[3] > cell.n_top),
               key=lambda box: abs(box[0] - contact[0]))
    assert any(box[0] == gate[0] and box[2] == gate[2] and box[1] <= pad[3] and box[3] >= gate[1] for box in poly)

    # D's Via1 has a Metal1 landing left and right and a Metal2 landing above and below
    # (the one on the high row at 1.935 um, not the one on the channel track)
    via = next(box for box in shapes_of(cell, "Via1", "D") if (box[1] + box[3]) // 2 == 1935)
    metal1 = [box for box in shapes_of(cell, "Metal1", "D") if box[1] == via[1] - 10 and box[3] == via[3] + 10]
    metal2 = [box for box in shapes_of(cell, "Metal2", "D") if box[1] == via[1] - 50 and box[3] == via[3] + 50]
    print(f"D via {via}: Metal1 {metal1}, Metal2 {metal2}")
    assert metal1 and metal1[0][2] - metal1[0][0] == 290
    assert metal2 and metal2[0][2] - metal2[0][0] == 200


ONE_ROW = [
    ("gap beside shared diffusion", 'nmos=[Contact("VSS"), Gate("A", 0.74)', 'nmos=[Contact("VSS"), Gap()',
     "a diffusion gap must lie between two contacted columns"),
    ("split of no gate", 'Contact("Y")],\n    )', 'Contact("Y")], splits={9: 1800},\n    )',
     "there is no gate column 9 to split"),
]


@pytest.mark.parametrize("case, old, new, message", ONE_ROW, ids=[case[0] for case in ONE_ROW])
def test_bad_one_row_column_or_split_stops_the_build(root, tmp_path, case, old, new, message):
    cell = copy_cell(root, tmp_path)
    edit(cell / "layout.py", "import Contact, Gate, Shared", "import Contact, Gap, Gate, Shared")
    edit(cell / "layout.py", old, new)
    with pytest.raises(LayoutError) as raised:
        build("wu_c2_1", tmp_path, tmp_path / "gds")
    print(f"{case}: {raised.value}")
    assert message in str(raised.value)


# The flow's ihp-sg13g2 power grid drops a via stack onto the Metal1 rails under every TopMetal1 strap, whose
# Metal2 is 0.29 um tall and centred on the row's edge (measured in the routed block's GDS), so a cell's
# Metal2 must keep M2.b (0.21 um) from it wherever a strap crosses the cell
GRID_VIA_REACH = 0.145
M2_SPACE = 0.21
ROW_HEIGHT = 3.78
# Every cell with a stick description, drawn or not yet in the library
DRAWN = sorted(path.parent.name for path in (Path(__file__).resolve().parent.parent / "cells").glob("*/layout.py"))
OPEN = {"wu_srst": "listed miss (pending row library:wu_srst): its RST track runs 0.21 um above the bottom "
                   "edge, 0.065 um from the grid's via where a strap crosses the cell"}


def metal2_clearance(boxes, height=ROW_HEIGHT):
    """The least distance from any Metal2 box to the grid's via Metal2 on either rail, in um."""
    if not boxes:
        return None
    return min(min(y0 - GRID_VIA_REACH, height - GRID_VIA_REACH - y1) for _, y0, _, y1 in boxes)


@pytest.mark.parametrize("margin, clear", [(-0.005, False), (0.0, True)])
def test_clearance_just_past_the_space_fails_at_either_rail(margin, clear):
    lowest = GRID_VIA_REACH + M2_SPACE + margin
    for boxes in ([(0, lowest, 1, 1.0)], [(0, 2.0, 1, ROW_HEIGHT - lowest)]):
        assert (round(metal2_clearance(boxes), 6) >= M2_SPACE) == clear
    assert metal2_clearance([]) is None


@pytest.mark.parametrize("cell", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=OPEN[name]))
                                  if name in OPEN else name for name in DRAWN])
def test_metal2_keeps_clear_of_the_power_grid_vias(root, process_kit, tmp_path, cell):
    number, datatype = layers(process_kit)["Metal2.drawing"]
    build(cell, root, tmp_path)
    top, = gdstk.read_gds(str(tmp_path / f"{cell}.gds")).top_level()
    boxes = [(*polygon.bounding_box()[0], *polygon.bounding_box()[1])
             for polygon in top.get_polygons(layer=number, datatype=datatype)]
    clearance = metal2_clearance(boxes)
    print(f"{cell}: {len(boxes)} Metal2 shapes, least clearance {clearance} um")
    assert clearance is None or round(clearance, 6) >= M2_SPACE
