# ---------------------------------------------------------------------------
# benches.py : testbench decks rendered from the design
# ---------------------------------------------------------------------------

from pathlib import Path

from . import limits, model
from .render import render

# Pin orders of the kits' cells. The SG13G2 flip-flop has a reset, which the
# benches with a static clock hold low: its latches otherwise leave the
# operating point undecided, and ngspice fails to find one at -40 C.
# Four divider stages carry 15/16 of the toggling of sixteen, put the lowest
# subharmonic of a 2.5 MHz clock at 156 kHz, off 10 kHz and at least
# 62.5 kHz from 1 MHz, and cost a third of sixteen in every operating point.
LOGIC = {
    "sky130": {
        "stages":      4,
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
        "stages":      4,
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

# First pass: 50 mV steps from Vfg0 to a falling zero, bisection to a bracket
# of 200 uV, across which out moves by about 0.1 V, then regula falsi to 1e-5
# of Itun0 (0.001 % held) or a 1 uV bracket. The walk may start elsewhere
# (first), for tests.
SEARCH = {
    "start":        -0.3,
    "step":         0.05,
    "walk":         60,
    "linear":       2e-4,
    "resolution":   1e-6,
    "rounds":       40,
    "tolerance":    1e-5,
    "out_floor":    0.2,
    "out_headroom": 0.1,
}

# Sweep of the held fg for the output swing. The gain leaves its window within
# 0.9 mV of the equilibrium at every locked corner on SKY130, so +/-2 mV holds
# both edges, and 20 uV steps gave the swing within 0.3 mV of 4 uV steps at
# tt, ff_hot and fs_hot.
SWING = {
    "span": 0.002,
    "step": 2e-5,
}

RECOVERY_V = 0.3

# Parts of the control script in each deck, with the banner's description
DECKS = {
    "ac":    (("ac",), "operating point, gain and supply rejection"),
    "swing": (("swing", "recovery"), "output swing in the gain window, recovery from a low fg"),
}


def search_window(kit, params, first=None):
    return dict(SEARCH, stop=round(kit.vdd, 3), tolerance=f"{SEARCH['tolerance'] * params.itun0:.3g}",
                first=f"{params.vfg0 if first is None else first:.6g}")


def swing_window(root, design, kit, gain_window=None):
    capacitor = design["capacitor"]
    gain_min, gain_max = gain_window or limits.gain_window(root, kit)
    return dict(SWING, units=f"{capacitor['c1_units'] / capacitor['c2_units']:.9g}",
                gain_min_db=f"{gain_min:g}", gain_max_db=f"{gain_max:g}")


def cell_netlist(root, design, kit, source):
    return render(root, "autozero_amp.spice.j2", kit=kit, source=source,
                  device=design["device"], capacitor=design["capacitor"])


def deck(root, design, kit, source, name, gain_window=None, probes=False, parts=None, first=None):
    """A bench deck: the shared environment, the operating point and the parts of one bench."""
    params = model.Parameters.from_design(design)
    default_parts, about = DECKS[name]
    return render(
        root,
        "bench.spice.j2",
        name=name,
        about=about,
        parts=parts or default_parts,
        kit=kit,
        source=source,
        bench=design["bench"],
        model=params,
        sources=model.spice_sources(params, vloc="xdut.vloc") + model.spice_equilibrium(params),
        logic=LOGIC[kit.name],
        clock="dc 0",
        logic_reset="vgnd",
        search=search_window(kit, params, first),
        recovery=RECOVERY_V,
        swing=swing_window(root, design, kit, gain_window),
        probes=probes,
    )


def ac_deck(root, design, kit, source, gain_window=None):
    return deck(root, design, kit, source, "ac", gain_window)


def swing_deck(root, design, kit, source, gain_window=None):
    return deck(root, design, kit, source, "swing", gain_window)


def sizing_deck(root, design, kit, source, gain_window=None):
    """Every figure of both benches in one run, with the probes, for the sizing loop."""
    parts = DECKS["ac"][0] + DECKS["swing"][0]
    return deck(root, design, kit, source, "ac", gain_window, True, parts)


def simulate(root, sized, kit, folder, corner="tt", temp=27.0, vdd=None, bias_scale=1.0,
             netlist=None, extra_lines=(), gain_window=None, bench="all"):
    """A bench on the schematic outside sign-off, for tests and the sizing loop.
    bench "all" runs every part of both benches in one deck, with the probes."""
    from . import ngspice

    if bench == "all":
        text = sizing_deck(root, sized, kit, "designs", gain_window)
    else:
        text = deck(root, sized, kit, "designs", bench, gain_window)
    if extra_lines:
        text = text.replace("\n.control\n", "\n" + "\n".join(extra_lines) + "\n\n.control\n", 1)
    if netlist is None:
        netlist = Path(folder) / "autozero_amp.spice"
        Path(folder).mkdir(parents=True, exist_ok=True)
        netlist.write_text(cell_netlist(root, sized, kit, "designs"))
    head = ngspice.header(kit, netlist, text, corner=corner, temp=temp, vdd=vdd,
                          params={"bias_scale": bias_scale})
    return ngspice.run(ngspice.assemble(text, head), folder, init=ngspice.init_lines(kit))
