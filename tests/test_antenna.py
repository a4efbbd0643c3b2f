# ---------------------------------------------------------------------------
# test_antenna.py : Magic antenna check, its report and the small-M1 fault
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import copy_project
from talus_gate import antenna

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
CLEAN = FIXTURES / "magic_antenna_clean.txt"
SMALL_M1 = FIXTURES / "magic_antenna_small_m1.txt"

# The captured fixtures come from the hand-sized cell, whose M1 was 8/3.
FIXTURE_GATE_UM2 = 8.0 * 3.0
SMALL_GATE_UM2 = 0.6 * 2.5
CLEAN_RATIO = 61.1
MET4_THICKNESS_UM = 0.845
SUMMARY = re.compile(r"^antenna: fg ratio (\S+) \(limit (\S+)\) on (.+), (\d+) violations?$")


def read(path):
    return Path(path).read_text()


# ---------------------------------------------------------------------------
# Report of captured runs
# ---------------------------------------------------------------------------

def test_clean_layout_report():
    result = antenna.report(read(CLEAN))
    assert result.violations == []
    assert result.ratio == pytest.approx(31.3596)
    assert result.limit == pytest.approx(400)
    assert result.plane == "metal4"
    assert result.lines() == ["antenna: fg ratio 31.4 (limit 400) on metal4, 0 violations"]


def test_small_m1_report_names_fg():
    result = antenna.report(read(SMALL_M1))
    assert result.ratio == pytest.approx(501.754)
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert violation.on_net and violation.entry.plane == "metal4"
    assert violation.entry.limit == pytest.approx(400)
    assert result.lines()[0].startswith("antenna: violation on fg at metal4: ratio 501.8 > limit 400")
    assert result.lines()[-1] == "antenna: fg ratio 501.8 (limit 400) on metal4, 1 violation"


def test_limit_is_the_kits_metal4_rule(sky130):
    rules = [line.split() for line in sky130.path("libs.tech/magic/sky130A.tech").read_text().splitlines()
             if line.split()[:2] == ["antenna", "m4,m5"]]
    assert len(rules) == 1
    assert antenna.report(read(CLEAN)).limit == pytest.approx(float(rules[0][3]))


# ---------------------------------------------------------------------------
# Report cases in tests/cases
# ---------------------------------------------------------------------------

def test_ratio_just_under_the_limit_passes():
    result = antenna.report(read(CASES / "antenna_just_under.txt"))
    assert result.violations == []
    assert result.ratio == pytest.approx(399.9)


def test_ratio_just_past_the_limit_fails():
    result = antenna.report(read(CASES / "antenna_just_past.txt"))
    assert [v.on_net for v in result.violations] == [True]
    assert result.ratio == pytest.approx(400.1)
    assert "violation on fg at metal4: ratio 400.1 > limit 400" in result.lines()[0]


@pytest.mark.parametrize("case", ["antenna_two_gates.txt", "antenna_two_gates_reversed.txt"])
def test_worst_gate_of_fg_is_picked(case):
    result = antenna.report(read(CASES / case))
    assert result.ratio == pytest.approx(250)
    assert result.limit == pytest.approx(400)


@pytest.mark.parametrize("ratio, passes", [("400.003", True), ("400.01", False)])
def test_divided_ratio_over_the_limit_needs_a_kit_violation(ratio, passes):
    # Magic prints six digits, so a divided ratio within 1e-5 of the limit may pass the kit's rules.
    text = read(CASES / "antenna_just_under.txt").replace("ratio 399.9 >", f"ratio {ratio} >")
    if passes:
        assert antenna.report(text).violations == []
    else:
        with pytest.raises(antenna.AntennaError, match="kit's rules pass m1_0 at metal4"):
            antenna.report(text)


def test_worst_is_closest_to_its_own_limit():
    result = antenna.report(read(CASES / "antenna_unequal_limits.txt"))
    assert (result.ratio, result.plane) == (pytest.approx(300), "metal4")


def test_violation_off_fg_is_named_by_its_gate():
    result = antenna.report(read(CASES / "antenna_other_net.txt"))
    assert [v.on_net for v in result.violations] == [False]
    assert result.lines()[0] == ("antenna: violation on the gate net of other_0 at metal3: ratio 450.0 > limit 400, "
                                 "gate of other_0 at (26.50, 4.00) um")
    assert result.ratio == pytest.approx(12)


# ---------------------------------------------------------------------------
# Missing and garbled output
# ---------------------------------------------------------------------------

def second_run(text, old, new):
    head, _, tail = text.partition("==== magic run 2 of 2")
    assert old in tail
    return head + "==== magic run 2 of 2" + tail.replace(old, new, 1)


@pytest.mark.parametrize("damage, message", [
    (lambda t: "", "0 Magic runs"),
    (lambda t: t.partition("==== magic run 2 of 2")[0], "1 Magic runs"),
    (lambda t: t.replace("divided by 1000000", "divided by 1000"), "unexpected run header"),
    (lambda t: second_run(t, "antennacheck finished.\n", ""), "'antennacheck finished.'"),
    (lambda t: t.replace("Running antenna checks.\n", "", 1), "'Running antenna checks.'"),
    (lambda t: second_run(t, "ANTENNA DONE\n", ""), "'ANTENNA DONE'"),
    (lambda t: second_run(t, "ANTENNA UNIT", "ANTENNA UNIT x"), "ANTENNA UNIT"),
    (lambda t: second_run(t, "Running antenna checks.\n", "ANTENNA FAILED: planted\n"), "planted"),
    (lambda t: second_run(t, "ratio 31.3596 >", "ratio 31.3.596 >"), "unreadable figure"),
    (lambda t: second_run(t, "ratio 31.3596 >", "ratio nan >"), "unreadable figure"),
    (lambda t: second_run(t, "ratio 31.3596 > limit 0.0004", "ratio 31.3596"), "unparsed line"),
    (lambda t: second_run(t, "Gate rect (4364 9453) to (4964 11053)", "Gate rect (4364 9453)"), "unparsed line"),
    (lambda t: second_run(t, "antennacheck finished.", "Warning: planted\nantennacheck finished."),
     "unparsed line"),
    (lambda t: second_run(t, "ANTENNA NET fg\n", ""), "'ANTENNA NET fg'"),
    (lambda t: second_run(t, "FreeSans 3 0 0 0 fg", "FreeSans 3 0 0 0 out"), "does not carry the fg label"),
    (lambda t: second_run(t, "rect 4364 9453 4964 11053", "rect 4364 9453 4964 11054"), "no gate of fg"),
    (lambda t: second_run(t, "<< pmos >>", "<< pmos"), "unparsed line in the fg net"),
    (lambda t: second_run(t, "ratio 31.3596 > limit 0.0004", "ratio 31.3596 > limit 0.00001"),
     "kit's rules pass"),
])
def test_garbled_clean_report_fails(damage, message):
    with pytest.raises(antenna.AntennaError, match=re.escape(message)):
        antenna.report(damage(read(CLEAN)))


def test_violation_the_divided_rules_do_not_repeat_fails():
    text = read(SMALL_M1)
    text = second_run(text, "Effective antenna ratio 501.754 >", "Effective antenna ratio 480.2 >")
    with pytest.raises(antenna.AntennaError, match="do not repeat"):
        antenna.report(text)


def test_rules_are_divided():
    tech = ("extract\n model partial\n antenna poly sidewall 50 none\n antenna v1 surface 3 0 18\n"
            " antenna m4,m5 sidewall 400 2200 400\nend\n")
    assert antenna.divided_rules(tech, 1_000_000).splitlines() == [
        "extract", " model partial", " antenna poly sidewall 0.00005 none", " antenna v1 surface 0.000003 0 0.000018",
        " antenna m4,m5 sidewall 0.0004 0.0022 0.0004", "end",
    ]
    with pytest.raises(antenna.AntennaError, match="no antenna rules"):
        antenna.divided_rules("extract\n model partial\nend\n")


# ---------------------------------------------------------------------------
# Second calculation of the ratio
# ---------------------------------------------------------------------------

def outline(rects):
    """Perimeter of the union of rectangles, on the grid of their edges."""
    xs = sorted({x for r in rects for x in (r[0], r[2])})
    ys = sorted({y for r in rects for y in (r[1], r[3])})
    filled = set()
    for x1, y1, x2, y2 in rects:
        filled |= {(i, j) for i in range(xs.index(x1), xs.index(x2)) for j in range(ys.index(y1), ys.index(y2))}
    total = 0
    for i, j in filled:
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        total += height * ((i - 1, j) not in filled) + height * ((i + 1, j) not in filled)
        total += width * ((i, j - 1) not in filled) + width * ((i, j + 1) not in filled)
    return total


@pytest.mark.parametrize("fixture, gate_um2", [(CLEAN, FIXTURE_GATE_UM2), (SMALL_M1, SMALL_GATE_UM2)])
def test_ratio_matches_side_area_of_fg_metal4(fixture, gate_um2):
    # The met4 plane of fg holds met4 and the via3 and MIM contact cuts.
    text = read(fixture)
    run = antenna.parse_run(antenna.split_log(text)[1], with_net=True)
    plane = [rect for layer, rect in run.net_rects if layer in ("metal4", "via3", "mimcapcontact")]
    gates = [rect for layer, rect in run.net_rects if layer == "pmos"]
    side_um2 = outline(plane) * run.unit * MET4_THICKNESS_UM
    gate_um2_drawn = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in gates) * run.unit ** 2
    assert gate_um2_drawn == pytest.approx(gate_um2, rel=1e-3)
    assert antenna.report(text).ratio == pytest.approx(side_um2 / gate_um2, rel=0.01)


# ---------------------------------------------------------------------------
# Command on built layouts
# ---------------------------------------------------------------------------

@pytest.fixture
def copy(project_copy):
    return project_copy


def cli(cwd, *args, env=None):
    return subprocess.run([sys.executable, "-m", "talus_gate.cli", *args], cwd=cwd,
                          capture_output=True, text=True, env=env, timeout=900)


def build(cwd):
    result = cli(cwd, "build", "--kit", "sky130")
    assert result.returncode == 0, result.stderr


def summary(result):
    match = SUMMARY.match(result.stdout.splitlines()[-1])
    assert match, result.stdout
    return float(match.group(1)), float(match.group(2)), match.group(3), int(match.group(4))


@pytest.fixture(scope="module")
def ratios(tmp_path_factory):
    """fg ratio of the design as it stands and of the small-M1 copy, each built and checked."""
    found = {}
    for name in ("design", "small_m1"):
        where = copy_project(tmp_path_factory.mktemp(name))
        if name == "small_m1":
            subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/small_m1.patch")],
                           cwd=where, check=True, capture_output=True)
        build(where)
        found[name] = cli(where, "antenna", "--kit", "sky130")
    return found


def test_clean_layout_passes(ratios):
    result = ratios["design"]
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"antenna: fg ratio {CLEAN_RATIO} (limit 400) on metal4, 0 violations\n"


def test_small_m1_is_flagged_on_fg(ratios):
    result = ratios["small_m1"]
    assert result.returncode == 1, result.stderr
    assert "antenna: violation on fg at metal4" in result.stdout
    assert summary(result)[3] == 1


def test_ratio_scales_with_gate_area(ratios, sized):
    m1 = sized["device"]["M1"]
    gate_um2 = m1["w"] * m1["l"]
    design, small = summary(ratios["design"])[0], summary(ratios["small_m1"])[0]
    assert small / design == pytest.approx(gate_um2 / SMALL_GATE_UM2, rel=0.03)
    assert small == pytest.approx(CLEAN_RATIO * gate_um2 / SMALL_GATE_UM2, rel=0.03)


def test_missing_gds_fails(copy):
    result = cli(copy, "antenna", "--kit", "sky130")
    assert result.returncode == 2
    assert "autozero_amp.gds is missing" in result.stderr


def test_unknown_kit_fails(copy):
    result = cli(copy, "antenna", "--kit", "nokit")
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


def test_missing_magic_fails(copy):
    build(copy)
    result = cli(copy, "antenna", "--kit", "sky130", env={**os.environ, "PATH": ""})
    assert result.returncode == 2
    assert "magic is not installed" in result.stderr


def test_unreadable_gds_fails(copy):
    (copy / "build/sky130").mkdir(parents=True)
    (copy / "build/sky130/autozero_amp.gds").write_bytes(b"not a layout\n")
    result = cli(copy, "antenna", "--kit", "sky130")
    assert result.returncode == 2
    assert "antenna check failed" in result.stderr
    assert (copy / "build/sky130/autozero_amp.antenna.log").is_file()
