# Characterisation tables from ngspice output

from wutrack import spice
from wutrack.timing.deck import MEASURED, PER_ARC, CharacteriseError, Edge, Quiet

SETTLED = 0.02
# Supply current, above the end state's own leakage, below which an edge's charge is taken as complete. Half of
# the leakage is allowed on top, because a stack node that floats after the edge leaks otherwise than at the
# operating point.
QUIET_CURRENT = 100e-9
QUIET_SHARE = 0.5
# Side states within this share of the slowest at the screening point are swept over the whole grid
SCREEN_BAND = 0.02
# Side states whose delays lie within this share of the slowest at a grid point are equal there; the first in the
# function's order is taken, so that a small numerical change cannot swap them
NEAR = 0.01
# Half the arcs check's tolerance (5% or 2 ps): a deck started from initial conditions stands for a preset only
# where it agrees this well
AGREE_SHARE = 0.025
AGREE_NS = 0.001


class Unsettled(CharacteriseError):
    pass


def read(deck, output):
    """Records of every (copy, point) whose measurements the output holds, and the pairs that lack one."""
    wanted, present = set(deck.wanted()), {}
    for line in output.splitlines():
        match = spice.LINE.match(line)
        if match and match.group(1) in wanted:
            if match.group(1) in present:
                raise spice.SpiceError(f"measurement {match.group(1)} is printed twice")
            present[match.group(1)] = float(match.group(2))
    records, lacking = {}, set()
    for number, copy in enumerate(deck.copies):
        for point in deck.points:
            if any(name not in present for name in deck.names(number, point)):
                lacking.add((number, point))
                continue
            i, j = point
            if isinstance(copy, Quiet):
                records[(number, point)] = {"pin": present[f"pin_{number}_{i}_{j}"]}
                continue
            step, ramp, start, after, stop = deck.times(deck.cell.slews[i], deck.timing_load(j))
            record = {name: present[f"{name}_{number}_{i}_{j}"] for name in MEASURED if name not in PER_ARC}
            record["arcs"] = [{name: present[f"{name}_{label}_{i}_{j}"] for name in PER_ARC}
                              for label in deck.numbers[number]]
            record.update(ramp=ramp, start=start, stop=stop, scale=deck.scale, presets=deck.presets)
            records[(number, point)] = record
    return records, lacking


def leakage(output, count):
    """The supply current of each state of a leakage deck; a missing or garbled one fails."""
    values = spice.measurements(output, [f"leak_{number}" for number in range(count)])
    return [values[f"leak_{number}"] for number in range(count)]


def node_voltages(output, count, nodes):
    """The node voltages of each state that a walked or held leakage deck printed, nodes of them for each of
    count states; a missing or garbled one fails."""
    values = spice.measurements(output, [f"node_{number}_{index}" for number in range(count)
                                         for index in range(nodes)])
    return [[values[f"node_{number}_{index}"] for index in range(nodes)] for number in range(count)]


def end_state(model, copy):
    index = model.inputs.index(copy.pin)
    vector = tuple(1 - level if position == index else level for position, level in enumerate(copy.vector))
    return model.settle(vector, copy.state)


def label(copy, arc=None):
    moved = f" to {arc.output}" if arc else ""
    return f"{copy.pin} {'rise' if copy.input_rises else 'fall'}{moved} from {copy.vector}"


def problems(cell, copy, record, leaks):
    """Why a copy's record is not settled: an output off its rail at the edge or at the end, or supply current
    still flowing at the end. leaks maps each stable state to its supply current."""
    if isinstance(copy, Quiet):
        return []
    vdd = cell.corner.vdd
    found = []
    for arc, values in zip(copy.arcs, record["arcs"]):
        begin, end = (0.0, vdd) if arc.output_rises else (vdd, 0.0)
        for name, target in (("first", begin), ("final", end)):
            if abs(values[name] - target) > SETTLED * vdd:
                found.append(f"{label(copy, arc)}: the output is {values[name]:.3f} V, not {target:.3f} V, "
                             f"at the {name} sample")
    state = end_state(cell.model, copy)
    if state not in leaks:
        raise CharacteriseError(f"{cell.name}: no leakage of the state {state} after {label(copy)}")
    leak = leaks[state]
    if abs(record["after"] - leak) > QUIET_CURRENT + QUIET_SHARE * abs(leak):
        found.append(f"{label(copy)}: the supply still draws {-record['after'] * 1e9:.2f} nA at the end, where the "
                     f"state leaks {-leak * 1e9:.2f} nA")
    return found


def energy(cell, copy, record, column):
    """Internal energy of each arc of an edge in pJ: supply charge less leakage and the load's CV2, split evenly
    over the outputs that the edge moves, so that a power tool adding up the switching outputs counts it once."""
    vdd = cell.corner.vdd
    leak = (record["before"] + record["after"]) / 2 * (record["stop"] - record["start"])
    supplied = -(record["chg"] - leak) * vdd
    stored = sum(cell.load(arc.output, column) * 1e-12 * vdd * vdd for arc in copy.arcs if arc.output_rises)
    return (supplied - stored) / len(copy.arcs) * 1e12


def figures(cell, copy, record, point):
    """Delay and transition in ns and energy in pJ of each arc of a settled record; a crossing before the input
    edge begins, or a transition that is not positive, fails."""
    found = []
    share = energy(cell, copy, record, point[1])
    for arc, values in zip(copy.arcs, record["arcs"]):
        # A strong cell with a light load can cross before its slow input does, as the kit's own tables show, but
        # never before the input edge begins
        if values["dly"] <= -record["ramp"] / 2 or values["slw"] <= 0:
            raise CharacteriseError(f"{cell.name}: {label(copy, arc)} at point {point[0]},{point[1]} has a delay of "
                                    f"{values['dly']:.3e} s and a transition of {values['slw']:.3e} s")
        found.append({"delay": values["dly"] * 1e9, "transition": values["slw"] * 1e9, "energy": share})
    return found


def arc_key(arc):
    return (arc.pin, arc.output, arc.input_rises, arc.output_rises)


def screened(copies, records, point, band=SCREEN_BAND):
    """Keys of the edge copies to sweep over the grid: for each arc, the side state with the greatest delay at the
    screening point and any within band of it, and the same for the greatest transition. A side state whose
    transition is the slowest at the screening point can be the slowest in delay at another point, such as the
    clear of a rail against its keeper at the greatest rail load. copies maps key to copy; records holds
    (key, point)."""
    by_arc = {}
    for key, copy in copies.items():
        if isinstance(copy, Edge):
            for arc, values in zip(copy.arcs, records[(key, point)]["arcs"]):
                by_arc.setdefault(arc_key(arc), []).append((key, values["dly"], values["slw"]))
    chosen = set()
    for candidates in by_arc.values():
        for index in (1, 2):
            top = max(candidate[index] for candidate in candidates)
            chosen |= {candidate[0] for candidate in candidates if candidate[index] >= top - band * abs(top)}
    return sorted(chosen)


def fastest(copies, records, point, rails=()):
    """The fastest output transition in s of any edge copy at a point; a transition that is not positive, or a copy
    not simulated there, fails. Arcs onto the rails are left out, since a rail's transition follows the rail's load
    and not the grid's: with no other arc it is 0, which limits no step."""
    edges = [(key, copy) for key, copy in copies.items() if isinstance(copy, Edge)]
    if not edges:
        raise CharacteriseError("no edge copy was screened")
    missing = [label(copy) for key, copy in edges if (key, point) not in records]
    if missing:
        raise CharacteriseError(f"{missing[0]} was not screened at point {point[0]},{point[1]}")
    found = [values["slw"] for key, copy in edges
             for arc, values in zip(copy.arcs, records[(key, point)]["arcs"]) if arc.output not in rails]
    if not found:
        return 0.0
    if min(found) <= 0:
        raise CharacteriseError(f"a transition of {min(found):.3e} s at point {point[0]},{point[1]}")
    return min(found)


def disagreeing(copies, started, preset, point):
    """Keys of copies whose deck from initial conditions differs from the preset deck at the screening point by
    more than half the arcs check's tolerance, in any delay or transition."""
    found = []
    for key, copy in copies.items():
        if not isinstance(copy, Edge) or (key, point) not in started:
            continue
        for mine, reference in zip(started[(key, point)]["arcs"], preset[(key, point)]["arcs"]):
            if any(abs(mine[name] - reference[name]) > max(AGREE_SHARE * abs(reference[name]), AGREE_NS * 1e-9)
                   for name in ("dly", "slw")):
                found.append(key)
                break
    return found


def choose(candidates, points, near=NEAR):
    """Per grid point, the first candidate whose delay lies within near of the greatest there. Each candidate is
    a table of delays, in the order that breaks ties; the result is a table of candidate indices."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    rows, columns = len(candidates[0]), len(candidates[0][0])
    picked = [[None] * columns for _ in range(rows)]
    for i, j in points:
        delays = [table[i][j] for table in candidates]
        top = max(delays)
        picked[i][j] = next(index for index, delay in enumerate(delays) if delay >= top - near * abs(top))
    return picked


def pin_capacitance(cell, copies, screened, screen):
    """The mean rise and fall capacitance in pF of each input pin at the screening point."""
    vdd = cell.corner.vdd
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.model.inputs}
    for key, copy in copies.items():
        if (key, screen) not in screened:
            raise CharacteriseError(f"{cell.name}: {label(copy)} was not simulated at the screening point")
        charge = screened[(key, screen)]["pin"]
        capacitance[copy.pin]["rise" if copy.input_rises else "fall"].append(abs(charge) / vdd * 1e12)
    # Nothing outside drives a rail high, so a rail's rise takes the capacitance of its fall, with its drivers off
    for rail in cell.model.rails:
        if capacitance[rail]["rise"]:
            raise CharacteriseError(f"{cell.name}: rail {rail} was driven high from outside")
        capacitance[rail]["rise"] = list(capacitance[rail]["fall"])
    for pin, by_edge in capacitance.items():
        for edge, found in by_edge.items():
            if not found:
                raise CharacteriseError(f"{cell.name}: no {edge} edge of {pin} was simulated")
            by_edge[edge] = sum(found) / len(found)
    return capacitance


def combine(cell, copies, grid, screened, screen, points, leaks):
    """A cell's tables: per arc, each grid point from the side state that choose takes among the swept copies;
    the mean capacitance of each pin edge at the screening point; the leakage of every stable state.

    copies maps key to copy; grid holds the (key, point) records of the swept copies at every point, and
    screened those of every copy at the screening point; leaks maps each stable state to its supply current."""
    vdd = cell.corner.vdd
    rows, columns = len(cell.slews), len(cell.loads)
    candidates = {}
    for key, copy in copies.items():
        if not isinstance(copy, Edge) or not any((key, point) in grid for point in points):
            continue
        tables = [{name: [[None] * columns for _ in range(rows)] for name in ("delay", "transition", "energy")}
                  for _ in copy.arcs]
        for point in points:
            if (key, point) not in grid:
                raise CharacteriseError(f"{cell.name}: {label(copy)} was not simulated at point {point}")
            for table, values in zip(tables, figures(cell, copy, grid[(key, point)], point)):
                for name, value in values.items():
                    table[name][point[0]][point[1]] = value
        for arc, table in zip(copy.arcs, tables):
            candidates.setdefault(arc_key(arc), []).append((arc, table))

    missing = {arc_key(arc) for copy in copies.values() if isinstance(copy, Edge) for arc in copy.arcs} - \
        set(candidates)
    if missing:
        raise CharacteriseError(f"{cell.name}: no side state of {sorted(missing)[0]} was swept")

    arcs = []
    for (pin, output, input_rises, output_rises), found in sorted(candidates.items()):
        # The arcs check takes every table of the side state whose delay is the slowest, so all three go with it
        picked = choose([table["delay"] for _, table in found], points)
        chosen = {name: [[None] * columns for _ in range(rows)] for name in ("delay", "transition", "energy")}
        for i, j in points:
            for name in chosen:
                chosen[name][i][j] = found[picked[i][j]][1][name][i][j]
        arcs.append({"pin": pin, "output": output, "input_rises": input_rises, "output_rises": output_rises,
                     "sense": found[0][0].unate, **chosen,
                     "sides": [{"vector": list(arc.vector), "state": arc.state} for arc, _ in found],
                     "picked": picked})

    capacitance = pin_capacitance(cell, copies, screened, screen)

    return {"arcs": arcs, "capacitance": capacitance,
            "leakage": [{"levels": dict(zip(cell.model.inputs, vector)) | cell.model.levels(vector, state),
                         "value": -leaks[(vector, state)] * vdd * 1e12} for vector, state in sorted(leaks)]}
