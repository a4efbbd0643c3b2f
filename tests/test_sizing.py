# ---------------------------------------------------------------------------
# test_sizing.py : first-cut rules and loop judgements of the sizing tool
# ---------------------------------------------------------------------------

import dataclasses
import math
import tomllib

import pytest

from talus_gate import cli, sizing, spec as specification

from conftest import ROOT

CASES = ROOT / "tests" / "cases"

RUNS = [
    sizing.Run("tt", "tt", "tt", 1.8, 27, 1.0),
    sizing.Run("ff_hot", "ff_hot", "ff", 1.98, 125, 1.2),
    sizing.Run("ss_cold", "ss_cold", "ss", 1.62, -40, 0.8),
]


# ---------------------------------------------------------------------------
# First-cut rules against hand calculations
# ---------------------------------------------------------------------------

def test_c2_from_the_corner(sky130):
    # 3 * 50 fA / (2 * pi * 1 Hz * 0.25 V) = 95.49 fF
    assert sizing.c2_for_corner(50e-15, 0.25, 1.0) == pytest.approx(95.493e-15, rel=1e-4)

    # two units of 47.75 fF: 2.00 fF/um2 * 4.70^2 + 0.19 fF/um * 4 * 4.70 = 47.75 fF
    side = sizing.unit_side(sky130, 95.493e-15 / 2)
    assert side == pytest.approx(4.70, abs=0.005)
    assert sky130.mim_capacitance(side) >= 95.493e-15 / 2
    assert sky130.mim_capacitance(side - sky130.grid) < 95.493e-15 / 2


def test_unit_side_takes_an_even_number_of_grid_steps():
    from talus_gate import kits
    sg13g2 = kits.get_kit("sg13g2")
    # three units of 31.83 fF: 1.5 fF/um2 * 4.555^2 + 0.04 fF/um * 4 * 4.555 = 31.85 fF already holds,
    # but 4.555 um is 911 steps of 5 nm, so the unit is 4.56 um
    assert sg13g2.mim_capacitance(4.555) >= 95.493e-15 / 3
    assert sg13g2.mim_capacitance(4.55) < 95.493e-15 / 3
    assert sizing.unit_side(sg13g2, 95.493e-15 / 3) == 4.56
    # four units: 3.94 um is 788 steps and stands
    assert sizing.unit_side(sg13g2, 95.493e-15 / 4) == 3.94


def test_c2_units_from_the_gain_step():
    # 20 dB: one C2 unit gives 20*log10(1 + 0.5/10) = 0.42 dB a C1 unit, two give 0.21 dB
    assert sizing.c2_units_for_gain(20.0, 1.0) == 2
    # 14 dB (ratio 5.01): 0.83, 0.42, 0.28 and 0.21 dB for one to four units
    assert sizing.c2_units_for_gain(14.0, 1.0) == 4
    assert sizing.c2_units_for_gain(26.0, 1.0) == 1


def test_c2_units_from_a_finer_gain_step():
    # 20 dB with one C1 unit at most 0.125 dB: three units give 20*log10(1 + 0.5/30) = 0.144 dB,
    # four give 20*log10(1 + 0.5/40) = 0.108 dB
    assert sizing.c2_units_for_gain(20.0, 1.0, 0.125) == 4
    assert sizing.c2_units_for_gain(20.0, 1.0, 0.145) == 3


def test_c1_units_from_the_gain():
    # 10 * (1 + 2/1000) / (1 - 10/1000) = 10.121
    assert sizing.c1_ratio(20.0, 1000.0, 1.0) == pytest.approx(10.1212, rel=1e-4)
    assert sizing.c1_ratio(20.0, 1e12, 0.0) == pytest.approx(10.0, rel=1e-6)
    assert sizing.c1_ratio(60.0, 600.0, 1.0) is None


def test_supply_current_from_unit_counts():
    # P0, Pn, Pb one unit each and Ps three: six times Ibias, 1.44 uA at 240 nA
    counts = {"P0": 1, "Pn": 1, "Pb": 1, "Ps": 3}
    assert sizing.supply_current(240e-9, counts) == pytest.approx(1.44e-6)
    # the plan's half-width Pb: P0 2 units, Pn 2, Pb 1, Ps 6 gives 5.5 times
    assert sizing.supply_current(200e-9, {"P0": 2, "Pn": 2, "Pb": 1, "Ps": 6}) == pytest.approx(1.1e-6)


def test_predicted_gain_follows_c1():
    assert sizing.predicted_gain(20.0, 60.0, 20, 20) == pytest.approx(20.0)
    # with an endless open-loop gain the gain scales with the count
    assert sizing.predicted_gain(20.0, 300.0, 20, 22) == pytest.approx(20 + 20 * math.log10(1.1), abs=1e-6)
    # finite open-loop gain takes a little of it back
    assert sizing.predicted_gain(20.0, 40.0, 20, 22) < 20 + 20 * math.log10(1.1)


# ---------------------------------------------------------------------------
# Rows and margins
# ---------------------------------------------------------------------------

def row(**keys):
    keys.setdefault("name", "test")
    keys.setdefault("figure", "x")
    return sizing.Row(**keys)


def results(*values):
    return {run.name: {"x": value} for run, value in zip(RUNS, values)}


@pytest.mark.parametrize("value, holds", [(100.5, True), (99.5, False)])
def test_min_row_just_past_its_margin(value, holds):
    verdict = sizing.judge(row(min=80.0, margin=20.0), RUNS, results(200.0, value, 150.0))
    assert verdict.holds is holds
    assert verdict.run == "ff_hot"


@pytest.mark.parametrize("value, holds", [(1.79, True), (1.81, False)])
def test_max_row_just_past_its_margin(value, holds):
    verdict = sizing.judge(row(max=2.0, margin=0.2), RUNS, results(1.0, 1.1, value))
    assert verdict.holds is holds
    assert verdict.run == "ss_cold"


@pytest.mark.parametrize("value, holds", [(19.66, True), (19.64, False), (20.34, True), (20.36, False)])
def test_window_row_just_past_its_margin(value, holds):
    verdict = sizing.judge(row(min=19.5, max=20.5, margin=0.15), RUNS, results(20.0, value, 20.1))
    assert verdict.holds is holds


def test_worst_run_in_both_orders():
    first = sizing.judge(row(min=0.0), RUNS, results(5.0, 3.0, 4.0))
    second = sizing.judge(row(min=0.0), RUNS, results(3.0, 5.0, 4.0))
    assert (first.run, first.value) == ("ff_hot", 3.0)
    assert (second.run, second.value) == ("tt", 3.0)
    high = sizing.judge(row(max=9.0), RUNS, results(5.0, 3.0, 4.0))
    low = sizing.judge(row(max=9.0), RUNS, results(3.0, 5.0, 4.0))
    assert (high.run, low.run) == ("tt", "ff_hot")


def test_row_at_one_bias_skips_the_others():
    verdict = sizing.judge(row(min=0.0, bias=(1.2,)), RUNS, results(-5.0, 3.0, -4.0))
    assert verdict.run == "ff_hot" and verdict.holds


def test_missing_figure_fails():
    with pytest.raises(sizing.SizingError, match="printed no x"):
        sizing.judge(row(min=0.0), RUNS, {"tt": {"x": 1.0}, "ff_hot": {}, "ss_cold": {"x": 1.0}})


def test_row_without_margin_fails(root):
    wanted = specification.load(root / "specs" / "autozero_amp.toml")
    with pytest.raises(sizing.SizingError, match="no margin"):
        sizing.loop_rows(wanted, [], [{"name": "new_row", "figure": "ac.new", "min": 1}])


# ---------------------------------------------------------------------------
# Loop adjustments
# ---------------------------------------------------------------------------

def gains(*pairs):
    return {run.name: {"gain_db": gain, "open_loop_db": 60.0} for run, gain in zip(RUNS, pairs)}


def test_c1_count_stands_high_in_the_window():
    # one unit of 21 is 0.41 dB; the most units that keep every run inside 19.65 to 20.35 dB
    assert sizing.best_c1_units(21, RUNS, gains(19.7, 19.6, 19.8), (19.5, 20.5), 0.15) == 22
    assert sizing.best_c1_units(21, RUNS, gains(20.3, 20.4, 20.2), (19.5, 20.5), 0.15) == 20
    assert sizing.best_c1_units(21, RUNS, gains(19.95, 20.05, 20.0), (19.5, 20.5), 0.15) == 21


def test_c1_count_measured_outside_is_not_tried_again():
    near = gains(19.9, 19.8, 19.85)
    assert sizing.best_c1_units(20, RUNS, near, (19.5, 20.5), 0.15) == 21
    assert sizing.best_c1_units(20, RUNS, near, (19.5, 20.5), 0.15, refused={21}) == 20


def swings(*pairs):
    return {run.name: {"swing_up_mv": up, "swing_down_mv": down} for run, (up, down) in zip(RUNS, pairs)}


def test_centring_in_both_orders():
    # narrowest up 150 mV (ff_hot), narrowest down 250 mV (ss_cold): Vsd0 rises by 50 mV
    assert sizing.centring_shift(RUNS, swings((300, 400), (150, 500), (200, 250))) == pytest.approx(0.05)
    assert sizing.centring_shift(RUNS, swings((250, 200), (500, 150), (400, 300))) == pytest.approx(-0.05)


# ---------------------------------------------------------------------------
# What no size can give
# ---------------------------------------------------------------------------

def test_current_below_the_bias_is_unreachable(root):
    wanted = specification.load(root / "tests" / "cases" / "spec_current_0u1.toml")
    with pytest.raises(sizing.Unreachable, match="supply_current_ua"):
        sizing.precheck(wanted)
    sizing.precheck(specification.load(root / "specs" / "autozero_amp.toml"))


def test_missing_gm_id_table_fails():
    with pytest.raises(sizing.SizingError, match="no gm/Id table"):
        sizing.Tables({}).get("pfet", 8, 3, "tt", 27, 0.4)


# ---------------------------------------------------------------------------
# Every row of the loop, just inside and just past its margin
# ---------------------------------------------------------------------------

def loop_rows(root):
    from talus_gate import kits, limits
    kit = kits.get_kit("sky130")
    wanted = specification.load(root / "specs" / "autozero_amp.toml")
    return sizing.loop_rows(wanted, limits.locked_rows(root, kit), limits.project_rows(root, kit))


def edge_values(row, inside):
    step = 1e-3 * max(1.0, abs(row.margin))
    values = []
    if row.min is not None:
        values.append(row.min + row.margin + (step if inside else -step))
    if row.max is not None:
        values.append(row.max - row.margin + (-step if inside else step))
    return values


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_each_loop_row_at_its_margin(root, inside):
    rows = loop_rows(root)
    assert {"gain_db", "corner_hz", "psrr_10k_db", "supply_current_ua", "area_um2", "hold_pct", "swing_up_mv",
            "swing_down_mv", "ibias_compliance_v", "fg_low_recovery_fa", "vds_m2_v"} <= {r.name for r in rows}
    for row in rows:
        for value in edge_values(row, inside):
            runs = [sizing.Run("ss_cold bias 1.2", "ss_cold", "ss", 1.62, -40, 1.2)]
            if row.figure == "area_um2":
                verdict = sizing.judge_cell(row, value)
            else:
                verdict = sizing.judge(row, runs, {runs[0].name: {row.figure: value}}, coldest_temp=-40)
            assert verdict.holds is inside, (row.name, value)


def test_corner_margin_follows_its_limit(root):
    # 30 % of the limit: 0.7 Hz under a 1 Hz row, 0.07 Hz under a 0.1 Hz row
    wanted = specification.load(root / "specs" / "autozero_amp.toml")
    corner = next(row for row in sizing.loop_rows(wanted, [], []) if row.name == "corner_hz")
    assert corner.max - corner.margin == pytest.approx(0.7)
    text = (root / "specs" / "autozero_amp.toml").read_text().replace("max     = 1.0", "max     = 0.1")
    tenth = specification.parse(text, "tenth.toml")
    corner = next(row for row in sizing.loop_rows(tenth, [], []) if row.name == "corner_hz")
    assert corner.max - corner.margin == pytest.approx(0.07)


# ---------------------------------------------------------------------------
# Closing lines of an unsettled sizing
# ---------------------------------------------------------------------------

def short(name, value, run, unit="dB", margin=0.15, **limits):
    verdict = sizing.judge_cell(row(name=name, unit=unit, margin=margin, **limits), value)
    return dataclasses.replace(verdict, run=run)


def case_verdicts():
    case = tomllib.loads((CASES / "short_rows_sg13g2.toml").read_text())
    verdicts = [short(entry["name"], entry["value"], entry["run"], entry["unit"], entry["margin"],
                      min=entry.get("min"), max=entry.get("max")) for entry in case["short"]]
    return case["cause"], verdicts


def test_closing_lines_list_every_short_row():
    cause, verdicts = case_verdicts()
    lines = sizing.failure_lines(cause, verdicts, "designs/sg13g2/autozero_amp.toml", True)
    assert lines[0] == f"sizing failed: {cause}; 5 rows short of limit and margin:"
    rows = [line.split() for line in lines[1:-1]]
    assert [words[0] for words in rows] == ["gain_db", "open_loop_db", "psrr_10k_db", "swing_up_mv", "swing_down_mv"]
    assert "  gain_db        19.5 to 20.5 dB, margin 0.15  worst 19.16 dB at ff_hot" in lines
    assert lines[3].endswith("at least 30 dB, margin 10     worst 39.7 dB at ss_cold bias 1.2")
    assert lines[-1] == ("no design file written; make build builds the cell from the committed "
                         "designs/sg13g2/autozero_amp.toml, which is written by hand, and signoff/pending "
                         "lists the sizing misses known so far")


def test_closing_lines_take_the_worst_run_in_both_orders():
    gains = [short("gain_db", 19.4, "tt", min=19.5, max=20.5), short("gain_db", 19.16, "ff_hot", min=19.5, max=20.5)]
    areas = [short("area_um2", 17176.0, "layout", "um2", 1000.0, max=10000.0),
             short("area_um2", 12000.0, "layout bias 1.2", "um2", 1000.0, max=10000.0)]
    for order in (1, -1):
        lines = sizing.failure_lines("cause", gains[::order] + areas[::order], "designs/sky130/autozero_amp.toml",
                                     False)
        assert lines[0].endswith("; 2 rows short of limit and margin:")
        assert lines[1].endswith("worst 19.16 dB at ff_hot")
        assert lines[2].endswith("worst 17176 um2 in the floor plan")


def test_closing_lines_mark_pending_rows():
    cause, verdicts = case_verdicts()
    lines = sizing.failure_lines(cause, verdicts, "designs/sky130/autozero_amp.toml", False, {"swing_up_mv"})
    assert [line.endswith("(signoff/pending)") for line in lines[1:-1]] == [False, False, False, True, False]
    assert "committed designs/sky130/autozero_amp.toml, and signoff/pending" in lines[-1]


def test_closing_lines_without_a_short_row_fail():
    with pytest.raises(sizing.SizingError, match="no row short of limit and margin"):
        sizing.failure_lines("cause", [], "designs/sg13g2/autozero_amp.toml", True)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_closing_lines_with_no_figure_fail(value):
    _, verdicts = case_verdicts()
    verdicts[2] = short("psrr_10k_db", value, "ss_cold bias 1.2", min=30.0, margin=10.0)
    with pytest.raises(sizing.SizingError, match="row psrr_10k_db has no figure at ss_cold bias 1.2"):
        sizing.failure_lines("cause", verdicts, "designs/sg13g2/autozero_amp.toml", True)


def test_committed_design_banner_tells_a_hand_written_file(tmp_path):
    hand = tmp_path / "hand.toml"
    hand.write_text("# autozero_amp.toml : sizes\n# Written by hand.\n\nkit = \"nokit\"\n")
    assert cli.hand_written(hand)
    assert not cli.hand_written(ROOT / "designs/sky130/autozero_amp.toml")
    assert not cli.hand_written(ROOT / "designs/sg13g2/autozero_amp.toml")
    with pytest.raises(FileNotFoundError):
        cli.hand_written(tmp_path / "missing.toml")


# ---------------------------------------------------------------------------
# Closest iteration when the loop does not settle
# ---------------------------------------------------------------------------

class NamedKit:
    name = "sg13g2"


GAIN = dict(name="gain_db", figure="gain_db", min=19.5, max=20.5, unit="dB", margin=0.15, source="specification")
SWING = dict(name="swing_up_mv", figure="swing_up_mv", min=100.0, unit="mV", margin=20.0, source="project")
PSRR = dict(name="psrr_10k_db", figure="psrr_10k_db", min=30.0, unit="dB", margin=10.0, source="specification")
LISTED = {"sizing:specification:sg13g2_swing_up_mv", "sizing:specification:sg13g2_psrr_10k_db"}
GAIN_LISTED = LISTED | {"sizing:specification:sg13g2_gain_db"}


def verdict(keys, value, run="ff_hot"):
    limit = keys.get("min", keys.get("max"))
    slacks = []
    if keys.get("min") is not None:
        slacks.append(value - (keys["min"] + keys["margin"]))
    if keys.get("max") is not None:
        slacks.append(keys["max"] - keys["margin"] - value)
    assert limit is not None
    return sizing.Verdict(sizing.Row(**keys), value, run, min(slacks))


def iteration(number, gain, swing, psrr=40.0):
    verdicts = [verdict(GAIN, gain), verdict(PSRR, psrr, "ss_cold bias 1.2"), verdict(SWING, swing)]
    short = [v for v in verdicts if not v.holds]
    return ({"iteration": number}, {}, verdicts, short, 8000.0, number)


def closest(tried, pending=LISTED):
    return sizing.closest_iteration(tried, "cause", [], [], NamedKit(), pending)


def test_closest_takes_the_least_shortfall_in_both_orders():
    near, far = iteration(1, 20.0, 90.0), iteration(2, 20.0, 40.0)
    assert closest([near, far])[1][5] == 1
    assert closest([far, near])[1][5] == 1


def test_closest_prefers_the_gain_with_its_margin_in_both_orders():
    # 19.64 dB holds the 19.5 dB limit but not its 0.15 dB margin; 19.66 dB holds both
    inside, edge = iteration(1, 19.66, 40.0), iteration(2, 19.64, 119.0)
    assert closest([inside, edge], GAIN_LISTED) == (0, inside)
    assert closest([edge, inside], GAIN_LISTED) == (0, inside)
    assert closest([edge], GAIN_LISTED)[0] == 1
    # a gain short of its margin is a short row like any other, and must be listed
    with pytest.raises(sizing.Unsettled, match="gain_db short"):
        closest([edge])


def test_closest_skips_a_gain_just_past_its_limit():
    past, inside = iteration(1, 19.49, 119.0), iteration(2, 19.51, 40.0)
    assert closest([past, inside], GAIN_LISTED)[1][5] == 2
    assert closest([inside, past], GAIN_LISTED)[1][5] == 2
    with pytest.raises(sizing.Unsettled, match="no iteration holds the specification's limits"):
        closest([past, iteration(3, 20.51, 119.0)], GAIN_LISTED)


def test_closest_fails_on_a_short_row_that_pending_does_not_list():
    with pytest.raises(sizing.Unsettled, match="swing_up_mv short, which signoff/pending does not list"):
        closest([iteration(1, 20.0, 40.0)], pending={"sizing:specification:sg13g2_psrr_10k_db"})


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_closest_with_a_garbled_figure_fails(value):
    entry = iteration(1, 20.0, 40.0)
    entry[2][2] = sizing.Verdict(sizing.Row(**SWING), value, "ff_hot", -80.0)
    with pytest.raises(sizing.SizingError, match="swing_up_mv has no figure at ff_hot in iteration 1"):
        closest([entry])


def test_closest_with_no_iteration_fails():
    with pytest.raises(sizing.Unsettled, match="no iteration"):
        closest([])


def test_study_cascode_is_not_lengthened():
    design = {"device": {"Nw": {"w": 1.0, "l": 10.0}}}
    row_keys = dict(name="vds_m2_v", figure="vds_m2_v", min=0.1, unit="V", margin=0.01, source="plan budget")
    short_m2 = verdict(row_keys, 0.105, "sf_cold")
    assert sizing._remedy(design, short_m2, sizing.RULES["sg13g2"]) is None
    assert design["device"]["Nw"]["l"] == 10.0
    unfixed = dataclasses.replace(sizing.RULES["sg13g2"], cascode=())
    assert sizing._remedy(design, short_m2, unfixed).startswith("Nw length 10 -> 12 um")


# ---------------------------------------------------------------------------
# The loop's runs as extracted
# ---------------------------------------------------------------------------

def sg13g2_design():
    return tomllib.loads((ROOT / "designs/sg13g2/autozero_amp.toml").read_text())


def test_fg_couplings_follow_the_unit_counts():
    design = sg13g2_design()
    # the two extractions that the rule's lines pass through
    design["capacitor"].update(unit_w=3.94, unit_l=3.94, c1_units=43, c2_units=4)
    lines = sizing.wiring_lines(design, sizing.RULES["sg13g2"])
    assert lines[1:] == ("Cwire_in fg in 8.332e-14", "Cwire_out fg out 5e-15", "Cwire_vss fg 0 2.23e-14",
                         "Cwire_vloc fg xdut.vloc 6.1e-15")
    design["capacitor"].update(unit_w=4.56, unit_l=4.56, c1_units=31, c2_units=3)
    assert sizing.wiring_lines(design, sizing.RULES["sg13g2"])[1:3] == ("Cwire_in fg in 6.332e-14",
                                                                        "Cwire_out fg out 4.38e-15")
    # twice the units, twice the coupling
    design["capacitor"].update(c1_units=62, c2_units=6)
    assert sizing.wiring_lines(design, sizing.RULES["sg13g2"])[1:3] == ("Cwire_in fg in 1.266e-13",
                                                                        "Cwire_out fg out 8.76e-15")
    assert sizing.wiring_lines(design, sizing.RULES["sky130"]) == ()


def test_line_through_two_points():
    # y = 1 + 2x through (1, 3) and (3, 7), in both orders
    assert sizing.line_through((1.0, 3.0), (3.0, 7.0)) == (pytest.approx(1.0), pytest.approx(2.0))
    assert sizing.line_through((3.0, 7.0), (1.0, 3.0)) == (pytest.approx(1.0), pytest.approx(2.0))
    with pytest.raises(ZeroDivisionError):
        sizing.line_through((1.0, 3.0), (1.0, 7.0))


def test_fg_couplings_without_unit_counts_fail():
    design = sg13g2_design()
    del design["capacitor"]["c1_units"]
    with pytest.raises(KeyError):
        sizing.wiring_lines(design, sizing.RULES["sg13g2"])


def test_every_transistor_as_extracted_and_nothing_else():
    from talus_gate import benches, kits
    kit = kits.get_kit("sg13g2")
    netlist = benches.cell_netlist(ROOT, sg13g2_design(), kit, "designs")
    text = sizing.as_extracted(netlist, kit, sizing.RULES["sg13g2"])
    changed = [line for line in text.splitlines() if line.endswith(" pre_layout=0")]
    # P0, Pn, Pb, three Ps, Psh, M1, N0, M2, Nw and M2c
    assert len(changed) == 12
    assert all(line.split()[5] in (kit.pfet, kit.nfet) for line in changed)
    assert not any(kit.mim in line for line in changed)
    sky = kits.get_kit("sky130")
    assert sizing.as_extracted("XM1 a b c d x\n", sky, sizing.RULES["sky130"]) == "XM1 a b c d x\n"
