# Verilog delays against the typical Liberty

import re

import pytest

from wutrack import liberty
from wutrack.verilog import ENTRY


def specify(path):
    text = path.read_text()
    return {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in
            re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}


def test_each_specify_delay_is_its_named_table_entry(root):
    top = liberty.read(root / "lib/wutrack_typ_1p20V_25C.lib")
    checked = 0
    for path in sorted((root / "verilog").glob("*.v")):
        cell = top.one("cell", path.stem)
        delays = specify(path)
        assert delays, f"{path} has no specify delays"
        for (pin, output), (rise, fall) in delays.items():
            timing = [group for group in cell.one("pin", output).all("timing") if group.get("related_pin") == pin]
            assert len(timing) == 1
            for edge, value in (("rise", rise), ("fall", fall)):
                entry = liberty.table_values(timing[0].one(f"cell_{edge}"))[ENTRY[0]][ENTRY[1]]
                assert value == pytest.approx(entry, abs=5e-5), f"{path.name} {pin}->{output} {edge}"
                checked += 1
    print(f"{checked} specify delays equal their table entries")
    assert checked >= 4


def test_swapped_rise_and_fall_would_be_caught(root):
    path = root / "verilog/wu_c2_1.v"
    (rise, fall), = [value for key, value in specify(path).items() if key == ("A", "Y")]
    assert abs(rise - fall) > 5e-5, "rise and fall must differ for the test above to catch a swap"
