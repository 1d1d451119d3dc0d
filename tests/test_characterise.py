# Characteriser: choice of side state, bad ngspice output, and checks against second simulations

import json

import pytest

from wutrack import characterise, logic, spice
from wutrack.characterise import Bench, CharacteriseError, Corner, Unsettled, slowest

TT = Corner("tt", "tt", 1.2, 25)
INVERTER = logic.Model("cinv", ["A"], {"Y": "!A"})


def test_slowest_side_state_either_order():
    slow = ([[3.0, 1.0]], [[30.0, 10.0]])
    fast = ([[2.0, 4.0]], [[20.0, 40.0]])
    for candidates, first in (([slow, fast], 0), ([fast, slow], 1)):
        delays, transitions, picked = slowest(candidates)
        assert delays == [[3.0, 4.0]]
        assert transitions == [[30.0, 40.0]], "the transition must come with its own side state's delay"
        assert picked == [[first, 1 - first]]


def test_slowest_needs_a_candidate():
    with pytest.raises(CharacteriseError):
        slowest([])


def bench(tmp_path):
    netlist = tmp_path / "cinv.spice"
    netlist.write_text(".subckt cinv Y A VDD VSS\n.ends\n")
    made = Bench("cinv", netlist, INVERTER, TT, [0.02, 0.1], [0.001, 0.01])
    made.deck()
    return made


def fake_output(made, **changes):
    lines = [f"leak_{number} = -1e-10" for number in range(len(made.states))]
    for copy, arc in enumerate(made.copies):
        begin, end = (0.0, 1.2) if arc.output_rises else (1.2, 0.0)
        for i in range(2):
            for j in range(2):
                values = {"dly": 2e-11, "slw": 3e-11, "chg": -1e-15, "pin": 3e-15, "before": -1e-10,
                          "after": -1e-10, "first": begin, "final": end}
                for name, value in values.items():
                    lines.append(f"{name}_{copy}_{i}_{j} = {changes.get(f'{name}_{copy}_{i}_{j}', value)}")
    return "\n".join(lines) + "\n"


def test_complete_output_gives_tables(tmp_path):
    made = bench(tmp_path)
    tables = made.collect(fake_output(made))
    assert len(tables["arcs"]) == 2
    assert tables["arcs"][0]["delay"][0][0] == pytest.approx(0.02)
    assert tables["capacitance"]["A"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    assert len(tables["leakage"]) == 2 and tables["leakage"][0]["value"] == pytest.approx(120)


def test_truncated_output_fails(tmp_path):
    made = bench(tmp_path)
    text = fake_output(made)
    with pytest.raises(spice.SpiceError, match="no value for"):
        made.collect(text[: len(text) // 2])


def test_garbled_value_fails(tmp_path):
    made = bench(tmp_path)
    text = fake_output(made).replace("dly_1_1_0 = 2e-11", "dly_1_1_0 = 2e-1x1")
    with pytest.raises(spice.SpiceError, match="dly_1_1_0"):
        made.collect(text)


def test_missing_measurement_fails(tmp_path):
    made = bench(tmp_path)
    text = "\n".join(line for line in fake_output(made).splitlines() if not line.startswith("leak_1 "))
    with pytest.raises(spice.SpiceError, match="leak_1"):
        made.collect(text)


def test_unsettled_output_fails(tmp_path):
    made = bench(tmp_path)
    arc = made.copies[0]
    end = 0.9 if arc.output_rises else 0.3
    with pytest.raises(Unsettled, match="final sample"):
        made.collect(fake_output(made, **{"final_0_1_1": end}))


def test_delay_before_the_input_edge_begins_fails(tmp_path):
    made = bench(tmp_path)
    ramp = made.times(made.slews[0], made.loads[0])[1]
    with pytest.raises(CharacteriseError, match="delay of"):
        made.collect(fake_output(made, **{"dly_0_0_0": -ramp / 2 - 1e-13}))


def test_output_crossing_before_the_input_mid_point_is_kept(tmp_path):
    made = bench(tmp_path)
    ramp = made.times(made.slews[0], made.loads[0])[1]
    result = made.collect(fake_output(made, **{"dly_0_0_0": -ramp / 2 + 1e-13}))
    print(f"ramp {ramp:.3e} s, first delay kept")
    assert result["arcs"]


def test_failed_run_writes_no_table(tmp_path):
    netlist = tmp_path / "cinv.spice"
    netlist.write_text(".subckt cinv Y A VDD VSS\nx1 Y A VDD VDD no_such_model w=1u l=1u\n.ends\n")
    target = tmp_path / "out" / "cinv.json"
    target.parent.mkdir()
    target.write_text("{}")
    name, corner, problem = characterise._job(("cinv", netlist, INVERTER, TT, [0.02], [0.001],
                                               tmp_path / "run", 1.0, target))
    print(problem)
    assert problem and not target.exists()


def test_corners_come_from_the_locked_limits(root):
    found = {corner.name: corner for corner in characterise.corners(root / "signoff/wutrack.limits.toml")}
    assert found["ss"] == Corner("ss", "ss", 1.08, 125)
    with pytest.raises(CharacteriseError):
        characterise.corners(root / "signoff/pending")


def inverter_result(root):
    path = root / "build/kitref/char/tt/sg13g2_inv_1.json"
    return json.loads(path.read_text())


SECOND_DELAY = """second simulation of sg13g2_inv_1 delay
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 {end_rise:.6e} 1.2 5n 1.2 {start_fall:.6e} 1.2 {end_fall:.6e} 0)
x1 y a vdd 0 sg13g2_inv_1
cload y 0 {load}p
.tran 1p 10n 0 10p
.control
run
meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.endc
.end
"""


def test_inverter_delay_matches_a_second_simulation(root, tmp_path):
    # A plain deck of its own, with one ramp each way; a factor of 2 or a swapped edge would show here
    result = inverter_result(root)
    slew, load = result["grid"]["slew"][1], result["grid"]["load"][3]
    ramp = slew / 0.6 * 1e-9
    deck = SECOND_DELAY.format(netlist=(root / "build/extracted/sg13g2_inv_1.spice").resolve(),
                               end_rise=1e-9 + ramp, start_fall=5e-9, end_fall=5e-9 + ramp, load=load)
    second = spice.measurements(spice.run(deck, tmp_path / "second"), ["rise", "fall"])
    tables = {arc["output_rises"]: arc["delay"][1][3] for arc in result["arcs"]}
    print(f"slew {slew} ns, load {load} pF: tables {tables}, second simulation {second}")
    assert abs(tables[True] - tables[False]) > 0.03 * tables[True], "the edges must differ for this test to bite"
    assert tables[True] == pytest.approx(second["rise"] * 1e9, rel=0.02)
    assert tables[False] == pytest.approx(second["fall"] * 1e9, rel=0.02)


SECOND_CAPACITANCE = """second simulation of sg13g2_inv_1 input capacitance
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vin a 0 dc 0 ac 1
x1 y a vdd 0 sg13g2_inv_1
.control
let total = 0
let count = 0
foreach bias 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vin dc = $bias
  ac lin 1 10meg 10meg
  let total = total + abs(imag(i(vin))) / (2 * 3.14159265 * 10e6)
  let count = count + 1
end
let mean = total / count
echo "capacitance = $&mean"
.endc
.end
"""


def test_inverter_capacitance_matches_a_small_signal_average(root, tmp_path):
    # The small-signal capacitance averaged over the swing is charge over swing when the output
    # follows the input slowly; the transient figure carries some Miller charge on top
    result = inverter_result(root)
    deck = SECOND_CAPACITANCE.format(netlist=(root / "build/extracted/sg13g2_inv_1.spice").resolve())
    second = spice.measurements(spice.run(deck, tmp_path / "second"), ["capacitance"])["capacitance"] * 1e12
    figure = result["capacitance"]["A"]
    mean = (figure["rise"] + figure["fall"]) / 2
    print(f"charge over swing {mean:.5f} pF, small-signal mean {second:.5f} pF")
    assert mean == pytest.approx(second, rel=0.3)


ASYMMETRIC = logic.Model("acel", ["A", "B"], {"Y": "IQ"}, "IQ", ["H H : - : H", "- L : - : L", "L H : - : N"])


def test_an_edge_that_moves_no_output_still_gives_a_capacitance(tmp_path):
    netlist = tmp_path / "acel.spice"
    netlist.write_text(".subckt acel Y A B VDD VSS\n.ends\n")
    made = Bench("acel", netlist, ASYMMETRIC, TT, [0.02, 0.1], [0.001, 0.01])
    made.deck()
    assert [(quiet.pin, quiet.input_rises) for quiet in made.quiet] == [("A", False)]
    quiet = made.quiet[0]
    assert quiet.vector[0] == 1, "A can fall only from a state with A high"
    lines = [f"leak_{number} = -1e-10" for number in range(len(made.states))]
    for copy, item in enumerate(made.copies):
        for i in range(2):
            for j in range(2):
                if item in made.quiet:
                    lines.append(f"pin_{copy}_{i}_{j} = {-6e-15 if (i, j) == (1, 1) else -1e-15}")
                    continue
                begin, end = (0.0, 1.2) if item.output_rises else (1.2, 0.0)
                values = {"dly": 2e-11, "slw": 3e-11, "chg": -1e-15, "pin": 3e-15, "before": -1e-10,
                          "after": -1e-10, "first": begin, "final": end}
                lines += [f"{name}_{copy}_{i}_{j} = {value}" for name, value in values.items()]
    tables = made.collect("\n".join(lines) + "\n")
    assert tables["capacitance"]["A"]["fall"] == pytest.approx(6e-15 / 1.2 * 1e12)
    assert tables["capacitance"]["A"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    with pytest.raises(spice.SpiceError, match="pin_"):
        made.collect("\n".join(line for line in lines if not line.startswith(f"pin_{len(made.arcs)}_")))


def test_kit_build_is_read_from_the_datasheets_table(root, tmp_path):
    build = characterise.kit_build(root / "kitbuild/datasheets.toml", "kitbuild_ac2")
    assert build["parts"] == ["sg13g2_o21ai_1", "sg13g2_inv_1"]
    with pytest.raises(CharacteriseError, match="no kit build"):
        characterise.kit_build(root / "kitbuild/datasheets.toml", "nokit_build")
    (tmp_path / "bad.toml").write_text("[build.x\n")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.kit_build(tmp_path / "bad.toml", "x")
