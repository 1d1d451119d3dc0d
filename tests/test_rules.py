# Rule table against the installed DRC deck

import re
from dataclasses import replace

from wutrack.layout import rules
from wutrack.kit import layers
from wutrack.layout.draw import LAYERS


def test_every_rule_is_in_the_deck(process_kit):
    print(f"checking {len(rules.TABLE)} rules against {process_kit.drc_decks}")
    assert rules.audit(rules.TABLE, process_kit) == []


def test_value_just_past_the_deck_fails(process_kit):
    wider = replace(rules.rule("M1.b"), value=0.185)
    narrower = replace(rules.rule("Act.a"), value=0.145)
    problems = rules.audit([wider, narrower], process_kit)
    assert len(problems) == 2
    assert "M1.b" in problems[0] and "0.185" in problems[0]
    assert "Act.a" in problems[1] and "0.145" in problems[1]


def test_made_up_rule_name_fails(process_kit):
    problems = rules.audit([rules.Rule("M1.zz", 0.2, ("Metal1",), "space")], process_kit)
    assert any("no rule of that name" in problem for problem in problems)
    assert any("no M1_zz" in problem for problem in problems)


def test_unknown_rule_lookup_raises():
    try:
        rules.nm("Gat.zz")
    except rules.RuleError as error:
        assert "Gat.zz" in str(error)
    else:
        raise AssertionError("an unknown rule name was accepted")


def test_layer_numbers_match_the_deck(process_kit):
    numbers = layers(process_kit)
    definitions = (process_kit.drc_decks / "layers_def.drc").read_text()
    suffix = {"drawing": "drw", "pin": "pin", "text": "text"}
    checked = 0
    for name in LAYERS.values():
        base, purpose = name.split(".")
        if purpose not in suffix:
            continue
        variable = f"{base.lower()}_{suffix[purpose]}"
        match = re.search(rf"^{variable}\s*=\s*\w+\((\d+),\s*(\d+)\)", definitions, re.M)
        assert match, f"layers_def.drc does not define {variable}"
        assert numbers[name] == (int(match.group(1)), int(match.group(2))), name
        checked += 1
    print(f"{checked} layers agree with the deck's layer definitions")
    assert checked == len(LAYERS) - 1


def test_metal2_rules_are_read_from_the_generic_metal_rules(process_kit):
    problems = rules.audit([replace(rules.rule("M2.b"), value=0.20), replace(rules.rule("M2.c1"), value=0.045),
                            rules.Rule("M2.zz", 0.2, ("Metal2",), "space", key="Mn_zz")], process_kit)
    print("\n".join(problems))
    assert len(problems) == 4
    assert "M2.b" in problems[0] and "0.2 um, the deck 0.21" in problems[0]
    assert "M2.c1" in problems[1] and "the deck 0.05" in problems[1]
    assert "M2.zz: the deck has no rule" in problems[2] and "no Mn_zz" in problems[3]
