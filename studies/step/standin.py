# ---------------------------------------------------------------------------
# standin.py : SG13G2 step bench with a resistor-free MIM copy
# ---------------------------------------------------------------------------
# Runs outside sign-off, on the schematic. The kit's cap_cmim puts 55 mOhm in
# series with each plate, and a free fg then picks up the rounding of the
# currents through them. cap_cmim_plain below is the kit's subcircuit without
# that resistor; nothing else of the kit is changed.

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from talus_gate import benches, design, kits  # noqa: E402

PLAIN = [
    ".subckt cap_cmim_plain PLUS MINUS",
    ".param l=7u",
    ".param w=7u",
    ".param sf=1E-6",
    "C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1",
    ".ends cap_cmim_plain",
]


def write_netlist(kit, sized, folder, plain):
    """The committed cell's netlist in the folder, its MIM units swapped for cap_cmim_plain if asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = benches.cell_netlist(ROOT, sized, kit, "designs")
    if plain:
        count = text.count(f" {kit.mim} ")
        if count == 0:
            raise SystemExit(f"no {kit.mim} instance in the cell netlist")
        text = text.replace(f" {kit.mim} ", " cap_cmim_plain ")
    netlist = folder / "autozero_amp.spice"
    netlist.write_text(text)
    return netlist


def run(kit_name, folder, plain):
    kit = kits.get_kit(kit_name)
    sized = design.load(ROOT / "designs" / kit_name / "autozero_amp.toml")
    netlist = write_netlist(kit, sized, folder, plain)
    started = time.monotonic()
    benches.simulate(ROOT, sized, kit, folder, corner="tt", temp=27.0, vdd=kit.vdd, bench="step",
                     netlist=netlist, extra_lines=PLAIN if plain else ())
    seconds = time.monotonic() - started
    fit = subprocess.run([sys.executable, "-m", "talus_gate.stepfit", str(folder)], cwd=ROOT,
                         capture_output=True, text=True)
    return seconds, fit.returncode, fit.stdout.strip(), fit.stderr.strip()


def main():
    out = ROOT / "build" / "studies" / "step"
    lines = ["Figures of the SG13G2 step bench at tt on the schematic, written by studies/step/standin.py.", ""]
    for name, plain in (("kit's cap_cmim", False), ("cap_cmim_plain, no series resistor", True)):
        seconds, status, figures, error = run("sg13g2", out / ("plain" if plain else "kit"), plain)
        lines += [f"## {name}", "", f"ngspice {seconds:.0f} s; post script exit status {status}", ""]
        lines += [f"    {line}" for line in (figures or error).splitlines()] + [""]
    (Path(__file__).with_name("standin.results.md")).write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
