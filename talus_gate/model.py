# ---------------------------------------------------------------------------
# model.py : tunnelling and injection model of the floating gate
# ---------------------------------------------------------------------------
# Equations are those of "An Autozeroing Amplifier Using pFET Hot-Electron
# Injection" (Hasler, Minch, Diorio, Mead): (1) tunnelling, (5) injection,
# (9) tau, (11) step response and (12) its three regions.

import math
from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333262e-5


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vx: float
    vinj: float
    alpha: float
    itun0: float
    iinj0: float
    vfg0: float
    vsd0: float
    n: float

    @classmethod
    def from_design(cls, design):
        table = design["model"]
        return cls(**{key: float(table[key]) for key in cls.__dataclass_fields__})


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

def source_ratio(params, vsg, vsg_q, bias_scale, temp_c):
    """Is/Is0 of M1. M2 sets the current, so a rising Vsg cannot raise it."""
    excess = vsg - vsg_q
    if excess > 0:
        return bias_scale
    return bias_scale * math.exp(excess / (params.n * thermal_voltage(temp_c)))


def tunnelling(params, vfg):
    return params.itun0 * math.exp((vfg - params.vfg0) / params.vx)


# The drain term uses M1's own source-drain voltage. In the paper the source
# sits on the supply, so the drain voltage to ground is the same thing there,
# but here the source is vloc, which falls by about 0.28 V from the cold to
# the hot corners. Hot-electron injection follows the field between channel
# and drain, and a drain term against ground held the output near 0.6 V while
# vloc fell, leaving M1 too little headroom at 125 C.

def injection(params, vsd, vsg, vsg_q, bias_scale, temp_c):
    ratio = source_ratio(params, vsg, vsg_q, bias_scale, temp_c)
    return params.iinj0 * ratio ** params.alpha * math.exp((vsd - params.vsd0) / params.vinj)


def net_current(params, vfg, vsd, vsg, vsg_q, bias_scale, temp_c):
    return tunnelling(params, vfg) - injection(params, vsd, vsg, vsg_q, bias_scale, temp_c)


def equilibrium_vsd(params, vfg, bias_scale, ratio=None):
    """Source-drain voltage of M1 at which injection equals tunnelling."""
    if ratio is None:
        ratio = bias_scale
    if ratio <= 0:
        raise ModelError("Is/Is0 must be positive")
    return params.vsd0 - params.vinj * (params.alpha * math.log(ratio) - (vfg - params.vfg0) / params.vx)


# ---------------------------------------------------------------------------
# Time constant and step response
# ---------------------------------------------------------------------------

def tau(c2, vinj, itun0):
    if c2 <= 0 or vinj <= 0 or itun0 <= 0:
        raise ModelError("tau needs positive C2, Vinj and Itun0")
    return c2 * vinj / itun0


def tau_model(c1, gain, vinj, itun_q):
    """tau with C2 taken as C1/|Av|, which folds in every parasitic from fg to out."""
    if gain == 0:
        raise ModelError("tau_model needs a non-zero gain")
    return tau(c1 / abs(gain), vinj, itun_q)


def step_response(t, jump, vinj, time_constant):
    """Equation (11): the output's departure from equilibrium after a jump at t = 0."""
    if time_constant <= 0 or vinj <= 0:
        raise ModelError("step_response needs positive Vinj and tau")
    start = math.exp(jump / vinj)
    return vinj * math.log(1 + (start - 1) * math.exp(-t / time_constant))


def step_region(t, jump, vinj, time_constant, itun0, c2):
    """Equation (12): the approximation for the region that the jump falls in."""
    start = math.exp(jump / vinj)
    if start > 10:
        return jump - itun0 / c2 * t
    if start < 0.1:
        return vinj * math.log(start + t / time_constant)
    return jump * math.exp(-t / time_constant)


# ---------------------------------------------------------------------------
# Behavioural sources for the testbenches
# ---------------------------------------------------------------------------

def spice_sources(params, fg="fg", out="out", vloc="vloc", hold_exponent="kexp", vsg_q="sgq"):
    """B-sources on fg. The exponent switch and Vsg_q are node voltages so a
    control script can change them with alter between operating points."""
    ut = f"({BOLTZMANN_OVER_Q:.10e}*(temper+273.15))"
    vsg = f"(v({vloc})-v({fg}))"
    excess = f"(v({hold_exponent})*({vsg}-v({vsg_q})))"

    # (Is/Is0)^alpha is written as one exponent, because pow() of a term that
    # underflows to zero stops ngspice while it steps towards a solution.
    source_term = f"{params.alpha:g}*({excess} > 0 ? 0 : {excess}/({params.n:g}*{ut}))"
    drain_term = f"(v({vloc})-v({out})-{params.vsd0:g})/{params.vinj:g}"
    tun = f"{params.itun0:g}*exp((v({fg})-{params.vfg0:g})/{params.vx:g})"
    inj = f"{params.iinj0:g}*pow(bias_scale,{params.alpha:g})*exp({source_term}+{drain_term})"
    return [
        f"Btun 0 {fg} I = {tun}",
        f"Binj {fg} 0 I = {inj}",
    ]


def spice_equilibrium(params, node="vsd_expected"):
    """Expected source-drain voltage of M1 at the corner's bias, V(fg) at Vfg0."""
    value = f"{params.vsd0:g}-{params.vinj:g}*{params.alpha:g}*ln(bias_scale)"
    return [f"Bexpected {node} 0 V = {value}"]
