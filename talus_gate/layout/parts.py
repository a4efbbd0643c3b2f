# ---------------------------------------------------------------------------
# parts.py : layout part of each kit, by kit name
# ---------------------------------------------------------------------------

from . import sg13g2, sky130
from .drawing import LayoutError

PARTS = {part.name: part for part in (sky130.PART, sg13g2.PART)}


def part_for(name):
    """The layout part of the kit that a design file names."""
    if not isinstance(name, str) or name not in PARTS:
        raise LayoutError(f"no layout for kit {name!r} (known: {', '.join(sorted(PARTS))})")
    return PARTS[name]
