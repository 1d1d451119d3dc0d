# Verilog delays against the typical Liberty

import re

import pytest

from wutrack import liberty, verilog
from wutrack.verilog import ENTRY


def specify(path):
    """Each path's (rise, fall) delays; a path with one delay gives (delay, None)."""
    text = path.read_text()
    found = {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in
             re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}
    found |= {(pin, output): (float(value), None) for pin, output, value in
              re.findall(r"\((\w+) => (\w+)\) = ([\d.]+);", text)}
    return found


def test_each_specify_delay_is_its_named_table_entry(root):
    top = liberty.read(root / "lib/wutrack_typ_1p20V_25C.lib")
    checked = 0
    for path in sorted((root / "verilog").glob("*.v")):
        cell = top.one("cell", path.stem)
        delays = specify(path)
        assert delays, f"{path} has no specify delays"
        for (pin, output), (first, second) in delays.items():
            timing = [group for group in cell.one("pin", output).all("timing") if group.get("related_pin") == pin]
            assert len(timing) == 1
            tables = {edge: timing[0].all(f"cell_{edge}") for edge in ("rise", "fall")}
            if second is None:
                # One delay: the arc has exactly one table, and the delay is its entry
                present = [edge for edge, found in tables.items() if found]
                assert len(present) == 1, f"{path.name} {pin}->{output} gives one delay for two tables"
                pairs = [(present[0], first)]
            else:
                pairs = [("rise", first), ("fall", second)]
            for edge, value in pairs:
                entry = liberty.table_values(timing[0].one(f"cell_{edge}"))[ENTRY[0]][ENTRY[1]]
                assert value == pytest.approx(entry, abs=5e-5), f"{path.name} {pin}->{output} {edge}"
                checked += 1
    print(f"{checked} specify delays equal their table entries")
    assert checked >= 4


def test_swapped_rise_and_fall_would_be_caught(root):
    path = root / "verilog/wu_c2_1.v"
    (rise, fall), = [value for key, value in specify(path).items() if key == ("A", "Y")]
    assert abs(rise - fall) > 5e-5, "rise and fall must differ for the test above to catch a swap"


@pytest.mark.parametrize("row", ["L L : - : X", "L L : L", "L L L : - : H"])
def test_garbled_state_table_row_fails_cleanly(root, tmp_path, row):
    text = (root / "lib/wutrack_typ_1p20V_25C.lib").read_text().replace('"L L : - : L', f'"{row}', 1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(liberty.LibertyError, match="state table row"):
        verilog.write(bad, "wu_c2_1", tmp_path / "wu_c2_1.v")
    assert not (tmp_path / "wu_c2_1.v").exists()
