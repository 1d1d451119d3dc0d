# ngspice sessions of the characteriser

import re
import resource
from pathlib import Path

from wutrack import spice
from wutrack.timing import tables
from wutrack.timing.deck import Deck, leakage_deck, walked_leakage_deck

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


def screen(cell, items, point, folder, process_kit=None):
    """The leakage of every stable state, then every copy at one grid point, each driven into its state."""
    paths = cell.model.reachable()
    states = sorted(paths)
    deck = walked_leakage_deck(cell, states, paths) if cell.model.rails else leakage_deck(cell, states)
    text, cpu = output(deck, Path(folder) / "leakage", process_kit)
    leaks = dict(zip(states, tables.leakage(text, len(states))))
    records, used, retries, _ = measure(cell, items, [point], True, leaks, folder, process_kit)
    return {"leaks": leaks, "records": records, "cpu": cpu + used, "retries": retries}


def sweep(cell, items, points, presets, leaks, folder, process_kit=None):
    """Copies over the grid points, each driven into its state or started in it, and the keys of started copies
    that did not settle."""
    records, cpu, retries, unsettled_keys = measure(cell, items, points, presets, leaks, folder, process_kit)
    return {"records": records, "cpu": cpu, "retries": retries, "unstarted": unsettled_keys}
