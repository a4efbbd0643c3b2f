# ---------------------------------------------------------------------------
# benches.py : testbench decks rendered from the design
# ---------------------------------------------------------------------------

from pathlib import Path

from . import limits, model
from .render import render

# Pin orders of the kits' cells. The SG13G2 flip-flop has a reset, which the
# benches with a static clock hold low: its latches otherwise leave the
# operating point undecided, and ngspice fails to find one at -40 C.
LOGIC = {
    "sky130": {
        "stages":      16,
        "flop":        "dfxbp_1",
        "flop_pins":   "{clock} {d} {vgnd} {vgnd} {vpwr} {vpwr} {q} {qn}",
        "buffers":     ["buf_2", "buf_4", "buf_16"],
        "buffer_pins": "{a} {vgnd} {vgnd} {vpwr} {vpwr} {x}",
        "load":        "200f",
        "decap":       "decap_12",
        "decap_pins":  "{vgnd} {vgnd} {vpwr} {vpwr}",
        "decaps":      8,
    },
    "sg13g2": {
        "stages":      16,
        "flop":        "dfrbp_1",
        "flop_pins":   "{q} {qn} {clock} {d} {reset} {vpwr} {vgnd}",
        "buffers":     ["buf_2", "buf_4", "buf_16"],
        "buffer_pins": "{x} {a} {vpwr} {vgnd}",
        "load":        "200f",
        "decap":       "decap_8",
        "decap_pins":  "{vpwr} {vgnd}",
        "decaps":      12,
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


# Sweep of the held fg for the output swing. The gain leaves its window within
# 0.9 mV of the equilibrium at every locked corner on SKY130, so +/-2 mV holds
# both edges. Under the HSPICE mode that sign-off sets, each point costs about
# 50 ms on the extracted cell, and 20 uV steps gave the swing within 0.3 mV of
# 4 uV steps at tt, ff_hot and fs_hot.
SWING = {
    "span": 0.002,
    "step": 2e-5,
}


def search_window(kit):
    return dict(SEARCH, stop=round(kit.vdd, 3))


def swing_window(root, design, kit, gain_window=None):
    capacitor = design["capacitor"]
    gain_min, gain_max = gain_window or limits.gain_window(root, kit)
    return {
        "span": SWING["span"],
        "step": SWING["step"],
        "units": f"{capacitor['c1_units'] / capacitor['c2_units']:.9g}",
        "gain_min_db": f"{gain_min:g}",
        "gain_max_db": f"{gain_max:g}",
    }


def cell_netlist(root, design, kit, source):
    return render(root, "autozero_amp.spice.j2", kit=kit, source=source,
                  device=design["device"], capacitor=design["capacitor"])


def ac_deck(root, design, kit, source, gain_window=None, probes=False):
    params = model.Parameters.from_design(design)
    return render(
        root,
        "ac.spice.j2",
        kit=kit,
        source=source,
        bench=design["bench"],
        model=params,
        sources=model.spice_sources(params, vloc="xdut.vloc") + model.spice_equilibrium(params),
        logic=LOGIC[kit.name],
        clock="dc 0",
        logic_reset="vgnd",
        search=search_window(kit),
        recovery=0.3,
        swing=swing_window(root, design, kit, gain_window),
        probes=probes,
    )


def simulate_ac(root, sized, kit, folder, corner="tt", temp=27.0, vdd=None, bias_scale=1.0,
                netlist=None, extra_lines=(), gain_window=None, probes=False):
    """The ac bench on the schematic outside sign-off, for tests and the sizing loop."""
    from . import ngspice

    deck = ac_deck(root, sized, kit, "designs", gain_window, probes)
    if extra_lines:
        deck = deck.replace("\n.control\n", "\n" + "\n".join(extra_lines) + "\n\n.control\n", 1)
    if netlist is None:
        netlist = Path(folder) / "autozero_amp.spice"
        Path(folder).mkdir(parents=True, exist_ok=True)
        netlist.write_text(cell_netlist(root, sized, kit, "designs"))
    head = ngspice.header(kit, netlist, deck, corner=corner, temp=temp, vdd=vdd,
                          params={"bias_scale": bias_scale})
    return ngspice.run(ngspice.assemble(deck, head), folder, init=ngspice.init_lines(kit))
