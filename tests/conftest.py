# ---------------------------------------------------------------------------
# conftest.py : shared fixtures and the list of known misses
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from talus_gate import design, kits

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and not line.startswith("#"):
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(key): a case listed in signoff/pending as not met yet")


def pytest_collection_modifyitems(config, items):
    # A case listed as a miss runs and must still fail; once it passes, the
    # strict xfail turns red so that its row leaves the list.
    rows = pending_rows()
    for item in items:
        marker = item.get_closest_marker("miss")
        if marker is None:
            continue
        key = marker.args[0]
        if key in rows:
            item.add_marker(pytest.mark.xfail(reason=f"{key}: {rows[key]}", strict=True))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def sky130():
    return kits.get_kit("sky130")


@pytest.fixture
def sized():
    return design.load(ROOT / "designs" / "sky130" / "autozero_amp.toml")


def copy_project(root):
    """Package, templates, design files and limits in a scratch root, for runs that must not touch the tree."""
    for folder in ("talus_gate", "templates", "designs"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "signoff").mkdir()
    for limits in ROOT.glob("signoff/*.limits.toml"):
        shutil.copy(limits, root / "signoff" / limits.name)
    return root


@pytest.fixture
def project_copy(tmp_path):
    return copy_project(tmp_path / "project")
