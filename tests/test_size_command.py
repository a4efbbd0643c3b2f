# ---------------------------------------------------------------------------
# test_size_command.py : bad specifications at the size command
# ---------------------------------------------------------------------------

import hashlib
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def tree(folder):
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def size(*args):
    return subprocess.run([sys.executable, "-m", "talus_gate.cli", "size", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("kit, case, cause", [
    ("sky130", "spec_garbled.toml", "garbled TOML"),
    ("sky130", "spec_missing_row.toml", "'corner_hz' is missing"),
    ("sky130", "spec_wrong_type.toml", "'max' must be a number"),
    ("sky130", "spec_nokit.toml", "no supply for kit 'sky130'"),
    ("nokit", None, "unknown kit 'nokit'"),
    ("sky130", "spec_current_0u1.toml", "supply_current_ua"),
    ("sky130", "spec_gain_60db.toml", "gain_db"),
    ("sky130", "spec_gain_minus20db.toml", "must lie above 0 dB, not -20.5 to -19.5 dB"),
])
def test_bad_specification_exits_2_and_writes_nothing(kit, case, cause):
    before = tree(ROOT / "designs")
    args = ["--kit", kit] + (["--spec", str(CASES / case)] if case else [])
    result = size(*args)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert lines[-1].startswith("talus-gate: ") and cause in lines[-1]
    assert not [line for line in lines if line.startswith("Traceback")]
    assert result.stdout == ""
    assert tree(ROOT / "designs") == before
