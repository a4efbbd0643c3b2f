# ---------------------------------------------------------------------------
# layout.py : Magic layout writer for the autozero_amp cell
# ---------------------------------------------------------------------------

import math
import tempfile
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from talus_gate.design import DesignError, check, fingers
from talus_gate.kits import KITS
from talus_gate import magic
from talus_gate.render import render

TEMPLATE = "sky130/autozero_amp.tcl.j2"
MAGIC_MINUTES = 10

# ---------------------------------------------------------------------------
# Rules and spacings (um)
# ---------------------------------------------------------------------------

GRID        = KITS["sky130"].grid
RING_GAP    = 0.34    # between the tap rings of neighbouring devices
WELL_GAP    = 1.27    # n-well to n-well on different nets
LINE        = 0.30    # met2 line width
LINE_PITCH  = 0.60
TRACK       = 0.40    # met1 track width
TRACK_PITCH = 0.70
CAP_GAP     = 1.20    # met3 plate to met3 plate between MIM units
ISLAND_GAP  = 3.40    # array to bypass row, room for met3 islands 1.34 off capm

# Track order from the top down. The output track is lowest because the
# capacitor array reaches it from below while the devices reach theirs from
# above, so lines from the two sides never overlap.
TRACKS = ("vss", "mid", "nb", "ncg", "vloc", "out")

PORTS = ("vdd", "vss", "in", "out", "fg", "ibias")

# Caps on the counts that drive the floor plan's loops. They lie far above
# any cell of about 60 x 60 um and only stop a mistyped count early.
MAX_UNITS   = 400     # C1 and C2 units
MAX_FINGERS = 50      # per device
MAX_COPIES  = 20      # Ps instances


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Device generators
# ---------------------------------------------------------------------------
# The offsets below repeat what the kit's generators draw for guard 1 and
# full_metal 1, read from their output. A new PDK release must be checked
# against them, because the wiring lands on these positions blind.

@dataclass(frozen=True)
class Mos:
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
    def columns(self):
        """Diffusion contact columns, drain first, alternating with source."""
        return [(k - self.fingers / 2) * self.pitch for k in range(self.fingers + 1)]

    @property
    def gates(self):
        return [(k - (self.fingers - 1) / 2) * self.pitch for k in range(self.fingers)]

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
# Capacitor array grid
# ---------------------------------------------------------------------------

@dataclass
class Grid:
    """Unit kinds by row and column, the dummy ring included: C1, C2 or D."""
    kinds: list

    rows = property(lambda self: len(self.kinds))
    cols = property(lambda self: len(self.kinds[0]))

    def where(self, kind):
        return [(i, j) for i in range(self.rows) for j in range(self.cols) if self.kinds[i][j] == kind]


def array_grid(c1_units, c2_units):
    for name, value in (("c1_units", c1_units), ("c2_units", c2_units)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise LayoutError(f"{name} must be a whole number of at least 1, not {value!r}")

    active = c1_units + c2_units
    if active > MAX_UNITS:
        raise LayoutError(f"{active} capacitor units exceed the floor plan's {MAX_UNITS}")
    cols = math.ceil(math.sqrt(active))
    rows = math.ceil(active / cols)
    core = [(i, j) for i in range(rows) for j in range(cols)]
    centre = ((rows - 1) / 2, (cols - 1) / 2)

    def distance(place):
        return (place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2

    # C2 gathers round the centre, stacked in columns first so that few
    # output lines leave the array; spare places go to the corners.
    by_centre = sorted(core, key=lambda p: (distance(p), abs(p[1] - centre[1]), p))
    c2 = set(by_centre[:c2_units])
    spare = set(sorted(core, key=lambda p: (-distance(p), p))[: rows * cols - active])
    if c2 & spare:
        raise LayoutError(f"no room for {c2_units} C2 units in a {rows} x {cols} core")

    kinds = [["D"] * (cols + 2) for _ in range(rows + 2)]
    for i, j in core:
        kinds[i + 1][j + 1] = "C2" if (i, j) in c2 else "D" if (i, j) in spare else "C1"
    grid = Grid(kinds)

    c1 = grid.where("C1")
    if not _joined(set(c1)):
        raise LayoutError(f"the C1 units of a {rows} x {cols} core do not form one plate")
    if not any(i == 1 for i, _ in c1):
        raise LayoutError("no C1 unit on the bottom core row for the input line")
    return grid


def _joined(places):
    start = next(iter(places))
    seen, todo = {start}, [start]
    for _ in range(len(places)):
        if not todo:
            break
        i, j = todo.pop()
        for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if step in places and step not in seen:
                seen.add(step)
                todo.append(step)
    return seen == places


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

@dataclass
class Drawing:
    grid: Grid = None
    cells: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def cell(self, device):
        if device not in self.cells:
            self.cells.append(device)

    def place(self, device, x, y):
        self.cell(device)
        self.instances.append((device.name, snap(x), snap(y)))

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID or y2 - y1 < GRID:
            raise LayoutError(f"empty {layer} shape at ({x1}, {y1})")
        self.shapes.append((layer, x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def mcon(self, x, y):
        self.square("li", x, y, 0.17)
        self.square("m1", x, y, 0.30)
        self.square("mcon", x, y, 0.17)

    def via1(self, x, y):
        self.square("m1", x, y, 0.32)
        self.square("m2", x, y, 0.32)
        self.square("via1", x, y, 0.26)

    def via2(self, x, y):
        self.square("m2", x, y, 0.38)
        self.square("m3", x, y, 0.50)
        self.square("via2", x, y, 0.28)

    def via3(self, x, y):
        self.square("m3", x, y, 0.50)
        self.square("m4", x, y, 0.50)
        self.square("via3", x, y, 0.32)

    def line(self, net, x, y1, y2):
        """A met2 line of one net, kept in a list so that crossings can be found."""
        self.vline("m2", x, y1, y2, LINE)
        self.lines.append((net, snap(x), *sorted((snap(y1), snap(y2)))))

    def label(self, text, layer, x, y):
        """A label on metal, made a port when the net is one of the cell's pins."""
        port = PORTS.index(text) + 1 if text in PORTS else None
        self.labels.append((text, layer, snap(x - 0.05), snap(y - 0.05), snap(x + 0.05), snap(y + 0.05), port))

    def check_lines(self):
        for a, (net_a, xa, a1, a2) in enumerate(self.lines):
            for net_b, xb, b1, b2 in self.lines[a + 1:]:
                if net_a != net_b and abs(xa - xb) < LINE_PITCH - 0.05 and a1 < b2 and b1 < a2:
                    raise LayoutError(f"met2 lines {net_a} at x={xa} and {net_b} at x={xb} collide")


# ---------------------------------------------------------------------------
# Device wiring
# ---------------------------------------------------------------------------

def tie_source(drawing, mos, x, y):
    """Join the east source column of a one-finger device to its own ring."""
    source = x + mos.columns[-1]
    drawing.rect("li", source - 0.085, y - (mos.w / 2 - 0.1), x + mos.bar_x + 0.085, y + (mos.w / 2 - 0.1))


def tie_diode(drawing, mos, x, y):
    drain = x + mos.columns[0]
    drawing.rect("m1", drain - 0.115, y + mos.w / 2 - 0.3, x - mos.gate_half + 0.4, y + mos.gate_y + 0.115)


def drain_stub(drawing, mos, x, y, x_line):
    drawing.hline("m1", x_line - 0.16, x + mos.columns[0] + 0.115, y, 0.30)
    drawing.via1(x_line, y)


def bridge_rings(drawing, x, y_low, y_high):
    """li across the gap between two stacked rings, on a common bar column."""
    drawing.rect("li", x - 0.085, y_low - 0.17, x + 0.085, y_high + 0.17)


def stack(devices, x, y0):
    """Centres of devices stacked upwards from y0 with their rings RING_GAP apart."""
    centres, y = [], y0
    for mos in devices:
        centres.append((x, y + mos.half_y))
        y += 2 * mos.half_y + RING_GAP
    return centres


# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

def devices_of(design):
    found = {}
    for name, table in design["device"].items():
        count = fingers(table["w"])
        found[name] = Mos(
            f"azamp_{table['type'][0]}_w{table['w']:g}_l{table['l']:g}_f{count}".replace(".", "p"),
            table["type"], table["w"] / count, table["l"], count,
        )
    return found


def plan(design):
    """Every cell, instance, shape and label of the layout, in um."""
    check(design)
    capacitor = design["capacitor"]
    device = devices_of(design)
    count = {name: table["count"] for name, table in design["device"].items()}
    for name in ("P0", "Pn", "Pb", "Psh", "M1", "N0", "M2", "Nw", "M2c"):
        if count[name] != 1:
            raise LayoutError(f"the floor plan holds one {name}, not {count[name]}")
    if count["Ps"] > MAX_COPIES:
        raise LayoutError(f"the floor plan holds at most {MAX_COPIES} Ps, not {count['Ps']}")
    for name, mos in device.items():
        if mos.fingers > MAX_FINGERS:
            raise LayoutError(f"{name} needs {mos.fingers} fingers, more than the floor plan's {MAX_FINGERS}")

    grid = array_grid(capacitor["c1_units"], capacitor["c2_units"])
    unit = Mim("azamp_mim_unit", capacitor["unit_w"], capacitor["unit_l"])
    bypass = Mim("azamp_mim_bypass", capacitor["bypass_w"], capacitor["bypass_l"])
    drawing = Drawing()

    # ---------------------------------------------------------------- array
    pitch_x = 2 * unit.half_x + CAP_GAP
    pitch_y = 2 * unit.half_y + CAP_GAP

    def cx(j):
        return unit.half_x + j * pitch_x

    def cy(i):
        return unit.half_y + i * pitch_y

    array_h = grid.rows * pitch_y - CAP_GAP
    for i in range(grid.rows):
        for j in range(grid.cols):
            drawing.place(unit, cx(j), cy(i))

    # dummies: top plate shorted to the bottom plate's strip
    for i, j in grid.where("D"):
        x = cx(j) + unit.offset + unit.plate_half_x
        drawing.rect("m4", x - 0.3, cy(i) - 0.6, cx(j) + unit.strip_x + 0.2, cy(i) + 0.6)

    # bottom plates of C1 and of the dummies joined on met3
    def same(a, b):
        ka, kb = grid.kinds[a[0]][a[1]], grid.kinds[b[0]][b[1]]
        return ka == kb and ka in ("C1", "D")

    for i in range(grid.rows):
        for j in range(grid.cols):
            if j + 1 < grid.cols and same((i, j), (i, j + 1)):
                drawing.rect("m3", cx(j) + unit.half_x, cy(i) - unit.half_y, cx(j + 1) - unit.half_x, cy(i) + unit.half_y)
            if i + 1 < grid.rows and same((i, j), (i + 1, j)):
                drawing.rect("m3", cx(j) - unit.half_x, cy(i) + unit.half_y, cx(j) + unit.half_x, cy(i + 1) - unit.half_y)
            if (i + 1 < grid.rows and j + 1 < grid.cols and same((i, j), (i, j + 1))
                    and same((i, j), (i + 1, j)) and same((i, j), (i + 1, j + 1))):
                drawing.rect("m3", cx(j) + unit.half_x, cy(i) + unit.half_y, cx(j + 1) - unit.half_x, cy(i + 1) - unit.half_y)

    # ------------------------------------------------------------- bypass row
    bypass_y = array_h + ISLAND_GAP
    island_y = array_h + ISLAND_GAP / 2
    bypass_pitch = 2 * bypass.half_x + CAP_GAP
    bypass_x = {name: bypass.half_x + k * bypass_pitch for k, name in enumerate(("Cb2", "Cb3", "Cb4", "Cb1"))}
    bypass_cy = bypass_y + bypass.half_y
    for x in bypass_x.values():
        drawing.place(bypass, x, bypass_cy)

    # ------------------------------------------------------------ device strip
    y0 = array_h + 2.4
    tracks = {net: array_h - 0.6 - k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    taps = defaultdict(list)

    # nMOS stack: M2, N0, Nw
    nmos = [device["M2"], device["N0"], device["Nw"]]
    line_ncg_a, line_mid_a = 0.5, 0.5 + LINE_PITCH
    x_a = line_mid_a + 0.4 + max(m.half_x for m in nmos)
    (_, y_m2), (_, y_n0), (_, y_nw) = stack(nmos, x_a, y0)
    for mos, y in zip(nmos, (y_m2, y_n0, y_nw)):
        drawing.place(mos, x_a, y)
        tie_source(drawing, mos, x_a, y)
    for lower, upper, y_low, y_high in ((nmos[0], nmos[1], y_m2, y_n0), (nmos[1], nmos[2], y_n0, y_nw)):
        bar = min(lower.bar_x, upper.bar_x)
        for side in (-1, 1):
            bridge_rings(drawing, x_a + side * bar, y_low + lower.bar_y, y_high - upper.bar_y)
    tie_diode(drawing, device["N0"], x_a, y_n0)
    tie_diode(drawing, device["Nw"], x_a, y_nw)
    drain_stub(drawing, device["Nw"], x_a, y_nw, line_ncg_a)
    drawing.line("ncg", line_ncg_a, y_nw, tracks["ncg"])
    taps["ncg"].append(line_ncg_a)
    drain_stub(drawing, device["M2"], x_a, y_m2, line_mid_a)
    drawing.line("mid", line_mid_a, y_m2, tracks["mid"])
    taps["mid"].append(line_mid_a)
    gate_n0 = y_n0 - device["N0"].gate_y
    drawing.via1(x_a, gate_n0)
    drawing.via1(x_a, y_m2 + device["M2"].gate_y)
    drawing.line("nb", x_a, gate_n0, tracks["nb"])
    taps["nb"].append(x_a)
    riser_a = x_a + 2.0
    drawing.mcon(riser_a, y_m2 - device["M2"].bar_y)
    drawing.vline("m1", riser_a, y_m2 - device["M2"].bar_y, tracks["vss"], 0.30)
    islands = {"Cb2": ("nb", x_a)}

    # cascode M2c
    m2c = device["M2c"]
    x_b = x_a + max(m.half_x for m in nmos) + 0.8 + m2c.half_x
    y_b = y0 + m2c.half_y
    drawing.place(m2c, x_b, y_b)
    gate_b = y_b - m2c.gate_y
    drawing.hline("m1", x_b + m2c.gates[0] - m2c.gate_half, x_b + m2c.gates[-1] + m2c.gate_half, gate_b, 0.23)
    low = y_b - m2c.w / 2 + 0.25
    for k, column in enumerate(m2c.columns):
        net = "out" if k % 2 == 0 else "mid"
        drawing.via1(x_b + column, low)
        drawing.line(net, x_b + column, low, tracks[net])
        taps[net].append(x_b + column)
    line_gate_b = x_b + m2c.gates[0]
    drawing.via1(line_gate_b, gate_b)
    drawing.line("ncg", line_gate_b, gate_b, tracks["ncg"])
    taps["ncg"].append(line_gate_b)
    riser_b = x_b + m2c.bar_x - 0.2
    drawing.mcon(riser_b, y_b - m2c.bar_y)
    drawing.vline("m1", riser_b, y_b - m2c.bar_y, tracks["vss"], 0.30)
    line_cb3 = x_b + m2c.half_x + 0.8
    islands["Cb3"] = ("ncg", line_cb3)
    taps["ncg"].append(line_cb3)

    # amplifier M1 and shunt Psh in the vloc well, M1 under the fg spine
    m1, psh = device["M1"], device["Psh"]
    spine_offset = (0.375 + pitch_x) / 2
    natural = line_cb3 + 1.5 + m1.half_x + 0.18
    spine_gap = next((j for j in range(grid.cols - 1) if cx(j) + spine_offset >= natural), None)
    if spine_gap is None:
        raise LayoutError("the array is too narrow to put M1 under a column gap")
    x_spine = snap(cx(spine_gap) + spine_offset)
    x_m1, y_m1 = x_spine, y0 + m1.half_y
    x_psh, y_psh = x_m1 + m1.half_x + RING_GAP + psh.half_x, y0 + psh.half_y
    drawing.place(m1, x_m1, y_m1)
    drawing.place(psh, x_psh, y_psh)
    tie_source(drawing, m1, x_m1, y_m1)
    tie_source(drawing, psh, x_psh, y_psh)
    y_join = y0 + min(m1.half_y, psh.half_y)
    drawing.rect("li", x_m1 + m1.bar_x - 0.085, y_join - 0.2, x_psh - psh.bar_x + 0.085, y_join + 0.2)
    well_c = (x_m1 - m1.half_x - 0.18, y0 - 0.18, x_psh + psh.half_x + 0.18,
              y0 + 2 * max(m1.half_y, psh.half_y) + 0.18)
    drawing.rect("nwell", *well_c)

    drain_m1 = x_m1 + m1.columns[0]
    low = y_m1 - m1.w / 2 + 0.25
    drawing.via1(drain_m1, low)
    drawing.line("out", drain_m1, low, tracks["out"])
    taps["out"].append(drain_m1)

    fg_via2 = x_spine - 0.7
    gate_m1 = y_m1 - m1.gate_y
    drawing.via1(fg_via2, gate_m1)
    drawing.line("fg", fg_via2, island_y, gate_m1)
    drawing.rect("m3", fg_via2 - 0.35, island_y - 0.45, x_spine + 0.35, island_y + 0.45)
    drawing.via2(fg_via2, island_y)
    drawing.via3(x_spine, island_y)

    tap_c = x_m1 + 1.2
    drawing.mcon(tap_c, y0 + 0.085)
    drawing.vline("m1", tap_c, y0 + 0.085, y0 - 0.45, 0.30)
    drawing.via1(tap_c, y0 - 0.45)
    drawing.line("vloc", tap_c, y0 - 0.45, tracks["vloc"])
    taps["vloc"].append(tap_c)

    tie_diode(drawing, psh, x_psh, y_psh)
    drain_psh = x_psh + psh.columns[0]
    drawing.via1(drain_psh, y_psh)
    drawing.line("vss", drain_psh, y_psh, tracks["vss"])
    taps["vss"].append(drain_psh)

    # mirror well on vdd: P0, Pn, Pb on the left, the Ps copies on the right
    left = [device["P0"], device["Pn"], device["Pb"]]
    right = [device["Ps"]] * count["Ps"]
    half_x = max(m.half_x for m in left + right)
    line_ncg_d = well_c[2] + WELL_GAP + 0.4
    line_nb_d = line_ncg_d + LINE_PITCH
    x_l = max(line_nb_d + 0.4, well_c[2] + WELL_GAP + 0.18) + half_x
    x_r = x_l + 2 * half_x + RING_GAP
    left_at = stack(left, x_l, y0)
    right_at = stack(right, x_r, y0)
    top = max(y + m.half_y for m, (_, y) in zip(left + right, left_at + right_at))
    drawing.rect("nwell", x_l - half_x - 0.18, y0 - 0.18, x_r + half_x + 0.18, top + 0.18)
    for column in (list(zip(left, left_at)), list(zip(right, right_at))):
        for mos, (x, y) in column:
            drawing.place(mos, x, y)
            tie_source(drawing, mos, x, y)
            drawing.via1(x, y - mos.gate_y)
        for (lower, (x, y_low)), (upper, (_, y_high)) in zip(column, column[1:]):
            bar = min(lower.bar_x, upper.bar_x)
            for side in (-1, 1):
                bridge_rings(drawing, x + side * bar, y_low + lower.bar_y, y_high - upper.bar_y)
    for mos, (x, y) in zip(right, right_at):
        beside = [m for m, (_, y_left) in zip(left, left_at) if abs(y - y_left) < m.bar_y - 0.3]
        if not beside:
            raise LayoutError(f"no mirror ring beside the one at y={y:.3f} to join it to")
        drawing.rect("li", x_l + beside[0].bar_x - 0.085, y - 0.2, x - mos.bar_x + 0.085, y + 0.2)

    p0, pn, pb = left
    tie_diode(drawing, p0, *left_at[0])
    drain_stub(drawing, pn, *left_at[1], line_nb_d)
    drawing.line("nb", line_nb_d, left_at[1][1], tracks["nb"])
    taps["nb"].append(line_nb_d)
    drain_stub(drawing, pb, *left_at[2], line_ncg_d)
    drawing.line("ncg", line_ncg_d, left_at[2][1], tracks["ncg"])
    taps["ncg"].append(line_ncg_d)

    ps = right[0]
    line_vloc_d = x_r + ps.columns[0]
    for _, y in right_at:
        drawing.via1(line_vloc_d, y)
    drawing.line("vloc", line_vloc_d, right_at[-1][1], tracks["vloc"])
    taps["vloc"].append(line_vloc_d)

    y_ibias = y0 - 0.5
    drawing.line("ibias", x_l, left_at[-1][1] - left[-1].gate_y, y_ibias)
    drawing.line("ibias", x_r, right_at[-1][1] - right[-1].gate_y, island_y)
    drawing.via1(x_l, y_ibias)
    drawing.via1(x_r, y_ibias)
    drawing.hline("m1", x_l, x_r, y_ibias, 0.30)
    drawing.label("ibias", "m1", (x_l + x_r) / 2, y_ibias)
    islands["Cb4"] = ("vloc", line_vloc_d)
    islands["Cb1"] = ("ibias", x_r)

    # vdd from the mirror rings to the bottom plate of Cb1
    vdd_x = bypass_x["Cb1"] + bypass.band_x
    vdd_y = right_at[0][1]
    drawing.mcon(x_r + ps.bar_x, vdd_y)
    drawing.hline("m1", x_r + ps.bar_x, vdd_x + 0.16, vdd_y, 0.30)
    drawing.via1(vdd_x, vdd_y)
    drawing.line("vdd", vdd_x, vdd_y, vdd_y + 0.8)
    drawing.via2(vdd_x, vdd_y + 0.8)
    drawing.label("vdd", "m1", (x_r + ps.bar_x + vdd_x) / 2, vdd_y)

    # --------------------------------------------------- bypass top plates
    for name, (net, x_line) in islands.items():
        centre = bypass_x[name] + bypass.offset
        low, high = centre - bypass.plate_half_x + 0.5, centre + bypass.plate_half_x - 0.5
        side = 1 if x_line < centre else -1
        x_via3 = x_line + side * 0.7
        x_drop = min(max(x_via3, low), high)
        drawing.rect("m3", min(x_line, x_via3) - 0.35, island_y - 0.45, max(x_line, x_via3) + 0.35, island_y + 0.45)
        drawing.via2(x_line, island_y)
        drawing.via3(x_via3, island_y)
        drawing.vline("m4", x_drop, island_y - 0.25, bypass_cy - bypass.plate_half_y + 0.5, 0.6)
        if abs(x_drop - x_via3) > GRID:
            drawing.hline("m4", x_drop, x_via3, island_y, 0.5)
        if name != "Cb1":
            drawing.line(net, x_line, island_y, tracks[net])

    # bypass bottom plates on vss reach the dummy ring through the gap, at
    # the plate's end away from its island
    for name in ("Cb2", "Cb3", "Cb4"):
        centre = bypass_x[name] + bypass.offset
        x = centre - bypass.plate_half_x + 1.0
        if islands[name][1] < centre:
            x = centre + bypass.plate_half_x - 2.0
        drawing.rect("m3", x, array_h - 0.5, x + 1.0, bypass_y + 0.5)

    # ---------------------------------------------------- array connections
    top_core = grid.rows - 2
    c2_columns = sorted({j for _, j in grid.where("C2")})
    for j in c2_columns:
        rows = [i for i, jj in grid.where("C2") if jj == j]
        x = cx(j) + unit.band_x
        for i in rows:
            drawing.via2(x, cy(i))
        drawing.line("out", x, cy(min(rows)), tracks["out"])
        taps["out"].append(x)

    bottom_c1 = sorted((j for i, j in grid.where("C1") if i == 1), key=lambda j: abs(j - (grid.cols - 1) / 2))
    x_in = cx(bottom_c1[0]) + unit.band_x
    drawing.via2(x_in, cy(1))
    drawing.line("in", x_in, cy(1), 0)
    drawing.label("in", "m2", x_in, 0.3)

    # vss from the top dummy row, in the column freest of other lines
    def clearance(x):
        return min((abs(x - line[1]) for line in drawing.lines if line[2] < tracks["vss"] + 0.5), default=99)

    candidates = [cx(j) + unit.band_x for j in range(grid.cols) if j not in c2_columns]
    x_vss = max(candidates, key=lambda x: min(clearance(x), clearance(x + 0.55)))
    drawing.via2(x_vss, tracks["vss"])
    drawing.hline("m2", x_vss, x_vss + 0.55, tracks["vss"], 0.38)
    drawing.via1(x_vss + 0.55, tracks["vss"])
    taps["vss"] += [x_vss + 0.55, riser_a, riser_b]

    # floating gate: buses in the row gaps of the core, stubs from every
    # active top plate, and one spine up to the island under M1
    stub_x = [cx(j) + unit.offset for j in range(grid.cols)]
    active = grid.where("C1") + grid.where("C2")
    for i, j in active:
        drawing.vline("m4", stub_x[j], cy(i) - unit.half_y - 0.6, cy(i) + unit.half_y + 0.6, 0.6)
    columns = [j for _, j in active]
    bus_left = min(stub_x[min(columns)] - 0.3, x_spine - 0.25)
    bus_right = max(stub_x[max(columns)] + 0.3, x_spine + 0.25)
    for k in range(top_core + 1):
        drawing.hline("m4", bus_left, bus_right, cy(k) + unit.half_y + CAP_GAP / 2, 0.4)
    drawing.vline("m4", x_spine, cy(0) + unit.half_y + CAP_GAP / 2 - 0.2, island_y + 0.25, 0.5)
    drawing.label("fg", "m4", x_spine, array_h + 0.6)

    # ----------------------------------------------------------- met1 tracks
    for net, y in tracks.items():
        xs = sorted(set(taps[net]))
        if not xs:
            raise LayoutError(f"the {net} track has no taps")
        for x in xs:
            if net == "vss" and x in (riser_a, riser_b):
                continue
            drawing.via1(x, y)
        drawing.hline("m1", xs[0] - 0.2, xs[-1] + 0.2, y, TRACK)
    drawing.label("vss", "m1", min(taps["vss"]) + 0.1, tracks["vss"])
    drawing.label("out", "m1", min(taps["out"]) + 0.1, tracks["out"])
    drawing.label("vloc", "m1", min(taps["vloc"]) + 0.1, tracks["vloc"])

    drawing.check_lines()
    drawing.grid = grid
    return drawing


# ---------------------------------------------------------------------------
# Magic run
# ---------------------------------------------------------------------------

def write_layout(root, design, kit, build_dir):
    """Render the Magic script, run it in a fresh folder and return the GDS path."""
    root, build_dir = Path(root), Path(build_dir)
    try:
        drawing = plan(design)
    except (KeyError, TypeError) as error:
        raise DesignError(f"design cannot be laid out: {error!r}") from error
    cell = design["cell"]
    build_dir.mkdir(parents=True, exist_ok=True)
    gds = (build_dir / f"{cell}.gds").resolve()
    script = (build_dir / f"{cell}.tcl").resolve()
    log = build_dir / f"{cell}.magic.log"
    gds.unlink(missing_ok=True)
    script.write_text(render(root, TEMPLATE, cell=cell, gds=str(gds), drawing=drawing))

    # Magic leaves crash files and cell files where it runs, so each run
    # gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix=f"{cell}.magic.", dir=build_dir) as work:
        try:
            run = magic.run(kit, script, work, MAGIC_MINUTES)
        except magic.MagicError as error:
            raise LayoutError(str(error)) from error
    log.write_text(run.stdout)

    if run.returncode != 0 or "LAYOUT WRITTEN" not in run.stdout:
        problem = next((line for line in run.stdout.splitlines() if line.startswith("LAYOUT FAILED")),
                       f"exit status {run.returncode}")
        raise LayoutError(f"magic did not finish {script.name}: {problem}; see {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic finished but wrote no {gds}; see {log}")
    return gds


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------

def area_um2(drawing):
    """Bounding box of the floor plan, instances and shapes together."""
    cells = {cell.name: cell for cell in drawing.cells}
    xs, ys = [], []
    for name, x, y in drawing.instances:
        cell = cells[name]
        xs += [x - cell.half_x, x + cell.half_x]
        ys += [y - cell.half_y, y + cell.half_y]
    for _, x1, y1, x2, y2 in drawing.shapes:
        xs += [x1, x2]
        ys += [y1, y2]
    if not xs:
        raise LayoutError("the floor plan is empty")
    return (max(xs) - min(xs)) * (max(ys) - min(ys))
