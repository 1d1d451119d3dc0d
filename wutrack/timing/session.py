# ngspice sessions of the characteriser

import re
import resource
from pathlib import Path

from wutrack import spice
from wutrack.timing import tables
from wutrack.timing.deck import WALK_RAW, CharacteriseError, Deck, held_leakage_deck, leakage_deck, node_name, \
    snapshot_nodes, walk_deck, walked_nodes

# Longer holds for a copy that has not settled, run again alone
SCALES = (1, 2, 4)
# ngspice's words for a measurement that found no crossing, and nothing else
MEASURE_FAILED = re.compile(r"^\s*(?:Error: measure\s+\w+\s.*|Error: &\w+: no such variable\.|"
                            r"meas tran \w+ .* failed!)\s*$")


def output(deck_text, folder, process_kit=None):
    """ngspice's output of a deck and its CPU seconds. A run whose only problems are measurements that found no
    crossing still gives it, because those copies are run again with longer holds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        text = spice.run(deck_text, folder, process_kit)
    except spice.SpiceError as error:
        if not str(error).startswith("ngspice reported a problem"):
            raise
        text = (Path(folder) / "ngspice.out").read_text()
        problems = [line for line in text.splitlines() if spice.FAILED.match(line)]
        if not problems or not all(MEASURE_FAILED.match(line) for line in problems):
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return text, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def measure(cell, items, points, presets, leaks, folder, process_kit=None):
    """Records of each (key, point) of the keyed copies, the CPU seconds, the copies run again and the keys of the
    copies left to presets.

    In a preset deck, a copy that has not settled, or whose output never crossed, runs again alone at those points
    with a longer hold. In a deck started from initial conditions, such a copy may have started in another state
    than its outputs tell (an internal node that the outputs do not set), so its records are dropped and its key
    returned, to be swept from its preset."""
    keys = [key for key, _ in items]
    deck = Deck(cell, [copy for _, copy in items], points, presets)
    text, cpu = output(deck.text(), folder, process_kit)
    records, lacking = tables.read(deck, text)
    pending = lacking | unsettled(deck, records, leaks)
    if not presets:
        left = {number for number, _ in pending}
        kept = {(keys[number], point): record for (number, point), record in records.items() if number not in left}
        return kept, cpu, [], sorted(keys[number] for number in left)
    retries = []
    for scale in SCALES[1:]:
        if not pending:
            break
        following = set()
        for number in sorted({number for number, _ in pending}):
            points = sorted(point for copy, point in pending if copy == number)
            record = records.get((number, points[0]))
            reasons = tables.problems(cell, deck.copies[number], record, leaks) if record else []
            retries.append({"copy": tables.label(deck.copies[number]), "scale": scale, "points": points,
                            "reason": reasons[0] if reasons else "a measurement found no crossing"})

            again = Deck(cell, [deck.copies[number]], points, presets, scale)
            text, used = output(again.text(), Path(folder) / f"copy{number}_hold{scale}", process_kit)
            cpu += used
            found, missing = tables.read(again, text)
            records |= {(number, point): record for (_, point), record in found.items()}
            following |= {(number, point) for _, point in missing | unsettled(again, found, leaks)}
        pending = following
    if pending:
        number, point = sorted(pending)[0]
        record = records.get((number, point))
        reasons = tables.problems(cell, deck.copies[number], record, leaks) if record else ["no crossing"]
        raise tables.Unsettled(f"{cell.name} at {cell.corner.name}, point {point[0]},{point[1]}: "
                               f"{'; '.join(reasons)} with {SCALES[-1]} times the hold")
    return {(keys[number], point): record for (number, point), record in records.items()}, cpu, retries, []


def unsettled(deck, records, leaks):
    return {pair for pair, record in records.items()
            if tables.problems(deck.cell, deck.copies[pair[0]], record, leaks)}


def screen(cell, items, points, folder, process_kit=None):
    """The leakage of every stable state, then every copy at the given grid points, each driven into its state. A
    cell with rails also gives each state's node voltages, from which its copies start."""
    paths = cell.model.reachable()
    states = sorted(paths)
    starts = {}
    if cell.model.rails:
        leaks, starts, cpu = held_states(cell, states, paths, folder, process_kit)
    else:
        text, cpu = output(leakage_deck(cell, states), Path(folder) / "leakage", process_kit)
        leaks = dict(zip(states, tables.leakage(text, len(states))))
    records, used, retries, _ = measure(cell, items, points, True, leaks, folder, process_kit)
    return {"leaks": leaks, "records": records, "cpu": cpu + used, "retries": retries, "starts": starts}


def held_states(cell, states, paths, folder, process_kit=None):
    """Each stable state of a cell with rails walked through its path, then solved at its operating point from the
    node voltages that the walk left: the leakage of each state, its node voltages as (node, volts) pairs, and the
    CPU seconds. An operating point whose outputs or rails are not at the state's levels fails."""
    nodes = walked_nodes(cell)
    state_nodes = set(snapshot_nodes(cell))
    _, cpu = output(walk_deck(cell, states, paths), Path(folder) / "walk", process_kit)
    last = spice.last_point(Path(folder) / "walk" / WALK_RAW)
    walked = {}
    for number, state in enumerate(states):
        pairs = []
        for node in nodes:
            name = f"v({node_name(number, node)})"
            if name not in last:
                raise CharacteriseError(f"{cell.name}: the walk left no voltage of {name}")
            pairs.append((node, last[name]))
        walked[state] = pairs
    text, used = output(held_leakage_deck(cell, states, walked), Path(folder) / "leakage", process_kit)
    held = dict(zip(states, tables.node_voltages(text, len(states), len(nodes))))
    vdd = cell.corner.vdd
    for vector, state in states:
        model = cell.model
        levels = model.levels(vector, state) | {rail: vector[model.inputs.index(rail)] for rail in model.rails}
        levels |= {f".{pin.lower()}": level for pin, level in model.internal_levels(vector, state).items()}
        levels |= {f".{node.lower()}": level for node, level in
                   zip(model.nodes, (state,) if len(model.nodes) == 1 else state)}
        volts = dict(zip(nodes, held[(vector, state)]))
        for pin, level in levels.items():
            if pin in volts and abs(volts[pin] - level * vdd) > 0.2 * vdd:
                raise CharacteriseError(f"{cell.name} at {cell.corner.name}: the operating point of state {vector} "
                                        f"leaves {pin.lstrip('.')} at {volts[pin]:.3f} V, not {level * vdd:g} V")
    leaks = dict(zip(states, tables.leakage(text, len(states))))
    starts = {key: (tuple((node, volts) for node, volts in zip(nodes, values) if node in state_nodes),
                    tuple((node, volts) for node, volts in zip(nodes, values) if node not in state_nodes))
              for key, values in held.items()}
    return leaks, starts, cpu + used


def sweep(cell, items, points, presets, leaks, folder, process_kit=None):
    """Copies over the grid points, each driven into its state or started in it, and the keys of started copies
    that did not settle."""
    records, cpu, retries, unsettled_keys = measure(cell, items, points, presets, leaks, folder, process_kit)
    return {"records": records, "cpu": cpu, "retries": retries, "unstarted": unsettled_keys}
