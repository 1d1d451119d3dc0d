# Liberty files as the flow and OpenSTA read them

from pathlib import Path

import pytest

from wutrack import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted(ROOT.glob("lib/*.lib")) + sorted(ROOT.glob("build/kitref/*.lib"))


def test_there_are_libraries_to_read():
    assert len(list(ROOT.glob("lib/*.lib"))) == 3
    assert len(list(ROOT.glob("build/kitref/*.lib"))) == 3


@pytest.mark.parametrize("path", LIBRARIES, ids=[path.name for path in LIBRARIES])
def test_flow_and_opensta_read_without_complaint(path):
    problems = liberty.flow_problems(path)
    print(f"{path.name}: {problems or 'clean'}")
    assert problems == []


def test_function_on_a_state_node_stops_the_flow(tmp_path):
    # The style that the plan's review found: read_liberty -lib passes it, the synthesis line does not
    text = (ROOT / "lib/wutrack_typ_1p20V_25C.lib").read_text()
    bad = tmp_path / "function.lib"
    bad.write_text(text.replace('state_function : "IQ";', 'state_function : "IQ";\n      function : "IQ";'))
    problems = liberty.flow_problems(bad)
    print(problems)
    assert any("Can't resolve wire name IQ" in problem for problem in problems)


def test_missing_template_is_reported(tmp_path):
    text = (ROOT / "lib/wutrack_typ_1p20V_25C.lib").read_text()
    bad = tmp_path / "template.lib"
    bad.write_text(text.replace("lu_table_template (delay_5x5)", "lu_table_template (delay_other)"))
    assert any("OpenSTA" in problem for problem in liberty.flow_problems(bad))


@pytest.mark.parametrize("text", ["", "library (x) {\n  a : 1;\n", "cell (x) { }", "library (x) { a : 1; } }"])
def test_garbled_liberty_fails_to_parse(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_writer_refuses_mixed_grids(root):
    import json
    result = json.loads((root / "build/char/tt/wu_c2_1.json").read_text())
    other = json.loads(json.dumps(result))
    other["grid"]["load"] = other["grid"]["load"][:-1]
    with pytest.raises(liberty.LibertyError, match="another grid"):
        liberty.write([result, other], "mixed", root / "build" / "mixed.lib", "a test")
