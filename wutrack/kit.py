# Process kit files and layer numbers

import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def stdcell(self):
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def stdcell_gds(self):
        return self.stdcell / "gds" / "sg13g2_stdcell.gds"

    @property
    def stdcell_lef(self):
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def tech_lef(self):
        return self.stdcell / "lef" / "sg13g2_tech.lef"

    @property
    def klayout(self):
        return self.root / "libs.tech" / "klayout" / "tech"

    @property
    def layer_properties(self):
        return self.klayout / "sg13g2.lyp"

    @property
    def drc_decks(self):
        return self.klayout / "drc" / "rule_decks"

    @property
    def drc_values(self):
        return self.drc_decks / "sg13g2_tech_default.json"

    def file(self, path):
        if not path.is_file():
            raise KitError(f"kit {self.name}: missing file {path}")
        return path


def kit(name="ihp-sg13g2", pdk_root=None):
    """The named kit under PDK_ROOT, or an error that says what is missing."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: Wutrack cells are drawn for {', '.join(KITS)} only")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name}: no folder {path}")
    return Kit(name, path)


def platform_lef(flow_home=None):
    home = flow_home if flow_home is not None else os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("FLOW_HOME is not set")
    path = Path(home) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise KitError(f"platform ihp-sg13g2: missing file {path}")
    return path


def layers(process_kit):
    """Layer name (such as Activ.drawing) to (layer, datatype), from the kit's layer properties."""
    path = process_kit.file(process_kit.layer_properties)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"kit {process_kit.name}: {path} cannot be read: {error}") from error
    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        found[name.strip()] = (int(layer), int(datatype))
    if not found:
        raise KitError(f"kit {process_kit.name}: {path} names no layers")
    return found
