# LEF writer against a hand calculation

import gdstk
import pytest

from wutrack.layout import lef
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


def write_case(path, numbers, labels=LABELS):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("wu_lefcase")
    for name, boxes in SHAPES.items():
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
