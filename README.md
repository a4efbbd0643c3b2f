# talus-gate

talus-gate generates `autozero_amp`, the autozeroing floating-gate amplifier of "An Autozeroing Amplifier Using pFET Hot-Electron Injection" (Hasler, Minch, Diorio, Mead), as a sized, laid-out and signed-off cell. A pFET with a floating gate drives the output against a cascoded nFET current source, C1 couples the input to the floating gate and C2 feeds the output back, so the midband gain is close to C1/C2. Tunnelling and hot-electron injection move the floating-gate charge slowly, and the cell is a high-pass amplifier with a corner below 1 Hz. The kits have no tunnelling or injection device, so both currents are behavioural sources in the testbenches and never part of the cell.

## 1. Status

The SKY130 cell is built from the starting sizes of the device table, laid out by the project's own Magic Tcl writer and judged by sign-off with the ac bench. The SG13G2 cell, the sizing search, the supply and step benches, the SG13G2 rule script and the two studies are not built yet. Every open item is listed in `signoff/pending`, which CI prints.

## 2. Commands

The two commands are listed below. Both run from the repository root.

| Command | Does |
|---------|------|
| `make all` | builds the netlist, the benches and the layout of every kit that exists and signs each one off |
| `make test` | the test command: runs the project's tests, builds every netlist and layout from source, runs `signoff run signoff/autozero_sky130.toml` whole, fails when it fails, and prints `signoff/pending` |

`talus-gate build --kit sky130` alone renders `build/sky130/autozero_amp.spice`, `build/sky130/ac.spice` and the Magic script, then runs Magic to write `build/sky130/autozero_amp.gds`. `make views` copies the rebuilt netlist and bench over the committed ones in `cells/` and `benches/`, which sign-off holds equal to the rebuilt ones.

## 3. Tools

The project needs the tools below on the machine. `.ci/run` installs the Python packages into `.venv` and fails at once if a tool is missing.

| Tool | Used for |
|------|----------|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch on the extracted layout, the committed views and the planted faults |
| ngspice | the benches, inside and outside sign-off |
| Magic | the layout, from the generated Tcl script |
| Netgen, KLayout | called by `signoff` |
| Python 3.11 with Jinja2 and pytest | the generator and its tests |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and is not a sign-off.

## 4. Layout of the repository

The folders are listed below.

| Path | Contents |
|------|----------|
| `talus_gate/` | design reader, kit facts, model, bench rendering, ngspice runner, Magic writer, command line |
| `templates/` | Jinja2 templates of the cell netlist, the benches and the layout script |
| `designs/KIT/` | sized design files |
| `cells/KIT/`, `benches/KIT/` | generated netlist and bench decks, committed |
| `signoff/` | sign-off configuration, the copied locked limits, `pending` |
| `doc/` | the design review table |
| `tests/` | tests, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `faults/` (planted faults) |
