# ---------------------------------------------------------------------------
# test_ac_bench.py : ac bench operating point and figures on the schematic
# ---------------------------------------------------------------------------

import copy
import math

import pytest

from talus_gate import benches, model, ngspice


@pytest.fixture(scope="module")
def typical(tmp_path_factory, root, sky130):
    from talus_gate import design
    sized = design.load(root / "designs" / "sky130" / "autozero_amp.toml")
    return benches.simulate(root, sized, sky130, tmp_path_factory.mktemp("tt"))


def shifted(sized, **changes):
    changed = copy.deepcopy(sized)
    changed["model"].update(changes)
    return changed


def test_first_pass_lands_on_the_computed_equilibrium(typical, sized):
    params = model.Parameters.from_design(sized)
    expected = typical["vloc_v"] - model.equilibrium_vsd(params, typical["vfg_v"], 1.0)
    assert abs(typical["vout_pass1_v"] - expected) < 1e-3
    assert typical["vout_dc_v"] == pytest.approx(typical["vout_pass1_v"], abs=1e-4)


def test_figures_against_hand_calculations(typical, sized):
    capacitor = sized["capacitor"]
    ratio = capacitor["c1_units"] / capacitor["c2_units"]
    assert 20 * math.log10(ratio) - 0.5 < typical["gain_db"] <= 20 * math.log10(ratio)

    # corner from equation (14): 1/(2 pi tau), C2 taken as C1/|Av|
    unit = 2e-15 * (capacitor["unit_w"] + 0.15) * (capacitor["unit_l"] + 0.15)
    gain = 10 ** (typical["gain_db"] / 20)
    itun_q = model.tunnelling(model.Parameters.from_design(sized), typical["vfg_v"])
    tau = model.tau_model(capacitor["c1_units"] * unit, gain, 0.25, itun_q)
    assert typical["corner_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=0.05)

    # supply current: 5.5 times Ibias, plus channel-length modulation
    assert typical["isupply_ua"] == pytest.approx(5.5 * 0.2, rel=0.10)
    vsd = typical["vloc_v"] - typical["vout_dc_v"]
    assert typical["vsd_shift_mv"] == pytest.approx(1000 * abs(vsd - sized["model"]["vsd0"]), abs=0.01)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_hold_resolves_either_side_of_one_percent(tmp_path, root, sized, sky130, share):
    # The held current is read from the model's sources, so the planted
    # error is a tunnelling term that grows by the share in the second pass
    from talus_gate import ngspice

    deck = benches.ac_deck(root, sized, sky130, "designs")
    planted = deck.replace("Btun 0 fg I = ", f"Btun 0 fg I = (1+{share / 100:.6e}*v(kexp))*", 1)
    assert planted != deck
    netlist = tmp_path / "autozero_amp.spice"
    netlist.write_text((root / "cells/sky130/autozero_amp.spice").read_text())
    head = ngspice.header(sky130, netlist, planted)
    figures = ngspice.run(ngspice.assemble(planted, head), tmp_path)
    assert figures["hold_pct"] == pytest.approx(share, abs=0.005)


def test_no_zero_in_range_fails(tmp_path, root, sized, sky130):
    # M1 would need more source-drain voltage than vloc gives
    moved = shifted(sized, vsd0=sized["model"]["vsd0"] + 0.7)
    with pytest.raises(ngspice.SimulationError, match="no falling zero"):
        benches.simulate(root, moved, sky130, tmp_path)


@pytest.mark.parametrize("vsd0, side", [(0.08, "above"), (0.93, "below")])
def test_zero_outside_the_output_range_fails(tmp_path, root, sized, sky130, vsd0, side):
    with pytest.raises(ngspice.SimulationError, match=f"{side} the range"):
        benches.simulate(root, shifted(sized, vsd0=vsd0), sky130, tmp_path)


def test_bias_compliance_at_slow_cold_low_supply_high_bias(tmp_path, root, sized, sky130):
    figures = benches.simulate(root, sized, sky130, tmp_path, corner="ss", temp=-40.0,
                                  vdd=1.62, bias_scale=1.2)
    assert figures["vibias_v"] >= 0.2


def net_current_with_fg_low(tmp_path, root, sized, sky130, typical, capped):
    """Net floating-gate current with fg 0.3 V below its equilibrium and the
    source term of Is/Is0 live, as at power-up with charge on the gate."""
    from talus_gate import ngspice

    deck = benches.ac_deck(root, sized, sky130, "designs")
    if not capped:
        deck = deck.replace(" > 0 ? 0 : ", " > 1e9 ? 0 : ")
    body = deck[:deck.index("\n.control\n")]
    held = typical["vfg_v"] - 0.3
    control = (f"\n.control\nalter @Vkexp[dc] = 1\nalter @Vsgq[dc] = {typical['vsg_q_v']}\n"
               f"alter @Vhold[dc] = {held}\nop\nlet net_fa = i(Vhold) * 1e15\nlet out_v = v(out)\n"
               "let vloc_v = v(xdut.vloc)\necho \"vloc_v = $&vloc_v\"\n"
               "echo \"net_fa = $&net_fa\"\necho \"out_v = $&out_v\"\n.endc\n.end\n")
    netlist = tmp_path / "autozero_amp.spice"
    netlist.write_text((root / "cells/sky130/autozero_amp.spice").read_text())
    text = body + control
    head = ngspice.header(sky130, netlist, text)
    return ngspice.run(ngspice.assemble(text, head), tmp_path)


def test_fg_low_recovers_by_tunnelling(tmp_path, root, sized, sky130, typical):
    figures = net_current_with_fg_low(tmp_path, root, sized, sky130, typical, capped=True)
    assert figures["out_v"] > 0.9
    assert figures["net_fa"] > 0

    # the bench's own figure against this second run and the model's currents
    params = model.Parameters.from_design(sized)
    vfg = typical["vfg_v"] - 0.3
    vsd = figures["vloc_v"] - figures["out_v"]
    by_hand = model.net_current(params, vfg, vsd, 1.27, 1.0, 1.0, 27.0) * 1e15
    assert figures["net_fa"] == pytest.approx(by_hand, rel=0.01)
    assert typical["fg_low_net_fa"] == pytest.approx(figures["net_fa"], abs=0.1)


def test_uncapped_source_term_latches(tmp_path, root, sized, sky130, typical):
    # The plan's first expression: Is/Is0 follows exp(Vsg) upward too
    figures = net_current_with_fg_low(tmp_path, root, sized, sky130, typical, capped=False)
    assert figures["net_fa"] < -10 * sized["model"]["itun0"] * 1e15


def test_held_current_from_the_sources_against_the_model(tmp_path, sized):
    # The bench reads the held current as @Btun[i] - @Binj[i]; at a point
    # 100 mV off the equilibrium drain voltage it must equal the model's own
    # net current, which is far from zero there.
    from talus_gate import ngspice

    params = model.Parameters.from_design(sized)
    vfg, vloc, out = params.vfg0 + 0.01, 1.1, 1.1 - params.vsd0 - 0.1
    lines = model.spice_sources(params) + [
        f"Vfg fg 0 dc {vfg}", f"Vloc vloc 0 dc {vloc}", f"Vout out 0 dc {out}",
        "Vkexp kexp 0 dc 0", "Vsgq sgq 0 dc 0", ".param bias_scale=1.0",
    ]
    deck = "\n".join(["* held current", ".temp 27", *lines, ".control", "op",
                      "let net_fa = (@Btun[i] - @Binj[i]) * 1e15", "echo \"net_fa = $&net_fa\"",
                      ".endc", ".end"]) + "\n"
    figures = ngspice.run(deck, tmp_path)
    by_hand = model.net_current(params, vfg, vloc - out, vloc - vfg, 0.0, 1.0, 27.0) * 1e15
    assert abs(by_hand) > 5
    assert figures["net_fa"] == pytest.approx(by_hand, rel=1e-4)


@pytest.mark.parametrize("offset", [-0.12, 0.12])
def test_walk_reaches_the_same_zero_from_either_side(tmp_path, root, sized, sky130, typical, offset):
    # The walk starts 0.12 V below or above the equilibrium, so it climbs in
    # one case and descends in the other
    from talus_gate import ngspice

    first = typical["vfg_v"] + offset
    deck = benches.deck(root, sized, sky130, "designs", "ac", first=first)
    assert f"let here = {first:.6g}" in deck
    netlist = tmp_path / "autozero_amp.spice"
    netlist.write_text((root / "cells/sky130/autozero_amp.spice").read_text())
    figures = ngspice.run(ngspice.assemble(deck, ngspice.header(sky130, netlist, deck)), tmp_path)
    assert figures["vfg_v"] == pytest.approx(typical["vfg_v"], abs=2e-6)
    assert figures["hold_pct"] < 0.01
