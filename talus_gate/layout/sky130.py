# ---------------------------------------------------------------------------
# sky130.py : SKY130 generators, layers and rules of the floor plan
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from talus_gate.kits import KITS

from .kit import Fingers, LayoutKit


# ---------------------------------------------------------------------------
# Device generators
# ---------------------------------------------------------------------------
# The offsets below repeat what the kit's generators draw for guard 1 and
# full_metal 1, read from their output. A new PDK release must be checked
# against them, because the wiring lands on these positions blind.

@dataclass(frozen=True)
class Mos(Fingers):
    """One sky130 MOS cell as the kit's generator draws it, centred on its origin."""
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1

    generator = property(lambda self: f"sky130_fd_pr__{self.kind}_01v8")
    reach = property(lambda self: 0.32 if self.kind == "pfet" else 0.275)
    pitch = property(lambda self: self.l + 0.29)
    gate_y = property(lambda self: self.w / 2 + self.reach)
    gate_half = property(lambda self: self.l / 2 - 0.02)

    @property
    def half_x(self):
        core = (self.fingers - 1) * self.pitch + self.l + 0.58
        return (core + 0.85) / 2 + 0.085

    @property
    def half_y(self):
        return (self.w + 2 * self.reach + 1.02) / 2 + 0.085

    @property
    def bar_x(self):
        return self.half_x - 0.085

    @property
    def bar_y(self):
        return self.half_y - 0.085

    @property
    def params(self):
        return f"w {self.w:g} l {self.l:g} nf {self.fingers} m 1 guard 1 full_metal 1"


@dataclass(frozen=True)
class Mim:
    """One MIM unit, origin at the centre of its met3 plate."""
    name: str
    w: float
    l: float

    generator = "sky130_fd_pr__cap_mim_m3_1"
    offset = -0.73

    half_x = property(lambda self: self.w / 2 + 0.93)
    half_y = property(lambda self: self.l / 2 + 0.2)
    plate_half_x = property(lambda self: self.w / 2 - 0.195)
    plate_half_y = property(lambda self: self.l / 2 - 0.195)
    band_x = property(lambda self: self.w / 2 - 0.15)
    strip_x = property(lambda self: self.w / 2 + 0.43)

    @property
    def params(self):
        return f"w {self.w:g} l {self.l:g} nx 1 ny 1"


# ---------------------------------------------------------------------------
# Kit part
# ---------------------------------------------------------------------------

class Sky130(LayoutKit):
    name            = "sky130"
    GRID            = KITS["sky130"].grid

    # layers by role
    DEVICE_METAL    = "li"
    TRACK_METAL     = "m1"
    LINE_METAL      = "m2"
    BOTTOM_PLATE    = "m3"
    TOP_METAL       = "m4"
    WELL            = "nwell"
    STRAP_METAL     = property(lambda self: self.TRACK_METAL)

    # spacings (um)
    RING_GAP        = 0.34
    WELL_GAP        = 1.27    # n-well to n-well on different nets
    WELL_ENCLOSURE  = 0.18
    CAP_GAP         = 1.20    # met3 plate to met3 plate between MIM units
    ISLAND_GAP      = 3.40    # met3 islands stay 1.34 off capm
    ROW_GAP         = 2.4

    # widths and pitches
    LINE            = 0.30
    LINE_PITCH      = 0.60
    LINE_TOLERANCE  = 0.05
    TRACK           = 0.40
    TRACK_PITCH     = 0.70
    WIRE            = 0.30
    GATE_STRAP      = 0.23
    STUB            = 0.6
    BUS             = 0.4
    SPINE           = 0.5
    TOP_STRAP       = 0.5
    VSS_JOG_WIDTH   = 0.38
    TOP_SPACE       = 0.30
    PLATE_SPACE     = 0.30

    # generator offsets
    BAR_HALF        = 0.085
    TIE_INSET       = 0.1
    COLUMN_HALF     = 0.115
    DIODE_INSET     = 0.3
    DIODE_REACH     = 0.4
    DIODE_JOIN      = 0.0
    BRIDGE_OVERLAP  = 0.17
    JOIN_HALF       = 0.2
    JOIN_OVERLAP    = 0.3
    LOW_CONTACT     = 0.25
    VIA_PAD_HALF    = 0.16
    VIA_SIDE        = 0.26

    # floor plan offsets
    EDGE_LINE       = 0.5
    LINE_CLEARANCE  = 0.4
    FIRST_TRACK     = 0.6
    TRACK_END       = 0.2
    RISER_OFFSET    = 2.0
    RISER_INSET     = 0.2
    CASCODE_GAP     = 0.8
    BYPASS_LINE_GAP = 0.8
    SPINE_CLEARANCE = 1.5
    SPINE_SKEW      = 0.375
    WELL_TAP_OFFSET = 1.2
    TAP_DROP        = 0.45
    IBIAS_DROP      = 0.5
    VDD_RISE        = 0.8
    FG_VIA_STEP     = 0.7
    ISLAND_VIA_STEP = 0.7
    STRAP_REACH     = math.inf
    ISLAND_END      = 0.35
    ISLAND_HALF     = 0.45
    PLATE_MARGIN    = 0.5
    TOP_VIA_REACH   = 0.25
    RETURN          = 1.0
    RETURN_INSET    = 1.0
    RETURN_OVERLAP  = 0.5
    VSS_JOG         = 0.55
    VSS_REACH       = 0.5
    STUB_OVERHANG   = 0.6
    DUMMY_OVERLAP   = 0.3     # dummy short over the top plate's edge
    DUMMY_HALF      = 0.6     # half height of a dummy short
    DUMMY_REACH     = 0.2     # dummy short past the bottom plate strip
    IN_LABEL        = 0.3
    FG_LABEL        = 0.6
    LABEL_INSET     = 0.1

    def mos(self, name, kind, w, l, fingers):
        return Mos(name, kind, w, l, fingers)

    def mim(self, name, w, l):
        return Mim(name, w, l)

    # via stacks
    def contact(self, drawing, x, y):
        drawing.square(self.DEVICE_METAL, x, y, 0.17)
        drawing.square(self.TRACK_METAL, x, y, 0.30)
        drawing.square("mcon", x, y, 0.17)

    def track_via(self, drawing, x, y):
        drawing.square(self.TRACK_METAL, x, y, 0.32)
        drawing.square(self.LINE_METAL, x, y, 0.32)
        drawing.square("via1", x, y, 0.26)

    def plate_via(self, drawing, x, y):
        drawing.square(self.LINE_METAL, x, y, 0.38)
        drawing.square(self.BOTTOM_PLATE, x, y, 0.50)
        drawing.square("via2", x, y, 0.28)

    def top_via(self, drawing, x, y):
        drawing.square(self.BOTTOM_PLATE, x, y, 0.50)
        drawing.square(self.TOP_METAL, x, y, 0.50)
        drawing.square("via3", x, y, 0.32)

    def short_dummy(self, floor, i, j):
        """Top metal from the top plate to the strip of the bottom plate."""
        unit, x, y = floor.unit, floor.cx(j), floor.cy(i)
        edge = x + unit.offset + unit.plate_half_x
        floor.drawing.rect(self.TOP_METAL, edge - self.DUMMY_OVERLAP, y - self.DUMMY_HALF,
                           x + unit.strip_x + self.DUMMY_REACH, y + self.DUMMY_HALF)


PART = Sky130()
