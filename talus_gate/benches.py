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

# Step bench: +10 mV, then back to zero, each followed for six drawn time
# constants (C2*Vinj/Itun0), about 5.5 of the model's, whose C2 is C1/|Av|.
# The relaxation is fitted from 200 us after each edge, 25 time constants of
# a 20 kHz amplifier. Before the steps, a charge of 0.5 fC is put on fg for
# 3 ms and taken off again (out moves by about 5 mV), which gives C2eff.
STEP = {
    "size":   0.01,
    "charge": 5e-16,
    "charge_on": 2e-3,
    "charge_off": 5e-3,
    "lead":   0.01,
    "edge":   1e-5,
    "hold":   6.0,
    "settle": 2e-4,
    "tstep":  1e-3,
    "points": 400,
    "abstol": 1e-18,
    "reltol": 1e-5,
    "chgtol": 1e-22,
}

# Parts of the control script in each deck, with the banner's description
DECKS = {
    "ac":    (("ac",), "operating point, gain and supply rejection"),
    "swing": (("swing", "recovery"), "output swing in the gain window, recovery from a low fg"),
    "step":  (("step",), "input steps of +/-10 mV and the relaxation of out"),
}


def step_window(design, kit, params):
    """Times and sizes of the step bench, from the drawn C2."""
    capacitor = design["capacitor"]
    unit = kit.mim_capacitance(capacitor["unit_w"])
    c1, c2 = capacitor["c1_units"] * unit, capacitor["c2_units"] * unit
    hold = STEP["hold"] * model.tau(c2, params.vinj, params.itun0)
    up = STEP["lead"]
    down = round(up + hold, 4)
    end = round(down + hold, 4)
    pulse = STEP["edge"]
    current = STEP["charge"] / pulse
    knots = [(0.0, 0.0)]
    for start, sign in ((STEP["charge_on"], 1), (STEP["charge_off"], -1)):
        knots += [(start, 0.0), (start + 1e-6, sign * current), (start + pulse, sign * current),
                  (start + pulse + 1e-6, 0.0)]
    charge_pwl = " ".join(f"{t:.7g} {i:.6g}" for t, i in knots)
    return dict(STEP, c1=c1, c2=c2, up=up, up_end=round(up + STEP["edge"], 6), down=down,
                down_end=round(down + STEP["edge"], 6), end=end, tmax=round(hold / STEP["points"], 6),
                measured=round(up + STEP["edge"] + STEP["settle"], 6), charge_pwl=charge_pwl,
                charged=round(STEP["charge_on"] + pulse + 1e-6 + STEP["settle"], 7))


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
        step=step_window(design, kit, params) if name == "step" else None,
    )


def ac_deck(root, design, kit, source, gain_window=None):
    return deck(root, design, kit, source, "ac", gain_window)


def swing_deck(root, design, kit, source, gain_window=None):
    return deck(root, design, kit, source, "swing", gain_window)


def step_deck(root, design, kit, source):
    return deck(root, design, kit, source, "step")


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
