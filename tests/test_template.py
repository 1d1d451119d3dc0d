# Row template measured from sg13g2_inv_1

import re
import subprocess
import sys

import gdstk
import pytest

from wutrack.kit import KitError, kit, platform_lef
from wutrack.layout.template import measure, read_site


def lef_macro(path, name):
    text = path.read_text()
    return re.search(rf"^MACRO {name}\b(.*?)^END {name}\b", text, re.S | re.M).group(1)


def first_rect(macro, pin):
    body = re.search(rf"PIN {pin}\b(.*?)END {pin}\b", macro, re.S).group(1)
    return tuple(round(float(value) * 1000) for value in re.search(r"RECT ([-\d. ]+) ;", body).group(1).split())


def test_template_agrees_with_the_kit_lef(process_kit):
    template = measure(process_kit)
    macro = lef_macro(process_kit.stdcell_lef, "sg13g2_inv_1")
    width, height = (round(float(value) * 1000) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", macro).groups())
    print(f"inv_1 is {width} by {height} nm; site {template.site_width} by {template.height} nm")
    assert height == template.height
    assert width % template.site_width == 0
    assert f"SITE {template.site}" in macro
    assert first_rect(macro, "VDD") == (0, template.vdd_rail.bottom, width, template.vdd_rail.top)
    assert first_rect(macro, "VSS") == (0, template.vss_rail.bottom, width, template.vss_rail.top)
    assert template.vss_rail.centre == 0 and template.vdd_rail.centre == template.height


def test_template_is_measured_not_typed(process_kit):
    template = measure(process_kit)
    # the ties sit under the rails and the wells meet between the rows
    assert template.vss_rail.bottom < template.substrate_ties.activ.bottom < template.substrate_ties.activ.top
    assert template.well_ties.activ.top < template.vdd_rail.top
    assert template.vss_rail.top < template.nwell.bottom < template.psd.bottom < template.vdd_rail.bottom
    assert template.substrate_ties.contact_pitch == template.site_width


def test_platform_lef_gives_the_same_site(process_kit):
    assert read_site(platform_lef()) == read_site(process_kit.stdcell_lef)


def run_template(env_root, name="ihp-sg13g2"):
    env = {"PDK_ROOT": str(env_root), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "wutrack.layout.template", "--kit", name], env=env,
                          capture_output=True, text=True)


def test_missing_kit_file_is_a_clear_error(fake_kit):
    base = fake_kit(skip={"libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"})
    with pytest.raises(KitError, match="missing file .*sg13g2_stdcell.gds"):
        measure(kit(pdk_root=base.parent))
    result = run_template(base.parent)
    print(result.stderr.strip())
    assert result.returncode != 0 and "missing file" in result.stderr


def test_kit_without_the_inverter_is_a_clear_error(fake_kit):
    base = fake_kit(skip={"libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"})
    library = gdstk.Library()
    library.new_cell("sg13g2_nand2_1").add(gdstk.rectangle((0, 0), (1, 1)))
    target = base / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))
    with pytest.raises(KitError, match="has no cell sg13g2_inv_1"):
        measure(kit(pdk_root=base.parent))
    result = run_template(base.parent)
    print(result.stderr.strip())
    assert result.returncode != 0 and "sg13g2_inv_1" in result.stderr


def test_unknown_kit_name_is_a_clear_error(process_kit):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit("nokit")
    result = run_template(process_kit.root.parent, "nokit")
    print(result.stderr.strip())
    assert result.returncode != 0 and "nokit" in result.stderr


def test_lef_without_the_site_is_a_clear_error(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("VERSION 5.7 ;\nMACRO x\nEND x\n")
    with pytest.raises(KitError, match="no SITE CoreSite"):
        read_site(path)
