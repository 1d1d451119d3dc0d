# Shared fixtures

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
