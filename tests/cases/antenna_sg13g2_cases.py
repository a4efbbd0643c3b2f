# ---------------------------------------------------------------------------
# antenna_sg13g2_cases.py : SG13G2 layouts for the antenna check tests
# ---------------------------------------------------------------------------
# Run in KLayout: klayout -b -r antenna_sg13g2_cases.py -rd out=FOLDER
# Writes FOLDER/CASE/autozero_amp.gds for every case in CASES.

import sys
from pathlib import Path

import pya

CELL = "autozero_amp"

# GDS layers of the kit
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METALS  = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS    = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT    = 25

CONT_SIDE = 0.16
VIA_SIDE  = 0.19

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# A net is (label, x, gate width, gate length, [(metal width, metal length)
# from Metal1 up]). Every metal is one rectangle, so its area is width times
# length. Kit limit of Ant.b is 200.
CASES = {
    "just_under":  {"nets": [("fg", 0, 1.0, 1.0, [(1.0, 199.9)])]},
    "just_past":   {"nets": [("fg", 0, 1.0, 1.0, [(1.0, 200.1)])]},
    "two_nets":    {"nets": [("fg", 0, 1.0, 1.0, [(1.0, 50.0)]), ("other", 20, 1.0, 1.0, [(1.0, 150.0)])]},
    "two_nets_reversed":
                   {"nets": [("other", 0, 1.0, 1.0, [(1.0, 150.0)]), ("fg", 20, 1.0, 1.0, [(1.0, 50.0)])]},
    "other_past":  {"nets": [("fg", 0, 1.0, 1.0, [(1.0, 50.0)]), ("other", 20, 1.0, 1.0, [(1.0, 250.0)])]},
    "two_metals":  {"nets": [("fg", 0, 2.0, 0.8, [(1.0, 24.0), (1.5, 20.0)])], "device_cell": True},
    "no_label":    {"nets": [("other", 0, 1.0, 1.0, [(1.0, 50.0)])]},
}


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def transistor(cell, layout, x, width, length):
    """Gate of width x length at (x, 0), its poly running left to a contact; returns the contact centre."""
    box(cell, layout, ACTIV, x, -1.0, x + width, length + 1.0)
    box(cell, layout, GATPOLY, x - 1.2, 0.0, x + width + 0.3, length)
    cx, cy = x - 0.92, length / 2
    box(cell, layout, CONT, cx - CONT_SIDE / 2, cy - CONT_SIDE / 2, cx + CONT_SIDE / 2, cy + CONT_SIDE / 2)
    return cx, cy


def draw_net(top, device, layout, label, x, width, length, metals, offset):
    cx, cy = transistor(device, layout, x, width, length)
    cx, cy = cx + offset[0], cy + offset[1]

    # metal strips up from the contact, a via under each upper one
    for k, (metal_width, metal_length) in enumerate(metals):
        bottom = cy - metal_width / 2
        box(top, layout, METALS[k], cx - metal_width / 2, bottom, cx + metal_width / 2, bottom + metal_length)
        if k:
            box(top, layout, VIAS[k - 1], cx - VIA_SIDE / 2, cy - VIA_SIDE / 2, cx + VIA_SIDE / 2, cy + VIA_SIDE / 2)
    top.shapes(layout.layer(METALS[0][0], TEXT)).insert(pya.DText(label, pya.DTrans(pya.DVector(cx, cy))))


def write(folder, case):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    # Gates can sit in a device cell, as the kit's generators draw them.
    offset = (5.0, 3.0) if case.get("device_cell") else (0.0, 0.0)
    device = layout.create_cell("device") if case.get("device_cell") else top
    for label, x, width, length, metals in case["nets"]:
        draw_net(top, device, layout, label, x, width, length, metals, offset)
    if device is not top:
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(*offset))))

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{CELL}.gds"))


if "out" not in globals():
    sys.exit("antenna_sg13g2_cases.py: run with -rd out=FOLDER")
for name, case in CASES.items():
    write(Path(out) / name, case)
print(f"wrote {len(CASES)} cases under {out}")
