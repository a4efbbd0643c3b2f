# ---------------------------------------------------------------------------
# test_design.py : design reader checks of drawn lengths
# ---------------------------------------------------------------------------

import re

import pytest

from talus_gate import design
from talus_gate.kits import KITS

DRAWN = [
    ("capacitor", "unit_w"), ("capacitor", "unit_l"), ("capacitor", "bypass_w"), ("capacitor", "bypass_l"),
    ("bench", "mirror_w"), ("bench", "mirror_l"),
]


def test_kit_grid_matches_the_tech_lef(sky130):
    lef = sky130.path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef").read_text()
    found = re.findall(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", lef, re.M)
    assert len(found) == 1
    assert float(found[0]) == sky130.grid == 0.005


@pytest.mark.parametrize("section, key", DRAWN)
def test_drawn_length_just_off_the_grid(sized, section, key):
    sized[section][key] += 0.0013
    with pytest.raises(design.DesignError, match=rf"\[{section}\]: '{key}' = .* off the 0.005 um manufacturing grid"):
        design.check(sized, "case.toml")


@pytest.mark.parametrize("section, key", DRAWN)
def test_drawn_length_one_step_over(sized, section, key):
    sized[section][key] += 0.005
    design.check(sized, "case.toml")


@pytest.mark.parametrize("name", design.DEVICES)
@pytest.mark.parametrize("key", ["w", "l"])
def test_every_device_length_on_the_grid(sized, name, key):
    sized["device"][name][key] += 0.0013
    with pytest.raises(design.DesignError, match=rf"device {name}: '{key}' = .* off the 0.005 um"):
        design.check(sized, "case.toml")


@pytest.mark.parametrize("width, count", [(8.0, 1), (10.0, 1), (10.01, 2), (20.0, 2), (20.01, 3)])
def test_finger_count(width, count):
    assert design.fingers(width) == count


@pytest.mark.parametrize("width, good", [(10.0, True), (10.005, False), (10.01, True), (20.005, False), (20.01, True)])
def test_finger_width_on_the_grid(sized, width, good):
    sized["device"]["M2c"]["w"] = width
    if good:
        design.check(sized)
    else:
        with pytest.raises(design.DesignError, match="puts each finger off the 0.005 um"):
            design.check(sized)


@pytest.mark.parametrize("value", [0.001, 1e-9, float("inf"), float("nan"), "3.0", True])
def test_garbled_length(sized, value):
    sized["device"]["M1"]["l"] = value
    with pytest.raises(design.DesignError, match="device M1: 'l'"):
        design.check(sized)


def test_section_that_is_no_table(sized):
    sized["capacitor"] = 4.85
    with pytest.raises(design.DesignError, match="'capacitor' must be a table"):
        design.check(sized)


def test_kit_without_facts(sized):
    sized["kit"] = "nokit"
    with pytest.raises(design.DesignError, match="sized for kit 'nokit'"):
        design.check(sized)
    assert "nokit" not in KITS
