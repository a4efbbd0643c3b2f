# ---------------------------------------------------------------------------
# kit.py : what each kit supplies to the floor plan
# ---------------------------------------------------------------------------

from typing import Protocol


# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

class Cell(Protocol):
    """A device cell drawn by one of the kit's generators."""

    name: str

    @property
    def generator(self) -> str:
        """Generator that the kit's Magic template calls for this cell."""

    @property
    def params(self) -> str:
        """Generator parameters as a Tcl dictionary body."""

    @property
    def half_x(self) -> float:
        """Half the width of the cell's outline, about its origin."""

    @property
    def half_y(self) -> float:
        """Half the height of the cell's outline, about its origin."""


class Transistor(Cell, Protocol):
    """A MOS cell with its own tap ring, centred on its origin."""

    w: float
    fingers: int

    @property
    def bar_x(self) -> float:
        """x of the centre of the ring's east bar."""

    @property
    def bar_y(self) -> float:
        """y of the centre of the ring's north bar."""

    @property
    def gate_y(self) -> float:
        """Distance from the centre to the gate contact rows above and below the channel."""

    @property
    def gate_half(self) -> float:
        """Half the width of one gate contact."""

    @property
    def columns(self) -> list:
        """x of the diffusion contact columns, drain first, alternating with source."""

    @property
    def gates(self) -> list:
        """x of the gate fingers."""


class Capacitor(Cell, Protocol):
    """A MIM unit, origin at the centre of its bottom plate."""

    @property
    def offset(self) -> float:
        """x of the top plate's centre."""

    @property
    def plate_half_x(self) -> float:
        """Half the width of the top plate."""

    @property
    def plate_half_y(self) -> float:
        """Half the height of the top plate."""

    @property
    def band_x(self) -> float:
        """x of the bottom plate's free band, where a line via lands."""


# ---------------------------------------------------------------------------
# Kit part
# ---------------------------------------------------------------------------

class Fingers:
    """Contact columns and gate centres of a transistor drawn in fingers along x,
    for a kit's transistor class with fingers and pitch."""

    @property
    def columns(self):
        """Diffusion contact columns, drain first, alternating with source."""
        return [(k - self.fingers / 2) * self.pitch for k in range(self.fingers + 1)]

    @property
    def gates(self):
        return [(k - (self.fingers - 1) / 2) * self.pitch for k in range(self.fingers)]


class LayoutKit:
    """Generators, layers by role, via stacks and rule values of one kit."""

    name: str                 # kit name, as in talus_gate.kits and templates/KIT/
    GRID: float               # manufacturing grid

    # layers by role
    DEVICE_METAL: str         # terminal metal of the device generators
    TRACK_METAL: str          # horizontal net tracks and short straps
    LINE_METAL: str           # vertical lines from devices and plates to tracks
    BOTTOM_PLATE: str         # MIM bottom plate and the islands on its level
    TOP_METAL: str            # MIM top plate contact and the fg network
    WELL: str                 # n-well drawn around the pFETs
    STRAP_METAL: str          # joins the gate contacts of several fingers

    # spacings
    RING_GAP: float           # tap ring to tap ring of neighbouring devices
    WELL_GAP: float           # n-well to n-well on different nets
    WELL_ENCLOSURE: float     # n-well beyond a tap ring
    CAP_GAP: float            # MIM cell to MIM cell
    ISLAND_GAP: float         # array to bypass row, room for the islands
    ROW_GAP: float            # array top to device row bottom

    # widths and pitches
    LINE: float               # line width
    LINE_PITCH: float         # least line pitch between different nets
    LINE_TOLERANCE: float     # slack under LINE_PITCH before lines collide
    TRACK: float              # track width
    TRACK_PITCH: float        # track pitch
    WIRE: float               # track metal strap width
    GATE_STRAP: float         # strap across the gate contacts of several fingers
    STUB: float               # top metal stub on an active top plate
    BUS: float                # fg bus in a row gap of the array
    SPINE: float              # fg spine from the buses to the M1 island
    TOP_STRAP: float          # top metal jog on a bypass island
    VSS_JOG_WIDTH: float      # line metal jog from the array's vss via
    TOP_SPACE: float          # least top metal space between islands
    PLATE_SPACE: float        # least plate level space between islands and returns

    # generator offsets
    BAR_HALF: float           # half width of a ring bar
    TIE_INSET: float          # source tie inside the diffusion edge
    COLUMN_HALF: float        # half width of a column's or gate's track metal
    DIODE_INSET: float        # diode strap start below the diffusion top
    DIODE_REACH: float        # diode strap end past the west gate edge
    DIODE_JOIN: float         # diode strap ending closer above the drain's centre runs down to it
    BRIDGE_OVERLAP: float     # ring bridge past each bar
    JOIN_HALF: float          # half width of a join between side by side rings
    JOIN_OVERLAP: float       # least overlap of side by side rings to join them
    LOW_CONTACT: float        # line via above the diffusion bottom
    VIA_PAD_HALF: float       # half the track metal pad of a track via
    VIA_SIDE: float           # side of a track via's cut square

    # floor plan offsets
    EDGE_LINE: float          # first line from the cell's west edge
    LINE_CLEARANCE: float     # line centre to a ring or well edge
    FIRST_TRACK: float        # first track below the array top
    TRACK_END: float          # track past its outer taps
    RISER_OFFSET: float       # vss riser of the nMOS stack east of its centre
    RISER_INSET: float        # vss riser of the cascode inside its bar
    CASCODE_GAP: float        # nMOS stack ring to cascode ring
    BYPASS_LINE_GAP: float    # cascode ring to the Cb3 line
    SPINE_CLEARANCE: float    # Cb3 line to the amplifier well
    SPINE_SKEW: float         # spine east of a column gap's middle, doubled
    WELL_TAP_OFFSET: float    # amplifier well tap east of M1's centre
    TAP_DROP: float           # well tap via below the device row
    IBIAS_DROP: float         # ibias strap below the device row
    VDD_RISE: float           # vdd line from its strap to the Cb1 plate via
    FG_VIA_STEP: float        # fg line west of the spine's top via on the fg island
    ISLAND_VIA_STEP: float    # plate via to top via on an island
    STRAP_REACH: float        # longest top metal strap from an island to its bypass plate
    ISLAND_END: float         # island past its outer vias
    ISLAND_HALF: float        # half height of an island
    PLATE_MARGIN: float       # top metal drop inside a bypass top plate
    TOP_VIA_REACH: float      # top metal past a top via's centre
    RETURN: float             # width of a bypass plate's vss return
    RETURN_INSET: float       # vss return inside the bypass plate's end
    RETURN_OVERLAP: float     # vss return past the array top and bypass bottom
    VSS_JOG: float            # array vss via to its track via
    VSS_REACH: float          # lines this far above the vss track crowd its via
    STUB_OVERHANG: float      # top plate stub past the MIM cell
    IN_LABEL: float           # in label above the cell's south edge
    FG_LABEL: float           # fg label above the array top
    LABEL_INSET: float        # track label east of the first tap

    def __init_subclass__(cls, **options):
        super().__init_subclass__(**options)
        missing = [name for name in LayoutKit.__annotations__ if not hasattr(cls, name)]
        if missing:
            raise TypeError(f"layout kit {cls.__name__} lacks {', '.join(missing)}")

    def mos(self, name, kind, w, l, fingers) -> Transistor:
        """A transistor cell of kind pfet or nfet, w being one finger's width."""
        raise NotImplementedError

    def mim(self, name, w, l) -> Capacitor:
        """A MIM capacitor cell."""
        raise NotImplementedError

    def contact(self, drawing, x, y):
        """Stack from device metal up to track metal."""
        raise NotImplementedError

    def track_via(self, drawing, x, y):
        """Stack from track metal up to line metal."""
        raise NotImplementedError

    def plate_via(self, drawing, x, y):
        """Stack from line metal up to the bottom plate level."""
        raise NotImplementedError

    def top_via(self, drawing, x, y):
        """Stack from the bottom plate level up to top metal."""
        raise NotImplementedError

    def short_dummy(self, floor, i, j):
        """Short the top plate of the dummy unit in row i, column j to its bottom plate."""
        raise NotImplementedError

    def spine_gaps(self, grid):
        """Column gaps of the array, west to east, that the fg spine may take."""
        return range(grid.cols - 1)

    def verify(self, drawing):
        """Checks of the kit's own on the finished drawing; raises LayoutError."""
