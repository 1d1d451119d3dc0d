# wu_srst hand-over bench: receiver copy, margin by hand and a planted weak pull-down

import bisect
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wutrack import spice
from wutrack.benches import stfb

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/single_track_handover.sp"
CASES = ROOT / "tests/cases/srst_handover"
VDD = 1.2
FIGURES = ["token_errors", "margin_pct_vdd"]
PROBES = "v(xreceiver.a) v(r0) v(r1) v(heavy) v(reset_b)"

# Greatest load on a converter rail: wire, receiving pin and sending pin, as in doc/stfb_sizing.md
GREATEST_LOAD = (20.0 + 1.4 + 8.2) * 1e-15
SWEEP_STEP = 0.02
SWEEP_TOP = 1.32
INTEGRATION_STEP = 0.1e-12
# The hand figure leaves out the sender's driver, still switching off as the pulse starts, so its margin
# is about a tenth wider than the bench's. The band is narrow enough to fail a rail measured outside the
# pulse or without the greatest load (about 48%), let alone a factor of 2.
AGREEMENT = 0.15


def typical(text, probes=False):
    """The deck at tt with wu_srst's schematic, as sign-off would supply them."""
    cell = stfb.schematic(ROOT / "cells/wu_srst/wu_srst.cdl")
    text, count = re.subn(r"(?m)^\.param vdd=1\.2$", lambda match: f".param vdd={VDD}\n.temp 25\n{cell}", text)
    assert count == 1, "the deck has no .param vdd=1.2 line"
    if probes:
        text, count = re.subn(r"(?m)^(tran .*)$", lambda match: f"{match.group(1)}\nwrdata handover.txt {PROBES}", text)
        assert count == 1, "the deck has no tran line"
    return text


def planted(patch, folder):
    """A copy of the deck with a deliberate test bug applied."""
    copy = folder / "benches" / DECK.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, copy)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(folder), "-i", str(CASES / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch} does not apply: {result.stdout}{result.stderr}"
    print(f"planted {patch} in a copy of the deck")
    return copy.read_text()


def device_deck():
    """The 1.00/0.13 pull-down swept over gate and drain, and the keeper's sense inverter at its trip point."""
    return "\n".join([
        "Pull-down table and keeper trip point",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        f"vgate gate 0 {VDD}",
        f"vdrain drain 0 {VDD}",
        "xpull drain gate 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1",
        f"vdd vdd 0 {VDD}",
        "xtripp trip trip vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1",
        "xtripn trip trip 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1",
        ".control",
        "op",
        "let keeper_trip = v(trip)",
        'echo "keeper_trip = $&keeper_trip"',
        f"dc vdrain 0 {SWEEP_TOP} {SWEEP_STEP} vgate 0 {SWEEP_TOP} {SWEEP_STEP}",
        "wrdata pulldown.txt -i(vdrain)",
        ".endc",
        ".end",
        ""])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench, the planted bench and the device table at tt, run side by side."""
    base = tmp_path_factory.mktemp("srst_handover")
    jobs = {
        "bench": (typical(DECK.read_text(), probes=True), base / "bench"),
        "weak": (typical(planted("weak_pulldown.patch", base / "planted")), base / "weak"),
        "devices": (device_deck(), base / "devices"),
    }
    print(f"running {', '.join(jobs)} at tt")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(spice.run, text, folder) for name, (text, folder) in jobs.items()}
        outputs = {name: future.result() for name, future in futures.items()}
    print("runs finished")
    return {name: (outputs[name], folder) for name, (_, folder) in jobs.items()}


# Hand calculation

def pulldown_table(path):
    """Drain current of the pull-down, by gate step and then drain step."""
    points = round(SWEEP_TOP / SWEEP_STEP) + 1
    rows = stfb.read_probes(path, 1)
    assert len(rows) == points * points, f"{path.name} holds {len(rows)} rows, not {points * points}"
    return [[rows[gate * points + drain][1] for drain in range(points)] for gate in range(points)]


def current(table, gate, drain):
    """Bilinear in the table, with both voltages held inside the sweep."""
    top = len(table) - 1
    gate_at = min(max(gate, 0.0), SWEEP_TOP) / SWEEP_STEP
    drain_at = min(max(drain, 0.0), SWEEP_TOP) / SWEEP_STEP
    row, column = min(int(gate_at), top - 1), min(int(drain_at), top - 1)
    across, down = drain_at - column, gate_at - row
    low = table[row][column] * (1 - across) + table[row][column + 1] * across
    high = table[row + 1][column] * (1 - across) + table[row + 1][column + 1] * across
    return low * (1 - down) + high * down


def level(times, values, time):
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossing(before, after, half):
    return before[0] + (half - before[1]) / (after[1] - before[1]) * (after[0] - before[0])


def heavy_pulses(rows):
    """Acknowledge pulses of the receiver with the greatest load and no reset: start, end and token rail."""
    half = VDD / 2
    found, start = [], None
    for before, after in zip(rows, rows[1:]):
        if start is None and before[1] < half <= after[1]:
            start, rail = crossing(before, after, half), 2 if after[2] > after[3] else 3
            whole = after[4] > 0.5 and after[5] > half
        elif start is not None:
            whole = whole and after[5] > half
            if after[1] < half:
                if whole:
                    found.append((start, crossing(before, after, half), rail))
                start = None
    return found


def hand_margin(rows, table, trip):
    """Least margin over the pulses, with the rail discharged by the pull-down alone under the measured
    acknowledge: dV = I(A, V) dt / C from the rail's level as A crosses mid-rail to A's fall."""
    times = [row[0] for row in rows]
    acknowledge = [row[1] for row in rows]
    margins = []
    for start, end, column in heavy_pulses(rows):
        rail = level(times, [row[column] for row in rows], start)
        time = start
        while time < end:
            rail -= current(table, level(times, acknowledge, time), rail) * INTEGRATION_STEP / GREATEST_LOAD
            time += INTEGRATION_STEP
        margins.append(100 * (trip - rail) / VDD)
        print(f"pulse at {start * 1e9:.2f} ns, {(end - start) * 1e12:.0f} ps: rail by hand {rail:.3f} V, "
              f"margin {margins[-1]:.1f}%")
    assert margins, "no acknowledge pulse with the greatest load"
    return min(margins)


# Tests

def test_receiver_copy_matches_its_schematic():
    text = DECK.read_text()
    copy = re.search(r"(?ms)^\.SUBCKT wu_stfb_buf\b.*?^\.ENDS$", text)
    schematic = stfb.schematic(ROOT / "cells/wu_stfb_buf/wu_stfb_buf.cdl")
    assert copy, "the deck holds no wu_stfb_buf subcircuit"
    assert copy.group(0) in schematic, "the deck's wu_stfb_buf differs from cells/wu_stfb_buf/wu_stfb_buf.cdl"


def test_margin_agrees_with_the_pulldown_charge(runs):
    output, folder = runs["bench"]
    found = spice.measurements(output, FIGURES)
    print(found)
    assert found["token_errors"] == 0

    devices, device_folder = runs["devices"]
    trip = spice.measurements(devices, ["keeper_trip"])["keeper_trip"]
    table = pulldown_table(device_folder / "pulldown.txt")
    print(f"trip point {trip:.3f} V, pull-down {current(table, VDD, VDD) * 1e6:.0f} uA fully on")
    rows = stfb.read_probes(folder / "handover.txt", len(PROBES.split()))
    by_hand = hand_margin(rows, table, trip)
    print(f"margin {found['margin_pct_vdd']:.1f}% of VDD, by hand {by_hand:.1f}%")
    assert by_hand == pytest.approx(found["margin_pct_vdd"], rel=AGREEMENT)


def test_weak_pulldown_is_caught(runs):
    output, _ = runs["weak"]
    found = spice.measurements(output, FIGURES)
    print(found)
    assert found["token_errors"] > 0 or found["margin_pct_vdd"] < 10
