# ---------------------------------------------------------------------------
# test_build.py : talus-gate build on good and bad input
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from talus_gate import cli, design


def run_build(cwd, *args):
    return subprocess.run([sys.executable, "-m", "talus_gate.cli", "build", *args],
                          cwd=cwd, capture_output=True, text=True)


def test_committed_views_match_the_design(root):
    _, _, views = cli.render_views(root, "sky130")
    assert views["autozero_amp.spice"] == (root / "cells/sky130/autozero_amp.spice").read_text()
    assert views["ac.spice"] == (root / "benches/sky130/ac.spice").read_text()


def test_netlist_repeats_instances(root):
    _, sized, views = cli.render_views(root, "sky130")
    netlist = views["autozero_amp.spice"]
    assert " m=" not in netlist and "mult=" not in netlist
    assert netlist.count(" fg in sky130_fd_pr__cap_mim_m3_1") == sized["capacitor"]["c1_units"]
    assert netlist.count(" fg out sky130_fd_pr__cap_mim_m3_1") == sized["capacitor"]["c2_units"]
    assert netlist.count("vloc ibias vdd vdd") == 3
    assert ".subckt autozero_amp vdd vss in out fg ibias" in netlist


def test_unknown_kit_writes_nothing(project_copy):
    result = run_build(project_copy, "--kit", "nokit")
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr
    assert not (project_copy / "build").exists()


def test_missing_design_writes_nothing(project_copy):
    (project_copy / "designs/sky130/autozero_amp.toml").unlink()
    result = run_build(project_copy, "--kit", "sky130")
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert not (project_copy / "build").exists()


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("[capacitor]", "[capacitor"), "cannot be read"),
    (lambda text: text.replace("c1_units = 21", "c1_units = 0"), "c1_units"),
    (lambda text: text.replace("w     = 8.0", "w     = \"8\""), "must be a number"),
    (lambda text: text.replace("[device.M2c]", "[device.M3]"), "device M2c is missing"),
    (lambda text: text.replace("vinj  = 0.25", ""), "'vinj' is missing"),
    (lambda text: text.replace('kit  = "sky130"', 'kit  = "nokit"'), "sized for kit 'nokit'"),
])
def test_garbled_design_writes_nothing(project_copy, damage, message):
    path = project_copy / "designs/sky130/autozero_amp.toml"
    path.write_text(damage(path.read_text()))
    result = run_build(project_copy, "--kit", "sky130")
    assert result.returncode == 2
    assert message in result.stderr
    assert not (project_copy / "build").exists()


def test_design_the_floor_plan_cannot_hold_writes_nothing(project_copy):
    path = project_copy / "designs/sky130/autozero_amp.toml"
    text = path.read_text()
    start = text.index("[device.M1]")
    path.write_text(text[:start] + text[start:].replace("count = 1", "count = 2", 1))
    result = run_build(project_copy, "--kit", "sky130")
    assert result.returncode == 1
    assert "floor plan holds one M1, not 2" in result.stderr
    assert not (project_copy / "build").exists()


def test_alpha_out_of_range(sized):
    sized["model"]["alpha"] = 1.5
    with pytest.raises(design.DesignError, match="alpha"):
        design.check(sized)
