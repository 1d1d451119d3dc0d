# CDL reader

import pytest

from wutrack import netlist


def write(tmp_path, text):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    return path


def test_wu_c2_1_schematic_is_read(root):
    circuit = netlist.read(root / "cells/wu_c2_1/wu_c2_1.cdl", "wu_c2_1")
    assert circuit.ports == ["Y", "A", "B", "VDD", "VSS"]
    assert circuit.directions == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    keeper = {device.name: device for device in circuit.devices}["MPK"]
    assert (keeper.width, keeper.length) == (pytest.approx(0.15), pytest.approx(0.59))
    assert circuit.nets == {"A", "B", "Y", "X", "p1", "n1", "VDD", "VSS"}


@pytest.mark.parametrize("text, message", [
    (".SUBCKT c A VSS\nM0 VSS A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2\n.ENDS\n", "repeat the device"),
    (".SUBCKT c A VSS\nM0 VSS A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "has no .ENDS"),
    (".SUBCKT c A VSS\n*.PININFO A:X\n.ENDS\n", "unknown pin direction"),
    (".SUBCKT c A VSS\nM0 VSS A VSS sg13_lv_nmos\n.ENDS\n", "four nets and a model"),
    (".SUBCKT c A VSS\nM0 VSS A VSS VSS sg13_lv_nmos w=1u\n.ENDS\n", "no w or l"),
    (".SUBCKT c A VSS\nM0 VSS A VSS VSS sg13_lv_nmos w=1q l=0.13u\n.ENDS\n", "cannot read size"),
    (".SUBCKT c A VSS\nQ0 VSS A VSS npn\n.ENDS\n", "cannot read"),
    ("", "expected one subcircuit, found 0"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(write(tmp_path, text))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read(tmp_path / "none.cdl")
