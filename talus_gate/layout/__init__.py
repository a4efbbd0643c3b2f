# ---------------------------------------------------------------------------
# __init__.py : Magic layout writer for the autozero_amp cell
# ---------------------------------------------------------------------------

from .drawing import MAX_UNITS, LayoutError, area_um2, array_grid
from .floorplan import MAX_COPIES, MAX_FINGERS, devices_of, plan
from .parts import part_for
from .writer import write_layout
