# WCHB buffer hand-over bench

import bisect
import math
from pathlib import Path

from wutrack import spice
from wutrack.benches import stfb
from wutrack.timing.deck import CharacteriseError, subcircuit_ports
from wutrack.spice import Corner

CELL = "wu_wchb_buf"
TYPICAL = Corner("tt", "tt", 1.2, 25)

# Seventeen tokens. The receiver stalls after ten, twelve and thirteen taken, so a token waits on the rails
# each time RESET_B falls; the three tokens cleared are lost.
VALUES = (0, 1) * 7 + (0, 0, 1)
STALLS = (10, 12, 13)

# Schedule in ns. The sender waits through the first reset, so the empty buffer shows after its release. It
# offers the next token during the second and the third, a 0 and then a 1, so the clear has to hold each rail
# low against its L and RACK_B high. The stalled tokens reach the rails of the schematic at 7.0, 13.3 and
# 17.7 ns at tt, and at 9.3, 13.9 and 18.0 ns at ss, so a netlist up to 40% slower than the schematic at tt
# still has its token waiting at each reset.
SUPPLY_RAMP_NS = 0.2
EDGE_NS = 0.05
RELEASE_NS = 0.5
SEND_NS = 1.0
RESETS_NS = ((10.0, 11.0), (16.0, 17.0), (18.5, 19.5))
RESUME_NS = 12.0
STOP_NS = 21.0
STEP_PS = 5

# Sender and receiver: each decision follows what they see through 100 ps, so they answer about 70 ps
# after an edge; the pins they drive ramp through 20 ps. Each output carries about the input of a
# following stage and a short wire.
VIEW = ("10k", "10f")
EDGE = ("1k", "20f")
LATCH = ("1k", "10f")
LEAK = "1g"
LOAD_FF = 5.0

NODES = {"L0": "l0", "L1": "l1", "RACK_B": "rack_b", "RESET_B": "reset_b", "R0": "r0", "R1": "r1",
         "LACK_B": "lack_b", "VDD": "vdd_cell", "VSS": "0"}
PROBES = ("l0", "l1", "rack_b", "reset_b", "r0", "r1", "lack_b")
# The cell draws its supply through a 0 V source of its own; the sender and receiver run from the parameter
SUPPLY = "i(vcell)"


class WchbError(Exception):
    pass


# Deck

def cell_text(netlist):
    """The cell for the deck: a CDL schematic is converted, any other netlist is included as it is."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise WchbError(f"no netlist {netlist}")
    if netlist.suffix.lower() == ".cdl":
        try:
            return stfb.schematic(netlist)
        except stfb.StfbError as error:
            raise WchbError(str(error)) from error
    return f".include {netlist}\n"


def instance(netlist):
    """The cell's instance, its nets in the order of the netlist's own .subckt line."""
    try:
        ports = subcircuit_ports(netlist, CELL)
    except CharacteriseError as error:
        raise WchbError(str(error)) from error
    named = [port.upper() for port in ports]
    unknown = [port for port in ports if port.upper() not in NODES]
    missing = [port for port in NODES if port not in named]
    if unknown or missing or len(set(named)) != len(named):
        raise WchbError(f"{netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(NODES)} in some order")
    return f"xcell {' '.join(NODES[port] for port in named)} {CELL}"


def chosen(values, rail):
    """B-source condition that the sender's count picks a token of this rail."""
    terms = [f"abs(v(sent)-{index})<0.5" for index, value in enumerate(values) if value == rail]
    return "(" + " || ".join(terms) + ")" if terms else "0"


def pulse(*edges):
    """PWL of a control that starts low and toggles at each edge time in ns."""
    points, level = ["0 0"], "0"
    for time in edges:
        following = "{supply}" if level == "0" else "0"
        points += [f"{time}n {level}", f"{time + EDGE_NS:.3f}n {following}"]
        level = following
    return f"pwl({' '.join(points)})"


def latch(name, enable, data):
    """A node that follows data while enable holds and keeps its value otherwise."""
    resistance, capacitance = LATCH
    # The leak gives the held node an operating point; over a run it moves a count by less than 0.03
    return [f"b{name} {name}_d 0 V = ({enable}) ? ({data}) : v({name})",
            f"r{name} {name}_d {name} {resistance}", f"c{name} {name} 0 {capacitance}",
            f"r{name}_leak {name} 0 {LEAK}"]


def filtered(name, expression, element):
    """A node driven to the supply while expression holds and to 0 otherwise, through an RC."""
    resistance, capacitance = element
    return [f"b{name} {name}_d 0 V = ({expression}) ? {{supply}} : 0",
            f"r{name} {name}_d {name} {resistance}", f"c{name} {name} 0 {capacitance}"]


def deck(netlist, where=TYPICAL):
    high = "{supply/2}"

    # Supply, controls, cell and loads
    quotas = STALLS + (len(VALUES),)
    points = [f"0 {quotas[0]}"]
    for (_, release), before, after in zip(RESETS_NS, quotas, quotas[1:]):
        points += [f"{release}n {before}", f"{release + EDGE_NS:.3f}n {after}"]
    edges = [edge for reset in RESETS_NS for edge in reset]
    lines = [f"{CELL} hand-overs at {where.name}",
             f".lib cornerMOSlv.lib mos_{where.process}",
             f".param supply={where.vdd}",
             f".temp {where.temp}",
             cell_text(netlist).rstrip(),
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP_NS}n {{supply}})",
             "vcell vdd vdd_cell 0",
             f"vreset reset_b 0 {pulse(RELEASE_NS, *edges)}",
             f"vgo go 0 {pulse(SEND_NS, edges[0], RESUME_NS)}",
             f"vquota quota 0 pwl({' '.join(points)})",
             instance(netlist)]
    lines += [f"cload_{node} {node} 0 {LOAD_FF}f" for node in ("r0", "r1", "lack_b")]

    # Sender
    lines += filtered("sender_sees", f"v(lack_b) > {high}", VIEW)
    # Its count of hand-overs moves only while it sees LACK_B low, when both of its rails are already headed
    # low, so a new value never lifts the other rail for an instant
    lines += latch("next", f"v(sender_sees) > {high}", "v(sent) + 1")
    lines += latch("sent", f"v(sender_sees) < {high}", "v(next)")
    for rail in (0, 1):
        lines += filtered(f"l{rail}", f"v(sender_sees) > {high} && v(go) > {high} && {chosen(VALUES, rail)}", EDGE)

    # Receiver, which stalls once it has taken its quota
    lines += filtered("receiver_sees", f"v(r0) > {high} || v(r1) > {high}", VIEW)
    lines += latch("count", f"v(rack_b) > {high}", "v(taken) + 1")
    lines += latch("taken", f"v(rack_b) < {high}", "v(count)")
    stalled = f"v(taken) > v(quota) - 0.5 && v(rack_b) > {high}"
    lines += filtered("rack_b", f"v(receiver_sees) < {high} || ({stalled})", EDGE)

    # Run and probe
    vectors = " ".join([f"v({probe})" for probe in PROBES] + [SUPPLY])
    lines += [f".tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p", ".control", "run", f"wrdata probes.txt {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(netlist, folder, where=TYPICAL):
    """Run the bench on a netlist of the cell and return its samples."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probes.txt").unlink(missing_ok=True)
    try:
        spice.run(deck(netlist, where), folder)
    except spice.SpiceError as error:
        raise WchbError(str(error)) from error
    return read_probes(folder / "probes.txt")


# Probe files

def read_probes(path, stop=STOP_NS * 1e-9):
    """Samples of a wrdata file of PROBES and SUPPLY that runs from 0 to stop; anything else fails."""
    name = Path(path).name

    # Name the supply current when it is the column missing
    if Path(path).is_file():
        first = next(iter(Path(path).read_text().splitlines()), "")
        if len(first.split()) == 2 * len(PROBES):
            raise WchbError(f"{name} line 1 holds the voltages but no supply current {SUPPLY}")

    try:
        rows = stfb.read_probes(path, len(PROBES) + 1)
    except stfb.StfbError as error:
        raise WchbError(str(error)) from error
    for number, row in enumerate(rows, 1):
        if not all(math.isfinite(value) for value in row):
            raise WchbError(f"{name} line {number} holds a value that is not a finite number")
        if number > 1 and row[0] <= rows[number - 2][0]:
            raise WchbError(f"{name} line {number}: time {row[0]:.6g} does not follow {rows[number - 2][0]:.6g}")
    if rows[0][0] != 0.0 or rows[-1][0] < stop - STEP_PS * 1e-12 / 2:
        raise WchbError(f"{name} runs from {rows[0][0] * 1e9:.4g} ns to {rows[-1][0] * 1e9:.4g} ns, "
                        f"not from 0 to {stop * 1e9:.4g} ns")
    return rows


# Judging

# Levels as shares of the supply: edges are timed at HALF, and a cleared buffer sits beyond LOW and HIGH
HALF = 0.5
LOW = 0.1
HIGH = 0.9

# LACK_B is one NOR2 from the rails. On the schematic at tt, with the bench's 5 fF, it answers in 55 ps
# (falling) and 80 ps (rising); 150 ps leaves room for the extracted wiring.
ACK_SETTLE = 150e-12
# The clear runs through the clear PMOS, the output inverter and the NOR: LACK_B reaches 90% of the supply
# 252 ps after RESET_B falls on the schematic at tt. 400 ps leaves room for the wiring, well inside the
# bench's 1 ns resets.
RESET_SETTLE = 400e-12

# The cell's supply while a reset holds a token out, with L and RACK_B high. RESET_B cuts each rail's N stack,
# so the clear PMOS meets only the keeper: at tt the extracted cell averages 0.2 uA and the schematic 0.4 uA,
# mostly the tail of L's edge charging the cut stack's inner nodes, over about 20 nA of leakage. With MN02 or
# MN12 tied on, the clear PMOS fights the three-high stack for 101 uA. 10 uA is a factor of ten under the
# fight, and a factor of six over the whole tail (1.7 uA) should L rise just as the reading starts.
SUPPLY_LIMIT = 10e-6
# Each reading averages at least 200 ps, forty steps, so that no single sample of an edge decides it
SUPPLY_SPAN = 200e-12

# Rails of the tokens the sender offers while RESET_B is low: it waits through the first reset, and offers
# the token after the lost one during each of the others
WAITING = tuple(VALUES[stall + number + 1] for number, stall in enumerate(STALLS) if number)

COLUMN = {probe: number for number, probe in enumerate(PROBES, 1)}
COLUMN[SUPPLY] = len(PROBES) + 1


def ns(time):
    return f"{time * 1e9:.3f} ns"


def ua(current):
    return f"{current * 1e6:.3g} uA"


def ps(time):
    return f"{time * 1e12:.1f} ps"


def crossings(rows, column, level, rises):
    return [time for time, rising in stfb.edges(rows, column, level) if rising == rises]


def level_at(rows, column, time):
    if not rows[0][0] <= time <= rows[-1][0]:
        raise WchbError(f"no sample at {ns(time)}")
    index = max(1, bisect.bisect_left(rows, time, key=lambda row: row[0]))
    before, after = rows[index - 1], rows[index]
    share = (time - before[0]) / (after[0] - before[0])
    return before[column] + share * (after[column] - before[column])


def spans(rows, column, level, start, above=True):
    """Spans after start in which a column is above level (or below it); an open span ends in None."""
    begin = start if (level_at(rows, column, start) > level) == above else None
    found = []
    for time, rises in stfb.edges(rows, column, level):
        if time <= start:
            continue
        if rises == above:
            begin = time
        elif begin is not None:
            found.append((begin, time))
            begin = None
    if begin is not None:
        found.append((begin, None))
    return found


def ending(span):
    return math.inf if span[1] is None else span[1]


def release_of(rows, vdd):
    """The first rise of RESET_B; the power-up before it is not judged."""
    rises = crossings(rows, COLUMN["reset_b"], HALF * vdd, True)
    if not rises:
        raise WchbError("RESET_B never rises, so the buffer never leaves reset")
    return rises[0]


# Hand-over events

def sends(rows, vdd, start):
    """Tokens the sender offers, (time, value), at each rise of L0 or L1 after start."""
    found, problems = [], []
    for rail in (0, 1):
        for time in crossings(rows, COLUMN[f"l{rail}"], HALF * vdd, True):
            if time <= start:
                continue
            if level_at(rows, COLUMN[f"l{1 - rail}"], time) > HALF * vdd:
                problems.append(f"the sender raises L{rail} at {ns(time)} while L{1 - rail} is high")
            found.append((time, rail))
    return sorted(found), problems


def takes(rows, vdd, start):
    """Tokens the receiver takes, (time, value), at each fall of RACK_B after start: the rail that is high."""
    found, problems = [], []
    for time in crossings(rows, COLUMN["rack_b"], HALF * vdd, False):
        if time <= start:
            continue
        high = [rail for rail in (0, 1) if level_at(rows, COLUMN[f"r{rail}"], time) > HALF * vdd]
        if len(high) != 1:
            problems.append(f"RACK_B falls at {ns(time)} with {len(high)} rails high")
        found.append((time, high[0] if len(high) == 1 else None))
    return found, problems


def pulses(rows, vdd, start):
    """Spans of each output rail above mid-rail, (begin, end, rail), in order."""
    return sorted((begin, end, rail) for rail in (0, 1)
                  for begin, end in spans(rows, COLUMN[f"r{rail}"], HALF * vdd, start))


def cuts(rows, vdd, start, taken):
    """Tokens cleared by reset, (time, value): a rail high as RESET_B falls that the receiver has not taken."""
    found = []
    for time in crossings(rows, COLUMN["reset_b"], HALF * vdd, False):
        if time <= start:
            continue
        for begin, end, rail in pulses(rows, vdd, start):
            if begin <= time <= ending((begin, end)) and not any(begin <= when <= time for when, _ in taken):
                found.append((time, rail))
    return found


# Checks

def rails(rows, vdd, start, taken, cut):
    """R0 and R1 are never high together, and each rail pulse is taken once or cleared by reset."""
    problems = []
    zero, one = (spans(rows, COLUMN[f"r{rail}"], HALF * vdd, start) for rail in (0, 1))
    for first in zero:
        for second in one:
            begin, end = max(first[0], second[0]), min(ending(first), ending(second))
            if begin < end:
                problems.append(f"R0 and R1 are both high from {ns(begin)}" +
                                (" to the end" if math.isinf(end) else f" to {ns(end)}"))
    for begin, end, rail in pulses(rows, vdd, start):
        count = sum(begin <= time <= ending((begin, end)) for time, _ in taken)
        cleared = any(begin <= time <= ending((begin, end)) and value == rail for time, value in cut)
        if count + cleared == 0:
            problems.append(f"R{rail} rises at {ns(begin)} and the receiver never takes it")
        elif count > 1:
            problems.append(f"the receiver takes R{rail} of {ns(begin)} {count} times")
    return problems


def acknowledge(rows, vdd, start):
    """Each edge of LACK_B within ACK_SETTLE of the rail edge it answers: low while a rail is high, high while
    both are low. Returns the worst (time, lag) and the problems."""
    stop = rows[-1][0]

    # Merge the pulses of both rails
    rails_high = []
    for begin, end, _ in pulses(rows, vdd, start):
        if rails_high and begin <= ending(rails_high[-1]):
            if ending(rails_high[-1]) < ending((begin, end)):
                rails_high[-1] = (rails_high[-1][0], end)
        else:
            rails_high.append((begin, end))

    # Pair each with a low span of LACK_B and time both edges; a span still open ends at the stop
    lows = spans(rows, COLUMN["lack_b"], HALF * vdd, start, above=False)
    if len(lows) != len(rails_high):
        return None, [f"LACK_B falls {len(lows)} times after {ns(start)}, for {len(rails_high)} rail pulses"]
    lags = []
    for rail, low in zip(rails_high, lows):
        lags.append((rail[0], low[0] - rail[0]))
        rail_end, low_end = min(ending(rail), stop), min(ending(low), stop)
        lags.append((rail_end, low_end - rail_end))
    if not lags:
        return None, []
    worst = max(lags, key=lambda item: abs(item[1]))
    if abs(worst[1]) <= ACK_SETTLE:
        return worst, []
    return worst, [f"LACK_B answers the rail edge at {ns(worst[0])} {ps(abs(worst[1]))} "
                   f"{'late' if worst[1] > 0 else 'early'}, beyond {ps(ACK_SETTLE)}"]


def settled(rows, column, level, below, begin, end):
    """When a column last crosses level into its side (below or above) within begin to end, or None."""
    points = [(begin, level_at(rows, column, begin))]
    points += [(row[0], row[column]) for row in rows if begin < row[0] < end]
    points.append((end, level_at(rows, column, end)))
    inside = [(value < level) == below and value != level for _, value in points]
    if not inside[-1]:
        return None
    if all(inside):
        return begin
    last = max(number for number, good in enumerate(inside) if not good)
    (time, value), (following, next_value) = points[last], points[last + 1]
    return time + (level - value) / (next_value - value) * (following - time)


def resets(rows, vdd, start):
    """R0 and R1 low and LACK_B high within RESET_SETTLE of each fall of RESET_B until its release, and the
    buffer still empty after each release until the sender offers a token. Returns the worst (time, name, settle)
    and the problems."""
    stop = rows[-1][0]
    falls = [time for time in crossings(rows, COLUMN["reset_b"], HALF * vdd, False) if time > start]
    rises = [time for time in crossings(rows, COLUMN["reset_b"], HALF * vdd, True) if time >= start]
    problems, settles = [], []
    for fall in falls:
        release = next((time for time in rises if time > fall), stop)
        for name, level, below in (("r0", LOW, True), ("r1", LOW, True), ("lack_b", HIGH, False)):
            time = settled(rows, COLUMN[name], level * vdd, below, fall, release)
            if time is None:
                problems.append(f"{name.upper()} is not {'below' if below else 'above'} {level * vdd:.3g} V "
                                f"by the end of the reset from {ns(fall)} to {ns(release)}")
            else:
                settles.append((fall, name.upper(), time - fall))
    worst = max(settles, key=lambda item: item[2]) if settles else None
    if worst and worst[2] > RESET_SETTLE:
        problems.append(f"{worst[1]} settles {ps(worst[2])} after RESET_B falls at {ns(worst[0])}, "
                        f"beyond {ps(RESET_SETTLE)}")

    # Check the buffer stays empty after each release until the sender offers a token, if it has not already
    offered = [time for rail in (0, 1) for time in crossings(rows, COLUMN[f"l{rail}"], HALF * vdd, True)]
    for release in rises:
        waiting = any(level_at(rows, COLUMN[f"l{rail}"], release) > HALF * vdd for rail in (0, 1))
        until = release if waiting else min([time for time in offered if time > release] + [stop])
        window = [release] + [row[0] for row in rows if release < row[0] < until] + [until]
        for name, limit, below in (("r0", LOW, True), ("r1", LOW, True), ("lack_b", HIGH, False)):
            wrong = [time for time in window
                     if (level_at(rows, COLUMN[name], time) < limit * vdd) != below]
            if wrong:
                problems.append(f"the buffer is not empty after the release at {ns(release)}: {name.upper()} "
                                f"is at {level_at(rows, COLUMN[name], wrong[0]):.3g} V at {ns(wrong[0])}")
    return worst, problems


def overlap(first, second):
    """Spans in both lists of spans, each (begin, end) with no open end."""
    found = []
    for begin, end in first:
        for other_begin, other_end in second:
            if max(begin, other_begin) < min(end, other_end):
                found.append((max(begin, other_begin), min(end, other_end)))
    return sorted(found)


def average(rows, column, begin, end):
    """Mean of a column from begin to end, by the trapezoid rule over the samples."""
    points = [(begin, level_at(rows, column, begin))]
    points += [(row[0], row[column]) for row in rows if begin < row[0] < end]
    points.append((end, level_at(rows, column, end)))
    area = sum((after[0] - before[0]) * (before[1] + after[1]) / 2 for before, after in zip(points, points[1:]))
    return area / (end - begin)


def supply(rows, vdd, start, waiting=WAITING):
    """The cell's mean supply current in each reset while a token waits: from RESET_SETTLE after RESET_B falls
    until it starts to rise, while L0 or L1 and RACK_B are high, for at least SUPPLY_SPAN. Each rail in waiting
    needs a reading. Returns the readings (fall, rail, begin, end, current), the greatest reading and the
    problems."""
    stop = rows[-1][0]
    falls = [time for time in crossings(rows, COLUMN["reset_b"], HALF * vdd, False) if time > start]
    rises = [time for time in crossings(rows, COLUMN["reset_b"], LOW * vdd, True) if time > start]
    readings, problems = [], []

    # Measure each span with a token waiting
    for fall in falls:
        begin, end = fall + RESET_SETTLE, next((time for time in rises if time > fall), stop)
        if end <= begin:
            continue
        held = [(max(low, begin), min(ending((low, high)), end))
                for low, high in spans(rows, COLUMN["rack_b"], HIGH * vdd, start)]
        for rail in (0, 1):
            offered = [(max(low, begin), min(ending((low, high)), end))
                       for low, high in spans(rows, COLUMN[f"l{rail}"], HIGH * vdd, start)]
            for low, high in overlap(offered, held):
                if high - low >= SUPPLY_SPAN:
                    readings.append((fall, rail, low, high, average(rows, COLUMN[SUPPLY], low, high)))

    # Check every waiting rail is measured and every reading is within the limit
    for rail in waiting:
        if not any(reading[1] == rail for reading in readings):
            problems.append(f"no reset holds L{rail} and RACK_B high for {ps(SUPPLY_SPAN)} after it settles, "
                            f"so the supply current against the rail {rail} stack is not measured")
    worst = max(readings, key=lambda reading: reading[4]) if readings else None
    if worst and worst[4] > SUPPLY_LIMIT:
        fall, rail, low, high, current = worst
        problems.append(f"the cell draws {ua(current)} from {ns(low)} to {ns(high)} in the reset from {ns(fall)}, "
                        f"with L{rail} and RACK_B high, beyond {ua(SUPPLY_LIMIT)}")
    return readings, worst, problems


def tokens(sent, taken, cut):
    """Walk the tokens in time order: each one sent is taken once, or cleared by reset before it is taken.
    Returns the values taken and the problems."""
    events = sorted([(time, "sent", value) for time, value in sent] + [(time, "taken", value) for time, value in taken]
                    + [(time, "cut", value) for time, value in cut])
    pending, values, problems = [], [], []
    for time, kind, value in events:
        if kind == "sent":
            for earlier, old in pending:
                problems.append(f"the {old} sent at {ns(earlier)} is lost: the sender offers the next token at "
                                f"{ns(time)} before the receiver took it")
            pending = [(time, value)]
        elif kind == "taken":
            values.append(value)
            if not pending:
                problems.append(f"the receiver takes a {value} at {ns(time)} with no token outstanding")
            elif pending[0][1] != value:
                problems.append(f"the receiver takes a {value} at {ns(time)} for the {pending[0][1]} sent at "
                                f"{ns(pending[0][0])}")
            pending = pending[1:]
        else:
            if not pending:
                problems.append(f"reset clears a {value} at {ns(time)} that was never sent")
            elif pending[0][1] != value:
                problems.append(f"reset clears a {value} at {ns(time)} for the {pending[0][1]} sent at "
                                f"{ns(pending[0][0])}")
            pending = pending[1:]
    for earlier, old in pending:
        problems.append(f"the {old} sent at {ns(earlier)} is never taken")
    return values, problems


def judge(rows, vdd, waiting=WAITING):
    """The values the receiver took, in order, and every problem of a run. A token on the rails as RESET_B falls
    that the receiver has not taken is lost: it is neither taken nor sent again. Each rail in waiting needs a
    reading of the supply current during a reset."""
    start = release_of(rows, vdd)
    sent, problems = sends(rows, vdd, start)
    taken, found = takes(rows, vdd, start)
    problems += found
    cut = cuts(rows, vdd, start, taken)
    problems += rails(rows, vdd, start, taken, cut)
    problems += acknowledge(rows, vdd, start)[1]
    problems += resets(rows, vdd, start)[1]
    problems += supply(rows, vdd, start, waiting)[2]
    values, found = tokens(sent, taken, cut)
    return values, problems + found
