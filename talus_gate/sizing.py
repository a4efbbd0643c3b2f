# ---------------------------------------------------------------------------
# sizing.py : from the specification to a sized design file
# ---------------------------------------------------------------------------

import copy
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, gmid, layout, limits, model, ngspice
from .kits import get_kit

# ---------------------------------------------------------------------------
# Rules of the first cut
# ---------------------------------------------------------------------------

TABLE_VDS = (0.1, 0.4)                     # V, drain-source voltages of the tables
WIDTH_STEP = 0.5                           # um, widths are rounded up to this
CORNER_MARGIN = 3.0                        # C2 puts the corner a third of the limit
GAIN_QUANTUM = 0.25                        # share of the gain window that one C1 unit may take
CORRECTION_LIMIT = 0.10                    # open-loop share of 1/|Av| that the first cut accepts
OPEN_LOOP_DB = 45.0                        # plan budget, keeps the gain spread small
OPEN_LOOP_MARGIN_DB = 3.0
CASCODE_DB = 30.0                          # intrinsic gain of M2c at hot
MIRROR_DB = 50.0                           # intrinsic gain of the mirror units at hot
REFERENCE_DENSITY = 1e-8                   # A/um, on the weak-inversion plateau of gm/Id
M1_WEAK = 0.95                             # share of gm/Id at the reference kept by M1
M2C_WEAK = 0.95                            # kept by M2c, for the lowest floor
M2_WEAK = 0.85                             # kept by M2, whose floor is about 4 UT
M2_VDS = 0.10                              # V, M2's drain-source budget
M2_VDS_MARGIN = 0.03
M2C_STEPS = 6                              # widenings of M2c tried for the cascode gate
BODY_ALLOWANCE = 0.05                      # V, M2c's body effect, absent from the tables
PS_HEADROOM = 0.15                         # V, Ps at the cold corner
M1_SATURATION = 0.10                       # V, M1 and the cascode each
PS_COUNT = 3                               # the shunt carries twice M1's current
BYPASS_SIDE = 12.0                         # um
BENCH = {"supply_r": 0.5, "supply_l": 1e-9}


@dataclass(frozen=True)
class Rules:
    lengths: tuple          # um, tabulated lengths
    widths: tuple           # um, tabulated widths
    nw_width: float         # um, width of the cascode gate diode
    widest_unit: float      # um, widest pFET mirror unit and shunt
    mirror_db_n: float      # dB, intrinsic gain of the nFET mirror unit at hot
    compliance_margin: float  # V above the ibias row, first cut only
    psh_weak: float         # share of gm/Id at 10 nA/um kept by Psh, whose gm sets the rail's rejection
    ps_margin: float        # V above Ps's headroom at cold, first cut only
    m1_extra_db: float      # dB asked of M1's table above the open-loop budget and its margin
    cascode_w: float        # um, width of the table that sets M2c's length and density
    flat_cascode: bool      # M2c and Nw chosen for the flattest mid over the corners
    bench_mirror: tuple = (2.0, 4.0)  # um, W and L of the platform reference's mirror in the benches
    open_runs: tuple = ()   # runs simulated and reported, at which no row is held
    gain_quantum: float = GAIN_QUANTUM  # share of the gain window that one C1 unit may take
    cascode: tuple = ()     # um, Nw W and L and M2c W and L taken from a schematic study, not from the tables
    study_vsd0: float = None  # V, first Vsd0 from the same study, where the tables' centring misses the range
    fg_wiring: tuple = ()   # fg's couplings in the extracted floor plan, added to the schematic runs: to in
                            # per C1 unit and to out per C2 unit, each (F, F per um of unit perimeter), and
                            # to vss through the dummies and to vloc, in F
    extracted_mos: str = ""  # instance parameter that the extracted netlist gives every transistor


# SKY130's Nw keeps to W 1 because some narrower long bins carry a negative
# pclm at ss and ff. The SG13G2 1.2 V nFET reaches only about 36 dB of
# intrinsic gain at 125 C at any length, so its mirror unit is held to 30 dB;
# M2 works under the cascode, and the rail's rejection rests on the pFETs.
# At 1.08 V the SG13G2 first cut asks the ibias pin for no more margin than
# the loop holds. Its thick-oxide shunt drifts by about 0.2 V from -40 to
# 125 C, and only a shunt out of deep weak inversion, with Ps at its bare
# headroom at cold, leaves the rail high enough at hot for the output's range.
# M1 then works at about 0.15 V at hot, where the table at 0.4 V overstates
# its gain, so its length is chosen for 10 dB more. The SG13G2 cascode (Nw
# 1/10, M2c 8/8) is the lowered floor of rail attempt 1 in studies/rail: the
# tables put M2 lower than the schematic runs do at that floor, and the
# loop's own choice by the tables (Nw 0.5/20, M2c 8/4) left out on the floor
# at ff_hot with the bias 20 % low (gain 16.4 to 18.1 dB there in its runs).
# Three C2 units keep one C1 unit near 0.28 dB, for the smallest array that
# still leaves the gain its margin at both ends of the window. Magic's
# extraction of the SG13G2 floor plan couples fg to in beside the kit's
# cap_cmim (TopMetal1 and the MIM edge over the Metal5 plates) by about 8 %
# of C1 at 3.94 um, which put the extracted gain 0.4 dB above the schematic
# runs. The couplings per unit are straight lines in the unit's perimeter
# through two sign-offs of 2026-12-25: 43 and 4 units of 3.94 um (in
# 83.3 fF, out 5.0 fF, the dummies on vss 23.7 fF, vloc 6.1 fF) and 31 and 3
# units drawn 4.56 um (in 63.3 fF, out 4.38 fF, vss 22.3 fF, vloc 6.1 fF); vss
# and vloc are the second's. The extracted netlist also gives
# every transistor pre_layout=0, with which the kit's model leaves out the
# gate fringe and part of the overlap that extraction is to supply; the
# extraction adds none on fg, and that alone put the gain 0.17 dB higher at
# tt. The loop's runs carry both, and then gave the extracted gain at tt to
# 0.001 dB. The SKY130 floor plan's extracted gain stands within 0.01 dB of
# its schematic runs, so nothing is added there.
# The benches' platform reference is a 20 um long mirror, because a 4 um long
# 1.2 V nFET mirror sinks 30 % more than Ibias at the ibias pin's voltage.
def line_through(first, second):
    """Intercept and slope of the straight line through two (x, y) points."""
    (x1, y1), (x2, y2) = first, second
    slope = (y2 - y1) / (x2 - x1)
    return (y1 - slope * x1, slope)


RULES = {
    "sky130": Rules(lengths=(1, 2, 3, 4, 8, 12, 16), widths=(1, 2, 4, 8, 20), nw_width=1.0, widest_unit=8,
                    mirror_db_n=50.0, compliance_margin=0.10, psh_weak=0.9, ps_margin=0.05,
                    m1_extra_db=0.0, cascode_w=20, flat_cascode=False),
    "sg13g2": Rules(lengths=(1, 2, 4, 8, 10, 12, 20, 30), widths=(1, 2, 4, 8, 20), nw_width=1.0, widest_unit=8,
                    mirror_db_n=30.0, compliance_margin=0.05, psh_weak=0.45, ps_margin=0.0,
                    m1_extra_db=10.0, cascode_w=4, flat_cascode=True, bench_mirror=(2.0, 20.0),
                    gain_quantum=0.15, cascode=(1.0, 10.0, 8.0, 8.0), study_vsd0=0.22,
                    fg_wiring=(line_through((15.76, 83.32e-15 / 43), (18.24, 63.32e-15 / 31)),
                               line_through((15.76, 5.00e-15 / 4), (18.24, 4.38e-15 / 3)), 22.3e-15, 6.1e-15),
                    extracted_mos="pre_layout=0"),
}


def rules_for(kit):
    if kit.name not in RULES:
        raise SizingError(f"no sizing rules for kit '{kit.name}'")
    return RULES[kit.name]

# ---------------------------------------------------------------------------
# Verification loop
# ---------------------------------------------------------------------------

ITERATIONS = 6
C1_SEARCH = 6                              # units either side of the present count

# Margin that the loop holds on each row, in the row's own unit
MARGINS = {
    "gain_db":             0.15,
    "psrr_10k_db":         10.0,
    "supply_current_ua":   0.2,
    "area_um2":            1000.0,
    "hold_pct":            0.5,
    "vsd_shift_mv_corners": 20.0,
    "vsd_shift_mv":        20.0,
    "swing_up_mv":         20.0,
    "swing_down_mv":       20.0,
    "ibias_compliance_v":  0.05,
    "fg_low_recovery_fa":  5.0,
    "open_loop_db":        OPEN_LOOP_MARGIN_DB,
    "bandwidth_hz":        2000.0,
    "vds_m2_v":            0.01,
    "vsd_ps_v":            0.02,
}

# Margins as a share of the limit, for rows whose limit spans decades
SHARE_MARGINS = {
    "corner_hz": 0.3,
}

SPEC_FIGURES = {
    "gain_db": "gain_db",
    "corner_hz": "corner_hz",
    "psrr_10k_db": "psrr_10k_db",
    "supply_current_ua": "isupply_ua",
    "area_um2": "area_um2",
}

HAND_SIZED = {"sky130": {"area_um2": 3527.6, "isupply_ua": 1.42, "run": "sign-off at 1aa497e, ff_hot"}}


class SizingError(RuntimeError):
    pass


class Unreachable(SizingError):
    """The specification asks for what the topology cannot give."""


class Unsettled(SizingError):
    """The loop ended with rows short of limit and margin."""

    def __init__(self, cause, verdicts, pending=()):
        super().__init__(cause)
        self.cause = cause
        self.verdicts = list(verdicts)
        self.pending = frozenset(pending)


# ---------------------------------------------------------------------------
# Runs and rows
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str
    corner: str
    process: str
    vdd: float
    temp: float
    bias: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    margin: float = 0.0
    source: str = ""
    bias: tuple = None
    coldest: bool = False


@dataclass(frozen=True)
class Verdict:
    row: Row
    value: float
    run: str
    slack: float

    @property
    def holds(self):
        return self.slack >= 0


def plan_runs(corners, bias_range):
    """Each locked corner at its own bias, then at both ends of the bias range."""
    runs = []
    for corner in corners:
        biases = [corner["bias_scale"]] + [b for b in bias_range if abs(b - corner["bias_scale"]) > 1e-9]
        for bias in biases:
            own = abs(bias - corner["bias_scale"]) < 1e-9
            name = corner["name"] if own else f"{corner['name']} bias {bias:g}"
            runs.append(Run(name, corner["name"], corner["process"], corner["vdd"], corner["temp"], bias))
    return runs


def pending_key(kit, row_name):
    """The signoff/pending key under which a loop row may stay unmet."""
    return f"sizing:specification:{kit.name}_{row_name}"


def _margin(name, limit=None):
    if name in SHARE_MARGINS:
        if limit is None:
            raise SizingError(f"row '{name}' needs a limit for its margin")
        return SHARE_MARGINS[name] * abs(limit)
    if name not in MARGINS:
        raise SizingError(f"row '{name}' has no margin in the sizing loop")
    return MARGINS[name]


def loop_rows(spec, locked, project):
    """Every row the loop holds: the specification's, the locked hold row, the project's and the plan's budgets."""
    rows = []
    for row in spec.rows.values():
        if row.stretch:
            continue
        if row.name not in SPEC_FIGURES:
            raise SizingError(f"{spec.path}: no figure for specification row '{row.name}'")
        limit = row.max if row.max is not None else row.min
        rows.append(Row(row.name, SPEC_FIGURES[row.name], row.min, row.max, row.unit,
                        _margin(row.name, limit), "specification"))
    for entry in locked:
        if entry.get("name") == "hold_pct":
            rows.append(Row("hold_pct", "hold_pct", entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            _margin("hold_pct"), "locked limits"))
    for entry in project:
        bench, _, figure = entry.get("figure", "").partition(".")
        if bench not in benches.DECKS:
            continue
        at = entry.get("at", {}).get("bias_scale")
        bias = tuple(at) if isinstance(at, list) else (at,) if at is not None else None
        rows.append(Row(entry["name"], figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        _margin(entry["name"]), "project", bias))
    rows += [
        Row("open_loop_db", "open_loop_db", min=OPEN_LOOP_DB, unit="dB", margin=_margin("open_loop_db"),
            source="plan budget"),
        Row("bandwidth_hz", "bandwidth_hz", min=10e3, unit="Hz", margin=_margin("bandwidth_hz"),
            source="plan budget"),
        Row("vds_m2_v", "vds_m2_v", min=M2_VDS, unit="V", margin=_margin("vds_m2_v"), source="plan budget"),
        Row("vsd_ps_v", "vsd_ps_v", min=PS_HEADROOM, unit="V", margin=_margin("vsd_ps_v"),
            source="plan budget", coldest=True),
    ]
    return rows


def judge(row, runs, results, coldest_temp=None):
    """Worst value of a row over the runs it applies to, and its slack to limit plus margin."""
    worst = None
    for run in runs:
        if row.bias is not None and not any(abs(run.bias - b) < 1e-9 for b in row.bias):
            continue
        if row.coldest and run.temp != coldest_temp:
            continue
        figures = results[run.name]
        if row.figure not in figures:
            raise SizingError(f"run {run.name} printed no {row.figure}")
        value = figures[row.figure]
        slacks = []
        if row.min is not None:
            slacks.append(value - (row.min + row.margin))
        if row.max is not None:
            slacks.append((row.max - row.margin) - value)
        slack = min(slacks)
        if worst is None or slack < worst.slack:
            worst = Verdict(row, value, run.name, slack)
    if worst is None:
        raise SizingError(f"row {row.name} applies to none of the runs")
    return worst


def _bare(verdict):
    """The same verdict against the row's limit alone, without the loop's margin."""
    row = verdict.row
    slacks = []
    if row.min is not None:
        slacks.append(verdict.value - row.min)
    if row.max is not None:
        slacks.append(row.max - verdict.value)
    return Verdict(row, verdict.value, verdict.run, min(slacks))


def judge_cell(row, value):
    slacks = []
    if row.min is not None:
        slacks.append(value - (row.min + row.margin))
    if row.max is not None:
        slacks.append((row.max - row.margin) - value)
    return Verdict(row, value, "layout", min(slacks))


# ---------------------------------------------------------------------------
# First-cut rules
# ---------------------------------------------------------------------------

def c2_for_corner(itun0, vinj, corner_max_hz):
    """Smallest C2 that puts Itun0/(2*pi*C2*Vinj) at a third of the limit."""
    return CORNER_MARGIN * itun0 / (2 * math.pi * corner_max_hz * vinj)


def c2_units_for_gain(gain_db, window_db, quantum=GAIN_QUANTUM):
    """Fewest C2 units for which one C1 unit moves the gain by at most a share of the window."""
    ratio = 10 ** (gain_db / 20)
    for units in range(1, 101):
        step = 20 * math.log10(1 + 0.5 / (units * ratio))
        if step <= quantum * window_db:
            return units
    raise SizingError(f"gain {gain_db:g} dB cannot be drawn within {window_db:g} dB with up to 100 C2 units")


def unit_side(kit, capacitance):
    """Smallest square unit of an even number of grid steps that holds the capacitance: a unit centred on
    a grid point then has its edges on the grid (a 4.555 um unit was extracted as 4.56 um)."""
    a, b = kit.mim_area_cap, 4 * kit.mim_perimeter_cap
    side = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    side = max(side, kit.mim_min_side)
    steps = math.ceil(side / kit.grid - 1e-6)
    if kit.mim_capacitance(steps * kit.grid) < capacitance * (1 - 1e-9):
        steps += 1
    steps += steps % 2
    return round(steps * kit.grid, 3)


def c1_ratio(gain_db, open_loop, fg_over_c2):
    """C1/C2 from |Av| = 1/(C2/C1 + (C1+C2+Cfg)/(C1*A))."""
    target = 10 ** (gain_db / 20)
    if open_loop <= target:
        return None
    return target * (1 + (1 + fg_over_c2) / open_loop) / (1 - target / open_loop)


def supply_current(ibias, counts):
    """Cell current from the unit counts: P0's own current and every pFET mirror of it."""
    p0 = counts["P0"]
    return ibias * (counts["P0"] + counts["Pn"] + counts["Pb"] + counts["Ps"]) / p0


def round_width(width):
    return max(1.0, math.ceil(width / WIDTH_STEP - 1e-9) * WIDTH_STEP)


def weak_density(table, fraction):
    """Highest current density at which gm/Id keeps a share of its value at 10 nA/um.

    The reference is a density rather than the peak, because the pFET models
    raise gm/Id again below about 3 nA/um, off the plateau that a device at
    these currents works on."""
    width = table.device.w
    reference = table.at_current(REFERENCE_DENSITY * width).gm_id
    kept = [p for p in (table.at_vgs(v) for v in table.vgs if v > 0)
            if p.current > REFERENCE_DENSITY * width and p.gm_id >= fraction * reference]
    if not kept:
        raise SizingError(f"{table.device.type} {width:g}/{table.device.l:g}: gm/Id never reaches "
                          f"{fraction:.0%} of its value at 10 nA/um")
    return max(p.current for p in kept) / width


def shortest_length(candidates, check):
    for length in candidates:
        if check(length):
            return length
    return None


class Tables:
    """gm/Id tables by type, size, process, temperature and Vds."""

    def __init__(self, found):
        self.found = found

    def get(self, kind, w, l, process, temp, vds):
        key = (gmid.Device(kind, float(w), float(l)), gmid.Condition(process, float(temp), float(vds)))
        if key not in self.found:
            raise SizingError(f"no gm/Id table for {kind} {w:g}/{l:g} at {process} {temp:g} C, Vds {vds:g} V")
        return self.found[key]

    def point(self, kind, w, l, process, temp, vds, current, drawn_w=None):
        """A device of drawn width drawn_w read from the table of width w at the same density."""
        table = self.get(kind, w, l, process, temp, vds)
        scale = w / (drawn_w or w)
        try:
            return table.at_current(current * scale)
        except gmid.GmidError as error:
            raise SizingError(f"{kind} {drawn_w or w:g}/{l:g} at {current:.3g} A: {error}") from error


@dataclass
class Choice:
    step: str
    choice: str
    reason: str


@dataclass
class FirstCut:
    design: dict
    choices: list = field(default_factory=list)


def precheck(spec):
    """What the specification asks that no size can give."""
    bias_high = spec.bias_range()[1]
    counts = {"P0": 1, "Pn": 1, "Pb": 1, "Ps": PS_COUNT}
    total = supply_current(spec.ibias * bias_high, counts)
    limit = spec.row("supply_current_ua").max
    if spec.ibias * bias_high * 1e6 > limit:
        raise Unreachable(f"supply_current_ua: the limit of {limit:g} uA is below the bias current itself "
                          f"({spec.ibias * bias_high * 1e6:.3g} uA at Ibias +{(bias_high - 1) * 100:.0f} %)")
    if total * 1e6 > limit:
        raise Unreachable(f"supply_current_ua: {total * 1e6:.3g} uA at Ibias +{(bias_high - 1) * 100:.0f} % from the "
                          f"bias branches alone exceeds the {limit:g} uA limit")


def first_cut(spec, kit, corners, tables):
    rules = rules_for(kit)
    lengths, widths, nw_width = rules.lengths, rules.widths, rules.nw_width
    choices = []
    window = spec.gain_window()
    gain = (window[0] + window[1]) / 2
    width = window[1] - window[0]
    bias_low, bias_high = spec.bias_range()
    ibias = spec.ibias
    vdd_low = min(c["vdd"] for c in corners)
    hot = [c for c in corners if c["temp"] == max(x["temp"] for x in corners)]
    cold = [c for c in corners if c["temp"] == min(x["temp"] for x in corners)]
    typical = next((c for c in corners if c["process"] == "tt"), corners[0])
    model_values = spec.model

    # currents: every mirror at one unit, so M1 carries Ibias
    current = ibias
    counts = {"P0": 1, "Pn": 1, "Pb": 1, "Ps": PS_COUNT, "N0": 1, "M2": 1}
    total = supply_current(ibias * bias_high, counts)
    choices.append(Choice("Mirrors", f"P0, Pn, Pb one unit each, Ps {PS_COUNT}, N0 and M2 one unit each",
                          f"the floor plan draws one P0, Pn, Pb, N0 and M2, so every ratio is 1 and M1 carries Ibias; "
                          f"the shunt carries {PS_COUNT - 1} times M1's current; "
                          f"supply {total * 1e6:.3g} uA at Ibias +{(bias_high - 1) * 100:.0f} % by count"))

    # M1: length for the open-loop gain at hot, width for weak inversion
    asked = OPEN_LOOP_DB + OPEN_LOOP_MARGIN_DB + rules.m1_extra_db
    need = 10 ** (asked / 20)

    def m1_gain(length):
        return min(tables.point("pfet", 8, length, c["process"], c["temp"], 0.4, current * b, 8).gm_gds
                   for c in hot for b in (bias_low, bias_high))

    m1_l = shortest_length(lengths, lambda length: m1_gain(length) >= need)
    if m1_l is None:
        raise SizingError(f"open_loop_db: no tabulated M1 length reaches {asked:g} dB at "
                          f"{hot[0]['temp']:g} C (best {20 * math.log10(m1_gain(lengths[-1])):.1f} dB)")
    density = weak_density(tables.get("pfet", 8, m1_l, typical["process"], typical["temp"], 0.4), M1_WEAK)
    m1_w = round_width(current * bias_high / density)
    choices.append(Choice("M1", f"{m1_w:g}/{m1_l:g}",
                          f"shortest length with gm/gds of {20 * math.log10(m1_gain(m1_l)):.1f} dB at "
                          f"{hot[0]['temp']:g} C (at least {asked:g} dB); width keeps "
                          f"gm/Id at {M1_WEAK:.0%} of its value at 10 nA/um at Ibias +{(bias_high - 1) * 100:.0f} %"))

    # mirror units: length for output resistance, pFET width for the bias compliance
    def intrinsic(kind, w, length, amps):
        """Lowest gm/gds at hot; zero where the current lies below the table, under the device's leakage."""
        try:
            return min(tables.point(kind, w, length, c["process"], c["temp"], 0.4, amps, w).gm_gds for c in hot)
        except SizingError:
            return 0.0

    unit_l = shortest_length(lengths, lambda length: intrinsic("pfet", 2, length, ibias * bias_high)
                             >= 10 ** (MIRROR_DB / 20) and intrinsic("nfet", 2, length, ibias * bias_high)
                             >= 10 ** (rules.mirror_db_n / 20))
    if unit_l is None:
        raise SizingError(f"psrr_10k_db: no tabulated mirror length reaches {MIRROR_DB:g} dB (pFET) and "
                          f"{rules.mirror_db_n:g} dB (nFET) of intrinsic gain at hot")
    compliance = limits_compliance = None
    unit_w = None
    for w in (w for w in widths if w <= rules.widest_unit):
        vsg = max(tables.point("pfet", w, unit_l, c["process"], c["temp"], 0.4, ibias * bias_high, w).vgs
                  for c in cold)
        compliance = vdd_low - vsg
        if compliance >= 0.2 + rules.compliance_margin:
            unit_w = float(w)
            limits_compliance = compliance
            break
    widest = f"narrowest width that leaves {limits_compliance:.3f} V" if unit_w else ""
    if unit_w is None and compliance >= 0.2:
        unit_w, limits_compliance = float(w), compliance
        widest = (f"widest width, which leaves {compliance:.3f} V, within the first cut's "
                  f"{rules.compliance_margin:g} V margin of the 0.2 V row")
    if unit_w is None:
        raise SizingError(f"ibias_compliance_v: no tabulated mirror width leaves 0.2 V at the ibias pin "
                          f"(best {compliance:.3f} V)")
    choices.append(Choice("pFET mirror unit", f"{unit_w:g}/{unit_l:g}",
                          f"shortest length with {MIRROR_DB:g} dB of intrinsic gain at hot for the rail's output "
                          f"resistance; {widest} at the ibias pin at the cold corners and {vdd_low:g} V"))

    density = weak_density(tables.get("nfet", 2, unit_l, typical["process"], typical["temp"], 0.4), M2_WEAK)
    n_unit_w = round_width(current * bias_high / density)
    choices.append(Choice("nFET mirror unit (N0, M2)", f"{n_unit_w:g}/{unit_l:g}",
                          f"gm/Id at {M2_WEAK:.0%} of its value at 10 nA/um at Ibias +{(bias_high - 1) * 100:.0f} %, so that M2 "
                          f"saturates within about 4 UT"))

    # cascode
    m2c_l = shortest_length(lengths, lambda length: intrinsic("nfet", rules.cascode_w, length, current * bias_high)
                            >= 10 ** (CASCODE_DB / 20))
    if m2c_l is None:
        raise SizingError(f"open_loop_db: no tabulated cascode length reaches {CASCODE_DB:g} dB at hot")
    density = weak_density(tables.get("nfet", rules.cascode_w, m2c_l, typical["process"], typical["temp"], 0.4),
                           M2C_WEAK)
    weak_w = round_width(current * bias_high / density)

    # cascode gate: Nw long enough for M2's drain-source budget at every
    # corner; M2c is widened when no tabulated Nw is long enough
    def mid(length, width, c, b):
        ncg = tables.point("nfet", 1, length, c["process"], c["temp"], 0.4, ibias * b, nw_width).vgs
        try:
            m2c = tables.point("nfet", rules.cascode_w, m2c_l, c["process"], c["temp"], 0.4, current * b, width).vgs
        except SizingError:
            # below the table's leakage at zero Vgs: taking 0 V understates mid
            m2c = 0.0
        return ncg - m2c, ncg

    def worst_mid(length, width):
        return min(mid(length, width, c, b)[0] for c in corners for b in (bias_low, bias_high))

    def tabulated(width):
        try:
            for c in corners:
                for b in (bias_low, bias_high):
                    tables.point("nfet", rules.cascode_w, m2c_l, c["process"], c["temp"], 0.4, current * b, width)
        except SizingError:
            return False
        return True

    def highest_mid(length, width):
        return max(mid(length, width, c, b)[0] for c in corners for b in (bias_low, bias_high))

    need_mid = M2_VDS + M2_VDS_MARGIN + BODY_ALLOWANCE
    nw_l = None
    if rules.cascode:
        nw_width, nw_l, m2c_w, m2c_l = (float(value) for value in rules.cascode)
        if not tabulated(m2c_w) or nw_l not in lengths or m2c_l not in lengths:
            raise SizingError(f"vds_m2_v: the study's cascode Nw {nw_width:g}/{nw_l:g} and M2c {m2c_w:g}/{m2c_l:g} "
                              f"lie outside the tables")
        best = ""
        widened = (f"taken with Nw from rail attempt 1 (studies/rail), whose schematic runs keep out off the cascode "
                   f"floor at the hot corners with Ibias -{(1 - bias_low) * 100:.0f} %; the tables give M2 "
                   f"{worst_mid(nw_l, m2c_w) - BODY_ALLOWANCE:.3f} V at worst, less than the runs")
    elif rules.flat_cascode:
        found = []
        for m2c_w in sorted({round_width(weak_w * 1.5 ** step) for step in range(-M2C_STEPS, M2C_STEPS)}):
            for length in (l for l in lengths if l >= 2):
                if not tabulated(m2c_w):
                    continue
                if worst_mid(length, m2c_w) >= need_mid:
                    found.append((round(highest_mid(length, m2c_w), 3), m2c_w * m2c_l + nw_width * length,
                                  m2c_w, length))
        if found:
            _, _, m2c_w, nw_l = min(found)
        best = f"{max((worst_mid(l, weak_w) for l in lengths if l >= 2)):.3f} V"
        widened = (f"then M2c's width and Nw's length are chosen together for the lowest highest mid "
                   f"({highest_mid(nw_l, m2c_w):.3f} V) that leaves M2 its drain-source voltage at every corner"
                   if nw_l else "")
    else:
        for step in range(M2C_STEPS):
            m2c_w = round_width(weak_w * 1.5 ** step)
            nw_l = shortest_length([l for l in lengths if l >= 2], lambda length: worst_mid(length, m2c_w) >= need_mid)
            if nw_l is not None:
                break
        best = f"{worst_mid(lengths[-1], m2c_w):.3f} V with M2c up to {m2c_w:g} um"
        widened = "widened by steps of 1.5 until a tabulated Nw gives M2 its drain-source voltage"
    if nw_l is None:
        raise SizingError(f"vds_m2_v: no tabulated Nw length leaves M2 {need_mid:g} V (best {best})")
    if rules.cascode:
        choices.append(Choice("M2c", f"{m2c_w:g}/{m2c_l:g}", widened[0].upper() + widened[1:]))
    else:
        choices.append(Choice("M2c", f"{m2c_w:g}/{m2c_l:g}",
                              f"shortest length with {CASCODE_DB:g} dB of intrinsic gain at hot; width keeps gm/Id at "
                              f"{M2C_WEAK:.0%} of its value at 10 nA/um ({weak_w:g} um), {widened}"))

    def mid_at(length, c, b):
        return mid(length, m2c_w, c, b)

    cold_ncg = mid_at(nw_l, cold[0], bias_low)[1]
    hot_ncg = mid_at(nw_l, hot[0], bias_high)[1]
    if rules.cascode:
        choices.append(Choice("Nw", f"{nw_width:g}/{nw_l:g}",
                              f"rail attempt 1 (studies/rail): the cascode gate lowered for the output's range at "
                              f"hot (ncg {cold_ncg:.3f} V cold, {hot_ncg:.3f} V hot by the tables); the loop holds "
                              f"M2's drain-source voltage on the schematic runs"))
    else:
        choices.append(Choice("Nw", f"{nw_width:g}/{nw_l:g}",
                              f"shortest length that leaves M2 at least {need_mid:g} V by the tables (source on the bulk, so "
                              f"{BODY_ALLOWANCE:g} V is added for M2c's body effect) at every corner and "
                              f"both bias ends (worst {worst_mid(nw_l, m2c_w):.3f} V), which keeps the cascode gate lowest at hot "
                              f"(ncg {cold_ncg:.3f} V cold, {hot_ncg:.3f} V hot)"))

    # rail: Psh for the highest vloc at hot that leaves Ps its headroom cold
    shunt = (PS_COUNT - 1) * current

    def vloc(w, length, c, b):
        return tables.point("pfet", w, length, c["process"], c["temp"], 0.4, shunt * b, w).vgs

    def shunt_weak(w, length):
        table = tables.get("pfet", w, length, typical["process"], typical["temp"], 0.4)
        plateau = table.at_current(REFERENCE_DENSITY * w).gm_id
        return tables.point("pfet", w, length, typical["process"], typical["temp"], 0.4, shunt, w).gm_id / plateau

    best = None
    for w in (w for w in widths if w <= rules.widest_unit):
        for length in (l for l in lengths if l <= 8):
            if shunt_weak(w, length) < rules.psh_weak:
                continue
            headroom = min(c["vdd"] - vloc(w, length, c, bias_high) for c in cold)
            if headroom < PS_HEADROOM + rules.ps_margin:
                continue
            low = min(vloc(w, length, c, bias_low) for c in hot)
            key = (-round(low, 3), w * length)
            if best is None or key < best[0]:
                best = (key, float(w), float(length), headroom, low)
    if best is None:
        raise SizingError(f"vsd_ps_v: no tabulated shunt leaves Ps {PS_HEADROOM + rules.ps_margin:g} V at the cold "
                          f"corners")
    _, psh_w, psh_l, headroom, hot_vloc = best
    choices.append(Choice("Psh", f"{psh_w:g}/{psh_l:g}",
                          f"highest vloc at hot ({hot_vloc:.3f} V at Ibias -{(1 - bias_low) * 100:.0f} %) among the "
                          f"shunts that keep gm/Id at {rules.psh_weak:.0%} of its value at 10 nA/um and leave Ps "
                          f"{headroom:.3f} V at the cold corners with Ibias "
                          f"+{(bias_high - 1) * 100:.0f} %"))

    # capacitors
    c2_min = c2_for_corner(model_values["itun0"], model_values["vinj"], spec.row("corner_hz").max)
    c2_units = c2_units_for_gain(gain, width, rules.gain_quantum)
    side = unit_side(kit, c2_min / c2_units)
    unit = kit.mim_capacitance(side)
    choices.append(Choice("C2", f"{c2_units} units of {side:g} x {side:g} um ({c2_units * unit * 1e15:.1f} fF)",
                          f"Itun0/(2*pi*C2*Vinj) at a third of {spec.row('corner_hz').max:g} Hz needs "
                          f"{c2_min * 1e15:.1f} fF; {c2_units} units keep one C1 unit within "
                          f"{rules.gain_quantum * 100:g}% of the gain window"))

    typical_m1 = tables.point("pfet", 8, m1_l, typical["process"], typical["temp"], 0.4, current, m1_w)
    open_loop = typical_m1.gm_gds
    fg = kit.gate_cap * m1_w * m1_l
    ratio = c1_ratio(gain, open_loop, fg / (c2_units * unit))
    if ratio is None or (1 + ratio + fg / (c2_units * unit)) / open_loop > CORRECTION_LIMIT:
        raise SizingError(f"gain_db: {gain:g} dB needs more open-loop gain than M1's "
                          f"{20 * math.log10(open_loop):.1f} dB at tt can give")
    c1_units = max(1, round(ratio * c2_units))
    choices.append(Choice("C1", f"{c1_units} units",
                          f"C1/C2 = {ratio:.3f} for {gain:g} dB with M1's {20 * math.log10(open_loop):.1f} dB of "
                          f"open-loop gain at tt and Cfg taken as its gate oxide ({fg * 1e15:.0f} fF)"))

    # model parameters from the tables
    vloc_typical = vloc(psh_w, psh_l, typical, 1.0)
    vfg0 = round(vloc_typical - typical_m1.vgs, 4)
    n = round(1 / (model.thermal_voltage(typical["temp"]) * typical_m1.gm_id), 2)
    floor = mid_at(nw_l, typical, 1.0)[0] + M1_SATURATION
    top = vloc_typical - M1_SATURATION
    vsd0 = round(round((vloc_typical - (floor + top) / 2) / 0.005) * 0.005, 3)
    if rules.study_vsd0 is None:
        choices.append(Choice("Model", f"Vfg0 {vfg0:g} V, Vsd0 {vsd0:g} V, n {n:g}",
                              "first estimates from the tables at tt (vloc less M1's Vsg; the output centred between "
                              "the cascode floor and M1's saturation; n = 1/(UT*gm/Id)); the loop takes Vfg0 and "
                              "Vsd0 from its runs"))
    else:
        choices.append(Choice("Model", f"Vfg0 {vfg0:g} V, Vsd0 {rules.study_vsd0:g} V, n {n:g}",
                              f"Vfg0 and n are first estimates from the tables at tt (vloc less M1's Vsg; n = "
                              f"1/(UT*gm/Id)); Vsd0 is rail attempt 1's, because the tables' centring at tt "
                              f"({vsd0:g} V) puts out on the cascode floor at the hot corners, where the runs give no "
                              f"swing to centre from; the loop takes Vfg0 and Vsd0 from its runs"))
        vsd0 = rules.study_vsd0

    def mos(kind, w, l, count=1):
        return {"type": kind, "w": float(w), "l": float(l), "count": count}

    design = {
        "kit": kit.name,
        "cell": spec.cell,
        "device": {
            "P0": mos("pfet", unit_w, unit_l),
            "Pn": mos("pfet", unit_w, unit_l),
            "Pb": mos("pfet", unit_w, unit_l),
            "Ps": mos("pfet", unit_w, unit_l, PS_COUNT),
            "Psh": mos("pfet", psh_w, psh_l),
            "M1": mos("pfet", m1_w, m1_l),
            "N0": mos("nfet", n_unit_w, unit_l),
            "M2": mos("nfet", n_unit_w, unit_l),
            "Nw": mos("nfet", nw_width, nw_l),
            "M2c": mos("nfet", m2c_w, m2c_l),
        },
        "capacitor": {
            "unit_w": side, "unit_l": side, "c1_units": c1_units, "c2_units": c2_units,
            "bypass_w": BYPASS_SIDE, "bypass_l": BYPASS_SIDE,
        },
        "model": {
            "vx": model_values["vx"], "vinj": model_values["vinj"], "alpha": model_values["alpha"],
            "itun0": model_values["itun0"], "iinj0": model_values["iinj0"],
            "vfg0": vfg0, "vsd0": vsd0, "n": n,
        },
        "bench": dict({"ibias": ibias, "cload": spec.cload}, **BENCH,
                      mirror_w=rules.bench_mirror[0], mirror_l=rules.bench_mirror[1]),
    }
    return FirstCut(design, choices)


# ---------------------------------------------------------------------------
# Schematic runs
# ---------------------------------------------------------------------------

def wiring_lines(design, rules):
    """Capacitors for fg's couplings in the extracted floor plan, for the schematic runs of the loop."""
    if not rules.fg_wiring:
        return ()
    per_c1, per_c2, dummies, vloc = rules.fg_wiring
    capacitor = design["capacitor"]
    perimeter = 2 * (capacitor["unit_w"] + capacitor["unit_l"])
    values = (("Cwire_in", "in", (per_c1[0] + per_c1[1] * perimeter) * capacitor["c1_units"]),
              ("Cwire_out", "out", (per_c2[0] + per_c2[1] * perimeter) * capacitor["c2_units"]),
              ("Cwire_vss", "0", dummies), ("Cwire_vloc", "xdut.vloc", vloc))
    return ("* fg's couplings in the extracted floor plan (sizing rules of the kit)",) + tuple(
        f"{name} fg {node} {value:.4g}" for name, node, value in values)


def as_extracted(netlist, kit, rules):
    """The cell netlist with the instance parameter that extraction gives every transistor."""
    if not rules.extracted_mos:
        return netlist
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if line.startswith("X") and len(words) > 5 and words[5] in (kit.pfet, kit.nfet):
            line += " " + rules.extracted_mos
        lines.append(line)
    return "\n".join(lines) + "\n"


def _simulate(task):
    root, design, kit_name, folder, run, window = task
    kit = get_kit(kit_name)
    rules = rules_for(kit)
    started = time.monotonic()
    netlist = Path(folder) / "autozero_amp.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(as_extracted(benches.cell_netlist(root, design, kit, "designs"), kit, rules))
    try:
        figures = benches.simulate(root, design, kit, folder, corner=run.process, temp=run.temp, vdd=run.vdd,
                                   bias_scale=run.bias, gain_window=window, netlist=netlist,
                                   extra_lines=wiring_lines(design, rules))
    except ngspice.SimulationError as error:
        return run.name, {"error": str(error)}, time.monotonic() - started
    return run.name, figures, time.monotonic() - started


def simulate(root, design, kit, runs, folder, window, jobs, log):
    tasks = [(str(root), design, kit.name, str(Path(folder) / run.name.replace(" ", "_")), run, window)
             for run in runs]
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        for name, figures, seconds in pool.map(_simulate, tasks):
            results[name] = figures
            if "error" in figures:
                log(f"  {name}: failed: {figures['error']}")
            else:
                log(f"  {name}: gain {figures.get('gain_db', math.nan):.3f} dB, swing "
                    f"{figures.get('swing_up_mv', math.nan):.1f}/{figures.get('swing_down_mv', math.nan):.1f} mV, "
                    f"M2 {figures.get('vds_m2_v', math.nan):.3f} V ({seconds:.1f} s)")
    return results


# ---------------------------------------------------------------------------
# Loop adjustments
# ---------------------------------------------------------------------------

def predicted_gain(gain_db, open_loop_db, units, new_units):
    """Gain after a change of C1 units, holding C2eff = C1/|Av| and the open-loop gain."""
    gain = 10 ** (gain_db / 20)
    open_loop = 10 ** (open_loop_db / 20)
    return 20 * math.log10(new_units / (units / gain + (new_units - units) / open_loop))


def best_c1_units(units, runs, results, window, margin, refused=()):
    """Most C1 units whose predicted gain stays inside the window less its margin at every run.

    The gain can only fall at the ends of the swing, where the open-loop gain
    drops, so the highest count that fits leaves the most room below. A count
    that a run has already put outside the window is not tried again."""
    low, high = window[0] + margin, window[1] - margin

    def predicted(candidate):
        return [predicted_gain(results[r.name]["gain_db"], results[r.name]["open_loop_db"], units, candidate)
                for r in runs]

    fitting = [candidate for candidate in range(max(1, units - C1_SEARCH), units + C1_SEARCH + 1)
               if candidate not in refused and all(low <= g <= high for g in predicted(candidate))]
    if fitting:
        return max(fitting)
    return max(range(max(1, units - C1_SEARCH), units + C1_SEARCH + 1),
               key=lambda candidate: (min(min(g - low, high - g) for g in predicted(candidate)), -candidate))


def centring_shift(runs, results):
    """Change of Vsd0 that evens the narrowest upward and downward swings over every run."""
    up = min(results[r.name]["swing_up_mv"] for r in runs)
    down = min(results[r.name]["swing_down_mv"] for r in runs)
    return (down - up) / 2e3


def next_length(length, lengths):
    larger = [l for l in lengths if l > length]
    return float(larger[0]) if larger else None


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass
class Result:
    design: dict
    choices: list
    runs: list
    results: dict
    verdicts: list
    iterations: int
    history: list
    open_runs: list = field(default_factory=list)
    unmet: list = field(default_factory=list)
    vfg0_run: int = None    # iteration whose run at tt gave Vfg0 (0: the first cut); None for the last one


def table_requests(corners, rules):
    devices = [gmid.Device(kind, float(w), float(l)) for kind in ("pfet", "nfet")
               for w in rules.widths for l in rules.lengths]
    seen = []
    for corner in corners:
        for vds in TABLE_VDS:
            condition = gmid.Condition(corner["process"], float(corner["temp"]), vds)
            if condition not in seen:
                seen.append(condition)
    return devices, seen


def size(root, spec, kit, jobs=None, log=None, work=None):
    root = Path(root)
    log = log or (lambda line: print(line, file=sys.stderr))
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    started = time.monotonic()
    work = Path(work) if work else root / "build" / "sizing" / kit.name

    corners = limits.corners(root, kit)
    precheck(spec)
    for corner in corners:
        low, high = spec.vdd_range(kit.name)
        if not low - 1e-9 <= corner["vdd"] <= high + 1e-9:
            raise SizingError(f"corner {corner['name']} at {corner['vdd']:g} V lies outside the specification's "
                              f"supply {low:g} to {high:g} V")
    rows = loop_rows(spec, limits.locked_rows(root, kit), limits.project_rows(root, kit))
    rules = rules_for(kit)
    pending = set(limits.pending_keys(root))
    every_run = plan_runs(corners, spec.bias_range())
    unknown = [name for name in rules.open_runs if name not in {r.name for r in every_run}]
    if unknown:
        raise SizingError(f"open runs {', '.join(unknown)} are not runs of the loop")
    runs = [r for r in every_run if r.name not in rules.open_runs]
    window = spec.gain_window()

    log(f"size: gm/Id tables for {kit.name}")
    devices, conditions = table_requests(corners, rules)
    try:
        tables = Tables(gmid.tables(root, kit, devices, conditions))
    except gmid.GmidError as error:
        raise SizingError(f"gm/Id tables: {error}") from error

    log("size: first cut")
    try:
        cut = first_cut(spec, kit, corners, tables)
    except Unreachable:
        raise
    except SizingError as error:
        raise Unreachable(str(error)) from error
    for choice in cut.choices:
        log(f"  {choice.step}: {choice.choice}")
    design = cut.design
    choices = list(cut.choices)
    drawable(design, choices, log, rules)
    history = []
    coldest = min(c["temp"] for c in corners)
    refused = set()

    tried = []

    def closest(cause, failing, listed):
        tier, entry = closest_iteration(tried, cause, failing, listed, kit, pending)
        snapshot, results, verdicts, short, _, iteration = entry
        names = ", ".join(v.row.name for v in short)
        held = ("with the loop's margin" if tier == 0 else
                "at their limits but not all with the loop's margin")
        choices.append(Choice("Loop", f"iteration {iteration} of {len(tried)}",
                              f"{cause}; this iteration holds the specification's rows at every held run {held}, "
                              f"and comes closest on the rest, leaving {names} short, which signoff/pending lists"))
        log(f"size: iteration {iteration} kept, the closest of {len(tried)}")
        typical = next(r for r in runs if r.process == "tt" and r.name == r.corner)
        source = iteration if abs(results[typical.name]["vfg_v"] - snapshot["model"]["vfg0"]) < 1e-4 else iteration - 1
        return Result(snapshot, choices, runs, results, verdicts, iteration, history,
                      [r for r in every_run if r.name in rules.open_runs], short, vfg0_run=source)

    for iteration in range(1, ITERATIONS + 1):
        simulated = copy.deepcopy(design)
        area = layout.area_um2(layout.plan(design))
        log(f"size: iteration {iteration}: {len(runs)} schematic runs, area {area:.1f} um2")
        results = simulate(root, design, kit, every_run, work / f"iteration{iteration}", window, jobs, log)
        failed = [r.name for r in runs if "error" in results[r.name]]
        if failed:
            raise SizingError(f"run {failed[0]} failed in iteration {iteration}: {results[failed[0]]['error']}")

        verdicts = []
        for row in rows:
            if row.figure == "area_um2":
                verdicts.append(judge_cell(row, area))
            else:
                verdicts.append(judge(row, runs, results, coldest))
        failing = [v for v in verdicts if not v.holds]
        tried.append((simulated, results, verdicts, failing, area, iteration))

        # parameters read from the runs
        changes = []
        typical = next(r for r in runs if r.process == "tt" and r.name == r.corner)
        vfg0 = round(results[typical.name]["vfg_v"], 4)
        if abs(vfg0 - design["model"]["vfg0"]) >= 1e-4:
            changes.append(f"Vfg0 {design['model']['vfg0']:g} -> {vfg0:g} V (V(fg) at tt)")
            design["model"]["vfg0"] = vfg0
        units = design["capacitor"]["c1_units"]
        if any(not window[0] + MARGINS["gain_db"] <= results[r.name]["gain_db"] <= window[1] - MARGINS["gain_db"]
               for r in runs):
            refused.add(units)
        best = best_c1_units(units, runs, results, window, MARGINS["gain_db"], refused)
        if best != units:
            changes.append(f"C1 {units} -> {best} units (gain window)")
            design["capacitor"]["c1_units"] = best
        shift = centring_shift(runs, results)
        if abs(shift) >= 0.005:
            vsd0 = round(round((design["model"]["vsd0"] + shift) / 0.005) * 0.005, 3)
            changes.append(f"Vsd0 {design['model']['vsd0']:g} -> {vsd0:g} V (narrowest swings evened)")
            design["model"]["vsd0"] = vsd0

        # one size change for the first failing row that has a remedy; a row
        # listed as pending is reported, not remedied
        if not changes:
            for verdict in failing:
                if pending_key(kit, verdict.row.name) in pending:
                    continue
                remedy = _remedy(design, verdict, rules)
                if remedy:
                    changes.append(remedy)
                    break

        history.append((iteration, [v for v in failing], changes))
        for verdict in failing:
            log(f"  row {verdict.row.name}: {verdict.value:.4g} {verdict.row.unit} at {verdict.run} "
                f"(short of limit and margin by {-verdict.slack:.3g})")
        for change in changes:
            log(f"  change: {change}")
        listed = [v.row.name for v in failing if pending_key(kit, v.row.name) in pending]
        if not changes:
            if len(listed) < len(failing):
                return closest(f"no remedy left after iteration {iteration}", failing, listed)
            log(f"size: done in {time.monotonic() - started:.0f} s after {iteration} iterations")
            where = "every held run" if rules.open_runs else "every run"
            if failing:
                names = ", ".join(v.row.name for v in failing)
                choices.append(Choice("Loop", f"{iteration} iterations",
                                      f"every row holds with its margin at {where} but {names}, which "
                                      f"signoff/pending lists"))
            else:
                choices.append(Choice("Loop", f"{iteration} iterations",
                                      f"every row holds with its margin at {where}"))
            return Result(design, choices, runs, results, verdicts, iteration, history,
                          [r for r in every_run if r.name in rules.open_runs], failing)

    cause = f"no settled design after {ITERATIONS} iterations, the last change not simulated"
    if not failing:
        raise SizingError(cause)
    return closest(cause, failing, listed)


def closest_iteration(tried, cause, failing, listed, kit, pending):
    """The simulated iteration that holds the specification's rows at every held run and comes closest on the
    rest: first among those that hold them with the loop's margin, then among those that hold the limits alone;
    then the fewest short rows, the least shortfall in margins and the earliest iteration. Each entry of tried is
    (design, results, verdicts, short verdicts, area, iteration). Returns (tier, entry); raises Unsettled when no
    iteration holds the limits, or when the closest leaves a row short that signoff/pending does not list."""
    ranked = []
    for entry in tried:
        _, _, verdicts, short, _, iteration = entry
        for verdict in verdicts:
            if not (isinstance(verdict.value, (int, float)) and math.isfinite(verdict.value)
                    and math.isfinite(verdict.slack)):
                raise SizingError(f"row {verdict.row.name} has no figure at {verdict.run} in iteration "
                                  f"{iteration} ({verdict.value!r})")
        own = [v for v in verdicts if v.row.source == "specification"]
        if not own or not all(_bare(v).holds for v in own):
            continue
        tier = 0 if all(v.holds for v in own) else 1
        shortfall = sum(-v.slack / (v.row.margin or 1.0) for v in short)
        ranked.append(((tier, len(short), shortfall, iteration), entry))
    if not ranked:
        raise Unsettled(f"{cause}; no iteration holds the specification's limits at every held run", failing, listed)
    key, entry = min(ranked, key=lambda item: item[0])
    short, iteration = entry[3], entry[5]
    unlisted = [v.row.name for v in short if pending_key(kit, v.row.name) not in pending]
    if unlisted:
        raise Unsettled(f"{cause}; iteration {iteration} comes closest but leaves {', '.join(unlisted)} short, "
                        f"which signoff/pending does not list",
                        short, [v.row.name for v in short if v.row.name not in unlisted])
    return key[0], entry


def drawable(design, choices, log, rules):
    """Lengthen M1 until the floor plan can draw it under the fg spine."""
    m1 = design["device"]["M1"]
    first = m1["l"]
    for _ in range(len(rules.lengths)):
        try:
            layout.plan(design)
        except layout.LayoutError as error:
            length = next_length(m1["l"], rules.lengths)
            if length is None:
                raise Unreachable(f"the floor plan cannot draw the design: {error}") from error
            log(f"  floor plan: {error}; M1 length {m1['l']:g} -> {length:g} um")
            m1["l"] = length
            continue
        if m1["l"] != first:
            choices.append(Choice("Floor plan", f"M1 {m1['w']:g}/{m1['l']:g}",
                                  f"the floor plan cannot draw M1 at {first:g} um under the fg spine "
                                  f"(its drain line meets the fg line)"))
        return
    raise Unreachable("the floor plan cannot draw the design at any tabulated M1 length")


def _limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g} {row.unit}"
    if row.min is not None:
        return f"at least {row.min:g} {row.unit}"
    return f"at most {row.max:g} {row.unit}"


def _figure(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def failure_lines(cause, verdicts, design_file, hand_written, pending=()):
    """Closing lines of a sizing that did not settle, one for each short row at its worst run."""
    if not verdicts:
        raise SizingError(f"{cause}, with no row short of limit and margin to report")
    worst = {}
    for verdict in verdicts:
        if not (math.isfinite(verdict.value) and math.isfinite(verdict.slack)):
            raise SizingError(f"row {verdict.row.name} has no figure at {verdict.run} ({verdict.value!r})")
        found = worst.get(verdict.row.name)
        if found is None or verdict.slack < found.slack:
            worst[verdict.row.name] = verdict

    rows = []
    for verdict in worst.values():
        row = verdict.row
        where = "in the floor plan" if verdict.run == "layout" else f"at {verdict.run}"
        listed = " (signoff/pending)" if row.name in pending else ""
        rows.append((row.name, f"{_limit_text(row)}, margin {row.margin:g}",
                     f"worst {_figure(verdict.value)} {row.unit} {where}{listed}"))
    name_width = max(len(name) for name, _, _ in rows)
    limit_width = max(len(limit) for _, limit, _ in rows)

    lines = [f"sizing failed: {cause}; {len(rows)} rows short of limit and margin:"]
    lines += [f"  {name:<{name_width}}  {limit:<{limit_width}}  {figure}" for name, limit, figure in rows]
    committed = f"{design_file}, which is written by hand" if hand_written else design_file
    lines.append(f"no design file written; make build builds the cell from the committed {committed}, and "
                 f"signoff/pending lists the sizing misses known so far")
    return lines


def _remedy(design, verdict, rules):
    device = design["device"]
    widest = rules.widest_unit
    name = verdict.row.name
    if name == "vds_m2_v" and not rules.cascode:
        length = next_length(device["Nw"]["l"], rules.lengths)
        if length:
            old = device["Nw"]["l"]
            device["Nw"]["l"] = length
            return f"Nw length {old:g} -> {length:g} um (M2 {verdict.value:.3f} V at {verdict.run})"
    if name == "vsd_ps_v":
        if device["Psh"]["w"] < widest:
            old = device["Psh"]["w"]
            device["Psh"]["w"] = old * 2
            return f"Psh width {old:g} -> {old * 2:g} um (Ps {verdict.value:.3f} V at {verdict.run})"
    if name == "ibias_compliance_v":
        old = device["P0"]["w"]
        if old < widest:
            for key in ("P0", "Pn", "Pb", "Ps"):
                device[key]["w"] = old * 2
            return f"pFET mirror unit width {old:g} -> {old * 2:g} um (ibias pin {verdict.value:.3f} V at {verdict.run})"
    if name == "open_loop_db":
        length = next_length(device["M1"]["l"], rules.lengths)
        if length:
            old = device["M1"]["l"]
            device["M1"]["l"] = length
            return f"M1 length {old:g} -> {length:g} um ({name} {verdict.value:.4g} at {verdict.run})"
    if name == "psrr_10k_db" and device["Psh"]["w"] < widest:
        old = device["Psh"]["w"]
        device["Psh"]["w"] = old * 2
        return f"Psh width {old:g} -> {old * 2:g} um, more gm on the rail (PSRR {verdict.value:.1f} dB at {verdict.run})"
    if name == "psrr_10k_db":
        length = next_length(device["P0"]["l"], rules.lengths)
        if length:
            old = device["P0"]["l"]
            for key in ("P0", "Pn", "Pb", "Ps"):
                device[key]["l"] = length
            return f"pFET mirror unit length {old:g} -> {length:g} um (PSRR {verdict.value:.1f} dB at {verdict.run})"
    if name == "corner_hz":
        capacitor = design["capacitor"]
        old = capacitor["c2_units"]
        capacitor["c1_units"] = round(capacitor["c1_units"] * (old + 1) / old)
        capacitor["c2_units"] = old + 1
        return f"C2 {old} -> {old + 1} units, C1 scaled (corner {verdict.value:.3g} Hz at {verdict.run})"
    return None


# ---------------------------------------------------------------------------
# Design file and sizing report
# ---------------------------------------------------------------------------

RULE = "# " + "-" * 75


def _number(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def design_text(result, spec_source, report_name, file_name=None):
    design = result.design
    typical = next(r for r in result.runs if r.process == "tt" and r.name == r.corner)
    vfg0_run = result.iterations if result.vfg0_run is None else result.vfg0_run
    vfg0_source = (f"V(fg) at equilibrium in the sizing run at {typical.name} (schematic ac bench, iteration "
                   f"{vfg0_run})" if vfg0_run else
                   f"V(fg) at {typical.name} estimated by the first cut (vloc less M1's Vsg, from the tables)")
    lines = [
        RULE,
        f"# {file_name or design['cell'] + '.toml'} : {design['kit'].upper()} sizes and model parameters",
        RULE,
        f"# Generated by talus-gate size from {spec_source}; do not edit.",
        f"# The reasons and the figures of every run are in {report_name}.",
        "",
        f'kit  = "{design["kit"]}"',
        f'cell = "{design["cell"]}"',
        "",
        RULE,
        "# Transistors (W and L in um; count is the number of repeated instances)",
        RULE,
    ]
    for name, table in design["device"].items():
        lines += ["", f"[device.{name}]", f'type  = "{table["type"]}"', f"w     = {_number(table['w'])}",
                  f"l     = {_number(table['l'])}", f"count = {table['count']}"]
    capacitor = design["capacitor"]
    lines += ["", RULE, "# Capacitors (MIM, sizes in um)", RULE, "", "[capacitor]"]
    lines += [f"{key:<8} = {_number(capacitor[key])}" for key in
              ("unit_w", "unit_l", "c1_units", "c2_units", "bypass_w", "bypass_l")]
    parameters = design["model"]
    lines += ["", RULE, "# Tunnelling and injection model", RULE, "", "[model]"]
    lines += [f"{key:<5} = {_number(parameters[key])}" for key in
              ("vx", "vinj", "alpha", "itun0", "iinj0", "vfg0", "vsd0", "n")]
    lines += [
        "",
        "[model.source]",
        f'vfg0 = "{vfg0_source}"',
        f'vsd0 = "M1\'s source-drain voltage that evens the narrowest upward and downward swings over every '
        f'corner and both bias ends (schematic ac bench, sizing loop)"',
        f'n    = "Id/(gm*UT) of M1 at its current density at {typical.name}, from the gm/Id table of the sizing tool"',
    ]
    bench = design["bench"]
    lines += ["", RULE, "# Testbench environment", RULE, "", "[bench]"]
    lines += [f"{key:<11} = {_number(bench[key])}" for key in
              ("ibias", "cload", "supply_r", "supply_l", "mirror_w", "mirror_l")]
    return "\n".join(lines) + "\n"


def _cell(value, digits=4):
    return f"{value:.{digits}g}"


REPORT_FIGURES = (
    ("gain_db", "gain (dB)", 4),
    ("corner_hz", "corner (Hz)", 3),
    ("bandwidth_hz", "bandwidth (kHz)", 3),
    ("psrr_10k_db", "PSRR 10 kHz (dB)", 3),
    ("isupply_ua", "current (uA)", 3),
    ("open_loop_db", "open loop (dB)", 3),
    ("swing_up_mv", "up (mV)", 4),
    ("swing_down_mv", "down (mV)", 4),
    ("vds_m2_v", "M2 (V)", 3),
    ("vsd_ps_v", "Ps (V)", 3),
    ("vibias_v", "ibias (V)", 3),
    ("vloc_v", "vloc (V)", 3),
)


def report_text(result, spec_source, design_name, kit):
    design = result.design
    current = max(result.results[r.name]["isupply_ua"] for r in result.runs)
    current_run = max(result.runs, key=lambda r: result.results[r.name]["isupply_ua"])
    area = next(v.value for v in result.verdicts if v.row.figure == "area_um2")
    lines = [
        f"# Sizing report: {design['cell']} on {kit.name}",
        "",
        f"Generated by talus-gate size from {spec_source} together with {design_name}; do not edit. Every figure "
        f"below comes from the tool's own runs: ngspice DC sweeps of the kit's devices for the gm/Id tables, and the "
        f"schematic ac bench at each run of the last iteration ({result.iterations}). The runs use the process "
        f"section of each corner; sign-off adds the resistor and capacitor corners and the extraction.",
        "",
        "## 1. Choices",
        "",
        "Each step of the first cut and the loop is listed below with its reason.",
        "",
        "| Step | Choice | Reason |",
        "|------|--------|--------|",
    ]
    lines += [f"| {c.step} | {c.choice} | {c.reason} |" for c in result.choices]
    lines += ["", "The loop made the following changes.", "", "| Iteration | Rows short of limit and margin | Changes |",
              "|-----------|------|---------|"]
    for iteration, failing, changes in result.history:
        short = ", ".join(f"{v.row.name} at {v.run}" for v in failing) or "none"
        lines.append(f"| {iteration} | {short} | {'; '.join(changes) or 'none'} |")

    lines += ["", "## 2. Figures at each run", "",
              "The schematic figures of the last iteration are listed below, one run a line.", "",
              "| Run | " + " | ".join(title for _, title, _ in REPORT_FIGURES) + " |",
              "|-----|" + "|".join("---" for _ in REPORT_FIGURES) + "|"]
    for run in result.runs + result.open_runs:
        figures = result.results[run.name]
        name = f"{run.name} (open)" if run in result.open_runs else run.name
        if "error" in figures:
            lines.append(f"| {name} | " + " | ".join("-" for _ in REPORT_FIGURES) + " |")
            continue
        cells = []
        for key, _, digits in REPORT_FIGURES:
            value = figures[key] / 1e3 if key == "bandwidth_hz" else figures[key]
            cells.append(_cell(value, digits))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    if result.open_runs:
        names = ", ".join(run.name for run in result.open_runs)
        lines += ["", f"No row is held at the open runs ({names}), which signoff/pending lists with their figures."]
        for run in result.open_runs:
            if "error" in result.results[run.name]:
                lines.append(f"The run {run.name} printed no figures: {result.results[run.name]['error']}.")

    lines += ["", "## 3. Margins", "",
              "Each row is listed below with its limit, the margin that the loop holds, and the worst figure.", "",
              "| Row | Source | Limit | Margin | Worst | At | Slack |",
              "|-----|--------|-------|--------|-------|----|-------|"]
    for v in result.verdicts:
        slack = _cell(v.slack, 3) + (" (unmet, pending)" if v in result.unmet else "")
        lines.append(f"| {v.row.name} | {v.row.source} | {_limit_text(v.row)} | {v.row.margin:g} | "
                     f"{_cell(v.value)} | {v.run} | {slack} |")

    hand = HAND_SIZED.get(kit.name)
    if hand:
        lines += ["", "## 4. Against the hand-sized cell", "",
                  f"The hand-sized cell is the one signed off before the sizing tool ({hand['run']}). Its figures "
                  f"are from extraction, the sized cell's from the floor plan and the schematic runs above.", "",
                  "| Figure | Hand-sized | Sized |", "|--------|-----------|-------|",
                  f"| area (um2) | {hand['area_um2']:g} | {area:.1f} |",
                  f"| largest supply current (uA) | {hand['isupply_ua']:g} | {current:.3g} ({current_run.name}) |"]
    return "\n".join(lines) + "\n"
