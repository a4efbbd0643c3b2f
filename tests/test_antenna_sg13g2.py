# ---------------------------------------------------------------------------
# test_antenna_sg13g2.py : KLayout antenna check of SG13G2 layouts
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from talus_gate import antenna_sg13g2 as check_module
from talus_gate import kits
from talus_gate.antenna import AntennaError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "antenna_sg13g2_cases.py"
CELL = "autozero_amp"
LIMIT = 200.0

# ---------------------------------------------------------------------------
# Generated layouts, each checked once
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def sg13g2():
    return kits.get_kit("sg13g2")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("antenna_sg13g2")
    subprocess.run(["klayout", "-b", "-r", str(GENERATOR), "-rd", f"out={out}"],
                   check=True, capture_output=True, timeout=300)
    return out


@pytest.fixture(scope="module")
def results(cases, sg13g2):
    found = {}
    for folder in sorted(cases.iterdir()):
        try:
            found[folder.name] = check_module.check(ROOT, sg13g2, CELL, folder)
        except AntennaError as error:
            found[folder.name] = error
    return found


def reports(cases, name):
    work = cases / name / check_module.RUN_FOLDER
    kit = check_module.read_report(next((work / "kit").glob("*.lyrdb")))
    divided = check_module.read_report(work / "divided" / f"{CELL}_antenna_divided.lyrdb")
    net = check_module.parse_net((work / "net" / "klayout.out").read_text())
    return kit, divided, net


def test_ratio_just_under_the_limit_passes(results):
    result = results["just_under"]
    assert result.violations == []
    assert result.ratio == pytest.approx(199.9, rel=1e-6)
    assert (result.limit, result.rule) == (LIMIT, "Ant.b_Metal1")
    assert result.lines() == ["antenna: fg ratio 199.9 (limit 200) on Ant.b_Metal1, 0 violations"]


def test_ratio_just_past_the_limit_fails(results):
    # The deck marks every cumulative metal step from Metal1 to TopMetal2.
    result = results["just_past"]
    assert result.ratio == pytest.approx(200.1, rel=1e-6)
    assert [v.marker.rule for v in result.violations] == [f"Ant.b_{layer}" for layer in check_module.METALS]
    assert result.lines()[0] == "antenna: violation Ant.b_Metal1 in autozero_amp: ratio 200.1 >= limit 200, at (0.50, 0.50) um"
    assert result.lines()[-1] == "antenna: fg ratio 200.1 (limit 200) on Ant.b_Metal1, 7 violations"


@pytest.mark.parametrize("case", ["two_nets", "two_nets_reversed"])
def test_fg_is_told_from_a_worse_net(results, case):
    result = results[case]
    assert result.violations == []
    assert result.ratio == pytest.approx(50.0, rel=1e-6)


def test_violation_off_fg_fails_with_fg_under_its_limit(results):
    result = results["other_past"]
    assert len(result.violations) == 7
    assert all(v.marker.value(check_module.RULE_TABLE[v.marker.rule].figure) == pytest.approx(250.0)
               for v in result.violations)
    assert "at (20.50, 0.50) um" in result.lines()[0]
    assert result.ratio == pytest.approx(50.0, rel=1e-6)


def test_ratio_matches_hand_calculation(results):
    # Gate 2.0 x 0.8 in a device cell, Metal1 1.0 x 24 and Metal2 1.5 x 20 in the top cell.
    gate_um2 = 2.0 * 0.8
    metal_um2 = 1.0 * 24.0 + 1.5 * 20.0
    result = results["two_metals"]
    assert result.ratio == pytest.approx(metal_um2 / gate_um2, rel=1e-3)
    assert result.rule == "Ant.b_Metal2"


def test_missing_label_fails(results):
    assert isinstance(results["no_label"], AntennaError)
    assert "no net labelled fg" in str(results["no_label"])


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_limit_in_both_orders(order):
    candidates = [(150.0, 200.0, "Ant.b_Metal1"), (12.0, 20.0, "Ant.d_Via1"), (160.0, 200.0, "Ant.b_Metal2"),
                  (160.0, 200.0, "Ant.b_Metal3")][::order]
    assert check_module.worst(candidates) == (160.0, 200.0, "Ant.b_Metal2")


def test_divided_ratio_over_the_limit_needs_a_kit_violation(cases):
    kit, divided, net = reports(cases, "just_past")
    kit.markers = []
    with pytest.raises(AntennaError, match="kit's run passes Ant.b_Metal1"):
        check_module.judge(kit, divided, net)


def test_kit_marker_under_its_limit_fails(cases):
    kit, divided, net = reports(cases, "just_past")
    kit.limits["Ant.b_Metal1"] = 300.0
    divided.limits["Ant.b_Metal1"] = 300.0 / check_module.DIVISOR
    with pytest.raises(AntennaError, match="under its limit"):
        check_module.judge(kit, divided, net)


def test_undivided_second_run_fails(cases):
    kit, _, net = reports(cases, "just_under")
    with pytest.raises(AntennaError, match="divided run has limit"):
        check_module.judge(kit, kit, net)


def test_fg_gate_missing_from_the_report_fails(cases):
    kit, divided, net = reports(cases, "just_under")
    divided.markers = [m for m in divided.markers if check_module.RULE_TABLE[m.rule].shape != "gate"]
    with pytest.raises(AntennaError, match="no gate of fg"):
        check_module.judge(kit, divided, net)


# ---------------------------------------------------------------------------
# Missing and garbled reports
# ---------------------------------------------------------------------------

def damaged(cases, tmp_path, old, new):
    text = (cases / "just_under" / check_module.RUN_FOLDER / "divided" / f"{CELL}_antenna_divided.lyrdb").read_text()
    assert old in text
    path = tmp_path / "damaged.lyrdb"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("<items>", "<items", "not readable XML"),
    ("<name>Ant.c</name>", "<name>Ant.z</name>", "unknown rule Ant.z"),
    ("<category>'Ant.a'</category>", "<category>'Ant.z'</category>", "unknown rule Ant.z"),
    ("Gate area: 0.0002", "Gate area", "no limit in the text of rule Ant.a"),
    ("[#ratio] float: ", "[#ratio] float: x", "unreadable figure"),
    ("[#ratio] float: ", "[#ratio] float: nan", "unreadable figure"),
    ("polygon: (", "edge: (", "unparsed value"),
    ("polygon: (", "polygon: (0.3;", "unreadable shape"),
])
def test_garbled_report_fails(cases, tmp_path, old, new, message):
    with pytest.raises(AntennaError, match=message):
        check_module.read_report(damaged(cases, tmp_path, old, new))


def test_report_without_a_rule_fails(cases, tmp_path):
    text = (cases / "just_under" / check_module.RUN_FOLDER / "divided" / f"{CELL}_antenna_divided.lyrdb").read_text()
    start = text.index("  <category>\n   <name>Ant.c</name>")
    end = text.index("</category>", start) + len("</category>\n")
    path = tmp_path / "short.lyrdb"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(AntennaError, match="lacks the rules Ant.c"):
        check_module.read_report(path)


def test_report_of_another_tool_fails(tmp_path):
    (tmp_path / "other.lyrdb").write_text("<report><categories/><items/></report>\n")
    with pytest.raises(AntennaError, match="not a KLayout report database"):
        check_module.read_report(tmp_path / "other.lyrdb")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="is missing"):
        check_module.read_report(tmp_path / "none.lyrdb")
    (tmp_path / "empty.lyrdb").write_text("")
    with pytest.raises(AntennaError, match="not readable XML"):
        check_module.read_report(tmp_path / "empty.lyrdb")


@pytest.mark.parametrize("text, message", [
    ("", "no single section of fg"),
    ("ANTENNA NET fg\nANTENNA DONE\n", "has no gate"),
    ("ANTENNA NET fg\nANTENNA SHAPE gate (0,0;0,1;1,1;1,0)\n", "no single section of fg"),
    ("ANTENNA NET fg\nANTENNA SHAPE gate (0,0;0,1;1,1;1,0)\nWarning: planted\nANTENNA DONE\n", "unparsed line"),
    ("ANTENNA FAILED: planted\n", "planted"),
])
def test_garbled_net_output_fails(text, message):
    with pytest.raises(AntennaError, match=message):
        check_module.parse_net(text)


def test_rules_are_divided(sg13g2):
    text = (sg13g2.path(check_module.DRC_FOLDER) / check_module.RULES).read_text()
    kit, divided = json.loads(text)["drc_rules"], json.loads(check_module.divided_rules(text, 1000))["drc_rules"]
    for name in check_module.RATIO_RULES:
        assert divided[name] == pytest.approx(kit[name] / 1000)
    assert divided["Ant_g"] == kit["Ant_g"]
    with pytest.raises(AntennaError, match="no Ant_e"):
        check_module.divided_rules(json.dumps({"drc_rules": {name: 1.0 for name in ("Ant_a", "Ant_b", "Ant_c", "Ant_d")}}))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def cli(cwd, *args, env=None):
    return subprocess.run([sys.executable, "-m", "talus_gate.cli", *args], cwd=cwd,
                          capture_output=True, text=True, env=env, timeout=900)


def test_command_fails_on_a_violation(project_copy, cases):
    (project_copy / "build/sg13g2").mkdir(parents=True)
    shutil.copy(cases / "just_past" / f"{CELL}.gds", project_copy / "build/sg13g2")
    result = cli(project_copy, "antenna", "--kit", "sg13g2")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "antenna: fg ratio 200.1 (limit 200) on Ant.b_Metal1, 7 violations"
    assert (project_copy / "build/sg13g2/antenna/kit").is_dir()


def test_missing_gds_fails(project_copy):
    result = cli(project_copy, "antenna", "--kit", "sg13g2")
    assert result.returncode == 2
    assert "autozero_amp.gds is missing" in result.stderr


@pytest.mark.parametrize("variable, value, message", [
    ("PATH", "", "klayout is not installed"),
    ("PYTHON_EXE", "/nonexistent/python3", "PYTHON_EXE does not name a Python"),
])
def test_missing_tool_fails(project_copy, cases, variable, value, message):
    (project_copy / "build/sg13g2").mkdir(parents=True)
    shutil.copy(cases / "just_under" / f"{CELL}.gds", project_copy / "build/sg13g2")
    env = {**os.environ, "PYTHON_EXE": os.environ.get("PYTHON_EXE", ""), variable: value}
    result = cli(project_copy, "antenna", "--kit", "sg13g2", env=env)
    assert result.returncode == 2
    assert message in result.stderr
