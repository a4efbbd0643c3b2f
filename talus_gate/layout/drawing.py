# ---------------------------------------------------------------------------
# drawing.py : layout primitives and the capacitor array grid
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

# Caps the unit count of the array. It lies far above any cell of about
# 60 x 60 um and only stops a mistyped count early.
MAX_UNITS  = 400      # C1 and C2 units

LABEL_HALF = 0.05     # um


class LayoutError(RuntimeError):
    pass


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
    """Cells, instances, shapes and labels in um, on the layers of one kit."""
    kit: object
    ports: tuple = ()
    grid: Grid = None
    cells: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def snap(self, value):
        return round(round(value / self.kit.GRID) * self.kit.GRID, 3)

    def cell(self, device):
        if device not in self.cells:
            self.cells.append(device)

    def place(self, device, x, y):
        self.cell(device)
        self.instances.append((device.name, self.snap(x), self.snap(y)))

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.snap(x1), self.snap(x2)))
        y1, y2 = sorted((self.snap(y1), self.snap(y2)))
        if x2 - x1 < self.kit.GRID or y2 - y1 < self.kit.GRID:
            raise LayoutError(f"empty {layer} shape at ({x1}, {y1})")
        self.shapes.append((layer, x1, y1, x2, y2))

    # A centred shape keeps its width on the grid: its low edge is snapped and
    # its high edge lies one width further. Snapping both edges of a shape
    # whose centre lies between two grid points rounds both inward (1.64 um
    # drawn as 1.635 um at the column centre 2.8775 um of a 4.555 um unit).
    def _span(self, centre, width):
        low = self.snap(centre - width / 2)
        return low, low + self.snap(width)

    def square(self, layer, x, y, size):
        (x1, x2), (y1, y2) = self._span(x, size), self._span(y, size)
        self.rect(layer, x1, y1, x2, y2)

    def hline(self, layer, x1, x2, y, width):
        low, high = self._span(y, width)
        self.rect(layer, x1, low, x2, high)

    def vline(self, layer, x, y1, y2, width):
        low, high = self._span(x, width)
        self.rect(layer, low, y1, high, y2)

    def line(self, net, x, y1, y2):
        """A line of one net on line metal, kept in a list so that crossings can be found."""
        self.vline(self.kit.LINE_METAL, x, y1, y2, self.kit.LINE)
        self.lines.append((net, self.snap(x), *sorted((self.snap(y1), self.snap(y2)))))

    def label(self, text, layer, x, y):
        """A label on metal, made a port when the net is one of the cell's pins."""
        port = self.ports.index(text) + 1 if text in self.ports else None
        self.labels.append((text, layer, self.snap(x - LABEL_HALF), self.snap(y - LABEL_HALF),
                            self.snap(x + LABEL_HALF), self.snap(y + LABEL_HALF), port))

    def check_lines(self):
        least = self.kit.LINE_PITCH - self.kit.LINE_TOLERANCE
        for a, (net_a, xa, a1, a2) in enumerate(self.lines):
            for net_b, xb, b1, b2 in self.lines[a + 1:]:
                if net_a != net_b and abs(xa - xb) < least and a1 < b2 and b1 < a2:
                    raise LayoutError(f"{self.kit.LINE_METAL} lines {net_a} at x={xa} and {net_b} at x={xb} collide")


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
