# Shared fixtures

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from wutrack.kit import kit

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def process_kit():
    return kit()


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def fake_kit(tmp_path, process_kit):
    """A kit tree of links to the installed kit's files, which a test can then break."""
    def make(skip=()):
        base = tmp_path / "pdk" / process_kit.name
        wanted = [process_kit.stdcell_gds, process_kit.stdcell_lef, process_kit.tech_lef,
                  process_kit.layer_properties]
        for path in wanted:
            relative = path.relative_to(process_kit.root)
            if relative.as_posix() in skip:
                continue
            target = base / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.symlink_to(path)
        return base
    return make


@pytest.fixture
def planted(tmp_path):
    """A copy of a product module with a deliberate test bug from tests/cases/bugs applied, imported apart."""
    def make(bug, source, name):
        copy = tmp_path / "planted" / source
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, copy)
        patch = ROOT / "tests/cases/bugs" / bug
        result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(tmp_path / "planted"), "-i",
                                 str(patch)], capture_output=True, text=True)
        if result.returncode:
            pytest.fail(f"{bug} does not apply to {source}: {result.stdout}{result.stderr}")
        spec = importlib.util.spec_from_file_location(name, copy)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        print(f"planted {bug} in a copy of {source}")
        return module
    return make
