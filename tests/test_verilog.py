# Verilog delays against the typical Liberty

import json
import re
import shutil
import subprocess

import pytest

from wutrack.timing import liberty, logic, verilog
from wutrack.timing.verilog import ENTRY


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


# Cells with several outputs and state nodes, from a hand-made result

CASE = "tests/cases/wchb_models/wu_wchb_buf_tt.json"


def wchb_module(root, tmp_path, edit=None):
    library = tmp_path / "wchb.lib"
    liberty.write([json.loads((root / CASE).read_text())], "wchb", library, "tests/test_verilog.py")
    if edit:
        library.write_text(edit(library.read_text()))
    target = tmp_path / "wu_wchb_buf.v"
    verilog.write(library, "wu_wchb_buf", target)
    return library, target


def test_each_node_gets_a_primitive_and_outputs_come_first(root, tmp_path):
    _, path = wchb_module(root, tmp_path)
    text = path.read_text()
    print(text)
    assert "module wu_wchb_buf (R0, R1, LACK_B, L0, L1, RACK_B, RESET_B);" in text
    assert "  wu_wchb_buf_iq0 iq0 (R0, L0, RACK_B, RESET_B);" in text
    assert "  wu_wchb_buf_iq1 iq1 (R1, L1, RACK_B, RESET_B);" in text
    assert "  assign LACK_B = !(R0 | R1);" in text
    table = text.split("primitive wu_wchb_buf_iq0")[1].split("endtable")[0]
    rows = [line.strip() for line in table.splitlines() if line.strip().endswith(";") and ":" in line]
    assert rows == ["? ? 0 : ? : 0;", "0 0 1 : ? : 0;", "1 1 1 : ? : 1;", "0 1 1 : ? : -;", "1 0 1 : ? : -;"]


def test_every_arc_has_its_specify_delay_and_no_other(root, tmp_path):
    library, path = wchb_module(root, tmp_path)
    cell = liberty.read(library).one("cell", "wu_wchb_buf")
    found = specify(path)
    expected = {("L0", "R0"), ("RACK_B", "R0"), ("RESET_B", "R0"), ("L1", "R1"), ("RACK_B", "R1"),
                ("RESET_B", "R1"), ("L0", "LACK_B"), ("L1", "LACK_B"), ("RACK_B", "LACK_B"), ("RESET_B", "LACK_B")}
    assert set(found) == expected
    for (pin, output), (rise, fall) in found.items():
        timing, = [group for group in cell.one("pin", output).all("timing") if group.get("related_pin") == pin]
        for edge, value in (("rise", rise), ("fall", fall)):
            entry = liberty.table_values(timing.one(f"cell_{edge}"))[ENTRY[0]][ENTRY[1]]
            assert value == pytest.approx(entry, abs=5e-5), f"{pin}->{output} {edge}"
    print(f"{len(found)} specify paths, each its table entry")


HANDSHAKE = [
    # Leave reset, pass a 0 token and a 1 token, then reset with a token on the rails
    (0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1), (1, 0, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 1, 1),
    (0, 1, 1, 1), (0, 1, 0, 1), (0, 0, 0, 1), (0, 0, 1, 1), (1, 0, 1, 1), (1, 0, 1, 0), (1, 0, 1, 1),
    (0, 0, 1, 1),
]


def test_model_follows_the_function_through_a_handshake_and_a_reset(root, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    _, path = wchb_module(root, tmp_path)
    model = logic.load(root / "cells/wu_wchb_buf/function.toml", "wu_wchb_buf")
    steps = "\n".join(f"    {{L0, L1, RACK_B, RESET_B}} = 4'b{''.join(map(str, vector))}; #5 "
                      f'$display("%b %b %b", R0, R1, LACK_B);' for vector in HANDSHAKE)
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg L0, L1, RACK_B, RESET_B;
  wire R0, R1, LACK_B;
  wu_wchb_buf buffer (.R0(R0), .R1(R1), .LACK_B(LACK_B), .L0(L0), .L1(L1), .RACK_B(RACK_B), .RESET_B(RESET_B));
  initial begin
{steps}
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(path)], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    seen = [line.split() for line in result.stdout.splitlines() if len(line.split()) == 3]
    expected, state = [], model.start()[1]
    for vector in HANDSHAKE:
        state = model.next_state(vector, state)
        levels = model.levels(vector, state)
        expected.append([str(levels[pin]) for pin in ("R0", "R1", "LACK_B")])
    print(f"{len(seen)} vectors simulated")
    assert seen == expected
    assert {"1 0 0", "0 1 0"} <= {" ".join(line) for line in seen}, "both tokens must reach the outputs"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("L H L H : - - : L N", "L H L H : - H : L N").replace(
        "L L L H : - - : L L", "L L L H : - - : L L, \\\n L H L H : - L : H N"), "reads another state node"),
    (lambda text: text.replace("H L H H : - - : H N, \\\n", ""), "leaves IQ0 open"),
    (lambda text: text.replace('statetable ("L0 L1 RACK_B RESET_B"', 'statetable ("L1 L0 RACK_B RESET_B"'),
     "must read the inputs"),
    (lambda text: text.replace("L L L H : - - : L L", "L L L H : - - : L"), "cannot read the state table row"),
    (lambda text: text.replace('state_function : "!(IQ0 | IQ1)"', 'state_function : "!(IQ0 | IQ9)"'), "reads IQ9"),
])
def test_garbled_two_node_statetable_fails_cleanly(root, tmp_path, edit, message):
    with pytest.raises(liberty.LibertyError, match=message):
        wchb_module(root, tmp_path, edit)
    assert not (tmp_path / "wu_wchb_buf.v").exists()
