# ---------------------------------------------------------------------------
# floorplan.py : autozero_amp floor plan shared by the kits
# ---------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

from talus_gate.design import check, fingers

from .drawing import Drawing, LayoutError, array_grid
from .parts import part_for

# Track order from the top down. The output track is lowest because the
# capacitor array reaches it from below while the devices reach theirs from
# above, so lines from the two sides never overlap.
TRACKS = ("vss", "mid", "nb", "ncg", "vloc", "out")

PORTS  = ("vdd", "vss", "in", "out", "fg", "ibias")
SINGLE = ("P0", "Pn", "Pb", "Psh", "M1", "N0", "M2", "Nw", "M2c")
NMOS   = ("M2", "N0", "Nw")
FINGERED = ("M1", "M2c")  # wired column by column; the others have one finger
BYPASS = ("Cb2", "Cb3", "Cb4", "Cb1")

# Caps on the counts that drive the floor plan's loops. They lie far above
# any cell of about 60 x 60 um and only stop a mistyped count early.
MAX_FINGERS = 50      # per device
MAX_COPIES  = 20      # Ps instances

NO_LINE = 99          # um, clearance of a column that no line comes near


# ---------------------------------------------------------------------------
# Plan state
# ---------------------------------------------------------------------------

@dataclass
class Floor:
    """What the steps of the floor plan share."""
    kit: object
    drawing: Drawing
    device: dict
    count: dict
    grid: object
    unit: object
    bypass: object
    tracks: dict = field(default_factory=dict)
    taps: dict = field(default_factory=lambda: defaultdict(list))
    islands: dict = field(default_factory=dict)
    at: dict = field(default_factory=dict)

    @property
    def pitch_x(self):
        return 2 * self.unit.half_x + self.kit.CAP_GAP

    @property
    def pitch_y(self):
        return 2 * self.unit.half_y + self.kit.CAP_GAP

    @property
    def array_h(self):
        return self.grid.rows * self.pitch_y - self.kit.CAP_GAP

    def cx(self, j):
        return self.unit.half_x + j * self.pitch_x

    def cy(self, i):
        return self.unit.half_y + i * self.pitch_y

    def line(self, net, x, y1, y2):
        """A line that ends on its net's track."""
        self.drawing.line(net, x, y1, y2)
        self.taps[net].append(x)


def devices_of(design, kit):
    found = {}
    for name, table in design["device"].items():
        count = fingers(table["w"])
        found[name] = kit.mos(
            f"azamp_{table['type'][0]}_w{table['w']:g}_l{table['l']:g}_f{count}".replace(".", "p"),
            table["type"], table["w"] / count, table["l"], count,
        )
    return found


def plan(design):
    """Every cell, instance, shape and label of the layout, in um."""
    kit = part_for(design.get("kit"))
    check(design)
    floor = start(design, kit)

    place_array(floor)
    short_dummies(floor)
    join_plates(floor)
    place_bypass(floor)
    device_row(floor)
    nmos_stack(floor)
    cascode(floor)
    amplifier_well(floor)
    amplifier_lines(floor)
    mirror_well(floor)
    mirror_lines(floor)
    settle_bypass(floor)
    supply(floor)
    bypass_plates(floor)
    bypass_returns(floor)
    array_lines(floor)
    array_vss(floor)
    floating_gate(floor)
    tracks(floor)

    floor.drawing.check_lines()
    floor.drawing.grid = floor.grid
    kit.verify(floor.drawing)
    return floor.drawing


def start(design, kit):
    device = devices_of(design, kit)
    count = {name: table["count"] for name, table in design["device"].items()}
    for name in SINGLE:
        if count[name] != 1:
            raise LayoutError(f"the floor plan holds one {name}, not {count[name]}")
    if count["Ps"] > MAX_COPIES:
        raise LayoutError(f"the floor plan holds at most {MAX_COPIES} Ps, not {count['Ps']}")
    for name, mos in device.items():
        if mos.fingers > MAX_FINGERS:
            raise LayoutError(f"{name} needs {mos.fingers} fingers, more than the floor plan's {MAX_FINGERS}")
        if mos.fingers > 1 and name not in FINGERED:
            raise LayoutError(f"{name} needs {mos.fingers} fingers; the floor plan wires it as one")

    capacitor = design["capacitor"]
    grid = array_grid(capacitor["c1_units"], capacitor["c2_units"])
    unit = kit.mim("azamp_mim_unit", capacitor["unit_w"], capacitor["unit_l"])
    bypass = kit.mim("azamp_mim_bypass", capacitor["bypass_w"], capacitor["bypass_l"])
    return Floor(kit, Drawing(kit, PORTS), device, count, grid, unit, bypass)


# ---------------------------------------------------------------------------
# Device wiring
# ---------------------------------------------------------------------------

def tie_source(drawing, mos, x, y):
    """Join the east source column of a one-finger device to its own ring."""
    kit = drawing.kit
    source = x + mos.columns[-1]
    drawing.rect(kit.DEVICE_METAL, source - kit.BAR_HALF, y - (mos.w / 2 - kit.TIE_INSET),
                 x + mos.bar_x + kit.BAR_HALF, y + (mos.w / 2 - kit.TIE_INSET))


def tie_diode(drawing, mos, x, y):
    """Track metal from the drain column up to the gate contact. It runs down
    to the drain's centre when it would otherwise end just above it, where a
    stub or a via may sit, to leave no notch."""
    kit = drawing.kit
    drain = x + mos.columns[0]
    low = mos.w / 2 - kit.DIODE_INSET
    drawing.rect(kit.TRACK_METAL, drain - kit.COLUMN_HALF, y + (0 if low < kit.DIODE_JOIN else low),
                 x - mos.gate_half + kit.DIODE_REACH, y + mos.gate_y + kit.COLUMN_HALF)


def drain_stub(drawing, mos, x, y, x_line):
    kit = drawing.kit
    drawing.hline(kit.TRACK_METAL, x_line - kit.VIA_PAD_HALF, x + mos.columns[0] + kit.COLUMN_HALF, y, kit.WIRE)
    kit.track_via(drawing, x_line, y)


def bridge_rings(drawing, x, y_low, y_high):
    """Device metal across the gap between two stacked rings, on a common bar column."""
    kit = drawing.kit
    drawing.rect(kit.DEVICE_METAL, x - kit.BAR_HALF, y_low - kit.BRIDGE_OVERLAP,
                 x + kit.BAR_HALF, y_high + kit.BRIDGE_OVERLAP)


def bridge_column(drawing, column):
    """Bridges on both bars between each pair of stacked (device, (x, y)) rings."""
    for (lower, (x, y_low)), (upper, (_, y_high)) in zip(column, column[1:]):
        bar = min(lower.bar_x, upper.bar_x)
        for side in (-1, 1):
            bridge_rings(drawing, x + side * bar, y_low + lower.bar_y, y_high - upper.bar_y)


def stack(devices, x, y0, gap):
    """Centres of devices stacked upwards from y0 with their rings gap apart."""
    centres, y = [], y0
    for mos in devices:
        centres.append((x, y + mos.half_y))
        y += 2 * mos.half_y + gap
    return centres


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

def place_array(floor):
    for i in range(floor.grid.rows):
        for j in range(floor.grid.cols):
            floor.drawing.place(floor.unit, floor.cx(j), floor.cy(i))


def short_dummies(floor):
    """Top plate of every dummy shorted to its bottom plate."""
    for i, j in floor.grid.where("D"):
        floor.kit.short_dummy(floor, i, j)


def join_plates(floor):
    """Bottom plates of C1 and of the dummies joined on the plate level."""
    grid, unit, cx, cy = floor.grid, floor.unit, floor.cx, floor.cy
    layer = floor.kit.BOTTOM_PLATE

    def same(a, b):
        ka, kb = grid.kinds[a[0]][a[1]], grid.kinds[b[0]][b[1]]
        return ka == kb and ka in ("C1", "D")

    for i in range(grid.rows):
        for j in range(grid.cols):
            if j + 1 < grid.cols and same((i, j), (i, j + 1)):
                floor.drawing.rect(layer, cx(j) + unit.half_x, cy(i) - unit.half_y, cx(j + 1) - unit.half_x, cy(i) + unit.half_y)
            if i + 1 < grid.rows and same((i, j), (i + 1, j)):
                floor.drawing.rect(layer, cx(j) - unit.half_x, cy(i) + unit.half_y, cx(j) + unit.half_x, cy(i + 1) - unit.half_y)
            if (i + 1 < grid.rows and j + 1 < grid.cols and same((i, j), (i, j + 1))
                    and same((i, j), (i + 1, j)) and same((i, j), (i + 1, j + 1))):
                floor.drawing.rect(layer, cx(j) + unit.half_x, cy(i) + unit.half_y, cx(j + 1) - unit.half_x, cy(i + 1) - unit.half_y)


# ---------------------------------------------------------------------------
# Bypass row and device row
# ---------------------------------------------------------------------------

def place_bypass(floor):
    """The bypass row's height; its places along x wait for the islands."""
    kit, bypass, at = floor.kit, floor.bypass, floor.at
    at["bypass_y"] = floor.array_h + kit.ISLAND_GAP
    at["island_y"] = floor.array_h + kit.ISLAND_GAP / 2
    at["bypass_cy"] = at["bypass_y"] + bypass.half_y
    floor.drawing.cell(bypass)
    at["bypass_slot"] = len(floor.drawing.instances)


def settle_bypass(floor):
    """Bypass plates packed from the west edge, each moved east just far
    enough that the top metal strap from its island stays within the
    kit's STRAP_REACH."""
    kit, bypass, at, drawing = floor.kit, floor.bypass, floor.at, floor.drawing
    pitch = 2 * bypass.half_x + kit.CAP_GAP
    reach = bypass.plate_half_x - kit.PLATE_MARGIN
    at["bypass_x"], east = {}, None
    for k, name in enumerate(BYPASS):
        x = bypass.half_x + k * pitch
        if east is not None and x < east + pitch - kit.GRID / 2:
            x = east + pitch
        needed = floor.islands[name][1] + kit.ISLAND_VIA_STEP - kit.STRAP_REACH - reach - bypass.offset
        if needed > x + kit.GRID / 2:
            x = needed
        at["bypass_x"][name] = east = x
    slot = at["bypass_slot"]
    drawing.instances[slot:slot] = [(bypass.name, drawing.snap(x), drawing.snap(at["bypass_cy"]))
                                    for x in at["bypass_x"].values()]


def device_row(floor):
    kit = floor.kit
    floor.at["y0"] = floor.array_h + kit.ROW_GAP
    for k, net in enumerate(TRACKS):
        floor.tracks[net] = floor.array_h - kit.FIRST_TRACK - k * kit.TRACK_PITCH


def nmos_stack(floor):
    """M2, N0 and Nw stacked on the west edge."""
    kit, drawing, device, tracks, y0 = floor.kit, floor.drawing, floor.device, floor.tracks, floor.at["y0"]
    nmos = [device[name] for name in NMOS]
    line_ncg = kit.EDGE_LINE
    line_mid = kit.EDGE_LINE + kit.LINE_PITCH
    x = line_mid + kit.LINE_CLEARANCE + max(m.half_x for m in nmos)
    at = stack(nmos, x, y0, kit.RING_GAP)
    (_, y_m2), (_, y_n0), (_, y_nw) = at
    for mos, (_, y) in zip(nmos, at):
        drawing.place(mos, x, y)
        tie_source(drawing, mos, x, y)
    bridge_column(drawing, list(zip(nmos, at)))
    tie_diode(drawing, device["N0"], x, y_n0)
    tie_diode(drawing, device["Nw"], x, y_nw)

    drain_stub(drawing, device["Nw"], x, y_nw, line_ncg)
    floor.line("ncg", line_ncg, y_nw, tracks["ncg"])
    drain_stub(drawing, device["M2"], x, y_m2, line_mid)
    floor.line("mid", line_mid, y_m2, tracks["mid"])
    gate_n0 = y_n0 - device["N0"].gate_y
    kit.track_via(drawing, x, gate_n0)
    kit.track_via(drawing, x, y_m2 + device["M2"].gate_y)
    floor.line("nb", x, gate_n0, tracks["nb"])

    riser = x + kit.RISER_OFFSET
    kit.contact(drawing, riser, y_m2 - device["M2"].bar_y)
    drawing.vline(kit.TRACK_METAL, riser, y_m2 - device["M2"].bar_y, tracks["vss"], kit.WIRE)
    floor.at["x_nmos"] = x
    floor.at["risers"] = [riser]
    floor.islands["Cb2"] = ("nb", x)


def cascode(floor):
    """M2c beside the nMOS stack, its columns alternating out and mid."""
    kit, drawing, tracks, y0 = floor.kit, floor.drawing, floor.tracks, floor.at["y0"]
    m2c = floor.device["M2c"]
    stack_half_x = max(floor.device[name].half_x for name in NMOS)
    x = floor.at["x_nmos"] + stack_half_x + kit.CASCODE_GAP + m2c.half_x
    y = y0 + m2c.half_y
    drawing.place(m2c, x, y)
    gate = y - m2c.gate_y
    drawing.hline(kit.STRAP_METAL, x + m2c.gates[0] - m2c.gate_half, x + m2c.gates[-1] + m2c.gate_half, gate,
                  kit.GATE_STRAP)
    low = y - m2c.w / 2 + kit.LOW_CONTACT
    for k, column in enumerate(m2c.columns):
        net = "out" if k % 2 == 0 else "mid"
        kit.track_via(drawing, x + column, low)
        floor.line(net, x + column, low, tracks[net])
    line_gate = x + m2c.gates[0]
    kit.track_via(drawing, line_gate, gate)
    floor.line("ncg", line_gate, gate, tracks["ncg"])

    riser = x + m2c.bar_x - kit.RISER_INSET
    kit.contact(drawing, riser, y - m2c.bar_y)
    drawing.vline(kit.TRACK_METAL, riser, y - m2c.bar_y, tracks["vss"], kit.WIRE)
    floor.at["risers"].append(riser)
    line_cb3 = x + m2c.half_x + kit.BYPASS_LINE_GAP
    floor.islands["Cb3"] = ("ncg", line_cb3)
    floor.taps["ncg"].append(line_cb3)
    floor.at["line_cb3"] = line_cb3


# ---------------------------------------------------------------------------
# Amplifier well on vloc
# ---------------------------------------------------------------------------

def amplifier_well(floor):
    """M1 under the fg spine and the shunt Psh beside it, in one well."""
    kit, drawing, y0 = floor.kit, floor.drawing, floor.at["y0"]
    m1, psh = floor.device["M1"], floor.device["Psh"]
    spine_offset = (kit.SPINE_SKEW + floor.pitch_x) / 2
    natural = floor.at["line_cb3"] + kit.SPINE_CLEARANCE + m1.half_x + kit.WELL_ENCLOSURE
    spine_gap = next((j for j in kit.spine_gaps(floor.grid) if floor.cx(j) + spine_offset >= natural), None)
    if spine_gap is None:
        raise LayoutError("the array is too narrow to put M1 under a column gap")
    x_spine = drawing.snap(floor.cx(spine_gap) + spine_offset)

    x_m1, y_m1 = x_spine, y0 + m1.half_y
    x_psh, y_psh = x_m1 + m1.half_x + kit.RING_GAP + psh.half_x, y0 + psh.half_y
    drawing.place(m1, x_m1, y_m1)
    drawing.place(psh, x_psh, y_psh)
    if m1.fingers == 1:
        tie_source(drawing, m1, x_m1, y_m1)
    tie_source(drawing, psh, x_psh, y_psh)
    y_join = y0 + min(m1.half_y, psh.half_y)
    drawing.rect(kit.DEVICE_METAL, x_m1 + m1.bar_x - kit.BAR_HALF, y_join - kit.JOIN_HALF,
                 x_psh - psh.bar_x + kit.BAR_HALF, y_join + kit.JOIN_HALF)
    well = (x_m1 - m1.half_x - kit.WELL_ENCLOSURE, y0 - kit.WELL_ENCLOSURE, x_psh + psh.half_x + kit.WELL_ENCLOSURE,
            y0 + 2 * max(m1.half_y, psh.half_y) + kit.WELL_ENCLOSURE)
    drawing.rect(kit.WELL, *well)
    floor.at.update(x_spine=x_spine, y_m1=y_m1, x_psh=x_psh, y_psh=y_psh, well_east=well[2])


def amplifier_lines(floor):
    """M1 drain, the fg island under the spine, the well tap and the Psh drain."""
    kit, drawing, tracks, at = floor.kit, floor.drawing, floor.tracks, floor.at
    m1, psh = floor.device["M1"], floor.device["Psh"]
    x_m1, y_m1, y0, island_y = at["x_spine"], at["y_m1"], at["y0"], at["island_y"]

    # A one-finger M1 has its source tied to the ring; with more fingers
    # every column gets a line and the gates a strap.
    low = y_m1 - m1.w / 2 + kit.LOW_CONTACT
    gate = y_m1 - m1.gate_y
    columns = m1.columns if m1.fingers > 1 else m1.columns[:1]
    for k, column in enumerate(columns):
        net = "out" if k % 2 == 0 else "vloc"
        kit.track_via(drawing, x_m1 + column, low)
        floor.line(net, x_m1 + column, low, tracks[net])
    if m1.fingers > 1:
        drawing.hline(kit.STRAP_METAL, x_m1 + m1.gates[0] - m1.gate_half, x_m1 + m1.gates[-1] + m1.gate_half, gate,
                      kit.GATE_STRAP)

    # floating gate island; with several fingers its line takes the middle
    # of the nearest gate, clear of the column lines
    x_plate_via = at["x_spine"] - kit.FG_VIA_STEP
    if m1.fingers > 1:
        x_plate_via = x_m1 + min(m1.gates, key=lambda g: abs(x_m1 + g - x_plate_via))
    kit.track_via(drawing, x_plate_via, gate)
    drawing.line("fg", x_plate_via, island_y, gate)
    span = (min(x_plate_via, at["x_spine"]) - kit.ISLAND_END, max(x_plate_via, at["x_spine"]) + kit.ISLAND_END)
    drawing.rect(kit.BOTTOM_PLATE, span[0], island_y - kit.ISLAND_HALF, span[1], island_y + kit.ISLAND_HALF)
    at["island_spans"] = [span]
    kit.plate_via(drawing, x_plate_via, island_y)
    kit.top_via(drawing, at["x_spine"], island_y)

    # well tap, on the first source column's line when M1 has several
    tap = x_m1 + (m1.columns[1] if m1.fingers > 1 else kit.WELL_TAP_OFFSET)
    kit.contact(drawing, tap, y0 + kit.BAR_HALF)
    drawing.vline(kit.TRACK_METAL, tap, y0 + kit.BAR_HALF, y0 - kit.TAP_DROP, kit.WIRE)
    kit.track_via(drawing, tap, y0 - kit.TAP_DROP)
    floor.line("vloc", tap, y0 - kit.TAP_DROP, tracks["vloc"])

    tie_diode(drawing, psh, at["x_psh"], at["y_psh"])
    drain = at["x_psh"] + psh.columns[0]
    kit.track_via(drawing, drain, at["y_psh"])
    floor.line("vss", drain, at["y_psh"], tracks["vss"])


# ---------------------------------------------------------------------------
# Mirror well on vdd
# ---------------------------------------------------------------------------

def mirror_well(floor):
    """P0, Pn and Pb in the west column, the Ps copies in the east column."""
    kit, drawing, device, at = floor.kit, floor.drawing, floor.device, floor.at
    y0 = at["y0"]
    left = [device["P0"], device["Pn"], device["Pb"]]
    right = [device["Ps"]] * floor.count["Ps"]
    half_x = max(m.half_x for m in left + right)
    line_ncg = at["well_east"] + kit.WELL_GAP + kit.LINE_CLEARANCE
    line_nb = line_ncg + kit.LINE_PITCH
    x_l = max(line_nb + kit.LINE_CLEARANCE, at["well_east"] + kit.WELL_GAP + kit.WELL_ENCLOSURE) + half_x
    x_r = x_l + 2 * half_x + kit.RING_GAP
    left_at = stack(left, x_l, y0, kit.RING_GAP)
    right_at = stack(right, x_r, y0, kit.RING_GAP)
    top = max(y + m.half_y for m, (_, y) in zip(left + right, left_at + right_at))
    drawing.rect(kit.WELL, x_l - half_x - kit.WELL_ENCLOSURE, y0 - kit.WELL_ENCLOSURE,
                 x_r + half_x + kit.WELL_ENCLOSURE, top + kit.WELL_ENCLOSURE)

    for column in (list(zip(left, left_at)), list(zip(right, right_at))):
        for mos, (x, y) in column:
            drawing.place(mos, x, y)
            tie_source(drawing, mos, x, y)
            kit.track_via(drawing, x, y - mos.gate_y)
        bridge_column(drawing, column)
    # The Ps rings are bridged to each other, so the copies that reach
    # above the west column need no join of their own.
    joins = 0
    for mos, (x, y) in zip(right, right_at):
        beside = [m for m, (_, y_left) in zip(left, left_at) if abs(y - y_left) < m.bar_y - kit.JOIN_OVERLAP]
        if beside:
            drawing.rect(kit.DEVICE_METAL, x_l + beside[0].bar_x - kit.BAR_HALF, y - kit.JOIN_HALF,
                         x - mos.bar_x + kit.BAR_HALF, y + kit.JOIN_HALF)
            joins += 1
    if not joins:
        raise LayoutError("no Ps ring lies beside a ring of the west column to join it to")
    at.update(line_ncg=line_ncg, line_nb=line_nb, x_l=x_l, x_r=x_r, left_at=left_at, right_at=right_at)


def mirror_lines(floor):
    """Mirror drains to nb, ncg and vloc, and the ibias gate line."""
    kit, drawing, device, tracks, at = floor.kit, floor.drawing, floor.device, floor.tracks, floor.at
    left_at, right_at, x_l, x_r = at["left_at"], at["right_at"], at["x_l"], at["x_r"]
    tie_diode(drawing, device["P0"], *left_at[0])
    drain_stub(drawing, device["Pn"], *left_at[1], at["line_nb"])
    floor.line("nb", at["line_nb"], left_at[1][1], tracks["nb"])
    drain_stub(drawing, device["Pb"], *left_at[2], at["line_ncg"])
    floor.line("ncg", at["line_ncg"], left_at[2][1], tracks["ncg"])

    ps = device["Ps"]
    line_vloc = x_r + ps.columns[0]
    for _, y in right_at:
        kit.track_via(drawing, line_vloc, y)
    floor.line("vloc", line_vloc, right_at[-1][1], tracks["vloc"])

    y_ibias = at["y0"] - kit.IBIAS_DROP
    drawing.line("ibias", x_l, left_at[-1][1] - device["Pb"].gate_y, y_ibias)
    drawing.line("ibias", x_r, right_at[-1][1] - ps.gate_y, at["island_y"])
    kit.track_via(drawing, x_l, y_ibias)
    kit.track_via(drawing, x_r, y_ibias)
    drawing.hline(kit.TRACK_METAL, x_l, x_r, y_ibias, kit.WIRE)
    drawing.label("ibias", kit.TRACK_METAL, (x_l + x_r) / 2, y_ibias)
    floor.islands["Cb4"] = ("vloc", line_vloc)
    floor.islands["Cb1"] = ("ibias", x_r)


def supply(floor):
    """vdd from the mirror rings to the bottom plate of Cb1."""
    kit, drawing, at = floor.kit, floor.drawing, floor.at
    ps = floor.device["Ps"]
    x_bar = at["x_r"] + ps.bar_x
    x = at["bypass_x"]["Cb1"] + floor.bypass.band_x
    y = at["right_at"][0][1]
    kit.contact(drawing, x_bar, y)
    drawing.hline(kit.TRACK_METAL, x_bar, x + kit.VIA_PAD_HALF, y, kit.WIRE)
    kit.track_via(drawing, x, y)
    drawing.line("vdd", x, y, y + kit.VDD_RISE)
    kit.plate_via(drawing, x, y + kit.VDD_RISE)
    drawing.label("vdd", kit.TRACK_METAL, (x_bar + x) / 2, y)


# ---------------------------------------------------------------------------
# Bypass plates
# ---------------------------------------------------------------------------

def bypass_plates(floor):
    """Each bypass top plate reached from its net's line through an island."""
    kit, drawing, bypass, at = floor.kit, floor.drawing, floor.bypass, floor.at
    island_y = at["island_y"]
    taken = [(at["x_spine"] - kit.SPINE / 2, at["x_spine"] + kit.SPINE / 2)]
    for name, (net, x_line) in floor.islands.items():
        centre = at["bypass_x"][name] + bypass.offset
        low, high = centre - bypass.plate_half_x + kit.PLATE_MARGIN, centre + bypass.plate_half_x - kit.PLATE_MARGIN

        # The top via steps towards the plate's centre, or away from it
        # when that keeps the island clear of the islands before it, on the
        # plate level and on top metal.
        toward = 1 if x_line < centre else -1
        for side in (toward, -toward):
            x_top_via = x_line + side * kit.ISLAND_VIA_STEP
            x_drop = min(max(x_top_via, low), high)
            top = (min(x_drop, x_top_via) - kit.STUB / 2, max(x_drop, x_top_via) + kit.STUB / 2)
            span = (min(x_line, x_top_via) - kit.ISLAND_END, max(x_line, x_top_via) + kit.ISLAND_END)
            if apart(top, taken, kit.TOP_SPACE) and apart(span, at["island_spans"], kit.PLATE_SPACE):
                break
        else:
            raise LayoutError(f"the {name} island at x={x_line:.3f} has no room beside the other islands")
        taken.append(top)
        drawing.rect(kit.BOTTOM_PLATE, span[0], island_y - kit.ISLAND_HALF, span[1], island_y + kit.ISLAND_HALF)
        at["island_spans"].append(span)
        kit.plate_via(drawing, x_line, island_y)
        kit.top_via(drawing, x_top_via, island_y)
        drawing.vline(kit.TOP_METAL, x_drop, island_y - kit.TOP_VIA_REACH,
                      at["bypass_cy"] - bypass.plate_half_y + kit.PLATE_MARGIN, kit.STUB)
        if abs(x_drop - x_top_via) > kit.GRID:
            drawing.hline(kit.TOP_METAL, x_drop, x_top_via, island_y, kit.TOP_STRAP)
        if name != "Cb1":
            drawing.line(net, x_line, island_y, floor.tracks[net])


def apart(span, spans, space):
    """Whether span (west, east) keeps space from every one of spans."""
    return all(span[0] >= b + space or span[1] <= a - space for a, b in spans)


def bypass_returns(floor):
    """Bypass bottom plates on vss reach the dummy ring through the gap, at
    the plate's end away from its island, or at the other end when an
    island's plate level lies in the way. A plate with neither end over
    the array takes a vss line down to the track instead."""
    kit, bypass, at = floor.kit, floor.bypass, floor.at
    array_east = floor.cx(floor.grid.cols - 1) + floor.unit.half_x

    def free(x):
        return x >= 0 and x + kit.RETURN <= array_east and apart((x, x + kit.RETURN), at["island_spans"], kit.PLATE_SPACE)

    for name in BYPASS[:3]:
        centre = at["bypass_x"][name] + bypass.offset
        west = centre - bypass.plate_half_x + kit.RETURN_INSET
        east = centre + bypass.plate_half_x - (kit.RETURN_INSET + kit.RETURN)
        ends = (east, west) if floor.islands[name][1] < centre else (west, east)
        x = next((x for x in ends if free(x)), None)
        if x is not None:
            floor.drawing.rect(kit.BOTTOM_PLATE, x, floor.array_h - kit.RETURN_OVERLAP,
                               x + kit.RETURN, at["bypass_y"] + kit.RETURN_OVERLAP)
            continue
        x = vss_drop(floor, centre)
        y = at["bypass_y"] + (bypass.half_y - bypass.plate_half_y) / 2
        kit.plate_via(floor.drawing, x, y)
        floor.line("vss", x, y, floor.tracks["vss"])


def vss_drop(floor, centre):
    """x on a bypass plate's south rim, on the line pitch, freest of the
    lines that a vss line from there down to its track would pass."""
    kit, at, drawing = floor.kit, floor.at, floor.drawing
    least = kit.LINE_PITCH - kit.LINE_TOLERANCE
    reach = floor.bypass.half_x - kit.LINE_PITCH
    steps = int(reach // kit.LINE_PITCH)
    low, high = floor.tracks["vss"], at["bypass_y"]

    def clearance(x):
        return min((abs(x - line[1]) for line in drawing.lines
                    if line[0] != "vss" and line[2] < high and line[3] > low), default=NO_LINE)

    x = max((centre + k * kit.LINE_PITCH for k in range(-steps, steps + 1)), key=clearance)
    if clearance(x) < least:
        raise LayoutError(f"no room for a vss line from the bypass plate at x={centre:.3f}")
    return x


# ---------------------------------------------------------------------------
# Array lines and the floating gate
# ---------------------------------------------------------------------------

def array_lines(floor):
    """out from every C2 column and in from a bottom C1 unit."""
    kit, drawing, grid, unit, cx, cy = floor.kit, floor.drawing, floor.grid, floor.unit, floor.cx, floor.cy
    c2 = grid.where("C2")
    for j in sorted({j for _, j in c2}):
        rows = [i for i, jj in c2 if jj == j]
        x = cx(j) + unit.band_x
        for i in rows:
            kit.plate_via(drawing, x, cy(i))
        floor.line("out", x, cy(min(rows)), floor.tracks["out"])

    bottom_c1 = sorted((j for i, j in grid.where("C1") if i == 1), key=lambda j: abs(j - (grid.cols - 1) / 2))
    x_in = cx(bottom_c1[0]) + unit.band_x
    kit.plate_via(drawing, x_in, cy(1))
    drawing.line("in", x_in, cy(1), 0)
    drawing.label("in", kit.LINE_METAL, x_in, kit.IN_LABEL)


def array_vss(floor):
    """vss from the top dummy row, in the column freest of other lines."""
    kit, drawing, y = floor.kit, floor.drawing, floor.tracks["vss"]
    c2_columns = {j for _, j in floor.grid.where("C2")}

    def clearance(x):
        return min((abs(x - line[1]) for line in drawing.lines if line[2] < y + kit.VSS_REACH), default=NO_LINE)

    candidates = [floor.cx(j) + floor.unit.band_x for j in range(floor.grid.cols) if j not in c2_columns]
    x = max(candidates, key=lambda x: min(clearance(x), clearance(x + kit.VSS_JOG)))
    kit.plate_via(drawing, x, y)
    drawing.hline(kit.LINE_METAL, x, x + kit.VSS_JOG, y, kit.VSS_JOG_WIDTH)
    kit.track_via(drawing, x + kit.VSS_JOG, y)
    floor.taps["vss"] += [x + kit.VSS_JOG, *floor.at["risers"]]


def floating_gate(floor):
    """Buses in the row gaps of the core, stubs from every active top plate,
    and one spine up to the island under M1."""
    kit, drawing, grid, unit, cx, cy = floor.kit, floor.drawing, floor.grid, floor.unit, floor.cx, floor.cy
    x_spine = floor.at["x_spine"]
    stub_x = [cx(j) + unit.offset for j in range(grid.cols)]
    active = grid.where("C1") + grid.where("C2")
    for i, j in active:
        drawing.vline(kit.TOP_METAL, stub_x[j], cy(i) - unit.half_y - kit.STUB_OVERHANG,
                      cy(i) + unit.half_y + kit.STUB_OVERHANG, kit.STUB)
    columns = [j for _, j in active]
    bus_west = min(stub_x[min(columns)] - kit.STUB / 2, x_spine - kit.SPINE / 2)
    bus_east = max(stub_x[max(columns)] + kit.STUB / 2, x_spine + kit.SPINE / 2)
    for k in range(grid.rows - 1):
        drawing.hline(kit.TOP_METAL, bus_west, bus_east, cy(k) + unit.half_y + kit.CAP_GAP / 2, kit.BUS)
    drawing.vline(kit.TOP_METAL, x_spine, cy(0) + unit.half_y + kit.CAP_GAP / 2 - kit.BUS / 2,
                  floor.at["island_y"] + kit.TOP_VIA_REACH, kit.SPINE)
    drawing.label("fg", kit.TOP_METAL, x_spine, floor.array_h + kit.FG_LABEL)


# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

def tracks(floor):
    """One track a net across its taps; the vss risers land on it directly."""
    kit, drawing, taps = floor.kit, floor.drawing, floor.taps
    least = kit.LINE_PITCH - kit.LINE_TOLERANCE
    for net, y in floor.tracks.items():
        xs = sorted(set(taps[net]))
        if not xs:
            raise LayoutError(f"the {net} track has no taps")
        last = None
        for x in xs:
            if net == "vss" and x in floor.at["risers"]:
                continue
            # Lines of one net that land closer than a line pitch share
            # the first one's via, so that the cuts keep their spacing.
            # Vias that overlap are left to merge into one in Magic.
            if last is not None and kit.VIA_SIDE <= x - last < least:
                drawing.hline(kit.LINE_METAL, last, x, y, kit.LINE)
                continue
            kit.track_via(drawing, x, y)
            last = x
        drawing.hline(kit.TRACK_METAL, xs[0] - kit.TRACK_END, xs[-1] + kit.TRACK_END, y, kit.TRACK)
    for net in ("vss", "out", "vloc"):
        drawing.label(net, kit.TRACK_METAL, min(taps[net]) + kit.LABEL_INSET, floor.tracks[net])
