# ---------------------------------------------------------------------------
# test_size_command.py : bad specifications at the size command
# ---------------------------------------------------------------------------

import errno
import fcntl
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from talus_gate import cli, sizing

from conftest import ROOT, copy_project

CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "autozero_amp.toml"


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


# ---------------------------------------------------------------------------
# Work folder lock and the files written
# ---------------------------------------------------------------------------

class FakeSizing:
    """Stands in for the loop, so that the command's own steps run in a moment."""

    def __init__(self, failure=None):
        self.failure = failure
        self.calls = 0

    def size(self, *args, **keys):
        self.calls += 1
        if self.failure:
            raise self.failure
        return object()


@pytest.fixture
def sizing_root(tmp_path, monkeypatch):
    root = copy_project(tmp_path / "project")
    monkeypatch.setattr(cli, "ROOT", root)
    design_text = (root / "designs/sky130/autozero_amp.toml").read_text()
    monkeypatch.setattr(sizing, "design_text", lambda *args: design_text)
    monkeypatch.setattr(sizing, "report_text", lambda *args: "# Sizing report\n")
    return root


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "sized.toml").write_text("old design\n")
    (folder / "sized.sizing.md").write_text("old report\n")
    return folder / "sized.toml"


def folder_text(folder):
    return {path.name: path.read_text() for path in sorted(folder.iterdir())}


def held_lock(work, pid):
    work.mkdir(parents=True, exist_ok=True)
    handle = open(work / "lock", "w")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    handle.write(f"{pid}\n")
    handle.flush()
    return handle


def test_size_writes_the_design_and_report_and_frees_the_folder(sizing_root, out, monkeypatch, capsys):
    fake = FakeSizing()
    monkeypatch.setattr(sizing, "size", fake.size)
    assert cli.run_size("sky130", str(SPEC), str(out)) == 0
    assert fake.calls == 1
    assert folder_text(out.parent) == {"sized.sizing.md": "# Sizing report\n",
                                       "sized.toml": (sizing_root / "designs/sky130/autozero_amp.toml").read_text()}
    assert capsys.readouterr().out.splitlines() == [f"wrote {out}", f"wrote {out.with_name('sized.sizing.md')}"]
    held_lock(sizing_root / "build/sizing/sky130/sized", 1).close()


def test_second_run_is_refused_while_the_first_holds_the_folder(sizing_root, out, monkeypatch, capsys):
    fake = FakeSizing()
    monkeypatch.setattr(sizing, "size", fake.size)
    with held_lock(sizing_root / "build/sizing/sky130/sized", 4321):
        status = cli.run_size("sky130", str(SPEC), str(out))
    assert status == 2 and fake.calls == 0
    assert capsys.readouterr().err.splitlines() == [
        "talus-gate: another size run (process 4321) holds build/sizing/sky130/sized; this run stops without sizing"]
    assert folder_text(out.parent) == {"sized.sizing.md": "old report\n", "sized.toml": "old design\n"}


def test_second_run_of_the_command_is_refused(tmp_path):
    root = copy_project(tmp_path / "project")
    out = tmp_path / "sized.toml"
    command = [sys.executable, "-m", "talus_gate.cli", "size", "--kit", "sky130", "--spec", str(SPEC),
               "--out", str(out)]
    with held_lock(root / "build/sizing/sky130/sized", os.getpid()):
        result = subprocess.run(command, cwd=root, env=dict(os.environ, PYTHONPATH=str(root)),
                                capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"talus-gate: another size run (process {os.getpid()}) holds "
                                          f"build/sizing/sky130/sized; this run stops without sizing"]
    assert not out.exists()


def test_unsettled_sizing_writes_nothing_and_lists_its_rows(sizing_root, out, monkeypatch, capsys):
    rows = [sizing.Verdict(sizing.Row("gain_db", "gain_db", 19.5, 20.5, "dB", 0.15), value, run, slack)
            for value, run, slack in ((19.4, "tt", -0.25), (19.16, "ff_hot", -0.49))]
    fake = FakeSizing(sizing.Unsettled("no remedy left after iteration 2", rows))
    monkeypatch.setattr(sizing, "size", fake.size)
    assert cli.run_size("sky130", str(SPEC), str(out)) == 1
    lines = capsys.readouterr().err.splitlines()
    assert all(line.startswith("talus-gate: ") for line in lines)
    assert lines[1] == "talus-gate:   gain_db  19.5 to 20.5 dB, margin 0.15  worst 19.16 dB at ff_hot"
    assert "committed designs/sky130/autozero_amp.toml, and signoff/pending" in lines[-1]
    assert folder_text(out.parent) == {"sized.sizing.md": "old report\n", "sized.toml": "old design\n"}
    held_lock(sizing_root / "build/sizing/sky130/sized", 1).close()


def test_failed_write_leaves_no_partial_file(sizing_root, out, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "size", FakeSizing().size)
    write_text = Path.write_text

    def disk_full(path, text):
        if path.name.startswith(".sized.toml."):
            write_text(path, text[:len(text) // 2])
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))
        return write_text(path, text)

    monkeypatch.setattr(Path, "write_text", disk_full)
    assert cli.run_size("sky130", str(SPEC), str(out)) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"talus-gate: cannot write {out} and its report: {os.strerror(errno.ENOSPC)}"]
    assert folder_text(out.parent) == {"sized.sizing.md": "old report\n", "sized.toml": "old design\n"}
