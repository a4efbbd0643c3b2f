# ---------------------------------------------------------------------------
# test_layout.py : layout writer and capacitor array placement
# ---------------------------------------------------------------------------

import copy
from dataclasses import dataclass
from pathlib import Path

import pytest

from talus_gate.design import DesignError, load
from talus_gate.kits import get_kit
from talus_gate.layout import (MAX_COPIES, MAX_FINGERS, MAX_UNITS, LayoutError, area_um2, array_grid,
                               devices_of, part_for, plan, write_layout)
from talus_gate.layout import floorplan, parts, sg13g2, sky130
from talus_gate.layout.drawing import Drawing, _joined
from talus_gate.layout.floorplan import PORTS
from talus_gate.layout.kit import LayoutKit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sky130" / "autozero_amp.toml"
SG13G2_PLAN = ROOT / "tests" / "cases" / "design_sg13g2_plan.toml"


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


# ---------------------------------------------------------------------------
# SG13G2
# ---------------------------------------------------------------------------

@pytest.fixture
def sg_plan():
    return load(SG13G2_PLAN)


def test_sg13g2_plan_writes_gds(tmp_path, sg_plan):
    gds = write_layout(ROOT, sg_plan, get_kit("sg13g2"), tmp_path)
    assert gds.read_bytes()[2:4] == b"\x00\x02"
    assert b"autozero_amp" in gds.read_bytes()
    script = (tmp_path / "autozero_amp.tcl").read_text()
    assert "sg13g2::${generator}_draw" in script
    assert "draw sg13_hv_pmos {w 4 l 4 nf 1 m 1 guard 1 full_metal 1 set_y_to_guard 0.42}" in script
    assert "draw sg13_lv_nmos {w 0.5 l 20 nf 1 m 1 guard 1 full_metal 1 set_y_to_guard 0.42}" in script
    assert "draw cap_cmim {w 5.7 l 5.7 nx 1 ny 1}" in script
    assert " guard 1" not in script.split("draw cap_cmim", 1)[1].split("\n", 1)[0]


def test_sg13g2_part_is_chosen(sg_plan):
    drawing = plan(sg_plan)
    assert drawing.kit is sg13g2.PART
    assert (ROOT / "templates" / "sg13g2" / "autozero_amp.tcl.j2").is_file()
    kinds = {mos.kind: mos.generator for mos in devices_of(sg_plan, sg13g2.PART).values()}
    assert kinds == {"pfet": "sg13_hv_pmos", "nfet": "sg13_lv_nmos"}


def test_sg13g2_ports_are_labelled_on_metal(sg_plan):
    labels = plan(sg_plan).labels
    metals = {"metal1", "metal2", "metal3", "metal4", "metal5", "metal6"}
    found = {text: (layer, port) for text, layer, *_, port in labels}
    assert [text for text, *_ in labels].count("fg") == 1
    assert set(found) == set(PORTS) | {"vloc"}
    assert {layer for layer, _ in found.values()} <= metals
    assert [found[name][1] for name in PORTS] == [1, 2, 3, 4, 5, 6]
    assert found["vloc"][1] is None
    assert found["fg"][0] == "metal6"


def test_sg13g2_area(sg_plan):
    drawing = plan(sg_plan)
    # 7 rows of 5.7 um units, 0.6 um of Metal5 round each MIM and 3.4 um
    # gaps: 7 * 10.3 - 3.4 = 68.7 um of array. The device row starts 4.4 um
    # higher and is topped by three 4 um pFETs of 4 + 2 * 0.97 um each, 0.34
    # um apart, in a well 0.6 um past their rings. The bottom row's dummy
    # shorts reach 0.32 um below the array.
    top = 68.7 + 4.4 + 3 * (4 + 2 * 0.97) + 2 * 0.34 + 0.6
    xs = [x for _, x1, _, x2, _ in drawing.shapes for x in (x1, x2)]
    ys = [y for *_, y1, _, y2 in drawing.shapes for y in (y1, y2)]
    ys += [y + sign * cell.half_y for name, _, y in drawing.instances for cell in drawing.cells
           if cell.name == name for sign in (-1, 1)]
    xs += [x + sign * cell.half_x for name, x, _ in drawing.instances for cell in drawing.cells
           if cell.name == name for sign in (-1, 1)]
    assert (min(ys), max(ys)) == (pytest.approx(-0.32), pytest.approx(top))
    assert area_um2(drawing) == pytest.approx((max(xs) - min(xs)) * (top + 0.32))
    assert area_um2(drawing) < 10000


@pytest.mark.parametrize("change", [
    lambda design: design["device"]["M1"].update(w=10.0),
    lambda design: design["device"]["M1"].update(w=40.0),
    lambda design: design["device"]["Ps"].update(count=2),
    lambda design: design["device"]["Ps"].update(count=4),
    lambda design: design["capacitor"].update(unit_w=8.0, unit_l=8.0, c1_units=11, c2_units=1),
    lambda design: design["device"]["Nw"].update(l=30.0),
    lambda design: design["device"]["M2c"].update(l=1.0),
], ids=["m1_10", "m1_40", "ps_2", "ps_4", "unit_8", "nw_30", "m2c_1"])
def test_sg13g2_floor_plan_takes_other_sizes(sg_plan, change):
    change(sg_plan)
    drawing = plan(sg_plan)
    assert area_um2(drawing) < 10000


def test_sg13g2_multi_finger_m1_gets_a_line_on_every_column(sg_plan):
    sg_plan["device"]["M1"]["w"] = 40.0
    drawing = plan(sg_plan)
    m1 = devices_of(sg_plan, sg13g2.PART)["M1"]
    x_m1 = next(x for name, x, _ in drawing.instances if name == m1.name)
    nets = {round(x - x_m1, 3): net for net, x, *_ in drawing.lines if net in ("out", "vloc")}
    assert [nets.get(round(column, 3)) for column in m1.columns] == ["out", "vloc", "out", "vloc", "out"]


@pytest.mark.parametrize("device, key, value, fails", [
    ("Nw", "w", 0.5, False),
    ("Nw", "w", 0.495, True),
    ("M2c", "l", 0.75, False),
    ("M2c", "l", 0.745, True),
])
def test_sg13g2_smallest_drawn_sizes(sg_plan, device, key, value, fails):
    sg_plan["device"][device][key] = value
    message = plan_message(sg_plan)
    assert ("the layout draws" in message) == fails


def test_sg13g2_garbled_design_writes_nothing(tmp_path, sg_plan):
    sg_plan["capacitor"]["c2_units"] = 0
    with pytest.raises(DesignError):
        write_layout(ROOT, sg_plan, get_kit("sg13g2"), tmp_path)
    assert not (tmp_path / "autozero_amp.gds").exists()


def test_sg13g2_dummies_short_away_from_the_spine(sg_plan):
    drawing = plan(sg_plan)
    grid, part = drawing.grid, sg13g2.PART
    spares = [(i, j) for i, j in grid.where("D") if 0 < i < grid.rows - 1 and 0 < j < grid.cols - 1]
    assert spares, "the plan's 23 units leave spare places in a 5 x 5 core"
    gaps = set(part.spine_gaps(grid))
    for i, j in spares:
        side = part.dummy_side(grid, i, j)
        assert (j - 1 if side == "west" else j) not in gaps
    vias = [shape for shape in drawing.shapes if shape[0] == "via5"]
    assert len(vias) == len(grid.where("D")) + 5      # one a dummy, one a bypass island, one for fg


# ---------------------------------------------------------------------------
# SG13G2 substrate ties (LU.b)
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bare:
    """An N+ area with no ring of its own, or a ring of given half sizes."""
    name: str
    w: float
    diffusion_x: float
    ring: tuple = None
    kind: str = "nfet"
    half_x: float = 0.0
    half_y: float = 0.0


def tie_drawing(*placed):
    drawing = Drawing(sg13g2.PART)
    for cell, x, y in placed:
        drawing.place(cell, x, y)
    return drawing


# A tall ring whose west bar (Activ from x - 0.5 to x - 0.3) faces the bare
# N+ square of 2 um, so that its west corners lie x - 0.5 + 1 from the bar.
AREA = Bare("area", 2.0, 1.0)
WALL = Bare("wall", 0.2, 0.1, ((0.5, 5.0), (0.3, 4.8)))


def test_sg13g2_plan_ties_match_a_hand_calculation(sg_plan):
    # N0 and M2 (w = 4 um): the channel's centre line lies w / 2 + 0.37 +
    # 0.42 - 0.15 = 2.64 um from the inner edge of the ring's long bars.
    assert sg13g2.tie_reach(plan(sg_plan)) == pytest.approx(2.64)
    assert sg13g2.TIE_PITCH == pytest.approx(11.58)


@pytest.mark.parametrize("x_wall, fails", [(19.49, False), (19.5, False), (19.51, True)])
def test_sg13g2_tie_reach_limit(x_wall, fails):
    drawing = tie_drawing((AREA, 0.0, 0.0), (WALL, x_wall, 0.0))
    assert sg13g2.tie_reach(drawing) == pytest.approx(x_wall + 0.5)
    if fails:
        with pytest.raises(LayoutError, match="past the 20 um of LU.b"):
            sg13g2.PART.verify(drawing)
    else:
        sg13g2.PART.verify(drawing)


@pytest.mark.parametrize("order", [1, -1])
def test_sg13g2_tie_reach_takes_the_farthest_area(order):
    near, far = (AREA, 0.0, 0.0), (Bare("far", 2.0, 1.0), 0.0, 30.0)
    walls = [(WALL, 5.0, 0.0), (WALL, 12.0, 30.0)]
    drawing = tie_drawing(*[near, far][::order], *walls[::order])
    assert sg13g2.tie_reach(drawing) == pytest.approx(12.0 + 0.5)


def test_sg13g2_nfet_without_any_tie_fails():
    drawing = tie_drawing((AREA, 0.0, 0.0))
    with pytest.raises(LayoutError, match="inf um"):
        sg13g2.PART.verify(drawing)


# ---------------------------------------------------------------------------
# Floor plan limits met on SG13G2
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("w, fails", [(10.0, False), (10.01, True)])
def test_only_m1_and_m2c_take_several_fingers(sg_plan, w, fails):
    sg_plan["device"]["P0"]["w"] = w
    assert ("P0 needs 2 fingers; the floor plan wires it as one" in plan_message(sg_plan)) == fails


@pytest.mark.parametrize("length, fails", [(2.0, False), (1.0, True)])
def test_sg13g2_islands_of_short_mirrors(sg_plan, length, fails):
    # The Cb4 and Cb1 lines lie l / 2 + 0.19 um apart on the Ps column; at
    # l = 1 um their islands' Metal5 would touch.
    for name in ("P0", "Pn", "Pb", "Ps"):
        sg_plan["device"][name]["l"] = length
    assert ("island" in plan_message(sg_plan) and "has no room" in plan_message(sg_plan)) == fails


@pytest.mark.parametrize("span, kept", [((2.0, 3.0), True), ((1.99, 3.0), False), ((-2.0, -0.3), True),
                                        ((-2.0, -0.29), False)])
def test_spans_keep_their_space(span, kept):
    assert floorplan.apart(span, [(0.0, 1.7)], 0.3) == kept
    assert floorplan.apart(span, [(5.0, 6.0), (0.0, 1.7)], 0.3) == kept


# The sizing tool lengthens M1 until the floor plan stops refusing it, so a
# one-finger M1 whose drain line meets the fg line must still be refused.
@pytest.mark.parametrize("length, refused", [(3.0, False), (2.0, True)])
def test_sky130_m1_drain_line_beside_the_fg_line(sized, length, refused):
    sized["device"]["M1"]["l"] = length
    assert ("lines out" in plan_message(sized) and "and fg" in plan_message(sized)) == refused


# ---------------------------------------------------------------------------
# Centred shapes off the grid
# ---------------------------------------------------------------------------

# The centre of a 4.555 um unit's column lies at 2.8775 um, between two 5 nm
# grid points; a 1.64 um TopMetal1 stub there came out 1.635 um wide (TM1.a).
@pytest.mark.parametrize("centre", [2.8775, 2.8725, 2.875, 0.0025])
def test_centred_line_keeps_its_width_off_the_grid(centre):
    drawing = Drawing(sg13g2.PART)
    drawing.vline("metal6", centre, 0.0, 1.0, 1.64)
    drawing.hline("metal6", 0.0, 1.0, centre, 1.64)
    drawing.square("metal6", centre, centre, 1.64)
    vertical, horizontal, square = drawing.shapes
    assert vertical[3] - vertical[1] == pytest.approx(1.64)
    assert horizontal[4] - horizontal[2] == pytest.approx(1.64)
    assert (square[3] - square[1], square[4] - square[2]) == (pytest.approx(1.64), pytest.approx(1.64))
    assert abs((vertical[1] + vertical[3]) / 2 - centre) <= 0.0025 + 1e-9


def test_sg13g2_array_of_4555_units_draws_whole_top_metal():
    design = load(ROOT / "designs" / "sg13g2" / "autozero_amp.toml")
    design["capacitor"].update(unit_w=4.555, unit_l=4.555, c1_units=32, c2_units=3)
    narrow = [shape for shape in plan(design).shapes if shape[0] == sg13g2.PART.TOP_METAL
              and min(shape[3] - shape[1], shape[4] - shape[2]) < 1.64 - 1e-9]
    assert narrow == []
