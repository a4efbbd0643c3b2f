# ---------------------------------------------------------------------------
# test_swing.py : output swing inside the gain window
# ---------------------------------------------------------------------------

import math

import pytest

from talus_gate import benches, limits, ngspice
from talus_gate.render import render

GAIN_MIN, GAIN_MAX = 19.5, 20.5


C1 = 1e-12


def swing_deck(root, transfer, c2, cfg, span=0.004, step=4e-6):
    """The bench's swing block round a made-up amplifier from fg to out, with
    fg held at 0 V through a choke, as in the ac bench."""
    block = render(root, "swing.ctl.j2", swing={
        "span": span, "step": step, "units": f"{C1 / c2:.9g}",
        "gain_min_db": GAIN_MIN, "gain_max_db": GAIN_MAX,
    })
    return (f"* swing block round a made-up amplifier\n"
            f"Vhold fghold 0 dc 0\nLhold fg fghold 1e24\nVin in 0 dc 0 ac 1\n"
            f"C1 in fg {C1:g}\nC2 fg out {c2:g}\nCfg fg 0 {cfg:g}\nBout out 0 V = {transfer}\n"
            f".control\nsetplot const\nlet held = 0\n{block}.endc\n.end\n")


def closed_loop_db(a, c2, cfg):
    return -20 * math.log10(c2 / C1 + (C1 + c2 + cfg) / (C1 * a))


def gain_edge(limit_db, c2, cfg):
    """Open-loop gain at which the closed-loop gain meets a limit."""
    return ((C1 + c2 + cfg) / C1) / (10 ** (-limit_db / 20) - c2 / C1)


# ---------------------------------------------------------------------------
# Swing block on made-up amplifiers
# ---------------------------------------------------------------------------
# out = 0.6 - A0/k * tanh(k * fg) has A = A0 * sech^2(k * fg), so the gain
# leaves the window where sech^2 = A_min/A0 and out has moved A0/k * tanh.

@pytest.mark.parametrize("k_up, k_down", [(2000.0, 5000.0), (5000.0, 2000.0)])
def test_each_side_is_its_own_edge(tmp_path, root, k_up, k_down):
    a0, c2, cfg = 1000.0, 1e-13, 2e-13
    transfer = (f"0.6 - (v(fg) < 0 ? {a0 / k_up}*tanh({k_up}*v(fg)) "
                f": {a0 / k_down}*tanh({k_down}*v(fg)))")
    figures = ngspice.run(swing_deck(root, transfer, c2, cfg), tmp_path)

    a_min = gain_edge(GAIN_MIN, c2, cfg)
    expected = {}
    for side, k in (("up", k_up), ("down", k_down)):
        x = math.acosh(math.sqrt(a0 / a_min)) / k
        expected[side] = 1000 * a0 / k * math.tanh(k * x)
    assert figures["swing_up_mv"] == pytest.approx(expected["up"], rel=0.01)
    assert figures["swing_down_mv"] == pytest.approx(expected["down"], rel=0.01)
    assert figures["open_loop_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert figures["c2_fit_up_pct"] == pytest.approx(100, abs=0.5)
    assert figures["c2_fit_down_pct"] == pytest.approx(100, abs=0.5)


def first_root(function, low, high, rounds=200):
    """Bisection for the one sign change of function between low and high."""
    assert function(low) * function(high) < 0
    for _ in range(rounds):
        middle = (low + high) / 2
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.parametrize("slope", [300.0, -300.0])
def test_window_takes_the_nearer_limit(tmp_path, root, slope):
    # A = A0*(1 + b*fg - c*fg^2): with C2 = C1/11 the gain can pass 20.5 dB
    # where A rises, so one side ends on the upper limit and the other on the
    # lower one
    a0, c2, cfg, bend = 500.0, C1 / 11, 1.5e-12, 20000.0
    assert GAIN_MIN < closed_loop_db(a0, c2, cfg) < GAIN_MAX
    transfer = f"0.6 - {a0}*(v(fg) + {slope / 2}*v(fg)*v(fg) - {bend / 3}*v(fg)*v(fg)*v(fg))"
    figures = ngspice.run(swing_deck(root, transfer, c2, cfg, span=0.03), tmp_path)

    def gain(x):
        return a0 * (1 + slope * x - bend * x * x)

    def moved(x):
        return 1000 * abs(a0 * (x + slope * x * x / 2 - bend * x ** 3 / 3))

    rising_side = 1 if slope > 0 else -1
    a_high, a_low = gain_edge(GAIN_MAX, c2, cfg), gain_edge(GAIN_MIN, c2, cfg)
    rising = moved(first_root(lambda x: gain(x) - a_high, 0, rising_side * abs(slope) / (2 * bend)))
    falling = moved(first_root(lambda x: gain(x) - a_low, 0, -rising_side * 0.03))
    up, down = (falling, rising) if slope > 0 else (rising, falling)
    assert figures["swing_up_mv"] == pytest.approx(up, rel=0.01)
    assert figures["swing_down_mv"] == pytest.approx(down, rel=0.01)


def test_gain_outside_the_window_at_equilibrium_is_no_swing(tmp_path, root):
    # 1/(0.1 + 1.3/A) at A = 1000 is 19.89 dB; C2 = 0.12 pF brings it to 18.3 dB
    transfer = "0.6 - 0.5*tanh(2000*v(fg))"
    figures = ngspice.run(swing_deck(root, transfer, 1.2e-13, 1.8e-13), tmp_path)
    assert figures["swing_up_mv"] == 0 and figures["swing_down_mv"] == 0


def test_no_half_gain_point_inside_the_sweep_fails(tmp_path, root):
    # A constant open-loop gain never halves, so no capacitor ratio can be fitted
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(swing_deck(root, "0.6 - 1000*v(fg)", 1e-13, 2e-13), tmp_path)


# ---------------------------------------------------------------------------
# Gain window from the limits file
# ---------------------------------------------------------------------------

def test_gain_window_is_the_locked_row(root, sky130):
    assert limits.gain_window(root, sky130) == (GAIN_MIN, GAIN_MAX)


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("[[spec]\nname = 1", "cannot be read"),
    ('[[spec]]\nname = "gain_db"\nmin = 19.5\n', "no numeric 'max'"),
    ('[[spec]]\nname = "gain_db"\nmin = 20.5\nmax = 19.5\n', "not below"),
    ('[[spec]]\nname = "corner_hz"\nmax = 1.0\n', "0 rows named 'gain_db'"),
])
def test_bad_limits_file_fails(tmp_path, sky130, text, message):
    if text is not None:
        (tmp_path / "signoff").mkdir()
        limits.limits_file(tmp_path, sky130).write_text(text)
    with pytest.raises(limits.LimitsError, match=message):
        limits.gain_window(tmp_path, sky130)


# ---------------------------------------------------------------------------
# Second simulation: incremental gain along an input staircase
# ---------------------------------------------------------------------------
# fs_hot with the bias 20 % low is the narrowest case on the schematic. The
# floating gate is released from the bench's operating point, the input
# climbs in 1 mV stairs, and the closed-loop gain of each stair is read
# after it settles. Tunnelling and injection move fg by under 1 uV in 4 ms.

STAIR_MV = 1.0
STAIR_S = 100e-6
STAIRS = 36
CORNER = dict(corner="fs", temp=125.0, vdd=1.98, bias_scale=0.8)


@pytest.fixture(scope="module")
def narrowest(tmp_path_factory, root, sky130):
    from talus_gate import design
    sized = design.load(root / "designs" / "sky130" / "autozero_amp.toml")
    folder = tmp_path_factory.mktemp("fs_hot")
    return sized, benches.simulate(root, sized, sky130, folder, **CORNER)


def staircase(root, sized, sky130, folder, figures, sign):
    deck = benches.ac_deck(root, sized, sky130, "designs")
    body = deck[:deck.index("\n.control\n")]
    for line in ("Lhold fg fghold 1e24", "Vin in 0 dc 0 ac 1"):
        assert line in body
    body = body.replace("Lhold fg fghold 1e24\n", "")
    body = body.replace("Vkexp kexp 0 dc 0", "Vkexp kexp 0 dc 1")
    body = body.replace("Vsgq sgq 0 dc 0", f"Vsgq sgq 0 dc {figures['vsg_q_v']:.9g}")

    points = ["0 0"]
    for stair in range(1, STAIRS + 1):
        start = stair * STAIR_S
        level = sign * stair * STAIR_MV * 1e-3
        points += [f"{start:.9g} {level - sign * STAIR_MV * 1e-3:.9g}", f"{start + 1e-6:.9g} {level:.9g}"]
    body = body.replace("Vin in 0 dc 0 ac 1", f"Vin in 0 pwl({' '.join(points)})")

    measures = "\n".join(f"meas tran settled{stair} find v(out) at={(stair + 1) * STAIR_S - 1e-6:.9g}"
                         for stair in range(STAIRS + 1))
    text = (f"{body}\n.ic v(fg)={figures['vfg_v']:.9g}\n.control\n"
            f"tran 1u {(STAIRS + 1) * STAIR_S:.9g}\n{measures}\n.endc\n.end\n")
    netlist = folder / "autozero_amp.spice"
    netlist.write_text(benches.cell_netlist(root, sized, sky130, "designs"))
    head = ngspice.header(sky130, netlist, text, corner="fs", temp=125.0, vdd=1.98,
                          params={"bias_scale": 0.8})
    settled = ngspice.run(ngspice.assemble(text, head), folder)
    return [settled[f"settled{stair}"] for stair in range(STAIRS + 1)]


def edge_from_stairs(levels):
    """Output distance from the first level at which the stair gain falls below GAIN_MIN."""
    previous = None
    for low, high in zip(levels, levels[1:]):
        gain_db = 20 * math.log10(abs(high - low) / (STAIR_MV * 1e-3))
        middle = abs((low + high) / 2 - levels[0])
        if gain_db < GAIN_MIN:
            if previous is None:
                return 0.0
            fraction = (previous[1] - GAIN_MIN) / (previous[1] - gain_db)
            return 1000 * (previous[0] + fraction * (middle - previous[0]))
        previous = (middle, gain_db)
    raise AssertionError("the staircase never left the gain window")


@pytest.mark.parametrize("side, sign", [("down", 1), ("up", -1)])
def test_swing_against_a_staircase_transient(tmp_path, root, sky130, narrowest, side, sign):
    sized, figures = narrowest
    levels = staircase(root, sized, sky130, tmp_path, figures, sign)
    assert levels[0] == pytest.approx(figures["vout_dc_v"], abs=2e-3)
    edge = edge_from_stairs(levels)
    assert edge == pytest.approx(figures[f"swing_{side}_mv"], abs=0.03 * edge + 3)
