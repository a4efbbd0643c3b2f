# ---------------------------------------------------------------------------
# test_makefile.py : sizing inputs and the antenna environment
# ---------------------------------------------------------------------------

import os
import subprocess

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
