# ---------------------------------------------------------------------------
# sg13g2.py : SG13G2 generators, layers and rules of the floor plan
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from talus_gate.design import MAX_FINGER
from talus_gate.kits import KITS

from .drawing import LayoutError
from .kit import Fingers, LayoutKit

GRID = KITS["sg13g2"].grid


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 3)


# ---------------------------------------------------------------------------
# Rules of the kit's KLayout deck (um, um2)
# ---------------------------------------------------------------------------

M1_WIDTH       = 0.16     # M1.a
M1_SPACE       = 0.18     # M1.b
M1_AREA        = 0.09     # M1.d
METAL_WIDTH    = 0.20     # M2.a to M5.a
METAL_SPACE    = 0.21     # M2.b to M5.b; 0.24 beside lines over 0.39 wide
WIDE_SPACE     = 0.6      # M2.f to M5.f, beside lines over 10 um wide and long
M2_AREA        = 0.144    # M2.d to M5.d
VIA            = 0.19     # V1.a to V4.a, one size only
VIA_SPACE      = 0.22     # V1.b to V4.b
VIA_ENDCAP     = 0.05     # V1.c1 to V4.c1, on two opposite sides
TOP_WIDTH      = 1.64     # TM1.a
TOP_SPACE      = 1.64     # TM1.b
TOP_VIA        = 0.42     # TV1.a, TopVia1 one size only
TOP_VIA_M5     = 0.1      # TV1.c
TOP_VIA_TM1    = 0.42     # TV1.d
NWELL_GAP      = 1.8      # NW.b1, n-wells on different nets
ACTIV_SPACE    = 0.21     # Act.b, also between tap rings
PSD_SPACE      = 0.31     # pSD.b, between the pSD of two nFET rings
MIM_WIDTH      = 1.14     # MIM.a
MIM_SPACE      = 0.6      # MIM.b
MIM_ENCLOSURE  = 0.6      # MIM.c, Metal5 past the MIM
MIM_VIA        = 0.36     # MIM.d, MIM past a TopVia1 on it
TOP_MIM_SPACE  = 0.6      # MIM.e, TopMetal1 to another MIM
LATCHUP_REACH  = 20.0     # LU.b, N+ in the p-well to a pSD tie; LU.a alike for wells

# cap_cmim draws its TopMetal1 plate 0.2 um inside the MIM, on a Vmim array.
PLATE_INSET    = 0.2

# A dummy's TopVia1 sits just outside its MIM, so that its Metal5 still
# lies on the bottom plate's rim.
DUMMY_VIA      = 0.08

# Via squares as painted in Magic: one cut each, with metal pads that keep
# the endcap on every side.
VIA_BOX        = 0.20     # Magic's via1 to via4 square around one 0.19 cut
VIA_PAD        = VIA + 2 * VIA_ENDCAP
CONTACT_PAD    = 0.31     # Metal1 under a via1, over M1.d on its own
STACK_PAD      = 0.38     # Metal4 between via3 and via4, over M2.d on its own

# ---------------------------------------------------------------------------
# Device generators
# ---------------------------------------------------------------------------
# The offsets below repeat what sg13g2::sg13_hv_pmos_draw and
# sg13_lv_nmos_draw give for guard 1, full_metal 1 and both gate contacts,
# read from their GDS. A new PDK release must be checked against them,
# because the wiring lands on these positions blind.

GATE_TO_COLUMN = 0.19     # gate edge to diffusion contact centre
DIFF_END       = 0.15     # diffusion past the outer contact centre
RING_X         = 0.36     # diffusion edge to ring centre, east and west
GATE_ROW       = 0.22     # diffusion edge to gate contact centre
POLY_END       = 0.37     # diffusion edge to poly end, the generator's corey / 2

# The ring is moved 0.2 um further out than the generator's default, so
# that a contact on its bar clears the gate contact's Metal2 by M2.b.
GUARD_Y        = 0.42     # poly end to ring centre (set_y_to_guard)

RING_HALF      = 0.15     # half the ring's Activ
RING_METAL     = 0.08     # half the ring's Metal1
OUTLINE        = 0.03     # pSD of an nFET ring past its Activ
GATE_STRIP     = 0.11     # gate Metal2 inside the poly's ends
COLUMN_INSET   = 0.03     # column Metal2 inside the diffusion's ends
COLUMN_M2      = 0.2      # width of a column's Metal2
MIN_FINGER     = 0.5      # narrower diffusions grow dogbones
MIN_LENGTH     = 0.75     # shorter gates leave Metal2 under M2.d

# Each nFET sits in its own p+ ring, the pSD-PWell tie of LU.b. Its bars
# across the channel are at most this far apart, for the widest finger
# that the layout draws.
TIE_PITCH      = MAX_FINGER + 2 * (POLY_END + GUARD_Y)


@dataclass(frozen=True)
class Mos(Fingers):
    """One SG13G2 MOS cell as the kit's generator draws it, centred on its origin."""
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1

    generator = property(lambda self: "sg13_hv_pmos" if self.kind == "pfet" else "sg13_lv_nmos")
    pitch = property(lambda self: self.l + 2 * GATE_TO_COLUMN)
    gate_y = property(lambda self: self.w / 2 + GATE_ROW)
    gate_half = property(lambda self: self.l / 2 - GATE_STRIP)
    diffusion_x = property(lambda self: self.fingers * self.pitch / 2 + DIFF_END)
    bar_x = property(lambda self: self.diffusion_x + RING_X)
    bar_y = property(lambda self: self.w / 2 + POLY_END + GUARD_Y)
    half_x = property(lambda self: self.bar_x + RING_HALF + OUTLINE)
    half_y = property(lambda self: self.bar_y + RING_HALF + OUTLINE)

    @property
    def ring(self):
        """The ring's Activ as (outer, inner) half sizes."""
        return ((self.bar_x + RING_HALF, self.bar_y + RING_HALF), (self.bar_x - RING_HALF, self.bar_y - RING_HALF))

    @property
    def params(self):
        return (f"w {self.w:g} l {self.l:g} nf {self.fingers} m 1 guard 1 full_metal 1 "
                f"set_y_to_guard {GUARD_Y:g}")

    @property
    def patches(self):
        """Metal2 widened outwards on the outer columns of a narrow finger, for M2.d."""
        length = self.w - 2 * COLUMN_INSET
        width = snap_up(1.1 * M2_AREA / length)
        if width <= COLUMN_M2:
            return []
        y = self.w / 2 - COLUMN_INSET
        west, east = self.columns[0], self.columns[-1]
        return [("metal2", round(west + COLUMN_M2 / 2 - width, 3), -y, round(west + COLUMN_M2 / 2, 3), y),
                ("metal2", round(east - COLUMN_M2 / 2, 3), -y, round(east - COLUMN_M2 / 2 + width, 3), y)]


@dataclass(frozen=True)
class Mim:
    """One cap_cmim unit, origin at the centre of its MIM and both plates."""
    name: str
    w: float
    l: float

    generator = "cap_cmim"
    offset = 0.0

    half_x = property(lambda self: self.w / 2 + MIM_ENCLOSURE)
    half_y = property(lambda self: self.l / 2 + MIM_ENCLOSURE)
    plate_half_x = property(lambda self: self.w / 2 - PLATE_INSET)
    plate_half_y = property(lambda self: self.l / 2 - PLATE_INSET)
    band_x = property(lambda self: self.w / 2 + MIM_ENCLOSURE / 2)
    patches = ()

    @property
    def params(self):
        return f"w {self.w:g} l {self.l:g} nx 1 ny 1"


# ---------------------------------------------------------------------------
# Kit part
# ---------------------------------------------------------------------------

class Sg13g2(LayoutKit):
    name            = "sg13g2"
    GRID            = GRID

    # layers by role
    DEVICE_METAL    = "metal1"
    TRACK_METAL     = "metal2"
    LINE_METAL      = "metal3"
    BOTTOM_PLATE    = "metal5"
    TOP_METAL       = "metal6"    # TopMetal1
    WELL            = "nwell"
    STRAP_METAL     = property(lambda self: self.DEVICE_METAL)

    # spacings (um)
    RING_GAP        = 0.34
    WELL_GAP        = 1.9     # NW.b1 with 0.1 to spare
    WELL_ENCLOSURE  = 0.6     # covers the generator's n-well, 0.62 past the ring's Activ
    CAP_GAP         = 3.4     # a 1.64 TopMetal1 bus or spine, 1.64 off the plates
    ISLAND_GAP      = 5.6     # islands 1.64 off the dummy shorts of the top row
    ROW_GAP         = 4.4

    # widths and pitches
    LINE            = 0.30
    LINE_PITCH      = 0.60
    LINE_TOLERANCE  = 0.05
    TRACK           = 0.40
    TRACK_PITCH     = 0.80
    WIRE            = 0.30
    GATE_STRAP      = 0.21    # the gate contact's own Metal1
    STUB            = TOP_WIDTH
    BUS             = TOP_WIDTH
    SPINE           = TOP_WIDTH
    TOP_STRAP       = TOP_WIDTH
    VSS_JOG_WIDTH   = 0.38
    TOP_SPACE       = TOP_SPACE
    PLATE_SPACE     = 0.30    # M5.e 0.24 beside islands and returns

    # generator offsets
    BAR_HALF        = RING_METAL
    TIE_INSET       = 0.07
    COLUMN_HALF     = COLUMN_M2 / 2
    DIODE_INSET     = 0.3
    DIODE_REACH     = 0.3
    DIODE_JOIN      = 0.4     # a 0.3 um stub or 0.29 um pad at the centre, 0.21 of M2.b
    BRIDGE_OVERLAP  = RING_METAL
    JOIN_HALF       = 0.2
    JOIN_OVERLAP    = 0.3
    LOW_CONTACT     = 0.3     # via pad 0.15 clear of the gate Metal2 corner
    VIA_PAD_HALF    = VIA_PAD / 2
    VIA_SIDE        = VIA_BOX

    # floor plan offsets
    EDGE_LINE       = 0.5
    LINE_CLEARANCE  = 0.4
    FIRST_TRACK     = 0.6
    TRACK_END       = 0.2
    RISER_OFFSET    = 0.5
    RISER_INSET     = 0.2
    CASCODE_GAP     = 0.8
    BYPASS_LINE_GAP = 0.8
    SPINE_CLEARANCE = 1.5
    SPINE_SKEW      = 0.0
    WELL_TAP_OFFSET = 1.2
    TAP_DROP        = 0.45
    IBIAS_DROP      = 0.5
    VDD_RISE        = 0.8
    FG_VIA_STEP     = 0.0     # on the gate's middle, clear of the column lines
    ISLAND_VIA_STEP = 1.3     # pads 2.6 um further apart than the Cb4 and Cb1 lines, for TM1.b
    STRAP_REACH     = 0.0
    ISLAND_END      = 0.35
    ISLAND_HALF     = 0.45
    PLATE_MARGIN    = 0.9
    TOP_VIA_REACH   = TOP_WIDTH / 2
    RETURN          = 1.0
    RETURN_INSET    = 1.0
    RETURN_OVERLAP  = 0.5
    VSS_JOG         = 0.55
    VSS_REACH       = 0.5
    STUB_OVERHANG   = CAP_GAP / 2
    IN_LABEL        = 0.3
    FG_LABEL        = 0.6
    LABEL_INSET     = 0.1

    def mos(self, name, kind, w, l, fingers):
        if w < MIN_FINGER - 1e-9:
            raise LayoutError(f"{name}: fingers of {w:g} um are narrower than the {MIN_FINGER:g} um that the layout draws")
        if l < MIN_LENGTH - 1e-9:
            raise LayoutError(f"{name}: l = {l:g} um is shorter than the {MIN_LENGTH:g} um that the layout draws")
        return Mos(name, kind, w, l, fingers)

    def mim(self, name, w, l):
        return Mim(name, w, l)

    # via stacks
    def contact(self, drawing, x, y):
        drawing.square(self.DEVICE_METAL, x, y, CONTACT_PAD)
        drawing.square("via1", x, y, VIA_BOX)
        drawing.square(self.TRACK_METAL, x, y, VIA_PAD)

    def track_via(self, drawing, x, y):
        drawing.square(self.TRACK_METAL, x, y, VIA_PAD)
        drawing.square("via2", x, y, VIA_BOX)
        drawing.square(self.LINE_METAL, x, y, VIA_PAD)

    def plate_via(self, drawing, x, y):
        drawing.square(self.LINE_METAL, x, y, VIA_PAD)
        drawing.square("via3", x, y, VIA_BOX)
        drawing.square("metal4", x, y, STACK_PAD)
        drawing.square("via4", x, y, VIA_BOX)
        drawing.square(self.BOTTOM_PLATE, x, y, VIA_PAD)

    def top_via(self, drawing, x, y):
        pad = TOP_VIA + 2 * TOP_VIA_M5
        drawing.square(self.BOTTOM_PLATE, x, y, pad)
        drawing.square("via5", x, y, pad)
        drawing.square(self.TOP_METAL, x, y, TOP_WIDTH)

    # dummy units
    def dummy_side(self, grid, i, j):
        """Where a dummy's short leaves its MIM: out of the array for the
        ring, towards the nearer ring column for a spare unit of the core."""
        if i == 0:
            return "south"
        if i == grid.rows - 1:
            return "north"
        if j == 0:
            return "west"
        if j == grid.cols - 1:
            return "east"
        return "west" if j <= (grid.cols - 1) / 2 else "east"

    def short_dummy(self, floor, i, j):
        """TopMetal1 from the top plate over the MIM's edge onto a TopVia1
        that lands on the bottom plate's Metal5 rim."""
        unit, drawing = floor.unit, floor.drawing
        side = self.dummy_side(floor.grid, i, j)
        across = side in ("east", "west")
        sign = 1 if side in ("east", "north") else -1
        half = unit.w / 2 if across else unit.l / 2
        plate = unit.plate_half_x if across else unit.plate_half_y
        via = half + DUMMY_VIA + TOP_VIA / 2
        inner, outer = plate - TOP_WIDTH / 2, via + TOP_VIA / 2 + TOP_VIA_TM1
        cut = TOP_VIA + 2 * TOP_VIA_M5

        # The TopMetal1 ends flush with the via's enclosure instead of
        # centring a square pad on it, to keep 1.64 um to the islands.
        x, y = floor.cx(j), floor.cy(i)
        if across:
            drawing.square(self.BOTTOM_PLATE, x + sign * via, y, cut)
            drawing.square("via5", x + sign * via, y, cut)
            drawing.hline(self.TOP_METAL, x + sign * inner, x + sign * outer, y, TOP_WIDTH)
        else:
            drawing.square(self.BOTTOM_PLATE, x, y + sign * via, cut)
            drawing.square("via5", x, y + sign * via, cut)
            drawing.vline(self.TOP_METAL, x, y + sign * inner, y + sign * outer, TOP_WIDTH)

    def spine_gaps(self, grid):
        """Every gap but those where a spare unit's short sits."""
        taken = set()
        for i, j in grid.where("D"):
            if 0 < i < grid.rows - 1 and 0 < j < grid.cols - 1:
                taken.add(j - 1 if self.dummy_side(grid, i, j) == "west" else j)
        return [gap for gap in range(grid.cols - 1) if gap not in taken]

    def verify(self, drawing):
        worst = tie_reach(drawing)
        if worst > LATCHUP_REACH:
            raise LayoutError(f"an nFET's N+ lies {worst:.2f} um from the nearest substrate tie, "
                              f"past the {LATCHUP_REACH:g} um of LU.b")


# ---------------------------------------------------------------------------
# Substrate ties
# ---------------------------------------------------------------------------

SAMPLES = 41              # points along each side of an N+ area


def nfet_areas(drawing):
    """N+ diffusion of every nFET instance, as (x1, y1, x2, y2)."""
    cells = {cell.name: cell for cell in drawing.cells}
    areas = []
    for name, x, y in drawing.instances:
        cell = cells[name]
        if getattr(cell, "kind", None) == "nfet":
            areas.append((x - cell.diffusion_x, y - cell.w / 2, x + cell.diffusion_x, y + cell.w / 2))
    return areas


def ties(drawing):
    """The four Activ bars of every nFET ring, as (x1, y1, x2, y2)."""
    cells = {cell.name: cell for cell in drawing.cells}
    found = []
    for name, x, y in drawing.instances:
        cell = cells[name]
        if getattr(cell, "kind", None) != "nfet" or cell.ring is None:
            continue
        (out_x, out_y), (in_x, in_y) = cell.ring
        found += [(x - out_x, y - out_y, x + out_x, y - in_y), (x - out_x, y + in_y, x + out_x, y + out_y),
                  (x - out_x, y - out_y, x - in_x, y + out_y), (x + in_x, y - out_y, x + out_x, y + out_y)]
    return found


def _distance(px, py, box):
    x1, y1, x2, y2 = box
    dx = max(x1 - px, 0.0, px - x2)
    dy = max(y1 - py, 0.0, py - y2)
    return math.hypot(dx, dy)


def tie_reach(drawing):
    """Farthest distance from any point of an nFET's N+ to its nearest tie.

    Each N+ rectangle is sampled on a grid of SAMPLES points a side, corners
    included. An nFET with no tie at all counts as infinitely far."""
    areas, found = nfet_areas(drawing), ties(drawing)
    worst = 0.0
    for x1, y1, x2, y2 in areas:
        for a in range(SAMPLES):
            px = x1 + (x2 - x1) * a / (SAMPLES - 1)
            for b in range(SAMPLES):
                py = y1 + (y2 - y1) * b / (SAMPLES - 1)
                worst = max(worst, min((_distance(px, py, box) for box in found), default=math.inf))
    return worst


PART = Sg13g2()
