# ---------------------------------------------------------------------------
# test_build.py : talus-gate build on good and bad input
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from talus_gate import cli, design

CASES = Path(__file__).resolve().parent / "cases"


def run_build(root, *args, cwd=None):
    # The copy's own package goes first on the path, ahead of any editable
    # install, so that the copy and not the tree is built.
    env = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "talus_gate.cli", "build", *args],
                          cwd=cwd or root, env=env, capture_output=True, text=True, timeout=600)


def test_committed_views_match_the_design(root):
    _, _, views = cli.render_views(root, "sky130")
    assert views["autozero_amp.spice"] == (root / "cells/sky130/autozero_amp.spice").read_text()
    assert views["ac.spice"] == (root / "benches/sky130/ac.spice").read_text()
    assert views["swing.spice"] == (root / "benches/sky130/swing.spice").read_text()
    assert views["step.spice"] == (root / "benches/sky130/step.spice").read_text()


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


# ---------------------------------------------------------------------------
# Grid of drawn lengths
# ---------------------------------------------------------------------------

OFF_GRID = [
    ("m1_w_off_grid", "device M1: 'w' = 4.0013 um is off"),
    ("m1_l_off_grid", "device M1: 'l' = 3.0013 um is off"),
    ("m2c_finger_off_grid", "device M2c: 'w' = 10.005 um in 2 fingers of 5.0025 um puts each finger off"),
]


@pytest.mark.parametrize("layout", [[], ["--no-layout"]], ids=["layout", "no-layout"])
@pytest.mark.parametrize("case, says", OFF_GRID, ids=[case for case, _ in OFF_GRID])
def test_off_grid_design_writes_nothing(project_copy, case, says, layout):
    path = CASES / f"{case}.toml"
    result = run_build(project_copy, "--kit", "sky130", "--design", str(path), *layout)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"talus-gate: {path}: {says} the 0.005 um manufacturing grid of sky130"]
    assert not (project_copy / "build").exists()


@pytest.mark.parametrize("case, line", [
    ("m1_w_on_grid", "XM1 out fg vloc vloc sky130_fd_pr__pfet_01v8 w=4.005 l=3.0"),
    ("m1_l_on_grid", "XM1 out fg vloc vloc sky130_fd_pr__pfet_01v8 w=4.0 l=3.005"),
    ("m2c_finger_on_grid", "XM2c out ncg mid vss sky130_fd_pr__nfet_01v8 w=10.01 l=1.0"),
])
def test_design_one_grid_step_over_builds(project_copy, case, line):
    result = run_build(project_copy, "--kit", "sky130", "--design", str(CASES / f"{case}.toml"))
    assert result.returncode == 0, result.stderr
    folder = project_copy / "build/designs/sky130" / case
    assert line in (folder / "autozero_amp.spice").read_text().splitlines()
    assert (folder / "autozero_amp.gds").stat().st_size > 0


@pytest.mark.parametrize("case, says", [
    ("m1_w_garbled", "cannot be read"),
    ("m1_w_nan", "device M1: 'w' must be a number, not nan"),
])
def test_garbled_length_writes_nothing(project_copy, case, says):
    path = CASES / f"{case}.toml"
    result = run_build(project_copy, "--kit", "sky130", "--design", str(path))
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1
    assert str(path) in result.stderr and says in result.stderr
    assert not (project_copy / "build").exists()


def test_design_outside_the_root_builds_from_anywhere(project_copy, tmp_path):
    outside, elsewhere = tmp_path / "outside.toml", tmp_path / "elsewhere"
    shutil.copy(project_copy / "designs/sky130/autozero_amp.toml", outside)
    elsewhere.mkdir()
    result = run_build(project_copy, "--kit", "sky130", "--design", "../outside.toml", cwd=elsewhere)
    assert result.returncode == 0, result.stderr
    folder = project_copy / "build/designs/sky130/outside"
    netlist = (folder / "autozero_amp.spice").read_text()
    assert f"* Generated by talus-gate build from {outside}; do not edit." in netlist.splitlines()
    assert (folder / "autozero_amp.gds").stat().st_size > 0
    assert list(elsewhere.iterdir()) == []
    assert not (project_copy / "build/sky130").exists()


def test_off_grid_design_outside_the_root_writes_nothing(project_copy, tmp_path):
    shutil.copy(CASES / "m1_w_off_grid.toml", tmp_path / "outside.toml")
    result = run_build(project_copy, "--kit", "sky130", "--design", "outside.toml", cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [
        "talus-gate: outside.toml: device M1: 'w' = 4.0013 um is off the 0.005 um manufacturing grid of sky130"]
    assert not (project_copy / "build").exists()


@pytest.mark.parametrize("case", sorted(path.stem for path in CASES.glob("*.toml")
                                         if path.stem.startswith(("m1_", "m2c_", "ps_", "c1_"))))
def test_case_differs_from_the_design_in_one_line(root, case):
    def body(path):
        lines = path.read_text().splitlines()
        start = next(k for k, line in enumerate(lines) if line.startswith("kit "))
        return lines[start:]

    design_lines = body(root / "designs/sky130/autozero_amp.toml")
    case_lines = body(CASES / f"{case}.toml")
    assert len(design_lines) == len(case_lines)
    changed = [(old, new) for old, new in zip(design_lines, case_lines) if old != new]
    assert len(changed) == 1
    assert changed[0][0].split("=")[0] == changed[0][1].split("=")[0]


def test_sg13g2_case_differs_from_its_design_in_one_line(root):
    def body(path):
        lines = path.read_text().splitlines()
        return lines[next(k for k, line in enumerate(lines) if line.startswith("kit ")):]

    changed = [(old, new) for old, new in zip(body(root / "designs/sg13g2/autozero_amp.toml"),
                                             body(CASES / "sg13g2_ps_count_1000.toml")) if old != new]
    assert changed == [("count = 3", "count = 1000")]


# ---------------------------------------------------------------------------
# Floor plan limits and the build folder
# ---------------------------------------------------------------------------

PAST_THE_PLAN = [
    ("sky130", "ps_count_1000", "the floor plan holds at most 20 Ps, not 1000"),
    ("sky130", "ps_count_21", "the floor plan holds at most 20 Ps, not 21"),
    ("sky130", "m1_count_1000", "the floor plan holds one M1, not 1000"),
    ("sky130", "c1_units_1000", "1002 capacitor units exceed the floor plan's 400"),
    ("sky130", "c1_units_399", "401 capacitor units exceed the floor plan's 400"),
    ("sg13g2", "sg13g2_ps_count_1000", "the floor plan holds at most 20 Ps, not 1000"),
]


@pytest.mark.parametrize("layout, status, prefix", [([], 1, "build failed: "), (["--no-layout"], 2, "")],
                         ids=["layout", "no-layout"])
@pytest.mark.parametrize("kit, case, says", PAST_THE_PLAN, ids=[case for _, case, _ in PAST_THE_PLAN])
def test_design_past_the_floor_plan_writes_nothing(project_copy, kit, case, says, layout, status, prefix):
    result = run_build(project_copy, "--kit", kit, "--design", str(CASES / f"{case}.toml"), *layout)
    assert result.returncode == status
    assert result.stderr.splitlines() == [f"talus-gate: {prefix}design cannot be laid out: {says}"]
    assert not (project_copy / "build").exists()


def edit_design(root, old, new):
    path = root / "designs/sky130/autozero_amp.toml"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_text_views_remove_the_layout_of_an_earlier_design(project_copy):
    folder = project_copy / "build/sky130"
    assert run_build(project_copy, "--kit", "sky130").returncode == 0
    assert {path.name for path in folder.iterdir()} == {"ac.spice", "swing.spice", "step.spice",
                                                       "autozero_amp.spice", "autozero_amp.tcl", "autozero_amp.gds",
                                                       "autozero_amp.magic.log"}
    edit_design(project_copy, "c1_units = 21", "c1_units = 20")
    result = run_build(project_copy, "--kit", "sky130", "--no-layout")
    assert result.returncode == 0, result.stderr
    assert {path.name for path in folder.iterdir()} == {"ac.spice", "swing.spice", "step.spice",
                                                       "autozero_amp.spice"}
    assert (folder / "autozero_amp.spice").read_text().count(" fg in sky130_fd_pr__cap_mim_m3_1") == 20


def test_refused_design_leaves_the_earlier_views(project_copy):
    folder = project_copy / "build/sky130"
    assert run_build(project_copy, "--kit", "sky130", "--no-layout").returncode == 0
    before = {path.name: path.read_text() for path in folder.iterdir()}
    edit_design(project_copy, "c1_units = 21", "c1_units = 1000")
    result = run_build(project_copy, "--kit", "sky130", "--no-layout")
    assert result.returncode == 2
    assert {path.name: path.read_text() for path in folder.iterdir()} == before


def test_committed_design_named_by_path_builds_into_the_kit_folder(project_copy, tmp_path):
    result = run_build(project_copy, "--kit", "sky130", "--no-layout", "--design",
                       str(project_copy / "designs/sky130/autozero_amp.toml"), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    netlist = (project_copy / "build/sky130/autozero_amp.spice").read_text()
    assert "* Generated by talus-gate build from designs/sky130/autozero_amp.toml; do not edit." in netlist.splitlines()
    assert not (project_copy / "build/designs").exists()


def test_other_design_in_the_root_gets_its_own_folder(project_copy):
    other = project_copy / "designs/sky130/trial.toml"
    shutil.copy(project_copy / "designs/sky130/autozero_amp.toml", other)
    result = run_build(project_copy, "--kit", "sky130", "--no-layout", "--design", str(other))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["wrote build/designs/sky130/trial/autozero_amp.spice",
                                          "wrote build/designs/sky130/trial/ac.spice",
                                          "wrote build/designs/sky130/trial/swing.spice",
                                          "wrote build/designs/sky130/trial/step.spice"]
    assert not (project_copy / "build/sky130").exists()
