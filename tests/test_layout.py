# ---------------------------------------------------------------------------
# test_layout.py : layout writer and capacitor array placement
# ---------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from talus_gate.design import DesignError, load
from talus_gate.kits import get_kit
from talus_gate.layout import (MAX_COPIES, MAX_FINGERS, MAX_UNITS, LayoutError, array_grid, devices_of,
                               part_for, plan, write_layout)
from talus_gate.layout import parts, sky130
from talus_gate.layout.drawing import _joined
from talus_gate.layout.kit import LayoutKit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sky130" / "autozero_amp.toml"


def test_write_layout_writes_gds(tmp_path):
    gds = write_layout(ROOT, load(DESIGN), get_kit("sky130"), tmp_path)
    assert gds == (tmp_path / "autozero_amp.gds").resolve()
    assert gds.read_bytes()[2:4] == b"\x00\x02"
    assert b"autozero_amp" in gds.read_bytes()


@pytest.mark.parametrize("c2_units", [2, 4])
def test_grid_places_every_unit_once(c2_units):
    grid = array_grid(21, c2_units)
    kinds = [kind for row in grid.kinds for kind in row]
    assert kinds.count("C1") == 21
    assert kinds.count("C2") == c2_units
    assert (grid.rows - 2) * (grid.cols - 2) >= 21 + c2_units

    ring = grid.kinds[0] + grid.kinds[-1] + [row[0] for row in grid.kinds] + [row[-1] for row in grid.kinds]
    assert set(ring) == {"D"}


def test_grid_rejects_no_units():
    with pytest.raises(LayoutError):
        array_grid(0, 2)


@pytest.mark.parametrize("garble", [
    lambda design: design["capacitor"].update(c1_units=0),
    lambda design: design.pop("capacitor"),
])
def test_garbled_design_raises(tmp_path, garble):
    design = copy.deepcopy(load(DESIGN))
    garble(design)
    with pytest.raises(DesignError):
        write_layout(ROOT, design, get_kit("sky130"), tmp_path)
    assert not (tmp_path / "autozero_amp.gds").exists()


# ---------------------------------------------------------------------------
# Counts that size the floor plan
# ---------------------------------------------------------------------------

def test_grid_holds_up_to_the_unit_cap():
    grid = array_grid(MAX_UNITS - 2, 2)
    assert [kind for row in grid.kinds for kind in row].count("C1") == MAX_UNITS - 2
    with pytest.raises(LayoutError, match=f"{MAX_UNITS + 1} capacitor units exceed"):
        array_grid(MAX_UNITS - 1, 2)


def plan_message(design):
    try:
        plan(design)
    except LayoutError as error:
        return str(error)
    return ""


@pytest.mark.parametrize("copies, capped", [(MAX_COPIES, False), (MAX_COPIES + 1, True)])
def test_plan_caps_the_ps_copies(copies, capped):
    design = copy.deepcopy(load(DESIGN))
    design["device"]["Ps"]["count"] = copies
    assert (f"at most {MAX_COPIES} Ps, not {copies}" in plan_message(design)) == capped


@pytest.mark.parametrize("fingers, capped", [(MAX_FINGERS, False), (MAX_FINGERS + 1, True)])
def test_plan_caps_the_fingers(fingers, capped):
    design = copy.deepcopy(load(DESIGN))
    design["device"]["M2c"]["w"] = 10.0 * fingers
    assert (f"M2c needs {fingers} fingers" in plan_message(design)) == capped


def test_fingers_split_the_width_evenly():
    design = copy.deepcopy(load(DESIGN))
    design["device"]["M2c"]["w"] = 20.01
    mos = devices_of(design, part_for("sky130"))["M2c"]
    assert (mos.fingers, mos.w) == (3, pytest.approx(6.67))
    assert mos.params == "w 6.67 l 1 nf 3 m 1 guard 1 full_metal 1"


def test_joined_places():
    assert _joined({(0, 0), (0, 1), (1, 1)})
    assert not _joined({(0, 0), (1, 1)})
    assert not _joined({(0, 0), (0, 1), (2, 1), (2, 2)})


# ---------------------------------------------------------------------------
# Kit parts
# ---------------------------------------------------------------------------

def test_sky130_part_is_chosen(sized):
    drawing = plan(sized)
    assert drawing.kit is sky130.PART
    assert (ROOT / "templates" / drawing.kit.name / "autozero_amp.tcl.j2").is_file()


def test_unknown_kit_has_no_layout(tmp_path, sized):
    sized["kit"] = "nokit"
    with pytest.raises(LayoutError, match="no layout for kit 'nokit'"):
        plan(sized)
    with pytest.raises(LayoutError, match="nokit"):
        write_layout(ROOT, sized, get_kit("sky130"), tmp_path)
    assert not (tmp_path / "autozero_amp.tcl").exists()


def test_part_lacking_a_rule_is_refused():
    with pytest.raises(TypeError, match="lacks .*RING_GAP"):
        type("Partial", (LayoutKit,), {"name": "nokit"})


class Renamed(sky130.Sky130):
    DEVICE_METAL = "device"
    TRACK_METAL  = "track"
    LINE_METAL   = "line"
    BOTTOM_PLATE = "bottom"
    TOP_METAL    = "top"
    WELL         = "well"


def test_floor_plan_reaches_layers_only_through_roles(monkeypatch, sized):
    roles = {"li": "device", "m1": "track", "m2": "line", "m3": "bottom", "m4": "top", "nwell": "well"}
    cuts = {"mcon", "via1", "via2", "via3"}
    expected = [(roles.get(layer, layer), *box) for layer, *box in plan(sized).shapes]
    monkeypatch.setitem(parts.PARTS, "sky130", Renamed())
    shapes = plan(sized).shapes
    assert {layer for layer, *_ in shapes} == set(roles.values()) | cuts
    assert shapes == expected
