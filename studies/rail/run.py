# ---------------------------------------------------------------------------
# run.py : schematic runs of the SG13G2 rail attempts
# ---------------------------------------------------------------------------
"""Runs one attempt's cell netlist through the sizing deck at the eleven runs
(each locked corner at its own bias and at both bias ends) and writes a
table of the figures.

    python studies/rail/run.py ATTEMPT [--jobs N]

ATTEMPT names ATTEMPT.spice and ATTEMPT.toml beside this script. Results go
to build/studies/rail/ATTEMPT/ and the table to ATTEMPT.results.md."""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from talus_gate import benches, limits, ngspice, sizing  # noqa: E402
from talus_gate.kits import get_kit  # noqa: E402
from talus_gate import spec as specification  # noqa: E402

# M2's current through the sense source that each attempt puts in its drain
M2_CURRENT = ('let probe_im2 = 1e9 * v.xdut.vm2#branch\n'
              'echo "im2_na = $&probe_im2"\n')

COLUMNS = (
    ("vloc_v", "vloc (V)", 3),
    ("open_loop_db", "open loop (dB)", 1),
    ("gain_db", "gain (dB)", 2),
    ("swing_up_mv", "up (mV)", 0),
    ("swing_down_mv", "down (mV)", 0),
    ("psrr_10k_db", "PSRR 10 kHz (dB)", 1),
    ("psrr_1m_db", "PSRR 1 MHz (dB)", 1),
    ("bandwidth_hz", "bandwidth (kHz)", 1),
    ("vds_m2_v", "M2 Vds (V)", 3),
    ("im2_na", "M2 (nA)", 0),
    ("vsd_ps_v", "Ps Vsd (V)", 3),
    ("vibias_v", "ibias pin (V)", 3),
    ("isupply_ua", "supply (uA)", 3),
)


def one(task):
    name, run, window = task
    kit = get_kit("sg13g2")
    design = tomllib.loads((HERE / f"{name}.toml").read_text())
    folder = ROOT / "build" / "studies" / "rail" / name / run.name.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    text = benches.sizing_deck(ROOT, design, kit, "studies", window)
    text = text.replace('echo "vsd_m1_v = $&probe_m1"\n', 'echo "vsd_m1_v = $&probe_m1"\n' + M2_CURRENT, 1)
    head = ngspice.header(kit, HERE / f"{name}.spice", text, corner=run.process, temp=run.temp, vdd=run.vdd,
                          params={"bias_scale": run.bias})
    try:
        return run, ngspice.run(ngspice.assemble(text, head), folder, init=ngspice.init_lines(kit))
    except ngspice.SimulationError as error:
        return run, {"error": str(error)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("attempt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    kit = get_kit("sg13g2")
    spec = specification.load(ROOT / "specs" / "autozero_amp.toml")
    runs = sizing.plan_runs(limits.corners(ROOT, kit), spec.bias_range())
    window = spec.gain_window()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, [(args.attempt, run, window) for run in runs]))

    lines = [f"Figures of {args.attempt}.spice at the eleven schematic runs, written by studies/rail/run.py.", "",
             "| run | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for run, figures in results:
        if "error" in figures:
            lines.append(f"| {run.name} | failed: {figures['error']} |")
            continue
        cells = []
        for key, _, digits in COLUMNS:
            value = figures.get(key, math.nan)
            if key == "bandwidth_hz":
                value /= 1e3
            cells.append(f"{value:.{digits}f}")
        lines.append(f"| {run.name} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    (HERE / f"{args.attempt}.results.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
