# ---------------------------------------------------------------------------
# ngspice.py : batch runs of rendered decks outside sign-off
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def library_cells(library_text, names):
    """The subcircuits of a cell library that a deck names, and nothing else."""
    wanted = set(names)
    kept, keeping = [], False
    for line in library_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keeping = words[1] in wanted
            if keeping:
                wanted.discard(words[1])
        if keeping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            keeping = False
    if wanted:
        raise SimulationError(f"cells missing from the library: {', '.join(sorted(wanted))}")
    return "\n".join(kept) + "\n"


def library_section(path, section):
    """The lines of one .lib section with its includes made absolute. ngspice
    reads a .lib call of the whole file about twice as slowly."""
    path = Path(path)
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
            continue
        if inside and words and words[0].lower() == ".endl":
            return "\n".join(lines) + "\n"
        if inside and words:
            if words[0].lower() == ".include":
                lines.append(f".include {path.parent / words[1].strip(chr(34))}")
            elif not line.startswith("*"):
                lines.append(line)
    raise SimulationError(f"no section '{section}' in {path}")


def used_cells(deck_text, prefix):
    return sorted(set(re.findall(rf"\b({re.escape(prefix)}\w+)", deck_text)))


def model_lines(kit, process):
    """The kit's device models at one process corner, section by section."""
    return "".join(library_section(kit.path(library), section.format(process=process))
                   for library, section in kit.model_libs)


def init_lines(kit):
    """Start-up lines that load the kit's compiled models."""
    return [f"osdi {path}" for path in kit.osdi_files()]


def header(kit, cell_netlist, deck_text, corner="tt", temp=27.0, vdd=None, params=None):
    """Models, kit cells, the cell and the corner, as sign-off would supply them."""
    values = {"vdd": kit.vdd if vdd is None else vdd, "bias_scale": 1.0}
    values.update(params or {})
    cells = library_cells(kit.path(kit.stdcell_spice).read_text(), used_cells(deck_text, kit.stdcell_prefix))
    lines = [
        model_lines(kit, corner).rstrip("\n"),
        cells.rstrip("\n"),
        f".include {Path(cell_netlist).resolve()}",
        f".temp {temp}",
        ".option num_threads=1",
    ]
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def assemble(deck, head):
    """Put the header after the deck's title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{head}{body}"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"unreadable figure line: {line!r}")
            figures[match.group(1)] = value
    return figures


def run(deck_text, folder, timeout=600, init=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads .spiceinit from its working folder before the deck, which
    # is where compiled models must be loaded.
    start = folder / ".spiceinit"
    if init:
        start.write_text("\n".join(init) + "\n")
    else:
        start.unlink(missing_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout, env=env,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out in {folder}") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    # ngspice goes on after most errors and still exits 0, so any error line
    # voids the run, as it does in sign-off.
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {detail}")
    return parse_figures(result.stdout)
