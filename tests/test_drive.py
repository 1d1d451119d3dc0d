# Drive 2 against drive 1: wu_c2_2 with twice the middle load is no slower than wu_c2_1

from pathlib import Path

import pytest

from wutrack import spice
from wutrack.timing import characterise, logic
from wutrack.kit import kit


def arcs(root, tmp_path, name, slew, load):
    corner = [c for c in spice.corners(root / "signoff/wutrack.limits.toml") if c.name == "tt"][0]
    model = logic.load(root / "cells" / name / "function.toml", name)
    netlist = root / "build/extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    result = characterise.characterise(name, netlist, model, corner, [slew], [load], tmp_path / name, 0.0, kit())
    return {(arc["pin"], arc["input_rises"], arc["output_rises"]): arc["delay"][0][0] for arc in result["arcs"]}


def test_drive_2_with_twice_the_load_is_no_slower_than_drive_1(root, tmp_path):
    slews, loads = characterise.kit_indices(kit())
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    print(f"middle slew {slew} ns, middle load {load} pF")
    one = arcs(root, tmp_path, "wu_c2_1", slew, load)
    two = arcs(root, tmp_path, "wu_c2_2", slew, 2 * load)
    assert one.keys() == two.keys() and len(one) == 4
    for key in sorted(one):
        pin, rises, output_rises = key
        print(f"{pin} {'rise' if rises else 'fall'}: wu_c2_1 {one[key] * 1000:.1f} ps, "
              f"wu_c2_2 {two[key] * 1000:.1f} ps, ratio {two[key] / one[key]:.3f}")
    assert all(two[key] <= one[key] for key in one)
