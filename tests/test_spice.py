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


SYNTAX = """deck with a syntax error in its control block
v1 a 0 pwl(0 0 1n 1.2)
r1 a 0 1k
.control
set noaskquit
tran 10p 1n
print foo(
meas tran middle find v(a) at=0.5n
echo "level = $&middle"
.endc
.end
"""


def test_syntax_error_fails_the_run(tmp_path):
    # ngspice prints only "PPerror: syntax error" here, exits 0 and goes on to print the figure
    with pytest.raises(spice.SpiceError, match="syntax error"):
        spice.run(SYNTAX, tmp_path / "syntax")
    clean = spice.run(SYNTAX.replace("print foo(\n", ""), tmp_path / "clean")
    assert spice.measurements(clean, ["level"])["level"] == pytest.approx(0.6)


@pytest.mark.parametrize("line, problem", [
    ("PPerror: syntax error in line segment", True),
    ("Error: RHS \"v(a) +* 2\" invalid", True),
    ("  2 errors in the netlist", True),
    ("doAnalyses: TRAN:  Timestep too small", True),
    (" meas tran m2 find v(zz) at=0.5n failed!", True),
    ("token_errors = 0", False),
    ("failed_rounds = 0", False),
    ("Note: No compatibility mode selected!", False),
    ("Circuit: ring bench with token errors", False),
])
def test_error_lines_are_told_from_figures(line, problem):
    assert bool(spice.FAILED.search(f"m1 = 1\n{line}\nm2 = 2\n")) == problem


def test_corners_of_the_limits_file(root, tmp_path):
    found = {corner.name: corner for corner in spice.corners(root / "signoff/wutrack.limits.toml")}
    assert found["ss"] == spice.Corner("ss", "ss", 1.08, 125)
    assert found["fs_1p08V_125C"] == spice.Corner("fs_1p08V_125C", "fs", 1.08, 125)
    with_liberty = [corner.name for corner in spice.corners(root / "signoff/wutrack.limits.toml", liberty_only=True)]
    assert with_liberty == ["tt", "ss", "ff"]
    (tmp_path / "bad.toml").write_text("[[corner]]\nname = \"tt\"\n")
    for path in (root / "signoff/pending", tmp_path / "bad.toml", tmp_path / "missing.toml"):
        with pytest.raises(spice.SpiceError, match="cannot read the corners"):
            spice.corners(path)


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
