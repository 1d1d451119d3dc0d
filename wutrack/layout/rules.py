# Design rules used by the layout generator

from dataclasses import dataclass


class RuleError(KeyError):
    def __str__(self):
        return self.args[0]


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    layers: tuple
    kind: str
    key: str = ""

    @property
    def value_key(self):
        """The rule's key in the deck's values file."""
        return self.key or self.name.replace(".", "_")

    @property
    def nm(self):
        return int(round(self.value * 1000))


# Kit DRC rules, by their names in the deck
TABLE = [
    Rule("Act.a", 0.15, ("Activ",), "width"),
    Rule("Act.b", 0.21, ("Activ",), "space"),
    Rule("Act.c", 0.23, ("Activ", "GatPoly"), "extension"),
    Rule("Gat.a", 0.13, ("GatPoly",), "width"),
    Rule("Gat.b", 0.18, ("GatPoly",), "space"),
    Rule("Gat.c", 0.18, ("GatPoly", "Activ"), "extension"),
    Rule("Gat.d", 0.07, ("GatPoly", "Activ"), "space"),
    Rule("Cnt.a", 0.16, ("Cont",), "width"),
    Rule("Cnt.b", 0.18, ("Cont",), "space"),
    Rule("Cnt.c", 0.07, ("Activ", "Cont"), "enclosure"),
    Rule("Cnt.d", 0.07, ("GatPoly", "Cont"), "enclosure"),
    Rule("Cnt.e", 0.14, ("Cont", "Activ"), "space"),
    Rule("Cnt.f", 0.11, ("Cont", "GatPoly"), "space"),
    Rule("M1.a", 0.16, ("Metal1",), "width"),
    Rule("M1.b", 0.18, ("Metal1",), "space"),
    Rule("M1.c", 0.0, ("Metal1", "Cont"), "enclosure"),
    Rule("M1.c1", 0.05, ("Metal1", "Cont"), "endcap"),
    Rule("M1.d", 0.09, ("Metal1",), "area"),
    Rule("V1.a", 0.19, ("Via1",), "width"),
    Rule("V1.c", 0.01, ("Metal1", "Via1"), "enclosure"),
    Rule("V1.b", 0.22, ("Via1",), "space"),
    Rule("V1.c1", 0.05, ("Metal1", "Via1"), "endcap"),
    Rule("M2.a", 0.20, ("Metal2",), "width", key="Mn_a"),
    Rule("M2.b", 0.21, ("Metal2",), "space", key="Mn_b"),
    Rule("M2.c", 0.005, ("Metal2", "Via1"), "enclosure", key="Mn_c"),
    Rule("M2.c1", 0.05, ("Metal2", "Via1"), "endcap"),
    Rule("M2.d", 0.144, ("Metal2",), "area", key="Mn_d"),
    Rule("NW.c", 0.31, ("NWell", "Activ"), "enclosure"),
    Rule("NW.d", 0.31, ("NWell", "Activ"), "space"),
    Rule("pSD.c", 0.18, ("pSD", "Activ"), "enclosure"),
    Rule("pSD.i", 0.30, ("pSD", "GatPoly"), "enclosure"),
    Rule("pSD.j", 0.30, ("pSD", "GatPoly"), "space"),
]

RULES = {rule.name: rule for rule in TABLE}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise RuleError(f"unknown design rule {name!r}") from None


def nm(name):
    """A rule's value in nanometres."""
    return rule(name).nm


def audit(table, process_kit):
    """Problems with a rule table against the installed deck: names it does not output, values it does not hold."""
    import json
    import re

    decks = sorted(process_kit.drc_decks.rglob("*.drc"))
    if not decks:
        raise FileNotFoundError(f"no rule files under {process_kit.drc_decks}")
    outputs, stated = set(), {}
    for deck in decks:
        text = deck.read_text()
        outputs.update(re.findall(r"\.output\(\s*['\"]([^'\"]+)['\"]", text))
        for name, value in re.findall(r"\.output\(\s*\"([^\"]+)\"\s*,\s*\"[^\"]*=\s*([\d.]+)\"\)", text):
            stated[name] = float(value)
    # A rule of every metal from Metal2 up is written once, as M#{met_no}.a, with its value under Mn_a
    generic = [re.compile(r"\d+".join(re.escape(part) for part in re.split(r"#\{\w+\}", name)) + "$")
               for name in outputs if "#{" in name]
    values = json.loads(process_kit.file(process_kit.drc_values).read_text())["drc_rules"]

    problems = []
    for entry in table:
        if entry.name not in outputs and not any(pattern.match(entry.name) for pattern in generic):
            problems.append(f"{entry.name}: the deck has no rule of that name")
        key = entry.value_key
        if key in values:
            value = float(values[key])
        elif not entry.key and entry.name in stated:
            value = stated[entry.name]
        else:
            problems.append(f"{entry.name}: the deck's rule values have no {key}")
            continue
        if abs(value - entry.value) > 1e-9:
            problems.append(f"{entry.name}: the table says {entry.value} um, the deck {value} um")
    return problems


def main():
    import sys

    from wutrack.kit import KitError, kit

    try:
        problems = audit(TABLE, kit())
    except (KitError, OSError, ValueError, KeyError) as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"rules: {problem}", file=sys.stderr)
    print(f"rules: {len(TABLE)} rules, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
