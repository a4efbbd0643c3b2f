# ---------------------------------------------------------------------------
# test_model.py : tunnelling and injection model against hand calculations
# ---------------------------------------------------------------------------

import math

import pytest

from talus_gate import model

PARAMS = model.Parameters(vx=1.0, vinj=0.25, alpha=0.9, itun0=50e-15, iinj0=50e-15,
                          vfg0=0.0655, vsd0=0.45, n=1.45)


# tau and equation (11)

def test_tau_hand_calculation():
    assert model.tau(100e-15, 0.25, 50e-15) == pytest.approx(0.500, rel=1e-9)


def test_tau_model_takes_c2_from_the_gain():
    # C1 = 1.05 pF at a gain of 10 gives C2eff = 105 fF, tau = 0.525 s
    assert model.tau_model(1.05e-12, -10.0, 0.25, 50e-15) == pytest.approx(0.525, rel=1e-9)


@pytest.mark.parametrize("bad", [(0, 0.25, 50e-15), (100e-15, -0.25, 50e-15), (100e-15, 0.25, 0)])
def test_tau_rejects_bad_input(bad):
    with pytest.raises(model.ModelError):
        model.tau(*bad)


@pytest.mark.parametrize("jump", [0.2, -0.2])
def test_step_response_at_zero_and_late(jump):
    assert model.step_response(0.0, jump, 0.25, 0.5) == pytest.approx(jump, abs=1e-12)
    assert abs(model.step_response(25.0, jump, 0.25, 0.5)) < 1e-12


def test_step_response_small_jump_is_exponential():
    jump, tau = 1e-3, 0.5
    for t in (0.1, 0.5, 1.5):
        expected = jump * math.exp(-t / tau)
        assert model.step_response(t, jump, 0.25, tau) == pytest.approx(expected, rel=0.01)
        assert model.step_region(t, jump, 0.25, tau, 50e-15, 100e-15) == pytest.approx(expected, rel=1e-12)


def test_step_response_large_upward_jump_is_a_ramp():
    # X(0+) = e^4: tunnelling dominates, the output falls at Itun0/C2 = 0.5 V/s
    jump, tau, t = 1.0, 0.5, 0.025
    ramp = model.step_region(t, jump, 0.25, tau, 50e-15, 100e-15)
    assert ramp == pytest.approx(1.0 - 0.5 * t, abs=1e-12)
    assert model.step_response(t, jump, 0.25, tau) == pytest.approx(ramp, abs=0.002 * jump)


def test_step_response_large_downward_jump_is_logarithmic():
    jump, tau, t = -1.0, 0.5, 0.025
    region = model.step_region(t, jump, 0.25, tau, 50e-15, 100e-15)
    assert region == pytest.approx(0.25 * math.log(math.exp(-4.0) + t / tau), abs=1e-12)
    assert model.step_response(t, jump, 0.25, tau) == pytest.approx(region, abs=0.02 * abs(jump))


def test_step_response_rejects_bad_tau():
    with pytest.raises(model.ModelError):
        model.step_response(0.1, 0.1, 0.25, 0.0)


# currents

def test_upward_output_step_lowers_injection():
    # out up by 0.1 V is M1's source-drain voltage down by 0.1 V
    args = dict(vsg=1.0, vsg_q=1.0, bias_scale=1.0, temp_c=27.0)
    at_rest = model.injection(PARAMS, PARAMS.vsd0, **args)
    stepped = model.injection(PARAMS, PARAMS.vsd0 - 0.1, **args)
    assert at_rest == pytest.approx(PARAMS.iinj0, rel=1e-12)
    assert stepped == pytest.approx(PARAMS.iinj0 * math.exp(-0.1 / 0.25), rel=1e-12)


def test_equilibrium_is_a_zero_of_the_net_current():
    vfg = PARAMS.vfg0 + 0.02
    vsd = model.equilibrium_vsd(PARAMS, vfg, 0.8)
    net = model.net_current(PARAMS, vfg, vsd, 1.0, 1.0, 0.8, 27.0)
    assert abs(net) < 1e-9 * PARAMS.itun0
    assert vsd == pytest.approx(0.45 - 0.25 * (0.9 * math.log(0.8) - 0.02), abs=1e-12)


def test_source_ratio_capped_when_vsg_rises():
    # fg 0.3 V low with out at vloc: M2 still sets the current, so Is/Is0
    # stays at bias_scale instead of exp(0.27/0.035)
    assert model.source_ratio(PARAMS, 1.27, 1.0, 1.2, 27.0) == 1.2
    below = model.source_ratio(PARAMS, 0.99, 1.0, 1.0, 27.0)
    assert below == pytest.approx(math.exp(-0.01 / (1.45 * model.thermal_voltage(27.0))), rel=1e-12)


def test_out_at_vloc_recovers_by_tunnelling():
    # M1's source-drain voltage 0.4 V below Vsd0: injection is 0.2 Itun0, so
    # tunnelling wins and fg rises back instead of latching
    vfg = PARAMS.vfg0
    injected = model.injection(PARAMS, PARAMS.vsd0 - 0.4, vsg=1.27, vsg_q=1.0, bias_scale=1.0, temp_c=27.0)
    assert injected == pytest.approx(math.exp(-1.6) * PARAMS.itun0, rel=1e-12)
    assert model.tunnelling(PARAMS, vfg) > injected


def test_threshold_shift_read_in_the_same_run():
    # A 100 mV shift of M1's threshold moves Vsg and the Vsg_q of the same
    # run together; the rail shunt is the same device, so V(fg) stays put.
    vfg, shift, temp = PARAMS.vfg0, 0.1, 27.0
    ratio = model.source_ratio(PARAMS, 1.0 + shift, 1.0 + shift, 1.0, temp)
    moved = model.equilibrium_vsd(PARAMS, vfg, 1.0, ratio) - model.equilibrium_vsd(PARAMS, vfg, 1.0)
    assert abs(moved) < 0.010

    # A reference fixed at the typical corner reads the shift as current
    fixed = model.equilibrium_vsd(
        PARAMS, vfg, 1.0, math.exp(shift / (PARAMS.n * model.thermal_voltage(temp))))
    assert model.equilibrium_vsd(PARAMS, vfg, 1.0) - fixed > 0.5


def test_threshold_shift_of_m1_alone_moves_fg():
    # With M1 alone shifted, V(fg) falls 100 mV and equation (1) lowers M1's
    # source-drain voltage by Vinj * 0.1 / Vx = 25 mV
    moved = model.equilibrium_vsd(PARAMS, PARAMS.vfg0 - 0.1, 1.0) - PARAMS.vsd0
    assert moved == pytest.approx(-0.025, abs=1e-12)


def test_equilibrium_rejects_bad_ratio():
    with pytest.raises(model.ModelError):
        model.equilibrium_vsd(PARAMS, 0.0, 1.0, ratio=0.0)


def test_source_drain_form_follows_the_rail():
    # vloc 0.18 V lower, out 0.18 V lower: the injection does not change
    args = dict(vsg=1.0, vsg_q=1.0, bias_scale=1.0, temp_c=125.0)
    cold = model.injection(PARAMS, 1.08 - 0.63, **args)
    hot = model.injection(PARAMS, 0.90 - 0.45, **args)
    assert hot == pytest.approx(cold, rel=1e-12)


def test_spice_sources_name_every_parameter():
    tun, inj = model.spice_sources(PARAMS)
    assert tun.startswith("Btun 0 fg I = 5e-14*exp((v(fg)-0.0655)/1)")
    assert inj.startswith("Binj fg 0 I = 5e-14*pow(bias_scale,0.9)*exp(")
    assert "temper" in inj and "v(sgq)" in inj and "/0.25" in inj
    assert "+(v(vloc)-v(out)-0.45)/0.25)" in inj
