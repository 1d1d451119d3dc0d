# LEF writer against a hand calculation

import re

import gdstk
import pytest

from wutrack import netlist
from wutrack.layout import lef
from wutrack.layout.draw import build
from wutrack.kit import layers
from wutrack.layout.template import measure

# Shapes in um; the expected LEF below is worked out from them by hand
SHAPES = {
    "Metal1.drawing": [(0, -0.22, 0.96, 0.22), (0, 3.56, 0.96, 4.0),
                       (0.20, 1.00, 0.40, 2.00), (0.20, 1.80, 0.80, 2.00),
                       (0.60, 0.50, 0.80, 1.40)],
    "Activ.drawing": [(0.10, 0.50, 0.50, 0.90)],
    "GatPoly.drawing": [(0.25, 0.30, 0.38, 1.20), (0.15, 1.13, 0.45, 1.43)],
    "Cont.drawing": [(0.22, 1.20, 0.38, 1.36)],
    "prBoundary.boundary": [(0, 0, 0.96, 3.78)],
}
LABELS = {"VSS": (0.48, 0.0), "VDD": (0.48, 3.78), "A": (0.30, 1.50)}

# A is the L of two rectangles; the gate under it is 0.13 by 0.40 um of poly on Activ
EXPECTED_A = ["RECT 0.200 1.000 0.400 2.000 ;", "RECT 0.200 1.800 0.800 2.000 ;"]
EXPECTED_GATE_AREA = "ANTENNAGATEAREA 0.0520 LAYER Metal1 ;"
EXPECTED_OBS = ["RECT 0.600 0.500 0.800 1.400 ;"]
EXPECTED_VDD = ["RECT 0.000 3.560 0.960 4.000 ;"]
EXPECTED_VSS = ["RECT 0.000 -0.220 0.960 0.220 ;"]


def write_case(path, numbers, labels=LABELS, shapes=SHAPES):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("wu_lefcase")
    for name, boxes in shapes.items():
        number, datatype = numbers[name]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    number, texttype = numbers["Metal1.text"]
    for text, origin in labels.items():
        cell.add(gdstk.Label(text, origin, layer=number, texttype=texttype))
    library.write_gds(str(path))


def section(text, start, end):
    body = text.split(start, 1)[1].split(end, 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip().startswith("RECT")]


def test_lef_matches_the_hand_calculation(process_kit, root, tmp_path):
    numbers = layers(process_kit)
    write_case(tmp_path / "case.gds", numbers)
    target = tmp_path / "case.lef"
    lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", target, measure(process_kit), numbers)
    text = target.read_text()
    print(text)
    assert "SIZE 0.960 BY 3.780 ;" in text and "SITE CoreSite ;" in text
    assert section(text, "PIN A\n", "END A") == EXPECTED_A
    assert EXPECTED_GATE_AREA in text
    assert "DIRECTION INPUT ;" in text.split("PIN A\n", 1)[1].split("END A", 1)[0]
    assert section(text, "PIN VDD\n", "END VDD") == EXPECTED_VDD
    assert section(text, "PIN VSS\n", "END VSS") == EXPECTED_VSS
    assert section(text, "  OBS\n", "  END\n") == EXPECTED_OBS


def test_port_without_a_label_fails(process_kit, root, tmp_path):
    numbers = layers(process_kit)
    write_case(tmp_path / "case.gds", numbers, {"VSS": (0.48, 0.0), "VDD": (0.48, 3.78)})
    with pytest.raises(lef.LefError, match="port A has no Metal1 label"):
        lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", tmp_path / "case.lef",
                  measure(process_kit), numbers)
    assert not (tmp_path / "case.lef").exists()


def test_label_off_the_metal_fails(process_kit, root, tmp_path):
    numbers = layers(process_kit)
    write_case(tmp_path / "case.gds", numbers, {**LABELS, "A": (0.50, 1.50)})
    with pytest.raises(lef.LefError, match="label A .* is on no Metal1"):
        lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", tmp_path / "case.lef",
                  measure(process_kit), numbers)


def test_garbled_gds_fails(process_kit, root, tmp_path):
    (tmp_path / "case.gds").write_bytes(b"not a stream file")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", tmp_path / "case.lef",
                  measure(process_kit), layers(process_kit))


def test_metal2_and_via1_are_obstructions(process_kit, root, tmp_path):
    numbers = layers(process_kit)
    extra = {"Metal2.drawing": [(0.30, 2.80, 0.70, 3.00)], "Via1.drawing": [(0.405, 2.805, 0.595, 2.995)]}
    SHAPES.update(extra)
    try:
        write_case(tmp_path / "case.gds", numbers)
    finally:
        for name in extra:
            del SHAPES[name]
    target = tmp_path / "case.lef"
    lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", target, measure(process_kit), numbers)
    obstruction = target.read_text().split("  OBS\n", 1)[1].split("  END\n", 1)[0]
    print(obstruction)
    layers_listed = [line.split()[1] for line in obstruction.splitlines() if line.strip().startswith("LAYER")]
    assert layers_listed == ["Metal1", "Via1", "Metal2"]
    assert "RECT 0.300 2.800 0.700 3.000 ;" in obstruction.split("LAYER Metal2 ;")[1]
    assert "RECT 0.405 2.805 0.595 2.995 ;" in obstruction.split("LAYER Via1 ;")[1].split("LAYER")[0]


# Pin A reaches its gate only by Via1, a Metal2 wire and a second Via1 onto a Metal1 landing. The landing holds the
# gate's poly contact and runs down to a contact on the diffusion east of the gate.
BRIDGE = {
    "Metal1.drawing": [(0, -0.22, 1.92, 0.22), (0, 3.56, 1.92, 4.0), (0.20, 2.40, 0.50, 2.90),
                       (1.20, 1.20, 1.60, 2.90), (1.50, 0.55, 1.76, 1.30)],
    "Activ.drawing": [(1.00, 0.50, 1.80, 0.90)],
    "GatPoly.drawing": [(1.35, 0.30, 1.48, 1.30), (1.25, 1.25, 1.55, 1.55)],
    "Cont.drawing": [(1.32, 1.32, 1.48, 1.48), (1.55, 0.60, 1.71, 0.76)],
    "Via1.drawing": [(0.26, 2.56, 0.45, 2.75), (1.30, 2.56, 1.49, 2.75)],
    "Metal2.drawing": [(0.20, 2.50, 1.60, 2.80)],
    "prBoundary.boundary": [(0, 0, 1.92, 3.78)],
}
BRIDGE_LABELS = {"VSS": (0.96, 0.0), "VDD": (0.96, 3.78), "A": (0.35, 2.65)}

# The gate is 0.13 by 0.40 um, the diffusion east of it 0.32 by 0.40 um
BRIDGE_GATE_AREA = "ANTENNAGATEAREA 0.0520 LAYER Metal1 ;"
BRIDGE_DIFF_AREA = "ANTENNADIFFAREA 0.1280 LAYER Metal1 ;"

BRIDGES = [
    ("whole", {}, True),
    ("no Metal2", {"Metal2.drawing": []}, False),
    ("no Via1 on the pin", {"Via1.drawing": [(1.30, 2.56, 1.49, 2.75)]}, False),
    ("no Via1 on the landing", {"Via1.drawing": [(0.26, 2.56, 0.45, 2.75)]}, False),
    ("Metal2 ends at the landing Via1", {"Metal2.drawing": [(0.20, 2.50, 1.30, 2.80)]}, False),
    ("Metal2 one grid step into the landing Via1", {"Metal2.drawing": [(0.20, 2.50, 1.305, 2.80)]}, True),
]


def pin_section(text, port):
    return text.split(f"PIN {port}\n", 1)[1].split(f"END {port}\n", 1)[0]


@pytest.mark.parametrize("case, change, reached", BRIDGES, ids=[case[0] for case in BRIDGES])
def test_gate_reached_through_metal2_is_counted(process_kit, root, tmp_path, case, change, reached):
    numbers = layers(process_kit)
    write_case(tmp_path / "case.gds", numbers, BRIDGE_LABELS, {**BRIDGE, **change})
    target = tmp_path / "case.lef"
    lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", target, measure(process_kit), numbers)
    pin = pin_section(target.read_text(), "A")
    print(f"{case}:\n{pin}")
    if reached:
        assert BRIDGE_GATE_AREA in pin and BRIDGE_DIFF_AREA in pin
    else:
        assert "ANTENNA" not in pin


def test_missing_gds_fails(process_kit, root, tmp_path):
    with pytest.raises(lef.LefError, match="cannot read .*case.gds"):
        lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", tmp_path / "case.lef",
                  measure(process_kit), layers(process_kit))
    assert not (tmp_path / "case.lef").exists()


def test_truncated_gds_fails(process_kit, root, tmp_path):
    numbers = layers(process_kit)
    write_case(tmp_path / "case.gds", numbers, BRIDGE_LABELS, BRIDGE)
    data = (tmp_path / "case.gds").read_bytes()
    (tmp_path / "case.gds").write_bytes(data[:len(data) // 2])
    with pytest.raises(lef.LefError, match="cannot read .*end-of-file"):
        lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", tmp_path / "case.lef",
                  measure(process_kit), numbers)
    assert not (tmp_path / "case.lef").exists()


def test_layer_missing_from_the_kit_fails(process_kit, root, tmp_path):
    numbers = layers(process_kit)
    write_case(tmp_path / "case.gds", numbers, BRIDGE_LABELS, BRIDGE)
    without = {name: number for name, number in numbers.items() if name != "Via1.drawing"}
    with pytest.raises(lef.LefError, match="name no Via1.drawing"):
        lef.write(tmp_path / "case.gds", root / "tests/cases/wu_lefcase.cdl", tmp_path / "case.lef",
                  measure(process_kit), without)


# R0 of wu_wchb_buf drives its own keeper (MPK0, MNK0) and, over the Metal2 wire, one input of the NOR (MP21, MN20)
R0_GATES = {"MPK0": (0.15, 0.59), "MNK0": (0.15, 0.59), "MP21": (1.12, 0.13), "MN20": (0.74, 0.13)}
R0_GATE_AREA = 0.15 * 0.59 + 0.15 * 0.59 + 1.12 * 0.13 + 0.74 * 0.13


def test_wchb_r0_gate_area_matches_the_hand_calculation(process_kit, root, tmp_path):
    # Check the hand list against the schematic
    schematic = netlist.read(root / "cells/wu_wchb_buf/wu_wchb_buf.cdl")
    driven = {device.name: (device.width, device.length) for device in schematic.devices if device.gate == "R0"}
    assert driven.keys() == R0_GATES.keys()
    for name, (width, length) in R0_GATES.items():
        assert driven[name] == pytest.approx((width, length))
    print(f"R0 drives {', '.join(driven)}: {R0_GATE_AREA:.4f} um2 by hand")

    # Draw the cell and write its LEF
    build("wu_wchb_buf", root, tmp_path / "gds", process_kit)
    target = tmp_path / "wu_wchb_buf.lef"
    lef.write(tmp_path / "gds/wu_wchb_buf.gds", root / "cells/wu_wchb_buf/wu_wchb_buf.cdl", target,
              measure(process_kit), layers(process_kit))
    pin = pin_section(target.read_text(), "R0")
    found = re.findall(r"ANTENNAGATEAREA ([\d.]+) LAYER Metal1 ;", pin)
    print(f"R0 in the LEF: {found}")

    # Allow the LEF's rounding to four places, far below the smallest gate (0.0885 um2)
    assert len(found) == 1
    assert float(found[0]) == pytest.approx(R0_GATE_AREA, abs=0.00005)
