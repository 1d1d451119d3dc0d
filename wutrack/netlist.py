# Hand-written CDL schematics

import re
from dataclasses import dataclass, field

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def _size(text, where):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([unp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read size {text!r}")
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def read(path, name=None):
    """The named subcircuit (default: the file's only one) of a CDL file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    circuits, current = {}, None
    for number, line in enumerate(joined, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if current or len(words) < 2:
                raise NetlistError(f"{where}: misplaced .SUBCKT")
            current = Subcircuit(words[1], words[2:])
        elif head == ".ENDS":
            if not current:
                raise NetlistError(f"{where}: .ENDS outside a subcircuit")
            circuits[current.name] = current
            current = None
        elif head == "*.PININFO" and current:
            for item in words[1:]:
                port, _, kind = item.partition(":")
                if kind not in DIRECTIONS:
                    raise NetlistError(f"{where}: unknown pin direction {item!r}")
                current.directions[port] = DIRECTIONS[kind]
        elif head.startswith("*") or head.startswith("$"):
            continue
        elif head.startswith("M") and current:
            if len(words) < 6:
                raise NetlistError(f"{where}: a MOS device needs four nets and a model")
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "m" in values and values["m"] != "1":
                raise NetlistError(f"{where}: repeat the device instead of m={values['m']}")
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{where}: device {words[0]} has no w or l")
            current.devices.append(Device(words[0], *words[1:6], _size(values["w"], where),
                                          _size(values["l"], where)))
        elif current:
            raise NetlistError(f"{where}: cannot read {line.strip()!r}")
    if current:
        raise NetlistError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if name is None:
        if len(circuits) != 1:
            raise NetlistError(f"{path}: expected one subcircuit, found {len(circuits)}")
        return next(iter(circuits.values()))
    if name not in circuits:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return circuits[name]
