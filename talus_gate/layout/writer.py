# ---------------------------------------------------------------------------
# writer.py : Magic script rendering and run
# ---------------------------------------------------------------------------

import tempfile
from pathlib import Path

from talus_gate import magic
from talus_gate.design import DesignError
from talus_gate.render import render

from .drawing import LayoutError
from .floorplan import plan

TEMPLATE      = "{kit}/autozero_amp.tcl.j2"
MAGIC_MINUTES = 10


def write_layout(root, design, kit, build_dir):
    """Render the Magic script, run it in a fresh folder and return the GDS path."""
    root, build_dir = Path(root), Path(build_dir)
    try:
        drawing = plan(design)
    except (KeyError, TypeError) as error:
        raise DesignError(f"design cannot be laid out: {error!r}") from error
    cell = design["cell"]
    build_dir.mkdir(parents=True, exist_ok=True)
    gds = (build_dir / f"{cell}.gds").resolve()
    script = (build_dir / f"{cell}.tcl").resolve()
    log = build_dir / f"{cell}.magic.log"
    gds.unlink(missing_ok=True)
    template = TEMPLATE.format(kit=drawing.kit.name)
    script.write_text(render(root, template, cell=cell, gds=str(gds), drawing=drawing))

    # Magic leaves crash files and cell files where it runs, so each run
    # gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix=f"{cell}.magic.", dir=build_dir) as work:
        try:
            run = magic.run(kit, script, work, MAGIC_MINUTES)
        except magic.MagicError as error:
            raise LayoutError(str(error)) from error
    log.write_text(run.stdout)

    if run.returncode != 0 or "LAYOUT WRITTEN" not in run.stdout:
        problem = next((line for line in run.stdout.splitlines() if line.startswith("LAYOUT FAILED")),
                       f"exit status {run.returncode}")
        raise LayoutError(f"magic did not finish {script.name}: {problem}; see {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic finished but wrote no {gds}; see {log}")
    return gds
