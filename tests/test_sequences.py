# C-elements over every input sequence of length four from each stable state

import bisect
import itertools
import os
from collections import deque
from concurrent.futures import ThreadPoolExecutor

import pytest

from wutrack import spice
from wutrack.timing import datasheet, logic

VDD = 1.2
STEP = 0.6e-9
SECOND = 0.3e-9
EDGE = 20e-12
SETTLE = 0.02e-9

# The level is judged 20 ps before the next vector, long after each edge has settled, so a largest step of 50 ps
# judges as 10 ps did: on 2026-12-23 both found the same 1024 wrong vectors in the asymmetric cell below, at less
# than half the CPU time
DECK = """{name} over every input sequence of length four
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
{lines}
.tran 5p {stop:.6e} 0 50p
.control
run
wrdata {data} {outputs}
.endc
.end
"""


def shortest(model, begin, end):
    """Input vectors that take the cell from one stable (vector, state) to another."""
    vectors = list(itertools.product((0, 1), repeat=len(model.inputs)))
    seen, queue = {begin: []}, deque([begin])
    while queue:
        here = queue.popleft()
        if here == end:
            return seen[here]
        for vector in vectors:
            there = (vector, settle(model, here, vector))
            if there not in seen:
                seen[there] = seen[here] + [vector]
                queue.append(there)
    raise AssertionError(f"{end} cannot be reached from {begin}")


def settle(model, here, vector):
    # The bench changes the inputs one at a time, in port order, so the model passes the same vectors
    current, state = list(here[0]), here[1]
    for index, level in enumerate(vector):
        if current[index] != level:
            current[index] = level
            state = model.next_state(tuple(current), state)
    return state


def schedule(model):
    """For each stable state: the vectors to apply and the output expected after each, and which are judged."""
    start = model.start()
    plans = []
    for target in sorted(model.reachable()):
        steps = [(vector, False) for vector in shortest(model, start, target)]
        for sequence in itertools.product(itertools.product((0, 1), repeat=len(model.inputs)), repeat=4):
            steps += [(vector, True) for vector in sequence]
            here = target
            for vector in sequence:
                here = (vector, settle(model, here, vector))
            steps += [(vector, False) for vector in shortest(model, here, target)]
        plans.append((target, steps))
    return plans


def deck_lines(model, name, steps):
    lines, judged = [f"vdd vdd 0 {VDD}"], []
    here = model.start()
    points = {pin: [(0.0, 0.0)] for pin in model.inputs}
    for number, (vector, judge) in enumerate(steps):
        begin = number * STEP
        for index, pin in enumerate(model.inputs):
            level = vector[index] * VDD
            if points[pin][-1][1] != level:
                at = begin + index * SECOND
                points[pin] += [(at, points[pin][-1][1]), (at + EDGE, level)]
        here = (vector, settle(model, here, vector))
        if judge:
            judged.append(((number + 1) * STEP - SETTLE, model.levels(*here)))
    for pin in model.inputs:
        text = " ".join(f"{time:.6e} {level:g}" for time, level in points[pin])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
    ports = " ".join(port.lower() if port in model.inputs or port in model.outputs else
                     {"VDD": "vdd", "VSS": "0"}[port] for port in ["Y", *model.inputs, "VDD", "VSS"])
    lines.append(f"x1 {ports} {name}")
    return lines, judged, len(steps) * STEP


def run_plan(model, name, netlist, folder, steps):
    """One stable state's sequences in a session of its own; the judged vectors that came out wrong."""
    lines, judged, stop = deck_lines(model, name, steps)
    spice.run(DECK.format(name=name, netlist=netlist, lines="\n".join(lines), stop=stop, data="waves.txt",
                          outputs="v(y)"), folder)
    rows = [[float(word) for word in line.split()] for line in (folder / "waves.txt").read_text().splitlines()
            if line.strip()]
    times = [row[0] for row in rows]
    wrong = []
    for time, expected in judged:
        index = bisect.bisect_right(times, time) - 1
        seen = rows[index][1]
        if abs(seen - expected["Y"] * VDD) > 0.1 * VDD:
            wrong.append((round(time * 1e9, 2), expected["Y"], round(seen, 3)))
    return wrong, len(judged)


def run_sequences(model, name, netlist, folder):
    plans = schedule(model)
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(lambda item: run_plan(model, name, netlist, folder / f"state{item[0]}", item[1][1]),
                                enumerate(plans)))
    wrong = [(target, miss) for (target, _), (misses, _) in zip(plans, results) for miss in misses]
    count = sum(judged for _, judged in results)
    print(f"{name}: {len(plans)} states, {count} judged vectors, {len(wrong)} wrong")
    return wrong, count


CASES = [("wu_c2_1", "cells/wu_c2_1/function.toml", False), ("kitbuild_c2", "cells/wu_c2_1/function.toml", True),
         ("wu_c2_2", "cells/wu_c2_2/function.toml", False),
         ("wu_ac2_1", "cells/wu_ac2_1/function.toml", False), ("kitbuild_ac2", "cells/wu_ac2_1/function.toml", True)]


@pytest.mark.parametrize("name, function, kit", CASES, ids=[case[0] for case in CASES])
def test_every_sequence_of_four_from_each_state(root, tmp_path, name, function, kit):
    model = logic.load(root / function, name)
    if kit:
        netlist = tmp_path / f"{name}.spice"
        datasheet.kit_build_netlist(name, root / "build/extracted", netlist, root / "kitbuild")
    else:
        netlist = root / "build/extracted" / f"{name}.spice"
    wrong, count = run_sequences(model, name, netlist.resolve(), tmp_path)
    assert count == len(model.reachable()) * 256 * 4
    assert wrong == []


def test_model_of_the_asymmetric_c_element(root):
    model = logic.load(root / "cells/wu_ac2_1/function.toml", "wu_ac2_1")
    assert model.levels((1, 1), settle(model, ((1, 0), 0), (1, 1)))["Y"] == 1
    assert model.levels((1, 0), settle(model, ((1, 1), 1), (1, 0)))["Y"] == 0, "B low clears Y whatever A is"
    assert model.levels((0, 1), settle(model, ((1, 1), 1), (0, 1)))["Y"] == 1, "A alone never clears Y"
    assert model.levels((0, 1), settle(model, ((0, 0), 0), (0, 1)))["Y"] == 0, "B alone never sets Y"


def test_the_bench_tells_the_asymmetric_cell_from_a_c_element(root, tmp_path):
    # wu_ac2_1 judged against the symmetric C-element's function must show misses (Y falls with A high, B low)
    model = logic.load(root / "cells/wu_c2_1/function.toml", "wu_ac2_1")
    wrong, count = run_sequences(model, "wu_ac2_1", (root / "build/extracted/wu_ac2_1.spice").resolve(), tmp_path)
    assert count and wrong
