# ---------------------------------------------------------------------------
# test_spec.py : specification reader and the locked limits
# ---------------------------------------------------------------------------

import difflib
import math
import tomllib
from pathlib import Path

import pytest

from talus_gate import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "autozero_amp.toml"
CASES = ROOT / "tests" / "cases"
KITS = ("sky130", "sg13g2")


def locked(kit):
    return tomllib.loads((ROOT / "signoff" / f"autozero_{kit}.limits.toml").read_text())


def differences(specification, kit, limits):
    found = []
    rows = {row["name"]: row for row in limits["spec"]}
    for row in specification.rows.values():
        if row.name not in rows:
            found.append(f"{row.name}: no locked row")
        for name in (row.name, f"{row.name}_corners"):
            if name in rows:
                theirs = rows[name]
                theirs = (theirs.get("min"), theirs.get("max"), theirs["unit"], theirs.get("stretch", False))
                if (row.min, row.max, row.unit, row.stretch) != theirs:
                    found.append(f"{name}: {row.min, row.max, row.unit, row.stretch} against {theirs}")

    corners = limits["corner"]
    extremes = {
        "vdd": (specification.vdd_range(kit), [corner["vdd"] for corner in corners]),
        "temp": ((specification.temp_min, specification.temp_max), [corner["temp"] for corner in corners]),
        "bias_scale": (specification.bias_range(), [corner["params"]["bias_scale"] for corner in corners]),
    }
    for name, (mine, values) in extremes.items():
        if not all(math.isclose(a, b, rel_tol=0, abs_tol=1e-9) for a, b in zip(mine, (min(values), max(values)))):
            found.append(f"{name}: {mine} against {min(values)} to {max(values)}")
    return found


def parse_changed(old, new):
    text = SPEC.read_text()
    assert text.count(old) == 1
    return spec.parse(text.replace(old, new), "changed.toml")


def failure(text, source="case.toml"):
    with pytest.raises(spec.SpecError) as caught:
        spec.parse(text, source)
    message = str(caught.value)
    assert "\n" not in message and message.startswith(f"{source}: ")
    return message


# ---------------------------------------------------------------------------
# Real file against the locked limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_spec_equals_the_locked_limits(kit):
    specification = spec.load(SPEC)
    assert specification.cell == "autozero_amp"
    assert list(specification.rows) == ["gain_db", "corner_hz", "psrr_10k_db", "supply_current_ua",
                                        "area_um2", "psrr_1m_db"]
    assert differences(specification, kit, locked(kit)) == []


@pytest.mark.parametrize("old, new, named", [
    ("max     = 1.0\n", "max     = 1.1\n", "corner_hz"),
    ("min     = 19.5\n", "min     = 19.6\n", "gain_db"),
    ('unit    = "uA"', 'unit    = "nA"', "supply_current_ua"),
    ("stretch = true\n", "", "psrr_1m_db"),
    ("tolerance_pct = 10", "tolerance_pct = 11", "vdd"),
    ("sg13g2 = 1.2", "sg13g2 = 1.25", "vdd"),
    ("max_c = 125", "max_c = 150", "temp"),
    ("tolerance_pct = 20", "tolerance_pct = 25", "bias_scale"),
])
def test_comparison_catches_a_changed_limit(old, new, named):
    changed = parse_changed(old, new)
    found = [line for kit in KITS for line in differences(changed, kit, locked(kit))]
    assert found and all(line.startswith(named) for line in found)


def test_model_matches_the_design_file():
    design = tomllib.loads((ROOT / "designs" / "sky130" / "autozero_amp.toml").read_text())
    specification = spec.load(SPEC)
    assert specification.model == {key: design["model"][key] for key in spec.MODEL_KEYS}
    assert set(specification.model_source) == set(spec.MODEL_KEYS)


def test_accessors():
    specification = spec.load(SPEC)
    assert specification.gain_window() == (19.5, 20.5)
    assert specification.vdd_range("sky130") == (1.62, 1.98)
    assert specification.vdd_range("sg13g2") == (1.08, 1.32)
    assert specification.bias_range() == (0.8, 1.2)
    assert (specification.ibias, specification.cload) == (200e-9, 1e-12)
    with pytest.raises(spec.SpecError, match="no row 'psrr_10k_toggling_db'"):
        specification.row("psrr_10k_toggling_db")


# ---------------------------------------------------------------------------
# Cases in tests/cases
# ---------------------------------------------------------------------------

CORNER_ROW = ["", "[[row]]", 'name    = "corner_hz"', "max     = 1.0", 'unit    = "Hz"',
              'about   = "high-pass corner, below 1 Hz"']
CHANGES = {
    "spec_garbled": (["[temperature]"], ["[temperature"]),
    "spec_missing_row": (CORNER_ROW, []),
    "spec_wrong_type": (["max     = 1.0"], ['max     = "1 Hz"']),
    "spec_nokit": (["sky130 = 1.8", "sg13g2 = 1.2"], ["nokit = 1.5"]),
    "spec_gain_60db": (["min     = 19.5", "max     = 20.5"], ["min     = 59.5", "max     = 60.5"]),
    "spec_current_0u1": (["max     = 2.0"], ["max     = 0.1"]),
    "spec_gain_14db": (["min     = 19.5", "max     = 20.5"], ["min     = 13.5", "max     = 14.5"]),
    "spec_gain_26db": (["min     = 19.5", "max     = 20.5"], ["min     = 25.5", "max     = 26.5"]),
    "spec_corner_0hz1": (["max     = 1.0"], ["max     = 0.1"]),
    "spec_gain_minus20db": (["min     = 19.5", "max     = 20.5"], ["min     = -20.5", "max     = -19.5"]),
    "spec_gain_0db": (["min     = 19.5", "max     = 20.5"], ["min     = 0.0", "max     = 1.0"]),
}


@pytest.mark.parametrize("case", sorted(CHANGES))
def test_case_differs_in_the_intended_lines(case):
    def body(path):
        lines = path.read_text().splitlines()
        return lines[next(k for k, line in enumerate(lines) if line.startswith("cell = ")):]

    diff = list(difflib.ndiff(body(SPEC), body(CASES / f"{case}.toml")))
    removed = sorted(line[2:] for line in diff if line.startswith("- "))
    added = sorted(line[2:] for line in diff if line.startswith("+ "))
    assert (removed, added) == tuple(sorted(lines) for lines in CHANGES[case])


@pytest.mark.parametrize("case, says", [
    ("spec_garbled", "garbled TOML: "),
    ("spec_missing_row", "required row 'corner_hz' is missing"),
    ("spec_wrong_type", "row 'corner_hz': 'max' must be a number, not '1 Hz'"),
    ("spec_gain_minus20db", "row 'gain_db': the cell's gain is -C1/C2 and the window gives its magnitude, "
                            "which must lie above 0 dB, not -20.5 to -19.5 dB"),
    ("spec_gain_0db", "row 'gain_db': the cell's gain is -C1/C2 and the window gives its magnitude, "
                      "which must lie above 0 dB, not 0 to 1 dB"),
])
def test_bad_case_is_refused(case, says):
    path = CASES / f"{case}.toml"
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}: {says}")
    assert "\n" not in str(caught.value)


def test_nokit_has_no_supply_for_sky130():
    specification = spec.load(CASES / "spec_nokit.toml")
    assert specification.vdd("nokit") == 1.5
    with pytest.raises(spec.SpecError, match="gives no supply for kit 'sky130'") as caught:
        specification.vdd_range("sky130")
    assert "\n" not in str(caught.value)


def test_gain_window_just_above_0db_is_read():
    text = (CASES / "spec_gain_0db.toml").read_text().replace("min     = 0.0", "min     = 0.01")
    assert spec.parse(text, "case.toml").gain_window() == (0.01, 1.0)


def test_cases_the_sizing_tool_refuses_still_parse():
    assert spec.load(CASES / "spec_gain_60db.toml").gain_window() == (59.5, 60.5)
    assert spec.load(CASES / "spec_current_0u1.toml").row("supply_current_ua").max == 0.1


# ---------------------------------------------------------------------------
# Damaged text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, says", [
    ("cell = ", "owner = 1\ncell = ", "unknown key 'owner'"),
    ('unit    = "dB"\nabout   = "midband', 'units   = "dB"\nabout   = "midband', "row 'gain_db': unknown key 'units'"),
    ("max     = 2.0", "max     = true", "row 'supply_current_ua': 'max' must be a number, not True"),
    ("max     = 2.0", "max     = nan", "row 'supply_current_ua': 'max' must be a number, not nan"),
    ("max     = 10000", "max     = inf", "row 'area_um2': 'max' must be a number, not inf"),
    ("max     = 20.5", "max     = 19.5", "row 'gain_db': 'min' 19.5 is not below 'max' 19.5"),
    ("max     = 20.5\n", "", "row 'gain_db': 'max' is missing"),
    ("max     = 2.0\n", "", "row 'supply_current_ua': needs 'min' or 'max'"),
    ('"psrr_1m_db"', '"psrr_10k_db"', "row 'psrr_10k_db' appears twice"),
    ("stretch = true", 'stretch = "yes"', "row 'psrr_1m_db': 'stretch' must be true or false"),
    ("sky130 = 1.8", "sky130 = 0", "[supply.nominal]: 'sky130' must be positive"),
    ("tolerance_pct = 10", "tolerance_pct = 100", "[supply]: 'tolerance_pct' must lie in [0, 100)"),
    ("tolerance_pct = 20", "tolerance_pct = -0.5", "[bias]: 'tolerance_pct' must lie in [0, 100)"),
    ("ibias         = 200e-9", "ibias         = 0.0", "[bias]: 'ibias' must be positive"),
    ("cload = 1e-12", "cload = -1e-12", "[load]: 'cload' must be positive"),
    ("vx    = 1.0", "vx    = 0", "[model]: 'vx' must be positive"),
    ("alpha = 0.9", "alpha = 1.01", "[model]: 'alpha' must lie in (0, 1]"),
    ("min_c = -40", "min_c = 125", "[temperature]: 'min_c' 125 is not below 'max_c' 125"),
    ("iinj0 = 50e-15\n", "", "[model]: 'iinj0' is missing"),
    ('iinj0 = "An', 'iinj = "An', "[model.source]: unknown key 'iinj'"),
    ("[load]\ncload = 1e-12\n", "", "[load] is missing"),
])
def test_damaged_spec_is_refused(old, new, says):
    text = SPEC.read_text()
    assert text.count(old) == 1
    assert failure(text.replace(old, new)).startswith(f"case.toml: {says}")


@pytest.mark.parametrize("old, new", [
    ("tolerance_pct = 10", "tolerance_pct = 99.9"),
    ("tolerance_pct = 20", "tolerance_pct = 0"),
    ("alpha = 0.9", "alpha = 1.0"),
])
def test_values_at_the_edge_are_taken(old, new):
    parse_changed(old, new)


def test_unreadable_files(tmp_path):
    assert failure(b"cell = \"autozero_amp\"\n\xff\n").startswith("case.toml: not UTF-8 text")
    with pytest.raises(spec.SpecError, match="does not exist"):
        spec.load(tmp_path / "absent.toml")
