# STFB hand-over and device ratios: limits, worst picks, bad output and second simulations

import json
import re
from pathlib import Path

import pytest

from wutrack import spice
from wutrack.benches import handover, stfb
from wutrack.benches.handover import HandoverError

CASES = Path(__file__).resolve().parent / "cases" / "handover"
# ngspice outputs of the device session and sweep, kept as they were printed or with a deliberate cut
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "handover"
VDD = 1.2
TRIP = 0.57
STOP = handover.STOP_NS * 1e-9
RELEASE = stfb.release_times(list(handover.PATTERN))[handover.UNDER_TEST] * 1e-9
STARTS = (2e-9, 6e-9, 10e-9, 14e-9)
EDGE = 10e-12
TYPICAL = stfb.corner("tt")


# Synthetic probe data

def sampled(columns, stop=STOP):
    """Rows of time and one value per column, each column piecewise linear through its breakpoints and
    sampled at every breakpoint of every column, so each crossing is exact."""
    times = sorted({0.0, stop} | {time for points in columns for time, _ in points if 0 <= time <= stop})
    rows = []
    for time in times:
        row = [time]
        for points in columns:
            points = sorted(points)
            if time <= points[0][0]:
                row.append(points[0][1])
            elif time >= points[-1][0]:
                row.append(points[-1][1])
            else:
                for (t0, v0), (t1, v1) in zip(points, points[1:]):
                    if t0 <= time <= t1:
                        row.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                        break
        rows.append(row)
    return rows


def ring(length=200e-12, rail=None, pulses=4, falls=True, other=None, fires=350e-12):
    """A, input rails 0 and 1, the sender's state nodes and the output rails of a stage that acknowledges
    a token on rail 1 at each start. rail gives the breakpoints of rail 1 around pulse 3 (times after
    its start); the other pulses empty the rail in 50 ps and refill it 100 ps after A falls."""
    acknowledge, input_rail = [(0.0, 0.0)], [(0.0, VDD)]
    for number, start in enumerate(STARTS[:pulses], 1):
        width = length if number == 3 else 200e-12
        acknowledge += [(start - EDGE, 0.0), (start + EDGE, VDD)]
        if falls or number != 3:
            acknowledge += [(start + width - EDGE, VDD), (start + width + EDGE, 0.0)]
        shape = rail if number == 3 and rail else \
            [(0.0, VDD), (50e-12, 0.0), (width + 100e-12, 0.0), (width + 200e-12, VDD)]
        input_rail += [(start + offset, level) for offset, level in shape]
    # The sender's state node of rail 1 falls, turning its driver on, fires after each start
    state = [(0.0, VDD)]
    if fires is not None:
        for start in STARTS[:pulses]:
            state += [(start + fires - EDGE, VDD), (start + fires + EDGE, 0.0), (start + fires + 60e-12, VDD)]
    flat = [(0.0, 0.0)]
    return sampled([acknowledge, other or flat, input_rail, [(0.0, VDD)], state, flat, flat])


def measured(rows):
    return handover.figures_of(handover.handover(rows, VDD, RELEASE, STOP))


def write_probes(path, rows):
    """Rows in ngspice's wrdata layout: each vector with its own time column."""
    lines = [" ".join(f"{row[0]: .8e} {value: .8e}" for value in row[1:]) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Bench

def test_ring_plan_keeps_the_next_token_on_the_same_rail():
    pattern = handover.PATTERN
    print(f"pattern {pattern}, stage under test x{handover.UNDER_TEST}")
    assert sum(value is not None for value in pattern) == 8 and pattern[handover.UNDER_TEST] is None
    assert handover.SENDER == handover.UNDER_TEST - 1 and pattern[handover.SENDER] is not None

    # Hand-over k of the stage takes the token that sat k stages upstream
    carried = [pattern[(handover.SENDER - step) % len(pattern)] for step in range(handover.PULSE + 1)]
    assert None not in carried and carried[handover.PULSE - 1] == carried[handover.PULSE]


def test_loads_leave_one_greatest_to_least_step_at_the_stage_under_test():
    for into, out in handover.PAIRINGS:
        loads = handover.loads_of(into, out)
        steps = [index for index in range(len(loads))
                 if loads[index - 1] == stfb.WIRE_FF["greatest"] and loads[index] == stfb.WIRE_FF["least"]]
        print(into, out, loads, steps)
        assert loads[handover.SENDER] == stfb.WIRE_FF[into] and loads[handover.UNDER_TEST] == stfb.WIRE_FF[out]
        expected = {("greatest", "least"): [handover.UNDER_TEST], ("least", "greatest"): [handover.UNDER_TEST + 1]}
        assert steps == expected.get((into, out), [])


# Device sizes

def test_roles_are_found_by_their_connections(root):
    # Each role as a pattern of drain, gate, source and bulk on the CDL's own lines
    patterns = {"driver": "R{r} S{r} VDD VDD sg13_lv_pmos", "keeper_n": "R{r} RN{r} VSS VSS sg13_lv_nmos",
                "keeper_p": "R{r} RN{r} VDD VDD sg13_lv_pmos", "sense_p": "RN{r} R{r} VDD VDD sg13_lv_pmos",
                "sense_n": "RN{r} R{r} VSS VSS sg13_lv_nmos", "pulldown": "L{r} A VSS VSS sg13_lv_nmos",
                "staticizer": "S{r} SN{r} VDD VDD sg13_lv_pmos"}
    for cell in ("wu_stfb_buf", "wu_stfb_init"):
        path = root / "cells" / cell / f"{cell}.cdl"
        text = path.read_text()
        devices = handover.devices(path, cell)
        for rail in (0, 1):
            found = {role: sorted(device.name for device in group)
                     for role, group in handover.roles(devices, rail).items()}
            print(cell, rail, found)
            for role, pattern in patterns.items():
                expected = sorted(re.findall(rf"(?m)^(M\w+) {pattern.format(r=rail)} ", text))
                assert expected and found[role] == expected, role
            assert found["stack"] == [f"MN{rail}0", f"MN{rail}1", f"MN{rail}2"]


def test_sizes_are_read_from_the_schematic(root, tmp_path):
    text = (root / "cells/wu_stfb_buf/wu_stfb_buf.cdl").read_text()
    widths = dict(re.findall(r"(?m)^(MN07|MP07) .* w=([\d.]+)u", text))
    groups = handover.roles(handover.devices(root / "cells/wu_stfb_buf/wu_stfb_buf.cdl", "wu_stfb_buf"), 0)
    assert groups["pulldown"][0].width == float(widths["MN07"]) and groups["keeper_p"][0].width == float(widths["MP07"])

    # A wider pull-down in the schematic is what the deck gets
    path = tmp_path / "wu_stfb_buf.cdl"
    path.write_text(re.sub(r"(?m)^(MN07 .*) w=[\d.]+u", r"\1 w=1.5u", text))
    groups = handover.roles(handover.devices(path, "wu_stfb_buf"), 0)
    deck, _, _ = handover.devices_deck([("wu_stfb_buf", 0, "pulldown", groups["pulldown"])], TYPICAL)
    print([line for line in deck.splitlines() if "mn07" in line])
    assert groups["pulldown"][0].width == 1.5 and re.search(r"(?m)^x\S+_mn07 .* w=1\.5u", deck)


@pytest.mark.parametrize("text, value", [("0.9u", 0.9), ("900n", 0.9), ("9e-7", 0.9), ("1.12U", 1.12)])
def test_sizes_with_units(text, value):
    assert handover.micrometres(text) == pytest.approx(value)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^MN06 .*\n", "", text), "no keeper n"),
    (lambda text: re.sub(r"(?m)^MN07 .*\n", "", text), "no pulldown"),
    (lambda text: re.sub(r"(?m)^MN01 (\S+) B ", r"MN01 \1 RST ", text), "gated by"),
    (lambda text: text.replace("w=0.15u l=0.4u", "l=0.4u", 1), "no w or l"),
    (lambda text: text.replace("w=0.9u", "w=0.9x", 1), "not a number"),
    (lambda text: text.replace(".ENDS", ""), "no .ends"),
    (lambda text: "", "no subcircuit"),
])
def test_broken_schematic_fails(root, tmp_path, edit, message):
    path = tmp_path / "wu_stfb_buf.cdl"
    path.write_text(edit((root / "cells/wu_stfb_buf/wu_stfb_buf.cdl").read_text()))
    with pytest.raises(HandoverError, match=message):
        handover.roles(handover.devices(path, "wu_stfb_buf"), 0)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(HandoverError, match="no schematic"):
        handover.devices(tmp_path / "nothing.cdl", "wu_stfb_buf")


# Hand-over limits

def test_synthetic_hand_over_is_measured_exactly():
    found = measured(ring())
    print(found)
    assert found["rail"] == 1 and found["rise"] == pytest.approx(STARTS[2])
    assert found["pulse"] == pytest.approx(200e-12) and found["least"] == pytest.approx(0.0)
    assert found["gap"] == pytest.approx(100e-12 + 0.1 * 100e-12)
    assert found["round"] == pytest.approx(STARTS[2] - STARTS[1])
    assert found["sender_gap"] == pytest.approx(350e-12 - 200e-12, abs=1e-15)


# The rail falls at 3 mV/ps from A rising and the keeper finishes the job, so the pulse that just
# reaches a tenth of the supply below the trip point is (VDD - TRIP + 0.1 VDD) / 3 mV/ps long
NEEDED = (VDD - TRIP + handover.RAIL_MARGIN * VDD) / (VDD / 400e-12)


@pytest.mark.parametrize("length, result", [(NEEDED - 1e-12, "missed"), (NEEDED + 1e-12, "met")])
def test_pulse_must_pull_the_rail_below_the_trip_point(length, result):
    shape = [(0.0, VDD), (400e-12, 0.0), (600e-12, 0.0), (700e-12, VDD)]
    found = measured(ring(length=length, rail=shape))
    reasons = handover.judge_handover(found, TRIP, VDD)
    print(f"{length * 1e12:.2f} ps", found["least"], reasons)
    assert found["pulse"] == pytest.approx(length, abs=1e-15)
    assert found["least"] == pytest.approx(VDD - VDD / 400e-12 * length, abs=1e-9)
    assert ("missed" if reasons else "met") == result


@pytest.mark.parametrize("length, result", [(301e-12, "missed"), (300e-12, "missed"), (299e-12, "met")])
def test_pulse_must_end_before_the_sender_fires_again(length, result):
    # The sender's state node falls through mid-rail 300 ps after A rises
    shape = [(0.0, VDD), (50e-12, 0.0), (290e-12, 0.0), (390e-12, VDD)]
    found = measured(ring(length=length, rail=shape, fires=300e-12))
    reasons = handover.judge_handover(found, TRIP, VDD)
    print(f"{length * 1e12:.0f} ps", found["sender_gap"], reasons)
    assert found["sender_gap"] == pytest.approx(300e-12 - length, abs=1e-15)
    assert ("missed" if reasons else "met") == result


def test_a_sender_that_never_fires_again_misses():
    found = measured(ring(fires=None))
    reasons = handover.judge_handover(found, TRIP, VDD)
    print(reasons)
    assert found["sender_gap"] is None
    assert len(reasons) == 1 and "does not fire" in reasons[0]


def test_a_rail_that_never_empties_has_no_gap_and_no_miss():
    # The keeper finishes pulling a rail that is well below the trip point, so the 10% gap is reported only
    shape = [(0.0, VDD), (200e-12, 0.3), (300e-12, 0.25), (400e-12, VDD)]
    found = measured(ring(rail=shape))
    reasons = handover.judge_handover(found, TRIP, VDD)
    print(found, reasons)
    assert found["gap"] is None and found["floor"] == pytest.approx(0.25)
    assert reasons == []


def test_a_pulse_that_never_comes_fails():
    with pytest.raises(HandoverError, match="A rises 0 times"):
        handover.handover(ring(pulses=0), VDD, RELEASE, STOP)
    with pytest.raises(HandoverError, match="A rises 2 times"):
        handover.handover(ring(pulses=2), VDD, RELEASE, STOP)


def test_a_pulse_that_never_ends_fails():
    with pytest.raises(HandoverError, match="does not fall"):
        handover.handover(ring(pulses=3, falls=False), VDD, RELEASE, STOP)


def test_both_input_rails_high_fails():
    with pytest.raises(HandoverError, match="2 input rails are high"):
        handover.handover(ring(other=[(0.0, VDD)]), VDD, RELEASE, STOP)


def test_pulses_before_release_do_not_count():
    early = handover.handover(ring(), VDD, STARTS[0] + 1e-9, STOP)
    print(early)
    assert early.rise == pytest.approx(STARTS[3])


# Probe files

def test_probe_file_is_the_synthetic_ring(tmp_path):
    write_probes(tmp_path / "ring.txt", ring())
    assert (tmp_path / "ring.txt").read_text() == (CASES / "ring.txt").read_text()


def test_probe_file_is_measured():
    found = handover.collect_handover(CASES / "ring.txt", TYPICAL)
    print(found)
    assert found["rise"] == pytest.approx(STARTS[2]) and found["gap"] == pytest.approx(110e-12)


@pytest.mark.parametrize("name, error, message", [
    ("ring_cut.txt", stfb.StfbError, "columns"),
    ("ring_short.txt", HandoverError, f"the run ends at 6.400 ns, not {handover.STOP_NS:.3f} ns"),
    ("ring_garbled.txt", HandoverError, "not a finite number"),
    ("nothing.txt", stfb.StfbError, "wrote no"),
])
def test_bad_probe_file_fails(name, error, message):
    with pytest.raises(error, match=message):
        handover.collect_handover(CASES / name, TYPICAL)


# Fights and worst picks

def device_figures(value, where="wu_stfb_buf rail 0"):
    ratios = {fight: {"wu_stfb_buf rail 0": 5.0, "wu_stfb_buf rail 1": 5.0} for fight in ("drive", "sender",
                                                                                            "staticizer")}
    ratios["receiver"] = {"wu_stfb_buf to wu_stfb_buf rail 0": 5.0}
    ratios["sender"][where] = value
    return {"currents": {}, "ratios": ratios, "trip": {"wu_stfb_init rail 0": TRIP, "wu_stfb_init rail 1": TRIP}}


def figures_of(pairings, devices):
    return {"tt": {"devices": devices, "pairings": pairings}}


def good_pairings():
    base = measured(ring())
    return {handover.label(*pairing): dict(base) for pairing in handover.PAIRINGS}


@pytest.mark.parametrize("value, missed", [(1.99, True), (2.0, False)])
def test_fight_limit(value, missed):
    _, _, misses = handover.judge(figures_of(good_pairings(), device_figures(value)), ["tt"])
    print(value, misses)
    assert bool(misses) == missed
    assert handover.judge_fight(value) == (not missed)


def test_least_fight_either_order():
    for where in ("wu_stfb_buf rail 0", "wu_stfb_buf rail 1"):
        _, worst, _ = handover.judge(figures_of(good_pairings(), device_figures(3.0, where)), ["tt"])
        print(worst["tt"]["sender"])
        assert worst["tt"]["sender"] == (where, 3.0)


def test_worst_pairing_either_order():
    for first, second in (("least in, least out", "greatest in, greatest out"),
                          ("greatest in, greatest out", "least in, least out")):
        pairings = good_pairings()
        pairings[first].update(least=0.2, sender_gap=50e-12)
        pairings[second].update(least=0.1, sender_gap=20e-12)
        _, worst, _ = handover.judge(figures_of(pairings, device_figures(5.0)), ["tt"])
        print(worst["tt"]["margin"], worst["tt"]["gap"])
        assert worst["tt"]["margin"] == (first, pytest.approx(TRIP - 0.2))
        assert worst["tt"]["gap"] == (second, pytest.approx(20e-12))


def test_sender_that_never_fires_is_the_worst():
    pairings = good_pairings()
    pairings["greatest in, least out"].update(sender_gap=None)
    rows, worst, misses = handover.judge(figures_of(pairings, device_figures(5.0)), ["tt"])
    print(worst["tt"]["gap"], misses)
    assert worst["tt"]["gap"] == ("greatest in, least out", None) and len(misses) == 1


def test_least_and_greatest_either_order():
    assert handover.least({"a": 2.5, "b": 2.4}) == ("b", 2.4)
    assert handover.least({"b": 2.4, "a": 2.5}) == ("b", 2.4)
    assert handover.greatest({"a": 1.1, "b": 1.3}) == ("b", 1.3)
    assert handover.greatest({"b": 1.3, "a": 1.1}) == ("b", 1.3)
    with pytest.raises(stfb.StfbError):
        handover.least({})


def test_failed_runs_are_errors_not_passes():
    pairings = good_pairings()
    pairings["least in, least out"] = "A rises 2 times after release"
    del pairings["greatest in, greatest out"]
    rows, _, misses = handover.judge(figures_of(pairings, device_figures(5.0)), ["tt"])
    print(misses)
    assert [row["result"] for row in rows] == ["error", "met", "met", "error"]

    # No device session means no trip point and no fights
    rows, worst, misses = handover.judge(figures_of(good_pairings(), "ngspice exited with 1"), ["tt"])
    print(misses)
    assert all(row["result"] == "error" for row in rows) and "sender" not in worst["tt"]
    assert misses[-1] == "tt: device session: ngspice exited with 1"


def test_document_is_the_same_for_the_same_figures():
    figures = figures_of(good_pairings(), device_figures(5.0))
    rows, worst, misses = handover.judge(figures, ["tt"])
    sizes = handover.sizes_of(stfb.STAGES)
    first = handover.document(figures, rows, worst, misses, ["tt"], sizes)
    assert first == handover.document(json.loads(json.dumps(figures)), rows, worst, misses, ["tt"], sizes)
    assert "/tmp" not in first and "/work" not in first and "| tt | 2 | 2 | 200.0 |" in first


# Device session output

def held_and_sweeps():
    _, held, sweeps = handover.devices_deck(handover.elements(stfb.STAGES), TYPICAL)
    return held, sweeps


def test_device_output_is_read():
    held, sweeps = held_and_sweeps()
    found = handover.collect_devices((FIXTURES / "devices.out").read_text(), FIXTURES / "trip.txt", held, sweeps,
                                     TYPICAL, list(stfb.STAGES))
    print(found["ratios"]["receiver"], found["trip"])
    assert found["ratios"]["receiver"]["wu_stfb_buf to wu_stfb_buf rail 0"] == pytest.approx(0.000201497 / 1.227e-05)
    assert found["trip"]["wu_stfb_init rail 1"] == pytest.approx(0.572, abs=0.002)


@pytest.mark.parametrize("output, sweep, error, message", [
    ("devices_garbled.out", "trip.txt", spice.SpiceError, "no value for c_c0r1_keeper_p"),
    ("devices_truncated.out", "trip.txt", spice.SpiceError, "no value for"),
    ("devices.out", "trip_cut.txt", HandoverError, "not 0 to 1.2 V"),
    ("devices.out", "nothing.txt", stfb.StfbError, "wrote no"),
])
def test_bad_device_output_fails(output, sweep, error, message):
    held, sweeps = held_and_sweeps()
    with pytest.raises(error, match=message):
        handover.collect_devices((FIXTURES / output).read_text(), FIXTURES / sweep, held, sweeps, TYPICAL,
                                 list(stfb.STAGES))


def test_current_the_wrong_way_fails():
    held, sweeps = held_and_sweeps()
    text = (FIXTURES / "devices.out").read_text().replace("c_c1r0_stack = -0.000120201", "c_c1r0_stack = 0.000120201")
    with pytest.raises(HandoverError, match="wu_stfb_init rail 0 stack carries .* the wrong way"):
        handover.currents(text, held)


def test_inverter_that_does_not_invert_fails():
    rows = [[0.0, 1e-3], [0.6, 0.6 + 1e-3], [1.2, 1.2 + 1e-3]]
    with pytest.raises(HandoverError, match="crosses its input 0 times"):
        handover.trip_point(rows, 1, 1.2)
    rows = [[0.0, -0.1], [0.6, 0.7], [1.2, 1.3]]
    with pytest.raises(HandoverError, match="rises with its input"):
        handover.trip_point(rows, 1, 1.2)


# Second simulations

def device_line(root, cell, name):
    match = re.search(rf"(?m)^{name} \S+ \S+ \S+ \S+ (sg13_lv_[np]mos .*)$",
                      (root / "cells" / cell / f"{cell}.cdl").read_text())
    assert match, f"{cell} has no {name}"
    return match.group(1)


def self_biased_trip(root, folder, where, rail):
    """Switching threshold of the sender's sense inverter of one rail, input tied to output."""
    deck = "\n".join([
        "self-biased sense inverter",
        f".lib cornerMOSlv.lib mos_{where.process}",
        f".temp {where.temp}",
        f"vdd vdd 0 {where.vdd}",
        f"xp n n vdd vdd {device_line(root, 'wu_stfb_init', f'MP{rail}6')}",
        f"xn n n 0 0 {device_line(root, 'wu_stfb_init', f'MN{rail}5')}",
        ".control", "op", "let vm = v(n)", 'echo "vm = $&vm"', ".endc", ".end", ""])
    return spice.measurements(spice.run(deck, folder), ["vm"])["vm"]


@pytest.mark.parametrize("name", ["tt", "fs_1p08V_125C"])
def test_trip_point_matches_a_self_biased_inverter(root, tmp_path, name):
    # An inverter with its input tied to its output settles exactly at its switching threshold
    where = stfb.corner(name)
    found = handover.measure_devices(where, tmp_path / "devices")
    threshold = self_biased_trip(root, tmp_path / "self", where, 1)
    print(name, found["trip"]["wu_stfb_init rail 1"], threshold)
    assert found["trip"]["wu_stfb_init rail 1"] == pytest.approx(threshold, abs=2e-3)


def test_receiver_fight_matches_a_shared_node(root, tmp_path):
    # Both devices on one node held at mid-rail: the source carries the pull-down less the keeper
    found = handover.measure_devices(TYPICAL, tmp_path / "devices")
    deck = "\n".join([
        "pull-down against keeper",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        "vdd vdd 0 1.2",
        "vboth both 0 0.6",
        f"xpull both vdd 0 0 {device_line(root, 'wu_stfb_buf', 'MN07')}",
        f"xkeep both 0 vdd vdd {device_line(root, 'wu_stfb_init', 'MP07')}",
        "valone alone 0 0.6",
        f"xkeep2 alone 0 vdd vdd {device_line(root, 'wu_stfb_init', 'MP07')}",
        ".control", "op", "let net = -i(vboth)", "let keeper = i(valone)",
        'echo "net = $&net"', 'echo "keeper = $&keeper"', ".endc", ".end", ""])
    values = spice.measurements(spice.run(deck, tmp_path / "shared"), ["net", "keeper"])
    ratio = (values["net"] + values["keeper"]) / values["keeper"]
    print(found["ratios"]["receiver"]["wu_stfb_init to wu_stfb_buf rail 0"], ratio)
    assert ratio > 2
    assert found["ratios"]["receiver"]["wu_stfb_init to wu_stfb_buf rail 0"] == pytest.approx(ratio, rel=0.005)


# Hand-over against a ring read by hand

def passes(times, values, level):
    """(time, rising) of every pass of a waveform through level, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        low, high = sorted((values[index - 1], values[index]))
        if low < level <= high and values[index] != values[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]),
                          values[index] > values[index - 1]))
    return found


def by_hand(path, nodes, vdd, release, trip):
    """Pulse, keeper margin and sender gap of hand-over 3 from a wrdata file of the named nodes."""
    lines = [[float(word) for word in line.split()] for line in path.read_text().splitlines()]
    times = [words[0] for words in lines]
    wave = {node: [words[2 * place + 1] for words in lines] for place, node in enumerate(nodes)}
    half = vdd / 2

    # Third rise of the acknowledge after release and its fall
    acknowledge = [(time, rising) for time, rising in passes(times, wave["x4.a"], half) if time > release]
    start = [time for time, rising in acknowledge if rising][2]
    end = next(time for time, rising in acknowledge if not rising and time > start)

    # Token rail: the input rail that is high when the acknowledge rises
    before = max(index for index, time in enumerate(times) if time <= start)
    rail = next(rail for rail in (0, 1) if wave[f"r{rail}_3"][before] > half)

    # Least rail: the samples while the acknowledge is high and the level as it falls. Keep the last level,
    # because the rail may still be falling as the acknowledge drops
    samples = wave[f"r{rail}_3"]
    after = min(index for index, time in enumerate(times) if time >= end)
    falling = samples[after - 1] + (samples[after] - samples[after - 1]) * (end - times[after - 1]) / (
        times[after] - times[after - 1])
    least = min([value for time, value in zip(times, samples) if start <= time <= end] + [falling])

    # Sender's state node of that rail falling through mid-rail
    fires = next(time for time, rising in passes(times, wave[f"x3.s{rail}"], half) if not rising and time > start)
    print(f"by hand: rail {rail} falls to {least:.4f} V, trip point {trip[rail]:.4f} V")
    return {"rail": rail, "pulse": end - start, "margin": trip[rail] - least, "sender_gap": fires - end}


def bench_figures(module, tmp_path, devices, label):
    """Pulse, keeper margin and sender gap of one pairing as the bench's judge reports them."""
    figure = module.measure_handover(TYPICAL, "greatest", "least", tmp_path / label)
    rows, _, _ = module.judge({"tt": {"devices": devices, "pairings": {"greatest in, least out": figure}}}, ["tt"])
    row = next(row for row in rows if row["pairing"] == "greatest in, least out")
    found = {"rail": row["rail"], "pulse": row["pulse"], "margin": row["margin"], "sender_gap": row["sender_gap"]}
    print(f"{label}: {found}, least rail {row['least']:.4f} V, trip point {row['trip']:.4f} V")
    return found


def test_hand_over_matches_a_ring_read_by_hand(root, tmp_path, planted):
    swapped = planted("handover_swapped_probes.patch", "wutrack/benches/handover.py", "handover_swapped_probes")
    devices = handover.measure_devices(TYPICAL, tmp_path / "devices")
    bench = bench_figures(handover, tmp_path, devices, "bench")
    wrong = bench_figures(swapped, tmp_path, devices, "swapped probes")

    # Same ring with the loads written out, run only past the sender's next firing
    loads = [20.0, 20.0, 20.0, 20.0, 2.0, 20.0, 20.0, 20.0, 20.0]
    nodes = ("r1_3", "x3.s0", "x4.a", "r0_3", "x3.s1")
    deck = stfb.ring_deck(list(handover.PATTERN), TYPICAL, 9.5, 10, loads=loads, probes=nodes)
    spice.run(deck, tmp_path / "by_hand")
    trip = {rail: self_biased_trip(root, tmp_path / f"trip{rail}", TYPICAL, rail) for rail in (0, 1)}
    hand = by_hand(tmp_path / "by_hand/probes.txt", nodes, VDD, stfb.RELEASE_NS * 1e-9, trip)
    print(f"by hand: {hand}")

    # Compare within a picosecond and a few millivolts
    assert hand["rail"] == bench["rail"] == handover.PATTERN[1]
    assert bench["pulse"] == pytest.approx(hand["pulse"], abs=1e-12)
    assert bench["margin"] == pytest.approx(hand["margin"], abs=3e-3)
    assert bench["sender_gap"] == pytest.approx(hand["sender_gap"], abs=1e-12)
    assert 50e-12 < hand["pulse"] and 0.2 < hand["margin"] and 20e-12 < hand["sender_gap"]

    # Check the swapped probes time the sender on the wrong state node
    assert wrong["sender_gap"] is None or abs(wrong["sender_gap"] - hand["sender_gap"]) > 20e-12
