import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def out_dir(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder


@pytest.fixture(scope="session")
def tech():
    from tech import read_rules
    return read_rules.load(ROOT / "tech" / "rules.toml")


@pytest.fixture(scope="session")
def slot():
    from tech import read_io_lef
    return read_io_lef.load(ROOT / "tech" / "padring.toml")
