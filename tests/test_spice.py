# ngspice runs and the keeper bench

import re

import pytest

from wutrack import spice

RATIOS = ["fall_ratio", "rise_ratio", "fall_ratio_double", "rise_ratio_double"]


def test_measurements_are_read():
    text = "Note: something\nfall_ratio = 16.24\nrise_ratio = 3.5e+00 \n"
    assert spice.measurements(text, ["fall_ratio", "rise_ratio"]) == {"fall_ratio": 16.24, "rise_ratio": 3.5}


@pytest.mark.parametrize("text, message", [
    ("fall_ratio = 16.2.4\nrise_ratio = 3\n", "no value for fall_ratio"),
    ("rise_ratio = 3\n", "no value for fall_ratio"),
    ("fall_ratio = failed\nrise_ratio = 3\n", "no value for fall_ratio"),
    ("fall_ratio = 1\nfall_ratio = 2\nrise_ratio = 3\n", "printed twice"),
    ("", "no value for fall_ratio, rise_ratio"),
])
def test_garbled_or_missing_output_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.measurements(text, ["fall_ratio", "rise_ratio"])


def test_failed_run_fails(tmp_path):
    deck = "broken deck\nx1 a 0 no_such_model w=1u l=1u\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "broken")


def test_corner_lines_must_be_there(root):
    deck = (root / "benches/c2_keeper_ratio.sp").read_text()
    moved = spice.at_corner(deck, "fs", 1.32, -40)
    assert ".lib cornerMOSlv.lib mos_fs" in moved and ".param supply=1.32" in moved and ".temp -40" in moved
    with pytest.raises(spice.SpiceError, match="temp"):
        spice.at_corner(deck.replace(".temp 25", ""), "fs", 1.32, -40)


def test_keeper_ratio_halves_with_a_doubled_keeper(root, tmp_path):
    # A second keeper in parallel doubles its current, so each ratio must halve: a factor of 2
    # or a ratio taken the wrong way up in the bench would show here.
    output = spice.run((root / "benches/c2_keeper_ratio.sp").read_text(), tmp_path / "keeper")
    values = spice.measurements(output, RATIOS)
    print(values)
    for edge in ("fall", "rise"):
        assert values[f"{edge}_ratio"] > 1
        assert values[f"{edge}_ratio_double"] == pytest.approx(values[f"{edge}_ratio"] / 2, rel=0.05)


def test_margins_document_quotes_the_typical_run(root, tmp_path):
    output = spice.run((root / "benches/c2_keeper_ratio.sp").read_text(), tmp_path / "keeper")
    values = spice.measurements(output, RATIOS)
    text = (root / "doc/margins.md").read_text()
    for edge in ("fall", "rise"):
        row = re.search(rf"^\| *{edge} *\| *tt[^|]*\|[^|]*\| *([\d.]+) *\|", text, re.M)
        assert row, f"doc/margins.md has no tt row for the {edge} fight"
        assert float(row.group(1)) == pytest.approx(values[f"{edge}_ratio"], rel=0.01)
