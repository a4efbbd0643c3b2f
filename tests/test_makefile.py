# ---------------------------------------------------------------------------
# test_makefile.py : Makefile inputs and defaults, and the README's
# ---------------------------------------------------------------------------

import os
import subprocess
import tomllib
from pathlib import Path

from talus_gate import kits

from conftest import ROOT


def make(*args, **extra):
    # An outer make passes its flags down, and PYTHON_EXE may be set in the shell.
    env = {key: value for key, value in os.environ.items()
           if key not in ("PYTHON_EXE", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *args], env=dict(env, **extra),
                          capture_output=True, text=True, timeout=120)


def test_sizing_reads_the_pending_list():
    result = make("-p", "-q", "clean")
    rules = [line for line in result.stdout.splitlines() if line.startswith("build/%/autozero_amp.toml:")]
    assert len(rules) == 1
    inputs = rules[0].split(":", 1)[1].split("|")[0].split()
    assert "signoff/pending" in inputs and "specs/autozero_amp.toml" in inputs


def antenna_commands(**extra):
    result = make("-n", "antenna", **extra)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if "talus_gate.cli antenna" in line]


def test_antenna_gets_a_default_python_exe():
    commands = antenna_commands()
    assert len(commands) == 1
    assert commands[0].count("PYTHON_EXE=/opt/eda/bin/python3 ") == 2


def test_antenna_takes_python_exe_from_the_shell():
    commands = antenna_commands(PYTHON_EXE="/tmp/python-with-klayout")
    assert commands[0].count("PYTHON_EXE=/tmp/python-with-klayout ") == 2
    assert "/opt/eda/bin/python3" not in commands[0]


# ---------------------------------------------------------------------------
# Defaults named in the README
# ---------------------------------------------------------------------------

def readme_defaults():
    found = {}
    for line in (ROOT / "README.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 3 and cells[0] in ("`PDK_ROOT`", "`PYTHON_EXE`"):
            found[cells[0].strip("`")] = cells[1].split("`")[1]
    return found


def test_readme_names_the_defaults_in_use(monkeypatch):
    defaults = readme_defaults()
    assert set(defaults) == {"PDK_ROOT", "PYTHON_EXE"}

    result = make("-s", "--eval=show-python-exe: ; @echo $(PYTHON_EXE)", "show-python-exe")
    assert result.stdout.strip() == defaults["PYTHON_EXE"]

    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kits.get_kit("sky130").path("") == Path(defaults["PDK_ROOT"]) / "sky130A"


def test_readme_names_the_installed_command():
    scripts = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["scripts"]
    assert "talus-gate" in scripts
    assert "`.venv/bin/talus-gate`" in (ROOT / "README.md").read_text()
