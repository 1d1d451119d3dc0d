# Routed block netlist against the library's cell list

import re
import tomllib

import pytest

INSTANCE = re.compile(r"^\s*(\w+)\s+(?:#\(.*?\)\s*)?(\w+)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "reg", "always", "if", "for"}


def instantiated(text):
    """Cell names that a structural Verilog netlist instantiates."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"^\s*module\b", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise ValueError("no module in the netlist")
    return {cell for cell, _ in INSTANCE.findall(text) if cell not in KEYWORDS}


def library_cells(root):
    return tomllib.loads((root / "signoff/wutrack.toml").read_text())["library"]["cells"]


def test_block_uses_every_library_cell(root):
    cells = library_cells(root)
    used = instantiated((root / "block/wutrack_block.v").read_text())
    print(f"library cells {cells}; the block instantiates {sorted(used)}")
    assert cells, "the configuration lists no cell"
    assert set(cells) <= used, f"the block leaves out {sorted(set(cells) - used)}"
    assert "sg13g2_inv_1" in used


def test_a_cell_left_out_is_found(root):
    text = (root / "block/wutrack_block.v").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("wu_c2_1 "))
    assert "wu_c2_1" not in instantiated(cut)


def test_a_cell_named_only_in_a_comment_is_not_counted():
    text = "module top (a);\n  input a;\n  // wu_c2_1 stage0 (.A(a));\n  sg13g2_inv_1 i (.A(a));\nendmodule\n"
    assert instantiated(text) == {"sg13g2_inv_1"}


@pytest.mark.parametrize("text", ["", "sg13g2_inv_1 i (.A(a));", "module top (a);\n  input a;\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        instantiated(text)
