# STFB bench pieces: schematics, release order, Metal2 RC and probe files

import pytest

from wutrack.benches import stfb


def test_schematic_turns_devices_into_subcircuit_instances(root):
    text = stfb.schematic(root / "cells/wu_stfb_buf/wu_stfb_buf.cdl")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{len(devices)} devices")
    assert devices and not any(line.startswith("M") for line in text.splitlines())
    assert "PININFO" not in text and ".ENDS" in text


@pytest.mark.parametrize("text, message", [
    (None, "no schematic"),
    ("* empty\n", "holds no subcircuit"),
    (".SUBCKT a x y\nM1 x y 0 0 nfet_01v8 w=1u l=1u\n.ENDS\n", "no kit model"),
])
def test_bad_schematic_fails(tmp_path, text, message):
    path = tmp_path / "cell.cdl"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stfb.StfbError, match=message):
        stfb.schematic(path)


def test_receivers_of_init_stages_leave_reset_first():
    times = stfb.release_times([1, 0, None, 1, None, None])
    print(times)
    assert times[2] == times[4] == times[5] == stfb.RELEASE_NS
    assert times[1] == pytest.approx(times[2] + stfb.RECEIVER_LEAD_NS)
    assert times[0] == pytest.approx(times[1] + stfb.RECEIVER_LEAD_NS)
    assert times[3] == pytest.approx(times[4] + stfb.RECEIVER_LEAD_NS)
    with pytest.raises(stfb.StfbError, match="empty stage"):
        stfb.release_times([1, 0, 1])


def test_metal2_rc_is_read_in_ohm_and_femtofarad(tmp_path):
    folder = tmp_path / "platforms/ihp-sg13g2"
    folder.mkdir(parents=True)
    (folder / "setRC.tcl").write_text("set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 1.7E-04\n")
    assert stfb.metal2_rc(tmp_path) == (pytest.approx(2.5), pytest.approx(0.17))
    (folder / "setRC.tcl").write_text("set_layer_rc -layer Metal3 -resistance 2.5E-03 -capacitance 1.7E-04\n")
    with pytest.raises(stfb.StfbError, match="no RC for Metal2"):
        stfb.metal2_rc(tmp_path)
    with pytest.raises(stfb.StfbError, match="no "):
        stfb.metal2_rc(tmp_path / "nowhere")


@pytest.mark.parametrize("text, message", [
    ("0 0 0 0\n1e-12 0 1e-12 1\n", None),
    ("0 0 0 0\n1e-12 0 1e-12\n", "3 columns"),
    ("0 0 0 0\n1e-12 0 1e-12 x\n", "not numeric"),
    ("0 0 0 0\n", "1 samples"),
    ("0 0 0 0\n1e-12 0 2e-12 1\n", "unequal time columns"),
    (None, "wrote no"),
])
def test_probe_file_is_read_strictly(tmp_path, text, message):
    path = tmp_path / "probes.txt"
    if text is not None:
        path.write_text(text)
    if message is None:
        assert stfb.read_probes(path, 2) == [[0.0, 0.0, 0.0], [1e-12, 0.0, 1.0]]
    else:
        with pytest.raises(stfb.StfbError, match=message):
            stfb.read_probes(path, 2)


def test_rising_crossings_are_interpolated():
    rows = [[0.0, 0.0], [1.0, 1.0], [2.0, 0.0], [3.0, 0.5], [4.0, 1.0]]
    assert stfb.rising(rows, 1, 0.5) == [0.5, 3.0]
