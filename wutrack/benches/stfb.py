# STFB schematic benches: netlists, corners, rail loads and the ring deck

import os
import re
from pathlib import Path

from wutrack import spice
from wutrack.spice import Corner

ROOT = Path(__file__).resolve().parent.parent.parent
STAGES = {"wu_stfb_buf": ROOT / "cells/wu_stfb_buf/wu_stfb_buf.cdl",
          "wu_stfb_init": ROOT / "cells/wu_stfb_init/wu_stfb_init.cdl"}

# Wire on a single-track rail, beside the receiving pins: the least and the greatest
WIRE_FF = {"least": 2.0, "greatest": 20.0}

RING_STAGES = 9
WIRE_SEGMENTS = 10
# Power-up with RESET_B high, so that every stage leaves the state it powered up in, then reset
RESET_NS = 0.5
RELEASE_NS = 1.5
RECEIVER_LEAD_NS = 0.3


class StfbError(Exception):
    pass


CORNERS = [
    Corner("tt", "tt", 1.2, 25), Corner("ss", "ss", 1.08, 125), Corner("ff", "ff", 1.32, -40),
    Corner("fs_1p08V_125C", "fs", 1.08, 125), Corner("fs_1p32V_m40C", "fs", 1.32, -40),
    Corner("sf_1p08V_125C", "sf", 1.08, 125), Corner("sf_1p32V_m40C", "sf", 1.32, -40),
]


def corner(name):
    for item in CORNERS:
        if item.name == name:
            return item
    raise StfbError(f"unknown corner {name!r}: the benches know {', '.join(c.name for c in CORNERS)}")


def schematic(path):
    """A CDL subcircuit as an ngspice one: the kit's devices are subcircuits, so M becomes X."""
    path = Path(path)
    if not path.is_file():
        raise StfbError(f"no schematic {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("*.PININFO"):
            continue
        if line[:1] in "Mm":
            if not re.search(r"\bsg13_lv_[np]mos\b", line):
                raise StfbError(f"{path}: device of no kit model: {line}")
            line = "X" + line[1:]
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends\b", text):
        raise StfbError(f"{path} holds no subcircuit")
    return text


def metal2_rc(flow_home=None):
    """Resistance (ohm/um) and capacitance (fF/um) of Metal2, from the flow's setRC.tcl for the kit."""
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise StfbError("FLOW_HOME is not set")
    path = Path(flow_home) / "platforms/ihp-sg13g2/setRC.tcl"
    if not path.is_file():
        raise StfbError(f"no {path}")
    match = re.search(r"set_layer_rc\s+-layer\s+Metal2\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)",
                      path.read_text())
    if not match:
        raise StfbError(f"{path} gives no RC for Metal2")
    # The flow's units are kilo-ohm and picofarad per um
    return float(match.group(1)) * 1e3, float(match.group(2)) * 1e3


def release_times(pattern, release_ns=RELEASE_NS):
    """RESET_B release of each ring stage in ns: each receiver of an init stage leaves reset first."""
    count = len(pattern)
    if all(value is not None for value in pattern):
        raise StfbError("a ring needs at least one empty stage")
    times = [None] * count

    def release(index):
        if times[index] is None:
            following = (index + 1) % count
            times[index] = release_ns if pattern[index] is None else release(following) + RECEIVER_LEAD_NS
        return times[index]

    return [release(index) for index in range(count)]


def rail_load(index, loads, wire_um=0.0, rc=None):
    """Lines that load the rail pair of ring position index: a lumped wire capacitance, or a Metal2 wire."""
    lines = []
    for rail in (0, 1):
        node = f"r{rail}_{index}"
        if wire_um:
            ohm, farad = rc
            piece_r, piece_c = ohm * wire_um / WIRE_SEGMENTS, farad * wire_um / WIRE_SEGMENTS
            previous = node
            for part in range(WIRE_SEGMENTS):
                following = f"{node}_w{part}"
                lines.append(f"rw{rail}_{index}_{part} {previous} {following} {piece_r:.6g}")
                lines.append(f"cw{rail}_{index}_{part} {following} 0 {piece_c:.6g}f")
                previous = following
        else:
            lines.append(f"c{rail}_{index} {node} 0 {loads[index]:.6g}f")
    return lines


def ring_deck(pattern, where, stop_ns, step_ps=10, loads=None, wire_um=0.0, rc=None, probes=("r0_0", "r1_0"),
              currents=(), far_end=False, release_ns=RELEASE_NS):
    """A ring of wu_stfb_buf and wu_stfb_init stages. pattern[i] is the token that stage i holds after
    reset (0, 1 or None for an empty stage); loads[i] is the wire on the rails that stage i drives.
    currents names voltage sources whose currents follow the probes in the file. With far_end, the
    receiver of a wired rail sits at the wire's far end (the last section of the wire) instead of beside the sender.
    release_ns is when the first stages leave reset."""
    count = len(pattern)
    loads = loads or [WIRE_FF["greatest"] if index % 2 else WIRE_FF["least"] for index in range(count)]
    if len(loads) != count:
        raise StfbError(f"{len(loads)} loads for {count} stages")
    if any(value not in (0, 1, None) for value in pattern):
        raise StfbError(f"pattern {pattern} holds other values than 0, 1 and None")
    times = release_times(pattern, release_ns)
    lines = [f"STFB ring of {count} stages",
             f".lib cornerMOSlv.lib mos_{where.process}",
             f".param supply={where.vdd}",
             f".temp {where.temp}",
             schematic(STAGES["wu_stfb_buf"]), schematic(STAGES["wu_stfb_init"]),
             # Supplies ramp up from zero, so that the operating point is trivial and reset sets every node
             "vdd vdd 0 pwl(0 0 0.2n {supply})", "vhigh high 0 pwl(0 0 0.2n {supply})"]
    for index, value in enumerate(pattern):
        previous = (index - 1) % count
        release = times[index]
        lines.append(f"vreset{index} reset_b{index} 0 pwl(0 0 0.2n {{supply}} {RESET_NS}n {{supply}} "
                     f"{RESET_NS + 0.05}n 0 {release}n 0 {release + 0.05:.3f}n {{supply}})")
        inputs = [f"r{rail}_{previous}" for rail in (0, 1)]
        if far_end and wire_um and previous % 2:
            inputs = [f"{node}_w{WIRE_SEGMENTS - 1}" for node in inputs]
        ports = f"{' '.join(inputs)} r0_{index} r1_{index}"
        if value is None:
            lines.append(f"x{index} {ports} reset_b{index} vdd 0 wu_stfb_buf")
        else:
            lines.append(f"x{index} {ports} {'high' if value else '0'} reset_b{index} vdd 0 wu_stfb_init")
        lines += rail_load(index, loads, wire_um if index % 2 else 0.0, rc)
    vectors = [f"v({probe})" for probe in probes] + [f"i({source})" for source in currents]
    lines += [f".tran {step_ps}p {stop_ns}n", ".control", "run", f"wrdata probes.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_probes(path, count):
    """Columns of an ngspice wrdata file: time and one value per probe; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise StfbError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 * count:
            raise StfbError(f"{path.name} line {number} has {len(words)} columns, not {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StfbError(f"{path.name} line {number} is not numeric: {line.strip()}") from None
        if any(time != values[0] for time in values[0::2]):
            raise StfbError(f"{path.name} line {number} has unequal time columns: {line.strip()}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise StfbError(f"{path.name} holds {len(rows)} samples")
    return rows


def run(deck, folder, count):
    """Run a deck that ends in wrdata probes.txt and return its samples."""
    folder = Path(folder)
    (folder / "probes.txt").unlink(missing_ok=True)
    spice.run(deck, folder)
    return read_probes(folder / "probes.txt", count)


def edges(rows, column, level):
    """Times at which a column crosses level, interpolated between samples, each with True for a rise."""
    found = []
    for before, after in zip(rows, rows[1:]):
        rises = before[column] < level <= after[column]
        if rises or before[column] > level >= after[column]:
            share = (level - before[column]) / (after[column] - before[column])
            found.append((before[0] + share * (after[0] - before[0]), rises))
    return found


def rising(rows, column, level):
    """Times at which a column rises through level."""
    return [time for time, rises in edges(rows, column, level) if rises]


def least(values):
    """Key and value of the smallest value; the first wins a tie."""
    if not values:
        raise StfbError("nothing to choose from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def greatest(values):
    """Key and value of the greatest value; the first wins a tie."""
    if not values:
        raise StfbError("nothing to choose from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
