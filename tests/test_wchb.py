# WCHB buffer: hand-overs and reset on the extracted cell, and the judging on hand-written waveforms

import re
import time
from pathlib import Path

import pytest

from wutrack.benches import wchb
from wutrack.benches.wchb import WchbError

CASES = Path(__file__).resolve().parent / "cases" / "wchb"
VDD = 1.2
RAMP = 20e-12
# Supply current of the hand-written waveforms outside the spans a test sets
LEAKAGE = 20e-9
STALLS = wchb.STALLS
# The receiver's quota leaves one token on the rails at each reset: the eleventh, fourteenth and sixteenth
LOST = [stall + number for number, stall in enumerate(STALLS)]
TAKEN = [value for index, value in enumerate(wchb.VALUES) if index not in LOST]


# Hand-written waveforms

def described(name):
    """A case file as {probe: (level at 0, crossing times)} and its stop time, in seconds."""
    probes, stop = {}, None
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "stop":
            stop = float(words[1]) * 1e-12
        else:
            probes[words[0]] = (int(words[1]), [float(word) * 1e-12 for word in words[2:]])
    assert sorted(probes) == sorted(wchb.PROBES) and stop
    return probes, stop


def sampled(probes, stop, supply=()):
    """Rows of time and each probe, which toggles at each crossing time on a straight ramp of RAMP centred on it,
    then the supply current: LEAKAGE, or the current of each (begin ps, end ps, amps) in supply. Every ramp and
    span end is a sample, so each crossing is exact."""
    times = {0.0, stop}
    for _, crossings in probes.values():
        times |= {crossing + side * RAMP / 2 for crossing in crossings for side in (-1, 1)}
    times |= {edge * 1e-12 for begin, end, _ in supply for edge in (begin, end)}
    rows = []
    for now in sorted(times):
        row = [now]
        for probe in wchb.PROBES:
            level, crossings = probes[probe]
            for crossing in crossings:
                if now >= crossing + RAMP / 2:
                    level = 1 - level
                elif now > crossing - RAMP / 2:
                    share = (now - crossing + RAMP / 2) / RAMP
                    level = level + (1 - 2 * level) * share
                    break
                else:
                    break
            row.append(level * VDD)
        spans = [amps for begin, end, amps in supply if begin * 1e-12 <= now <= end * 1e-12]
        row.append(spans[0] if spans else LEAKAGE)
        rows.append(row)
    return rows


def moved(probes, probe, old, new):
    """The probes with one crossing of a probe moved from old to new ps."""
    level, crossings = probes[probe]
    assert old * 1e-12 in crossings
    changed = dict(probes)
    changed[probe] = (level, sorted(new * 1e-12 if crossing == old * 1e-12 else crossing for crossing in crossings))
    return changed


def judged(probes, stop, supply=(), waiting=()):
    taken, problems = wchb.judge(sampled(probes, stop, supply), VDD, waiting)
    print(f"taken {taken}, problems {problems}")
    return taken, problems


def write_probes(path, rows):
    """Rows in ngspice's wrdata layout: each vector with its own time column."""
    path.write_text("".join(" ".join(f"{row[0]: .8e} {value: .8e}" for value in row[1:]) + "\n" for row in rows))


# Bench runs

def report_supply(rows):
    """Print the supply readings of a run and return them with the greatest."""
    readings, worst, _ = wchb.supply(rows, VDD, wchb.release_of(rows, VDD))
    for fall, rail, begin, end, current in readings:
        print(f"supply in the reset from {wchb.ns(fall)}, L{rail} and RACK_B high from {wchb.ns(begin)} to "
              f"{wchb.ns(end)}: {wchb.ua(current)}, limit {wchb.ua(wchb.SUPPLY_LIMIT)}")
    return readings, worst


def planted(root, tmp_path, device):
    """A copy of the schematic with the gate of one RESET_B series device tied to VDD."""
    text = (root / "cells" / wchb.CELL / f"{wchb.CELL}.cdl").read_text()
    tied, count = re.subn(rf"(?m)^({device} \S+) RESET_B ", r"\1 VDD ", text)
    assert count == 1
    path = tmp_path / f"{wchb.CELL}.cdl"
    path.write_text(f"* Deliberate test bug: {device} tied on, so the clear fights the three-high stack\n{tied}")
    return path


def check_run(netlist, tmp_path):
    stalls = ", ".join(str(stall) for stall in STALLS)
    resets = ", ".join(f"{fall} to {rise} ns" for fall, rise in wchb.RESETS_NS)
    print(f"{netlist.name} at tt: {len(wchb.VALUES)} tokens, the receiver stalls after {stalls}, resets {resets}")
    began = time.monotonic()
    rows = wchb.run(netlist, tmp_path / "tt")
    print(f"ngspice took {time.monotonic() - began:.1f} s for {len(rows)} samples")

    # Judge the run
    values, problems = wchb.judge(rows, VDD)
    for problem in problems:
        print(f"problem: {problem}")
    assert problems == []

    # Report the events and the slowest answers
    start = wchb.release_of(rows, VDD)
    sent, _ = wchb.sends(rows, VDD, start)
    cut = wchb.cuts(rows, VDD, start, wchb.takes(rows, VDD, start)[0])
    lag, _ = wchb.acknowledge(rows, VDD, start)
    settle, _ = wchb.resets(rows, VDD, start)
    print(f"sent {[value for _, value in sent]}")
    print(f"taken {values}, cleared by reset {[(wchb.ns(when), value) for when, value in cut]}")
    print(f"slowest LACK_B answer {wchb.ps(lag[1])} at {wchb.ns(lag[0])}, limit {wchb.ps(wchb.ACK_SETTLE)}")
    print(f"slowest clear {settle[1]} {wchb.ps(settle[2])} at {wchb.ns(settle[0])}, "
          f"limit {wchb.ps(wchb.RESET_SETTLE)}")
    readings, _ = report_supply(rows)

    # Check that the sender offers a 0 during the second reset and a 1 during the third, so each clear holds
    # against its stack, and that the supply is read in both
    assert wchb.WAITING == (0, 1)
    for (fall, rise), rail in zip(wchb.RESETS_NS[1:], wchb.WAITING):
        assert [value for when, value in sent if fall * 1e-9 < when < rise * 1e-9] == [rail]
        assert [reading[1] for reading in readings if fall * 1e-9 < reading[0] < rise * 1e-9] == [rail]

    # Check the tokens: the one on the rails at each reset is lost, every other one is taken once, in order
    assert [value for _, value in sent] == list(wchb.VALUES)
    assert [value for _, value in cut] == [wchb.VALUES[index] for index in LOST]
    assert [when for when, _ in cut] == pytest.approx([fall * 1e-9 for fall, _ in wchb.RESETS_NS], abs=0.05e-9)
    assert values == TAKEN


def test_extracted_buffer_hands_over_and_clears_mid_hand_over(root, tmp_path):
    netlist = root / "build/extracted" / f"{wchb.CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    check_run(netlist, tmp_path)


def test_schematic_buffer_hands_over_and_clears_mid_hand_over(root, tmp_path):
    check_run(root / "cells" / wchb.CELL / f"{wchb.CELL}.cdl", tmp_path)


@pytest.mark.parametrize("device, rail", [("MN02", 0), ("MN12", 1)])
def test_reset_device_tied_on_draws_beyond_the_supply_limit(root, tmp_path, device, rail):
    netlist = planted(root, tmp_path, device)
    print(f"{device} tied on at tt")
    began = time.monotonic()
    rows = wchb.run(netlist, tmp_path / "tt")
    print(f"ngspice took {time.monotonic() - began:.1f} s for {len(rows)} samples")
    readings, worst = report_supply(rows)
    values, problems = wchb.judge(rows, VDD)
    for problem in problems:
        print(f"problem: {problem}")

    # Check the rails still clear, so that only the supply shows the fight
    assert values == TAKEN
    assert worst[1] == rail and worst[4] > wchb.SUPPLY_LIMIT
    assert [reading[4] < wchb.SUPPLY_LIMIT for reading in readings] == [rail == 1, rail == 0]
    assert len(problems) == 1 and f"with L{rail} and RACK_B high, beyond 10 uA" in problems[0]


# Bench

def test_ports_are_taken_from_the_subcircuit_line(root, tmp_path):
    text = (root / "cells" / wchb.CELL / f"{wchb.CELL}.cdl").read_text()
    shuffled = tmp_path / f"{wchb.CELL}.cdl"
    shuffled.write_text(re.sub(r"(?m)^\.SUBCKT .*$", f".SUBCKT {wchb.CELL} VSS RESET_B R1 L1 LACK_B R0 VDD L0 RACK_B",
                               text))
    line = [line for line in wchb.deck(shuffled).splitlines() if line.startswith("xcell")]
    print(line)
    assert line == [f"xcell 0 reset_b r1 l1 lack_b r0 vdd_cell l0 rack_b {wchb.CELL}"]


@pytest.mark.parametrize("ports, message", [
    ("LACK_B R0 R1 L0 L1 RACK_B VDD VSS", "not LACK_B|not L0"),
    ("LACK_B R0 R1 L0 L1 RACK_B RESET_B VDD VSS CLK", "not L0"),
    ("LACK_B R0 R0 L0 L1 RACK_B RESET_B VDD VSS", "not L0"),
])
def test_netlist_with_other_ports_fails(root, tmp_path, ports, message):
    text = (root / "cells" / wchb.CELL / f"{wchb.CELL}.cdl").read_text()
    path = tmp_path / f"{wchb.CELL}.cdl"
    path.write_text(re.sub(r"(?m)^\.SUBCKT .*$", f".SUBCKT {wchb.CELL} {ports}", text))
    with pytest.raises(WchbError, match=message):
        wchb.deck(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WchbError, match="no netlist"):
        wchb.deck(tmp_path / f"{wchb.CELL}.spice")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(WchbError, match=f"no subcircuit {wchb.CELL}"):
        wchb.deck(path)


def test_simulation_error_fails(tmp_path):
    # A netlist with the right ports and a device that ngspice cannot find
    path = tmp_path / f"{wchb.CELL}.spice"
    path.write_text(f".subckt {wchb.CELL} LACK_B R0 R1 L0 L1 RACK_B RESET_B VDD VSS\n"
                    "X0 R0 L0 VSS VSS nomodel w=1u l=0.13u\n.ends\n")
    with pytest.raises(WchbError, match="ngspice"):
        wchb.run(path, tmp_path / "run")


def test_cell_draws_its_supply_through_its_own_source(root):
    deck = wchb.deck(root / "cells" / wchb.CELL / f"{wchb.CELL}.cdl").splitlines()
    supplied = [line for line in deck if re.search(r"\bvdd(_cell)?\b", line)]
    print(supplied)
    assert supplied[1:] == ["vcell vdd vdd_cell 0", f"xcell lack_b r0 r1 l0 l1 rack_b reset_b vdd_cell 0 {wchb.CELL}"]
    assert supplied[0].startswith("vdd vdd 0 ")
    assert [line for line in deck if line.startswith("wrdata")] == [
        "wrdata probes.txt " + " ".join(f"v({probe})" for probe in wchb.PROBES) + " i(vcell)"]


def test_deck_steps_are_fixed(root):
    deck = wchb.deck(root / "cells" / wchb.CELL / f"{wchb.CELL}.cdl")
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    print(tran)
    assert tran == [f".tran {wchb.STEP_PS}p {wchb.STOP_NS}n 0 {wchb.STEP_PS}p"]
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".param supply=1.2" in deck and ".temp 25" in deck


# Judging: tokens and rails

def test_clean_sequence_passes():
    taken, problems = judged(*described("clean.txt"))
    assert (taken, problems) == ([0, 1, 0, 0], [])

    # The 1 on R1 as RESET_B falls is the one cleared
    rows = sampled(*described("clean.txt"))
    start = wchb.release_of(rows, VDD)
    assert start == pytest.approx(500e-12)
    cut = wchb.cuts(rows, VDD, start, wchb.takes(rows, VDD, start)[0])
    assert cut == [(pytest.approx(4000e-12), 1)]


@pytest.mark.parametrize("name, taken, message", [
    ("doubled.txt", [0, 1, 0, 0, 0], "takes a 0 at 6.690 ns with no token outstanding"),
    ("lost.txt", [0, 0, 0], "the 1 sent at 1.600 ns is lost"),
    ("lost.txt", [0, 0, 0], "R1 rises at 1.740 ns and the receiver never takes it"),
    ("both_high.txt", [0, None, 0, 0], "R0 and R1 are both high from 1.760 ns to 2.030 ns"),
    ("swapped.txt", [0, 1, 1, 0], "the receiver takes a 1 at 2.430 ns for the 0 sent at 2.200 ns"),
    ("not_cleared.txt", [0, 1, 0, 1, 0], "R1 is not below 0.12 V by the end of the reset"),
    ("not_cleared.txt", [0, 1, 0, 1, 0], "takes a 1 at 5.230 ns with no token outstanding"),
    ("not_cleared.txt", [0, 1, 0, 1, 0], "not empty after the release at 5.000 ns: R1"),
])
def test_broken_hand_overs_fail(name, taken, message):
    found, problems = judged(*described(name))
    assert found == taken
    assert any(message in problem for problem in problems)


@pytest.mark.parametrize("name, message", [
    ("lack_high.txt", "LACK_B falls 0 times after 0.500 ns, for 5 rail pulses"),
    ("lack_low.txt", "LACK_B falls 1 times after 0.500 ns, for 5 rail pulses"),
    ("lack_low.txt", "LACK_B is not above 1.08 V by the end of the reset"),
])
def test_stuck_acknowledge_fails(name, message):
    _, problems = judged(*described(name))
    assert any(message in problem for problem in problems)


def test_token_on_the_rails_after_release_fails():
    # R0 rises 100 ps after the release, before the sender offers a token
    probes, stop = described("clean.txt")
    probes["r0"] = (0, sorted(probes["r0"][1] + [5100e-12, 5300e-12]))
    probes["lack_b"] = (1, sorted(probes["lack_b"][1] + [5160e-12, 5380e-12]))
    _, problems = judged(probes, stop)
    assert any("not empty after the release at 5.000 ns: R0" in problem for problem in problems)


@pytest.mark.parametrize("rail, passes", [(None, True), (4950, False)])
def test_token_offered_during_reset_waits_for_the_release(rail, passes):
    # The sender raises L0 at 4900 ps, during the reset; R0 must stay low until the release at 5000 ps
    probes, stop = described("clean.txt")
    probes = moved(probes, "l0", 6000, 4900)
    if rail:
        probes = moved(probes, "r0", 6140, rail)
        probes = moved(probes, "lack_b", 6200, rail + 60)
    _, problems = judged(probes, stop)
    assert (problems == []) == passes
    assert passes or any("R0 is not below 0.12 V by the end of the reset" in problem for problem in problems)


def test_missing_release_fails():
    probes, stop = described("clean.txt")
    probes["reset_b"] = (0, [])
    with pytest.raises(WchbError, match="never rises"):
        wchb.judge(sampled(probes, stop), VDD, waiting=())


# Judging: time limits

LIMIT = round(wchb.ACK_SETTLE * 1e12)


@pytest.mark.parametrize("first, last, passes", [
    (LIMIT - 1, LIMIT - 2, True), (LIMIT - 2, LIMIT - 1, True),
    (LIMIT + 1, LIMIT - 1, False), (LIMIT - 1, LIMIT + 1, False),
])
def test_acknowledge_must_follow_the_rails_within_the_limit(first, last, passes):
    # LACK_B rises late after R0 falls in the first and third hand-overs
    probes, stop = described("clean.txt")
    probes = moved(moved(probes, "lack_b", 1510, 1430 + first), "lack_b", 2710, 2630 + last)
    rows = sampled(probes, stop)
    worst, problems = wchb.acknowledge(rows, VDD, wchb.release_of(rows, VDD))
    print(first, last, worst, problems)
    assert worst[1] == pytest.approx(max(first, last) * 1e-12, abs=1e-15)
    assert worst[0] == pytest.approx(1430e-12 if first > last else 2630e-12, abs=1e-15)
    assert (problems == []) == passes
    assert (judged(probes, stop)[1] == []) == passes


@pytest.mark.parametrize("lag, passes", [(-LIMIT + 1, True), (-LIMIT - 1, False)])
def test_acknowledge_may_not_lead_the_rails_beyond_the_limit(lag, passes):
    probes, stop = described("clean.txt")
    probes = moved(probes, "lack_b", 2400, 2340 + lag)
    rows = sampled(probes, stop)
    worst, problems = wchb.acknowledge(rows, VDD, wchb.release_of(rows, VDD))
    print(lag, worst, problems)
    assert worst[1] == pytest.approx(lag * 1e-12, abs=1e-15)
    assert (problems == []) == passes


SETTLE = round(wchb.RESET_SETTLE * 1e12)
# A ramp of RAMP reaches a tenth of the supply from its far side 8 ps after mid-rail
TENTH = 8


@pytest.mark.parametrize("rail, acknowledge, passes", [
    (SETTLE - 1, SETTLE - 2, True), (SETTLE - 2, SETTLE - 1, True),
    (SETTLE + 1, SETTLE - 1, False), (SETTLE - 1, SETTLE + 1, False),
])
def test_reset_must_clear_the_buffer_within_the_limit(rail, acknowledge, passes):
    # RESET_B falls at 4000 ps with a 1 on R1
    probes, stop = described("clean.txt")
    probes = moved(moved(probes, "r1", 4100, 4000 + rail - TENTH), "lack_b", 4180, 4000 + acknowledge - TENTH)
    rows = sampled(probes, stop)
    worst, problems = wchb.resets(rows, VDD, wchb.release_of(rows, VDD))
    print(rail, acknowledge, worst, problems)
    assert worst[1] == ("R1" if rail > acknowledge else "LACK_B")
    assert worst[2] == pytest.approx(max(rail, acknowledge) * 1e-12, abs=1e-15)
    assert (problems == []) == passes
    assert (judged(probes, stop)[1] == []) == passes


# Judging: supply current

# Readings of waiting.txt: L0 and RACK_B high from 400 ps after RESET_B falls at 3000 ps until it starts to rise
# 8 ps before the release at 4000 ps, then the same for L1 in the reset from 5400 ps
READINGS = [(3000, 0, 3400, 3992), (5400, 1, 5800, 6392)]
CURRENT = wchb.SUPPLY_LIMIT
STEP = 10e-9


def test_supply_is_read_in_each_reset_with_a_token_waiting():
    probes, stop = described("waiting.txt")
    rows = sampled(probes, stop)
    readings, worst, problems = wchb.supply(rows, VDD, wchb.release_of(rows, VDD))
    print(readings, problems)
    assert [reading[:2] for reading in readings] == [(pytest.approx(fall * 1e-12), rail) for fall, rail, _, _ in READINGS]
    assert [reading[2:4] for reading in readings] == [
        pytest.approx((begin * 1e-12, end * 1e-12), abs=1e-15) for _, _, begin, end in READINGS]
    assert [reading[4] for reading in readings] == [pytest.approx(LEAKAGE)] * 2
    assert problems == []
    assert judged(probes, stop, waiting=wchb.WAITING) == ([0, 1, 0, 1], [])


@pytest.mark.parametrize("first, second, passes", [
    (CURRENT - STEP, CURRENT - 2 * STEP, True), (CURRENT - 2 * STEP, CURRENT - STEP, True),
    (CURRENT + STEP, CURRENT - STEP, False), (CURRENT - STEP, CURRENT + STEP, False),
])
def test_supply_must_stay_within_the_limit(first, second, passes):
    # Each current covers its reading with 50 ps to spare on either side
    probes, stop = described("waiting.txt")
    supply = [(begin - 50, end + 50, current) for (_, _, begin, end), current in zip(READINGS, (first, second))]
    rows = sampled(probes, stop, supply)
    readings, worst, problems = wchb.supply(rows, VDD, wchb.release_of(rows, VDD))
    print(first, second, worst, problems)
    assert worst[4] == pytest.approx(max(first, second), rel=1e-9)
    assert worst[1] == (0 if first > second else 1)
    assert (problems == []) == passes
    assert passes or "beyond 10 uA" in problems[0]
    assert (judged(probes, stop, supply, wchb.WAITING)[1] == []) == passes


def test_supply_never_read_fails():
    # No token waits through the reset of clean.txt
    _, problems = judged(*described("clean.txt"), waiting=wchb.WAITING)
    assert [problem for problem in problems if "not measured" in problem] == [
        f"no reset holds L{rail} and RACK_B high for 200.0 ps after it settles, so the supply current against "
        f"the rail {rail} stack is not measured" for rail in (0, 1)]


def test_token_offered_too_late_in_the_reset_is_not_read():
    # L1 rises 150 ps before the release, so L1 and RACK_B stay high for less than 200 ps of the reading
    probes, stop = described("waiting.txt")
    probes = moved(probes, "l1", 5660, 6250)
    _, problems = judged(probes, stop, waiting=wchb.WAITING)
    assert len(problems) == 1 and "against the rail 1 stack is not measured" in problems[0]


# Probe files

def test_probe_file_round_trip_passes(tmp_path):
    probes, stop = described("clean.txt")
    path = tmp_path / "probes.txt"
    write_probes(path, sampled(probes, stop))
    rows = wchb.read_probes(path, stop)
    assert wchb.judge(rows, VDD, waiting=()) == ([0, 1, 0, 0], [])


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2 + 30], "columns"),
    (lambda text: "".join(text.splitlines(keepends=True)[:-4]), "not from 0 to 7 ns"),
    (lambda text: text.replace(" 1.20000000e+00", " 1.2000000Oe+00", 1), "not numeric"),
    (lambda text: text + "Error: no such vector r0\n", "columns"),
    (lambda text: text.replace(" 1.20000000e+00", " nan", 1), "not a finite number"),
    (lambda text: "".join(swapped(text.splitlines(keepends=True))), "does not follow"),
    (lambda text: "", "0 samples"),
])
def test_damaged_probe_file_fails(tmp_path, damage, message):
    probes, stop = described("clean.txt")
    path = tmp_path / "probes.txt"
    write_probes(path, sampled(probes, stop))
    path.write_text(damage(path.read_text()))
    with pytest.raises(WchbError, match=message):
        wchb.read_probes(path, stop)


def swapped(lines):
    return lines[:10] + [lines[11], lines[10]] + lines[12:]


def test_probe_file_without_the_supply_current_fails(tmp_path):
    probes, stop = described("clean.txt")
    path = tmp_path / "probes.txt"
    write_probes(path, [row[:-1] for row in sampled(probes, stop)])
    with pytest.raises(WchbError, match=r"line 1 holds the voltages but no supply current i\(vcell\)"):
        wchb.read_probes(path, stop)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(WchbError, match="wrote no probes.txt"):
        wchb.read_probes(tmp_path / "probes.txt")


@pytest.mark.parametrize("short, passes", [(2, True), (3, False)])
def test_probe_file_must_reach_the_stop_time(tmp_path, short, passes):
    # Half a step of 5 ps is allowed for the last sample
    probes, stop = described("clean.txt")
    rows = sampled(probes, stop)
    rows[-1][0] = stop - short * 1e-12
    path = tmp_path / "probes.txt"
    write_probes(path, rows)
    if passes:
        assert len(wchb.read_probes(path, stop)) == len(rows)
    else:
        with pytest.raises(WchbError, match="not from 0"):
            wchb.read_probes(path, stop)
