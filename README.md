# talus-gate

talus-gate generates `autozero_amp`, the autozeroing floating-gate amplifier of "An Autozeroing Amplifier Using pFET Hot-Electron Injection" (Hasler, Minch, Diorio, Mead), as a sized, laid-out and signed-off cell. A pFET with a floating gate drives the output against a cascoded nFET current source, C1 couples the input to the floating gate and C2 feeds the output back, so the midband gain is close to C1/C2. Tunnelling and hot-electron injection move the floating-gate charge slowly, and the cell is a high-pass amplifier with a corner below 1 Hz. The kits have no tunnelling or injection device, so both currents are behavioural sources in the testbenches and never part of the cell.

## 1. Status

Both cells are sized from the specification `specs/autozero_amp.toml` by `talus-gate size`, laid out by the project's own Magic Tcl writer and judged by sign-off with three benches: the ac bench (gain, corner, PSRR, current, operating point) at every corner, at both ends of the bias range and on 30 mismatch samples, the swing bench (output swing inside the gain window, recovery from a low floating gate) at both ends of the bias range at every corner, and the step bench (tau and the step response of equation (11) of the paper, its post script `talus_gate/stepfit.py`) at tt. On SKY130 every row that these benches judge is met on the extracted layout, and `doc/autozero_amp.rst` gives the figures with the run that made them. The SG13G2 cell has the same topology and floor plan, with thick-oxide pFETs and 1.2 V nFETs, and goes through the same sign-off in CI. Its sizing loop takes the cascode of the first rail attempt (`doc/design_review.rst` section 12) and ends with six of the loop's own margins short, which `signoff/pending` lists. On the extracted layout the cell meets the rows of the ac bench but the stretch row at 1 MHz, at every corner and at both ends of the bias range, and misses both swing rows at ff_hot; three rail designs tried for them are recorded in section 12 of the design review. Its step bench is built but runs only outside sign-off, because the kit's MIM model puts a resistor in series with each plate and a free floating gate picks up the rounding of the currents through them (design review section 13). Neither kit is signed off: the verdict of both is SIGNOFF OPEN, because the supply bench is not built yet. The SG13G2 rule script and the study at the crossings of the specification's ranges are not built either. The startup study (capture range, bias delay, first power-up from a neutral floating gate and lasting steps of the input's DC level, datasheet section 7) ran outside CI. Every open item is listed in `signoff/pending`, which CI prints.

## 2. Commands

The two commands are listed below. Both run from the repository root, on a fresh clone as well, and each works through the other targets of the Makefile named in the table.

| Command | Does | Targets run |
|---------|------|-------------|
| `make all` | sizes both cells from the specification, builds the netlist, benches and layout of both kits, runs the antenna checks and signs each kit off | `build` (after `.venv` and `size`), `antenna`, `signoff` |
| `make test` | the test command: runs the project's tests, sizes and builds every netlist and layout from source, runs the antenna checks, runs `signoff run signoff/autozero_sky130.toml` and `signoff run signoff/autozero_sg13g2.toml` whole, fails when any of them fails, and prints `signoff/pending` | `.venv`, then pytest, then `make antenna` and `make signoff`, each of which runs `build` first |

The first `make` creates `.venv` and installs the project into it with its test extra (`pip install -e '.[test]'`), which needs the Python package index. The environment is made again only when `pyproject.toml` changes, and a failed install is retried by the next `make`. The command line is installed as `.venv/bin/talus-gate` only, so a fresh shell either calls it by that path or runs `source .venv/bin/activate` first.

The time of `.ci/run` on a fresh clone, pinned to two cores, is kept in section 9 of `doc/design_review.rst` with the commit it was measured on and the time of each step.

The tests do not size the specification variants in `tests/cases/` themselves. `make variants` sizes them with the tool and writes `tests/cases/variants.sha256`, the digest of every file that a sizing reads (the package, the templates, the sign-off files and `signoff/pending`, and the variants' specifications), and a test fails when that digest no longer matches. Any change to those files therefore needs `make variants` (about 20 s on 8 cores) and, where the sized design moves, `make views`.

Sign-off prints nothing for several minutes while it simulates, so a quiet terminal is normal. Its figures land in `build/signoff/autozero_KIT/report.json`, and the table of spec rows with their worst values and corners is written to `build/signoff/autozero_KIT/spec/table.md`.

`make antenna` (run by `make all` and `make test`) runs Magic's antenna check with the kit's rules on each built layout, because sign-off checks no antennas and the floating gate `fg` has no diode by design. It prints the worst ratio of `fg` against the kit's limit (for example `antenna: fg ratio 61.1 (limit 400) on metal4, 0 violations`), and fails on any violation or on Magic output that it cannot read.

On SG13G2 the antenna rules are the kit's KLayout deck `antenna.drc`, which `talus-gate antenna --kit sg13g2` runs through the kit's `run_drc.py --antenna_only` in `build/sg13g2/antenna/`. Any marker in its report is a violation. The deck judges metal by area, summed from Metal1 up to each metal layer (rule Ant.b, a limit of 200 for a gate without a protection diode), so the line names the rule and the highest layer of the worst sum (for example `antenna: fg ratio 33.8 (limit 200) on Ant.b_Metal2, 0 violations`). The ratio of `fg` comes from a second run of the same deck with every antenna limit divided by 10^6, which marks every gate with its ratios, and the marker on the gate of the net labelled `fg` is read. The check needs `klayout` on the path and `PYTHON_EXE` naming a Python with the `klayout` module (section 3), and it fails on a missing or unreadable report, a crash or a run longer than 10 minutes.

`talus-gate size --kit KIT` turns the specification into `designs/KIT/autozero_amp.toml` and writes the sizing report `designs/KIT/autozero_amp.sizing.md` beside it, with each step's choice and reason, each run's figures and each row's margin. It makes gm/Id tables of the kit's devices with ngspice DC sweeps (cached under `build/gmid/`), sizes a first cut from them, and then runs the parts of both benches on the schematic, in one deck, at every locked corner and at both ends of the bias range, for at most six iterations, until every row holds with its margin. On SG13G2 these runs carry the couplings of `fg` that Magic extracts from the floor plan and the `pre_layout=0` that the extracted netlist gives every transistor, so that the loop's gain is the extracted one. A loop that has not settled after six iterations, or that has no remedy left, keeps the iteration that holds the specification's rows at every run (with the loop's margin where one does, at the limits otherwise) and comes closest on the rest, when every row that it leaves short is listed in `signoff/pending`. `--spec FILE` and `--out FILE` take other paths, and `--jobs N` sets the number of parallel ngspice runs (one a core that the process may use, by default). The gain window of the specification is the magnitude of the cell's gain, -C1/C2, in dB and must lie above 0 dB. A specification that cannot be read, or that asks for what no size can give, ends with exit status 2 and one line naming the cause. A loop that ends with no such iteration ends with exit status 1, and its closing lines list every row short of its limit and margin with the limit, the worst figure and the run where it fell, name the committed design file that `make build` builds instead and point to `signoff/pending`. Neither writes anything under `designs/`. The progress of the sizing goes to stderr, and stdout carries only the `wrote` lines of a run that succeeds.

Each run works in `build/sizing/KIT/NAME/`, named after the design file that it writes, and holds a lock on that folder until it ends. A second run on the same folder is refused at once with exit status 2 and one line naming the process that holds it. The design file and its report are written under temporary names beside their final ones and renamed at the end, so a run that fails or is stopped leaves the earlier files as they were. The sizing is deterministic. `make build` sizes into `build/KIT/` for both kits, then builds each cell from its committed design file, and sign-off holds the two equal. Rows that `signoff/pending` lists under `sizing:specification:KIT_ROW` are reported by the loop but not held, and the runs named as open in the kit's sizing rules are simulated and reported with no row held at them. A new sizing runs only when the specification, the limits, `signoff/pending`, the templates or the package change. `make views` copies the sized design and its report over the committed ones.

`talus-gate build --kit sky130` alone renders `build/sky130/autozero_amp.spice`, the benches `build/sky130/ac.spice` and `build/sky130/swing.spice` and the Magic script, then runs Magic to write `build/sky130/autozero_amp.gds`. It builds into the tree that holds the package, from any folder, and `--design FILE` takes a design file from anywhere. Any design file other than the committed `designs/KIT/autozero_amp.toml` is built into `build/designs/KIT/NAME/`, where NAME is the file's name without `.toml`, so `build/KIT/` holds only the views of the committed design that sign-off compares. A design whose drawn lengths or finger widths are off the kit's manufacturing grid (5 nm on both kits) is refused with exit status 2 before anything is written. A design that the floor plan cannot hold (for example more than 20 Ps) is refused before anything is written as well, with exit status 1 when the layout is built and exit status 2 with `--no-layout`, which writes the netlist and bench only. Every build removes the layout of the design built before it from its folder, so a folder never holds the views of two designs. `make views` copies the rebuilt netlist and benches over the committed ones in `cells/` and `benches/`, which sign-off holds equal to the rebuilt ones.

## 3. Tools

The project needs the tools below on the machine. `.ci/run` installs the packages `make`, `patch` and `python3-venv` when they are missing, fails at once if a tool is missing, and then runs `make test`.

| Tool | Used for |
|------|----------|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch on the extracted layout, the committed views and the planted faults |
| ngspice | the benches, inside and outside sign-off |
| Magic | the layout, from the generated Tcl script |
| Netgen, KLayout | called by `signoff`, and KLayout by the SG13G2 antenna check |
| Python 3.11 with `venv` | the generator and its tests, with Jinja2 and pytest installed into `.venv` by `make` |

`talus-gate` finds the kits and KLayout's Python through the environment variables below.

| Variable | Default | Names |
|----------|---------|-------|
| `PDK_ROOT` | `/opt/pdk` | the folder that holds `sky130A` and `ihp-sg13g2` |
| `PYTHON_EXE` | `/opt/eda/bin/python3` under `make`, none for `talus-gate antenna` run alone | a Python with the `klayout` module, for the SG13G2 antenna check |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. It exits 0, so `make test` passes, but it signs nothing off.

## 4. Layout of the repository

The folders are listed below.

| Path | Contents |
|------|----------|
| `talus_gate/` | specification and design readers, kit facts, model, gm/Id tables, sizing loop, bench rendering, ngspice runner, Magic writer, command line |
| `templates/` | Jinja2 templates of the cell netlist, the benches and the layout script |
| `specs/` | the specification of the cell, shared by the kits |
| `designs/KIT/` | design files and sizing reports, generated by `talus-gate size` and committed |
| `cells/KIT/`, `benches/KIT/` | generated netlist and bench decks, committed |
| `signoff/` | sign-off configuration, the copied locked limits, `pending` |
| `doc/` | the datasheet (`autozero_amp.rst`) and the design review table |
| `studies/rail/` | schematic netlists of the SG13G2 rail attempts (`cells.py` writes them) and their runner (`python3 studies/rail/run.py attempt1`), outside CI |
| `studies/step/` | large steps against the regions of equation (12) (`regions.py`) and the SG13G2 step bench with a resistor-free capacitor copy (`standin.py`), each with its results file, outside CI |
| `studies/startup/` | power-up with an offset floating gate and a late bias (`startup.py`) and its results file, outside CI |
| `tests/` | tests, `cases/` (inputs written here, and the variant records of `make variants`), `fixtures/` (files from elsewhere), `faults/` (planted faults) |
