# STFB ring bench tests

import dataclasses
import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from wutrack.benches import ring, stfb
from wutrack.benches.ring import PATTERN, TAP, RingError

CASES = "tests/cases/ring"
# A copy of the one line of the flow's setRC.tcl that the wire study reads
FLOW = "tests/cases/ring/flow"
NAMES = ["r0_8", "r1_8", "vdd"]


def rows_for(values, period=0.6, first=2.0, stop=None, vdd=1.2):
    """Tap samples every 10 ps with one rail pulse of 0.2 ns for each token value, in order."""
    edges = [(first + number * period, value) for number, value in enumerate(values)]
    stop = stop if stop is not None else first + len(values) * period + 1.0
    rows = []
    for step in range(int(round(stop / 0.01)) + 1):
        time = step * 0.01
        levels = [0.0, 0.0]
        for edge, value in edges:
            if edge <= time < edge + 0.2:
                levels[value] = vdd
        rows.append([time * 1e-9] + levels)
    return rows


def figures(values, least_rounds=ring.LEAST_ROUNDS, pattern=PATTERN, tap=TAP):
    found = ring.tokens(rows_for(values), 0.6, 0.55e-9)
    edges = {"sequence": "".join(str(value) for _, value in found),
             "edges_ns": [time * 1e9 for time, _ in found]}
    result = ring.ring_figures(edges, pattern, tap, least_rounds)
    print(f"{edges['sequence'][:24]}...: {result['rounds']} rounds, {result['errors']} errors, {result['reasons']}")
    return result


# Patterns and token counting

def test_expected_sequence_follows_the_ring():
    assert ring.expected(PATTERN, TAP) == [1, 0, 1, 1]
    assert ring.expected((1, None, None), 2) == [1]
    with pytest.raises(RingError, match="holds a token"):
        ring.expected(PATTERN, 0)
    with pytest.raises(RingError, match="no token"):
        ring.expected((None, None, None), 1)


@pytest.mark.parametrize("size", range(1, 9))
def test_spread_patterns_repeat_only_after_a_round(size):
    pattern = ring.spread(size)
    wanted = ring.expected(pattern, ring.empty_tap(pattern))
    print(size, ring.pattern_text(pattern), wanted)
    assert len(wanted) == size
    assert all(wanted[shift:] + wanted[:shift] != wanted for shift in range(1, size))
    assert size == 1 or set(wanted) == {0, 1}


def test_spread_refuses_a_full_or_empty_ring():
    for size in (0, 9):
        with pytest.raises(RingError, match="holds 1 to 8"):
            ring.spread(size)


def test_ring_that_keeps_its_tokens_passes():
    result = figures([1, 0, 1, 1] * 12)
    assert (result["rounds"], result["errors"], result["reasons"]) == (12, 0, [])
    assert result["round_ns"] == pytest.approx(4 * 0.6, abs=0.02)


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_one_token_off_fails(change):
    # A ring with one token too few or too many carries a round of 3 or 5 tokens
    one_round = [1, 0, 1] if change == "missing" else [1, 0, 1, 1, 0]
    result = figures(one_round * 14)
    assert result["errors"] > 0 and result["reasons"]


@pytest.mark.parametrize("values", [
    [1, 0, 1, 1] * 5 + [1, 0, 1] * 8,
    [1, 0, 1, 1] * 5 + [1, 0, 1, 1, 1] * 6,
    [1, 0, 1, 1] * 5 + [1, 0, 0, 1] * 6,
], ids=["lost", "duplicated", "flipped"])
def test_lost_duplicated_or_flipped_token_shows_as_errors(values):
    result = figures(values)
    assert result["errors"] > 0 and result["reasons"]


def test_ring_that_stops_fails():
    result = figures([1, 0, 1, 1] * 9 + [1, 0])
    assert result["rounds"] == 9 and result["errors"] == 0
    assert result["reasons"] == ["9 complete rounds, fewer than 10"]
    result = figures([])
    assert result["rounds"] == 0 and result["reasons"] == ["no token reached the tap"]


def test_edges_before_reset_and_falling_edges_do_not_count():
    rows = rows_for([1, 0], first=0.3)
    found = ring.tokens(rows, 0.6, 0.55e-9)
    print(found)
    assert [value for _, value in found] == [0]


def test_round_time_leaves_out_the_first_round():
    times = [0.0, 1.0, 2.0, 3.0, 5.0, 6.0, 7.0, 8.0, 10.0]
    assert ring.round_time(times, 4) == pytest.approx(5.0)
    assert ring.round_time(times[:8], 4) is None


# Limits

def corner_found(current_ua, rounds=11):
    rows = rows_for([1, 0, 1, 1] * rounds)
    found = ring.tokens(rows, 0.6, 0.55e-9)
    return {"sequence": "".join(str(value) for _, value in found), "edges_ns": [time * 1e9 for time, _ in found],
            "reset_current_ua": current_ua}


@pytest.mark.parametrize("current, weakest, missed", [
    (1.999, 5.0, False), (2.001, 5.0, True), (-2.001, 5.0, True), (0.5, 2.0, True), (0.5, 2.01, False),
])
def test_reset_current_limit(current, weakest, missed):
    result = ring.judge_corner(corner_found(current), weakest)
    print(current, weakest, result["reasons"])
    assert bool(result["reasons"]) == missed


@pytest.mark.parametrize("rounds, missed", [(9, True), (10, False)])
def test_corner_ring_needs_ten_rounds(rounds, missed):
    result = ring.judge_corner(corner_found(0.3, rounds), 5.0)
    print(rounds, result["rounds"], result["reasons"])
    assert ring.LEAST_ROUNDS == 10 and result["rounds"] == rounds and result["errors"] == 0
    assert result["reasons"] == (["9 complete rounds, fewer than 10"] if missed else [])


@pytest.mark.parametrize("rounds, missed", [(2, True), (3, False)])
def test_throughput_needs_three_rounds(rounds, missed):
    pattern = ring.spread(3)
    tap = ring.empty_tap(pattern)
    found = ring.tokens(rows_for(ring.expected(pattern, tap) * rounds), 0.6, 0.55e-9)
    edges = {"sequence": "".join(str(value) for _, value in found), "edges_ns": [time * 1e9 for time, _ in found]}
    result = ring.judge_throughput(edges, pattern, tap)
    print(rounds, result["rounds"], result["round_ns"], result["throughput"], result["reasons"])
    assert ring.THROUGHPUT_LEAST_ROUNDS == 3 and result["rounds"] == rounds and result["errors"] == 0
    if missed:
        assert result["throughput"] is None and result["reasons"] == ["2 complete rounds, fewer than 3"]
    else:
        assert result["reasons"] == [] and result["throughput"] == pytest.approx(3 / 1.8, rel=0.01)


def test_mean_supply_current_is_time_weighted():
    rows = [[0.0, 0.0, 0.0, -1e-6], [1e-9, 0.0, 0.0, -1e-6], [1.5e-9, 0.0, 0.0, -3e-6], [4e-9, 0.0, 0.0, -3e-6]]
    assert ring.mean_current(rows, 3, 0.0, 1e-9) == pytest.approx(1e-6)
    assert ring.mean_current(rows, 3, 2e-9, 3e-9) == pytest.approx(3e-6)
    assert ring.mean_current(rows, 3, 0.5e-9, 1.5e-9) == pytest.approx((0.5 * 1 + 0.5 * 2) * 1e-6)
    with pytest.raises(RingError, match="do not cover"):
        ring.mean_current(rows, 3, 3e-9, 5e-9)


@pytest.mark.parametrize("round_ns, passed", [(1.2, True), (1.2 * 1.19, True), (1.2 * 1.21, False),
                                              (2.4, False), (0.6, False)])
def test_hand_count(round_ns, passed):
    found = {"latency_ns": {"1": [0.14, 0.14, 0.14], "2": [0.126, 0.126]}}
    result = ring.hand_count(found, round_ns)
    print(round_ns, result["ratio"], result["reasons"])
    assert (not result["reasons"]) == passed


def test_hand_count_needs_latencies_and_a_round():
    with pytest.raises(RingError, match="forwarded the token 1 times"):
        ring.hand_count({"latency_ns": {"1": [0.14], "2": [0.13, 0.13]}}, 1.2)
    with pytest.raises(RingError, match="no round time"):
        ring.hand_count({"latency_ns": {"1": [0.14, 0.14], "2": [0.13, 0.13]}}, None)


def test_latency_pairs_each_output_with_the_input_before_it():
    # Source rises at 0.25 (before the start), 0.95 and 2.95 ns, target at 0.35, 1.15 and 3.125 ns
    levels = [(0.0, 0, 0), (0.2, 0, 0), (0.3, 1, 0), (0.4, 1, 1), (0.45, 0, 0), (0.9, 0, 0), (1.0, 1, 0),
              (1.1, 1, 0), (1.2, 1, 1), (1.5, 0, 0), (2.9, 0, 0), (3.0, 1, 0), (3.1, 1, 0), (3.15, 1, 1)]
    rows = [[time * 1e-9, 0.0, 0.0, float(source), float(target)] for time, source, target in levels]
    found = ring.latencies(rows, 3, 4, 0.5, 0.5e-9)
    print(found)
    assert found == pytest.approx([0.2e-9, 0.175e-9])


def test_throughput_only_where_the_tokens_are_kept():
    pattern = ring.spread(3)
    tap = ring.empty_tap(pattern)
    wanted = ring.expected(pattern, tap)
    rows = rows_for(wanted * 5, period=0.6)
    found = ring.tokens(rows, 0.6, 0.55e-9)
    edges = {"sequence": "".join(str(value) for _, value in found), "edges_ns": [time * 1e9 for time, _ in found]}
    assert ring.judge_throughput(edges, pattern, tap)["throughput"] == pytest.approx(3 / 1.8, rel=0.01)
    edges["sequence"] = edges["sequence"][:4] + str(1 - int(edges["sequence"][4])) + edges["sequence"][5:]
    result = ring.judge_throughput(edges, pattern, tap)
    assert result["throughput"] is None and result["reasons"] == ["1 token error"]


# Worst and longest picks

def test_worst_corner_either_order():
    assert ring.least({"tt": 12, "ss": 11}) == ("ss", 11)
    assert ring.least({"ss": 11, "tt": 12}) == ("ss", 11)
    assert ring.greatest({"tt": 0.2, "sf_1p08V_125C": 0.6}) == ("sf_1p08V_125C", 0.6)
    assert ring.greatest({"sf_1p08V_125C": 0.6, "tt": 0.2}) == ("sf_1p08V_125C", 0.6)
    with pytest.raises(stfb.StfbError):
        ring.least({})


def test_longest_wire_either_order():
    grid = (100, 200, 500, 1000)
    for first, second in (({100: True, 200: True, 500: False}, {100: True, 200: False}),
                          ({100: True, 200: False}, {100: True, 200: True, 500: False})):
        per_corner, overall = ring.longest({"tt": first, "ss": second}, grid)
        print(per_corner, overall)
        assert overall == 100 and sorted(per_corner.values()) == [100, 200]
    per_corner, overall = ring.longest({"tt": {100: True, 200: False, 500: True}, "ss": {100: False}}, grid)
    assert per_corner == {"tt": 100, "ss": None} and overall is None
    with pytest.raises(RingError):
        ring.longest({}, grid)


def test_stop_times_count_rounds():
    fast = ring.stop_time(PATTERN, ring.RESET_RELEASE_NS, ring.AIMED_ROUNDS, ring.ROUND_NS["ff"])
    slow = ring.stop_time(PATTERN, ring.RESET_RELEASE_NS, ring.AIMED_ROUNDS, ring.ROUND_NS["ss"])
    last = max(stfb.release_times(list(PATTERN), ring.RESET_RELEASE_NS))
    print(fast, slow, last)
    assert slow - last >= ring.AIMED_ROUNDS * ring.ROUND_NS["ss"] > fast - last >= ring.AIMED_ROUNDS * 1.64
    assert ring.slowdown(100, (2.5, 0.169)) == 1.0
    assert ring.slowdown(1000, (2.5, 0.169)) == pytest.approx(1 + ring.WIRE_STRETCH * 7.45)


# Probe files and schematics

def test_good_probe_file_is_read(root, tmp_path):
    shutil.copy(root / CASES / "good.txt", tmp_path / "probes.txt")
    rows = ring.samples(tmp_path, NAMES, 0.02)
    print(rows)
    assert rows == [[0.0, 0.0, 1.2, -1e-7], [1e-11, 1e-2, 1.2, -1e-7], [2e-11, 2e-2, 1.2, -1e-7]]


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not numeric"),
    ("truncated.txt", "columns"),
    ("short.txt", "runs from"),
    ("not_finite.txt", "not finite"),
    ("backwards.txt", "back in time"),
    (None, "wrote no"),
])
def test_bad_probe_file_fails(root, tmp_path, name, message):
    if name:
        shutil.copy(root / CASES / name, tmp_path / "probes.txt")
    print(name, message)
    with pytest.raises((RingError, stfb.StfbError), match=message):
        ring.samples(tmp_path, NAMES, 0.02)


def test_weakest_devices_come_from_the_schematics(tmp_path):
    pmos, nmos = ring.weakest_devices(stfb.STAGES.values())
    print(pmos, nmos)
    assert pmos == ("sg13_lv_pmos", 0.15, 0.5) and nmos == ("sg13_lv_nmos", 0.15, 0.5)
    garbled = tmp_path / "cell.cdl"
    garbled.write_text(".SUBCKT a x y\nM1 x y 0 0 sg13_lv_nmos w=1u\n.ENDS\n")
    with pytest.raises(RingError, match="cannot read the device line"):
        ring.weakest_devices([garbled])
    with pytest.raises(RingError, match="cannot read"):
        ring.weakest_devices([tmp_path / "nowhere.cdl"])


@pytest.mark.parametrize("reverse", [False, True])
def test_weakest_device_is_the_least_width_over_length_in_either_order(tmp_path, reverse):
    lines = ["MP1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1", "MP2 y b vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1",
             "MN1 y a x 0 sg13_lv_nmos w=0.5u l=0.5u ng=1", "MN2 x b 0 0 sg13_lv_nmos w=0.2u l=0.5u ng=1"]
    if reverse:
        lines.reverse()
    first, second = tmp_path / "first.cdl", tmp_path / "second.cdl"
    first.write_text(".SUBCKT first a b y vdd\n" + "\n".join(lines[:2]) + "\n.ENDS\n")
    second.write_text(".SUBCKT second a b y vdd\n" + "\n".join(lines[2:]) + "\n.ENDS\n")
    pmos, nmos = ring.weakest_devices([first, second])
    print(reverse, pmos, nmos)
    assert pmos == ("sg13_lv_pmos", 0.15, 0.4) and nmos == ("sg13_lv_nmos", 0.2, 0.5)


@pytest.mark.parametrize("pmos_ua, nmos_ua, weakest", [(1.9, 6.0, 1.9), (6.0, 1.9, 1.9), (3.0, 6.0, 3.0),
                                                        (6.0, 3.0, 3.0)])
def test_weakest_current_is_the_lesser_of_pmos_and_nmos(pmos_ua, nmos_ua, weakest):
    found = {"corner_tt": corner_found(0.3), "devices_tt": {"pmos_ua": pmos_ua, "nmos_ua": nmos_ua}}
    devices = (("sg13_lv_pmos", 0.15, 0.5), ("sg13_lv_nmos", 0.15, 0.5))
    result = ring.judge_limits(found, ["tt"], devices)
    print(pmos_ua, nmos_ua, result["corners"]["tt"]["weakest_device_ua"], result["misses"])
    assert result["corners"]["tt"]["weakest_device_ua"] == weakest
    assert bool(result["misses"]) == (weakest <= ring.GREATEST_RESET_UA)


def test_command_fails_when_the_wire_study_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    arguments = ["--part", "study", "--corners", "tt", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]
    assert ring.main(arguments) == 1
    assert not (tmp_path / "out").exists()


# Parts

def kinds(jobs):
    return sorted({job.kind for job in jobs})


def test_limits_part_plans_no_wire_or_throughput_job(tmp_path):
    devices = (("sg13_lv_pmos", 0.15, 0.5), ("sg13_lv_nmos", 0.15, 0.5))
    jobs = ring.plan("limits", ["tt", "ss"], tmp_path, devices)
    print([job.name for job in jobs])
    assert kinds(jobs) == ["corner", "devices"]
    assert sorted(job.name for job in jobs) == ["corner_ss", "corner_tt", "devices_ss", "devices_tt"]


def test_study_part_plans_no_corner_job(tmp_path):
    jobs = ring.plan("study", ["tt", "ss"], tmp_path, rc=(2.5, 0.169))
    print([job.name for job in jobs])
    assert kinds(jobs) == ["throughput", "wire"]
    assert sorted(job.name for job in jobs if job.kind == "wire") == ["wire_ss_100", "wire_tt_100"]
    assert {job.corner for job in jobs if job.kind == "throughput"} == {ring.THROUGHPUT_CORNER}
    assert len([job for job in jobs if job.kind == "throughput"]) == len(ring.THROUGHPUT_ROUND_NS)


def test_bad_part_fails(tmp_path, capsys):
    with pytest.raises(RingError, match="no part named 'all', only limits or study"):
        ring.plan("all", ["tt"], tmp_path)
    with pytest.raises(RingError, match="no part named 'all'"):
        ring.document({"part": "all"})
    for arguments in (["--part", "all"], []):
        with pytest.raises(SystemExit) as stop:
            ring.main(arguments + ["--out", str(tmp_path / "out")])
        message = capsys.readouterr().err
        print(arguments, message.splitlines()[-1])
        assert stop.value.code == 2
        assert "invalid choice: 'all'" in message or "the following arguments are required: --part" in message
    assert not (tmp_path / "out").exists()


def canned(job, current_ua, simulated):
    """Figures of a run that keeps every token, with 0.2 ns between tokens. Wires over 200 um lose tokens."""
    simulated.append(job)
    if job.kind == "devices":
        return job.name, {"pmos_ua": 5.0, "nmos_ua": 6.0, "ngspice": "ngspice-45"}, None
    wanted = ring.expected(job.pattern, job.tap)
    values = wanted * (12 if job.kind == "corner" else 5)
    if job.kind == "wire" and job.wire_um > 200:
        values = [1 - value for value in values]
    found = {"stop_ns": job.stop_ns, "edges_ns": [2.0 + 0.2 * number for number in range(len(values))],
             "sequence": "".join(map(str, values)), "ngspice": "ngspice-45"}
    if job.kind == "corner":
        found["reset_current_ua"] = current_ua
    if job.latency:
        found["latency_ns"] = {"1": [0.2 / 9] * 3, "2": [0.2 / 9] * 3}
    return job.name, found, None


@pytest.fixture
def fake_runs(root, monkeypatch):
    """Runs main in threads with canned figures instead of ngspice; returns the jobs it was given."""
    simulated = []

    def start(current_ua=0.3):
        monkeypatch.setattr(ring, "ProcessPoolExecutor", ThreadPoolExecutor)
        monkeypatch.setattr(ring, "simulate", lambda job: canned(job, current_ua, simulated))
        monkeypatch.setenv("FLOW_HOME", str(root / FLOW))
        return simulated
    return start


def test_limits_part_writes_only_its_figures(tmp_path, fake_runs):
    simulated = fake_runs()
    out = tmp_path / "out"
    assert ring.main(["--part", "limits", "--corners", "tt", "ss", "--runs", str(tmp_path), "--out", str(out),
                      "--workers", "2"]) == 0
    print(sorted(path.name for path in out.iterdir()))
    assert kinds(simulated) == ["corner", "devices"]
    assert sorted(path.name for path in out.iterdir()) == ["ring.json", "ring.md"]
    results = json.loads((out / "ring.json").read_text())
    assert results["part"] == "limits" and list(results["corners"]) == ["tt", "ss"]
    assert not {"throughput", "hand_count", "wire"} & set(results)
    text = (out / "ring.md").read_text()
    assert "## Tokens at each corner" in text and "--part limits" in text and "Every limit is met." in text
    assert not re.search(r"## (Throughput|Round time|Longest wire)", text)


def test_limits_part_fails_on_a_miss(tmp_path, fake_runs):
    fake_runs(current_ua=2.5)
    out = tmp_path / "out"
    assert ring.main(["--part", "limits", "--corners", "tt", "--runs", str(tmp_path), "--out", str(out)]) == 1
    text = (out / "ring.md").read_text()
    print(text.split("## Misses")[1])
    assert "- tt: supply current in reset 2.500 uA, more than 2 uA." in text


def test_study_part_writes_only_its_figures(tmp_path, fake_runs):
    simulated = fake_runs()
    out = tmp_path / "out"
    assert ring.main(["--part", "study", "--corners", "tt", "ss", "--runs", str(tmp_path), "--out", str(out),
                      "--workers", "2"]) == 0
    print(sorted(path.name for path in out.iterdir()))
    assert kinds(simulated) == ["throughput", "wire"]
    assert sorted(path.name for path in out.iterdir()) == ["ring_study.json", "ring_study.md"]
    results = json.loads((out / "ring_study.json").read_text())
    assert results["part"] == "study" and "corners" not in results
    assert results["wire"]["longest"] == {"tt": 200, "ss": 200} and results["wire"]["overall_um"] == 200
    assert sorted(results["wire"]["table"]["tt"]) == ["100", "200", "500"]
    assert results["hand_count"]["ratio"] == pytest.approx(1.0)
    text = (out / "ring_study.md").read_text()
    assert "## Throughput against token count" in text and "## Longest wire" in text and "--part study" in text
    assert "## Tokens at each corner" not in text


def test_wire_is_kept_at_three_rounds_and_not_at_two(root, tmp_path, monkeypatch):
    rounds = {100: 3, 200: 2}

    def short(job):
        if job.kind != "wire":
            return canned(job, 0.3, [])
        values = ring.expected(job.pattern, job.tap) * rounds[job.wire_um]
        return job.name, {"stop_ns": job.stop_ns, "edges_ns": [2.0 + 0.2 * number for number in range(len(values))],
                          "sequence": "".join(map(str, values)), "ngspice": "ngspice-45"}, None

    monkeypatch.setattr(ring, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(ring, "simulate", short)
    monkeypatch.setenv("FLOW_HOME", str(root / FLOW))
    out = tmp_path / "out"
    assert ring.main(["--part", "study", "--corners", "tt", "--runs", str(tmp_path), "--out", str(out)]) == 0
    results = json.loads((out / "ring_study.json").read_text())
    table = results["wire"]["table"]["tt"]
    print({length: (entry["kept"], entry["rounds"], entry["reasons"]) for length, entry in table.items()})
    assert ring.WIRE_LEAST_ROUNDS == 3 and sorted(table) == ["100", "200"]
    assert table["100"]["kept"] is True and table["100"]["rounds"] == 3 and table["100"]["reasons"] == []
    assert table["200"]["kept"] is False and table["200"]["reasons"] == ["2 complete rounds, fewer than 3"]
    assert results["wire"]["longest"] == {"tt": 100}
    text = (out / "ring_study.md").read_text()
    assert "| tt | kept, 3 rounds, 0 errors | stopped, 2 rounds, 0 errors | not run | not run | 100 um |" in text


# One short ring

def test_short_ring_at_tt(tmp_path):
    stop = ring.stop_time(PATTERN, ring.RESET_RELEASE_NS, 3, ring.ROUND_NS["tt"])
    job = ring.Job("short", "corner", "tt", PATTERN, TAP, stop, release_ns=ring.RESET_RELEASE_NS,
                   folder=str(tmp_path / "short"))
    name, found, problem = ring.simulate(job)
    print(f"{stop} ns: {problem or found['sequence']}, {found and found['reset_current_ua']:.3f} uA in reset")
    assert problem is None
    assert found["sequence"][:8] == "10111011"
    assert abs(found["reset_current_ua"]) < ring.GREATEST_RESET_UA

    # Count the round by hand: the first sample of each tap rail at or above mid-rail, a round of tokens apart
    text = (tmp_path / "short/probes.txt").read_text()
    lines = [[float(word) for word in line.split()] for line in text.splitlines()]
    size = len(ring.expected(PATTERN, TAP))
    half = stfb.corner("tt").vdd / 2
    arrivals = []
    for column in (1, 3):
        low = True
        for words in lines:
            if low and words[column] >= half and words[0] > 0.55e-9:
                arrivals.append(words[0])
            low = words[column] < half
    arrivals.sort()
    spans = [arrivals[index + size] - arrivals[index] for index in range(size, len(arrivals) - size)]
    counted = sum(spans) / len(spans) * 1e9
    round_ns = ring.ring_figures(found, PATTERN, TAP, 3)["round_ns"]
    print(f"{len(arrivals)} tokens, {len(spans)} rounds counted by hand: {counted:.4f} ns, bench {round_ns:.4f} ns")
    assert len(spans) >= 4 and round_ns == pytest.approx(counted, abs=0.01)


# Reset current against a planted fight

def test_reset_current_is_read_from_the_supply_of_a_fighting_ring(root, tmp_path, monkeypatch, planted):
    quiet = planted("ring_quiet_current_column.patch", "wutrack/benches/ring.py", "ring_quiet_current_column")

    # Plant a fight: MNR tied on, so each buffer's reset inverter fights itself until release
    text = (root / "cells/wu_stfb_buf/wu_stfb_buf.cdl").read_text()
    tied, count = re.subn(r"(?m)^(MNR \S+) RESET_B ", r"\1 VDD ", text)
    assert count == 1
    netlist = tmp_path / "wu_stfb_buf.cdl"
    netlist.write_text(f"* Deliberate test bug: MNR tied on, so the reset inverter fights itself in reset\n{tied}")
    monkeypatch.setitem(stfb.STAGES, "wu_stfb_buf", netlist)

    # Run through the current window only, once with the bench and once with the planted column
    stop = ring.CURRENT_WINDOW_NS[1] + 0.05
    job = ring.Job("fight", "corner", "tt", PATTERN, TAP, stop, release_ns=ring.RESET_RELEASE_NS,
                   folder=str(tmp_path / "bench"))
    _, found, problem = ring.simulate(job)
    assert problem is None
    _, hidden, problem = quiet.simulate(dataclasses.replace(job, folder=str(tmp_path / "quiet")))
    assert problem is None

    # Average the supply source's current over the window by hand
    text = (tmp_path / "bench/probes.txt").read_text()
    lines = [[float(word) for word in line.split()] for line in text.splitlines()]
    start, end = (edge * 1e-9 for edge in ring.CURRENT_WINDOW_NS)
    inside = [(words[0], -words[5]) for words in lines if start <= words[0] <= end]
    charge = sum((after[0] - before[0]) * (before[1] + after[1]) / 2 for before, after in zip(inside, inside[1:]))
    supplied = charge / (inside[-1][0] - inside[0][0]) * 1e6
    print(f"bench {found['reset_current_ua']:.3f} uA, planted column {hidden['reset_current_ua']:.3f} uA, "
          f"supply by hand {supplied:.3f} uA")

    # Check the bench reads the fight from the supply, and the planted column hides it
    assert found["reset_current_ua"] == pytest.approx(supplied, rel=0.02)
    assert found["reset_current_ua"] > 5 * ring.GREATEST_RESET_UA
    reasons = ring.judge_corner(found, 5.0)["reasons"]
    assert any(reason.startswith("supply current in reset") for reason in reasons)
    assert abs(hidden["reset_current_ua"]) < 0.1 * ring.GREATEST_RESET_UA
    reasons = quiet.judge_corner(hidden, 5.0)["reasons"]
    assert not any(reason.startswith("supply current in reset") for reason in reasons)


# Report

def limits_results(missed):
    corner = ring.judge_corner(corner_found(0.3), 5.0)
    return {"part": "limits", "ngspice": "ngspice-45", "corners": {"tt": corner, "ss": corner},
            "misses": ["a listed miss"] if missed else []}


def study_results(wire_kept):
    hand = ring.hand_count({"latency_ns": {"1": [0.15, 0.15], "2": [0.125, 0.125]}}, 1.2)
    throughput = {"1": {"pattern": "1--------", "tap": 8, "rounds": 4, "errors": 0, "round_ns": 1.2,
                        "throughput": 1 / 1.2}}
    table = {"tt": {"100": {"kept": True, "rounds": 5, "errors": 0}},
             "ss": {"100": {"kept": wire_kept, "rounds": 5 if wire_kept else 0, "errors": 0}}}
    reach, overall = ring.longest({name: {100: row["100"]["kept"]} for name, row in table.items()}, ring.WIRE_UM)
    return {"part": "study", "ngspice": "ngspice-45", "throughput": throughput, "hand_count": hand,
            "misses": [] if wire_kept else ["a listed miss"],
            "wire": {"lengths_um": list(ring.WIRE_UM), "ohm_per_um": 2.5, "ff_per_um": 0.169, "table": table,
                     "longest": reach, "overall_um": overall}}


def plain(text):
    return not re.search(r"/work|/tmp|build/|\.cdl|\d{4}-\d\d-\d\d|\d+:\d\d", text)


@pytest.mark.parametrize("missed", [False, True])
def test_limits_report_is_the_same_for_the_same_figures(missed):
    first, second = ring.document(limits_results(missed)), ring.document(limits_results(missed))
    print(first.splitlines()[-2])
    assert first == second and plain(first)
    assert "--part limits" in first and "at 2 of the seven corners (tt, ss)" in first
    assert "## Tokens at each corner" in first and "They were not run here." in first
    assert not re.search(r"## (Throughput|Round time|Longest wire)", first)
    assert ("a listed miss" in first) == missed


@pytest.mark.parametrize("wire_kept", [True, False])
def test_study_report_is_the_same_for_the_same_figures(wire_kept):
    first, second = ring.document(study_results(wire_kept)), ring.document(study_results(wire_kept))
    print(first.splitlines()[-2])
    assert first == second and plain(first)
    assert "--part study" in first and "the wires at 2 of the seven corners (tt, ss)" in first
    assert "## Throughput against token count" in first and "They were not run here." in first
    assert "## Tokens at each corner" not in first
    assert ("keeps its tokens with 100 um" in first) == wire_kept
    assert ("a listed miss" in first) != wire_kept
