# ---------------------------------------------------------------------------
# regions.py : large input steps against the regions of (12)
# ---------------------------------------------------------------------------
# Runs outside sign-off, on the schematic at tt: the step bench with input
# steps up to 50 mV, on SKY130 with the kit's models and on SG13G2 with the
# resistor-free MIM copy of standin.py.

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from talus_gate import benches, design, kits, model, stepfit  # noqa: E402
from standin import PLAIN, write_netlist  # noqa: E402

SIZES = (0.01, 0.02, 0.03, 0.05)


def region(start):
    if start > 10:
        return "linear decay, X(0+) > 10"
    if start < 0.1:
        return "logarithmic, X(0+) < 0.1"
    return "exponential"


def run(kit_name, size, folder):
    kit = kits.get_kit(kit_name)
    sized = design.load(ROOT / "designs" / kit_name / "autozero_amp.toml")
    plain = kit_name == "sg13g2"
    netlist = write_netlist(kit, sized, folder, plain)
    benches.STEP["size"] = size
    benches.simulate(ROOT, sized, kit, folder, corner="tt", temp=27.0, vdd=kit.vdd, bench="step",
                     netlist=netlist, extra_lines=PLAIN if plain else ())

    log = stepfit.read_log(folder / "run.log")
    times, vout = stepfit.read_waveform(folder / "step.dat")
    vinj = log["step_vinj_v"]
    tau_model = model.tau_model(log["step_c1_f"], 10 ** (log["gain_db"] / 20), vinj, log["step_itun_q_a"])
    rows = []
    for start, edge, following, sign in ((times[0], log["step_up_s"], log["step_down_s"], "+"),
                                         (log["step_up_s"], log["step_down_s"], log["step_end_s"], "-")):
        rest = stepfit.equilibrium(times, vout, start, edge)
        t0 = edge + log["step_settle_s"]
        jump = stepfit.interpolate(times, vout, t0) - rest
        window = [(t, v - rest) for t, v in zip(times, vout) if t0 <= t <= t0 + stepfit.WINDOW_TAUS * tau_model]
        departure = stepfit.step_error_pct([t for t, _ in window], [d for _, d in window], t0, jump, vinj,
                                           tau_model)
        try:
            fitted = stepfit.relaxation(times, vout, start, edge, following, log["step_settle_s"], vinj,
                                        tau_model)
            tau = f"{fitted.tau:.4f}"
        except stepfit.StepFitError as error:
            tau = f"no fit ({error})"
        rows.append((f"{sign}{size * 1e3:g}", f"{jump * 1e3:.1f}", f"{math.exp(jump / vinj):.3g}",
                     region(math.exp(jump / vinj)), f"{departure:.2f}", tau,
                     f"{min(vout):.3f} to {max(vout):.3f}"))
    return tau_model, rows


def main():
    out = ROOT / "build" / "studies" / "regions"
    lines = ["Large input steps at tt on the schematic, written by studies/step/regions.py. SG13G2 runs with",
             "cap_cmim_plain (standin.py). The departure is the largest difference from equation (11) with the",
             "model's tau over three time constants, as a share of the jump.", ""]
    for kit_name in ("sky130", "sg13g2"):
        table = []
        tau_model = None
        for size in SIZES:
            tau_model, rows = run(kit_name, size, out / kit_name / f"{size * 1e3:g}mV")
            table += rows
        lines += [f"## {kit_name}, model tau {tau_model:.4f} s", "",
                  "| input step (mV) | jump J (mV) | X(0+) | region of (12) | departure (%) | fitted tau (s) "
                  "| out (V) |", "|---|---|---|---|---|---|---|"]
        lines += ["| " + " | ".join(row) + " |" for row in table] + [""]
    Path(__file__).with_name("regions.results.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
