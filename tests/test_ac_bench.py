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
    return benches.simulate_ac(root, sized, sky130, tmp_path_factory.mktemp("tt"))


def shifted(sized, **changes):
    changed = copy.deepcopy(sized)
    changed["model"].update(changes)
    return changed


def test_first_pass_lands_on_the_computed_equilibrium(typical, sized):
    params = model.Parameters.from_design(sized)
    expected = model.equilibrium_output(params, typical["vfg_v"], 1.0)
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
    assert typical["vout_shift_mv"] == pytest.approx(1000 * abs(typical["vout_dc_v"] - 0.6), abs=1e-3)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_hold_resolves_either_side_of_one_percent(tmp_path, root, sized, sky130, share):
    # A current that appears only in the second pass is carried by the choke
    itun0 = sized["model"]["itun0"]
    extra = [f"Bheld 0 fg I = {share / 100 * itun0:.6e}*v(kexp)"]
    figures = benches.simulate_ac(root, sized, sky130, tmp_path, extra_lines=extra)
    assert figures["hold_pct"] == pytest.approx(share, abs=0.005)


def test_no_zero_in_range_fails(tmp_path, root, sized, sky130):
    moved = shifted(sized, vd0=sized["model"]["vd0"] + 0.6)
    with pytest.raises(ngspice.SimulationError, match="no falling zero"):
        benches.simulate_ac(root, moved, sky130, tmp_path)


@pytest.mark.parametrize("vd0, side", [(1.0, "above"), (0.15, "below")])
def test_zero_outside_the_output_range_fails(tmp_path, root, sized, sky130, vd0, side):
    with pytest.raises(ngspice.SimulationError, match=f"{side} the range"):
        benches.simulate_ac(root, shifted(sized, vd0=vd0), sky130, tmp_path)
