# ---------------------------------------------------------------------------
# benches.py : testbench decks rendered from the design
# ---------------------------------------------------------------------------

from . import model
from .render import render

LOGIC = {
    "sky130": {
        "stages": 16,
        "flop": "dfxbp_1",
        "buffers": ["buf_2", "buf_4", "buf_16"],
        "load": "200f",
        "decap": "decap_12",
        "decaps": 8,
    },
}

# Bracket of the first pass: 50 mV sweep, then bisection in 1 uV steps.
SEARCH = {
    "start": -0.3,
    "step": 0.05,
    "resolution": 1e-6,
    "steps": 50000,
    "rounds": 20,
    "out_floor": 0.2,
    "out_headroom": 0.1,
}


def search_window(kit):
    return dict(SEARCH, stop=round(kit.vdd, 3))


def ac_deck(root, design, kit, source):
    params = model.Parameters.from_design(design)
    return render(
        root,
        "ac.spice.j2",
        kit=kit,
        source=source,
        bench=design["bench"],
        model=params,
        sources=model.spice_sources(params, vloc="xdut.vloc"),
        logic=LOGIC[kit.name],
        clock="dc 0",
        search=search_window(kit),
    )
