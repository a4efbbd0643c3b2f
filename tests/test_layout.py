# ---------------------------------------------------------------------------
# test_layout.py : layout writer and capacitor array placement
# ---------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from talus_gate.design import DesignError, load
from talus_gate.kits import get_kit
from talus_gate.layout import LayoutError, array_grid, write_layout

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
