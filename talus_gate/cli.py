# ---------------------------------------------------------------------------
# cli.py : talus-gate command line
# ---------------------------------------------------------------------------

import argparse
import fcntl
import os
import sys
import tomllib
from pathlib import Path

from . import antenna, antenna_sg13g2, benches, design, kits, limits, spec as specification

CELL = "autozero_amp"
LAYOUT_FILES = (f"{CELL}.gds", f"{CELL}.tcl", f"{CELL}.magic.log")

# The templates and build/ belong to the tree that holds this package, which
# need not be the working directory.
ROOT = Path(__file__).resolve().parents[1]


# Magic holds the SKY130 antenna rules, KLayout those of SG13G2.
ANTENNA_CHECKS = {"sky130": antenna.check, "sg13g2": antenna_sg13g2.check}


class BuildError(RuntimeError):
    pass


def design_path(root, kit_name):
    return Path(root) / "designs" / kit_name / f"{CELL}.toml"


def render_views(root, kit_name, design_file=None):
    """Every text view of the cell, rendered in memory before anything is written."""
    kit = kits.get_kit(kit_name)
    path = Path(design_file) if design_file else design_path(root, kit_name)
    sized = design.load(path)
    if sized["kit"] != kit_name:
        raise design.DesignError(f"{path} is sized for kit '{sized['kit']}', not '{kit_name}'")
    full = path.resolve()
    source = full.relative_to(Path(root).resolve()).as_posix() if full.is_relative_to(Path(root).resolve()) else full.as_posix()
    views = {
        f"{CELL}.spice": benches.cell_netlist(root, sized, kit, source),
        "ac.spice": benches.ac_deck(root, sized, kit, source),
        "swing.spice": benches.swing_deck(root, sized, kit, source),
        "step.spice": benches.step_deck(root, sized, kit, source),
    }
    return kit, sized, views


def build_folder(root, kit_name, design_file=None):
    """build/KIT for the committed design file, build/designs/KIT/NAME for any other."""
    root = Path(root)
    if design_file is None or Path(design_file).resolve() == design_path(root, kit_name).resolve():
        return root / "build" / kit_name
    return root / "build" / "designs" / kit_name / Path(design_file).stem


def build(root, kit_name, design_file=None, layout=True):
    from . import layout as drawing

    root = Path(root).resolve()
    kit, sized, views = render_views(root, kit_name, design_file)

    # floor plan limits, with or without the layout
    try:
        drawing.plan(sized)
    except (KeyError, TypeError) as error:
        raise design.DesignError(f"design cannot be laid out: {error!r}") from error
    except drawing.LayoutError as error:
        if not layout:
            raise design.DesignError(f"design cannot be laid out: {error}") from error
        raise BuildError(f"design cannot be laid out: {error}") from error

    # The layout of an earlier design is removed before any view is written,
    # so that a folder never holds the views of two designs.
    folder = build_folder(root, kit_name, design_file)
    folder.mkdir(parents=True, exist_ok=True)
    for name in LAYOUT_FILES:
        (folder / name).unlink(missing_ok=True)

    for name, text in views.items():
        (folder / name).write_text(text)
    written = [folder / name for name in views]
    if layout:
        try:
            gds = drawing.write_layout(root, sized, kit, folder)
        except drawing.LayoutError as error:
            raise BuildError(str(error)) from error
        written += [folder / f"{CELL}.tcl", gds]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="talus-gate")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="render the netlist, benches and layout of a kit")
    build_command.add_argument("--kit", required=True)
    build_command.add_argument("--design", help="design file (default designs/KIT/autozero_amp.toml); "
                                                "any other builds into build/designs/KIT/NAME")
    build_command.add_argument("--no-layout", action="store_true", help="text views only")
    antenna_command = commands.add_parser("antenna", help="run the kit's antenna check on the built layout")
    antenna_command.add_argument("--kit", required=True)
    size_command = commands.add_parser("size", help="size the cell from the specification")
    size_command.add_argument("--kit", required=True)
    size_command.add_argument("--spec", help="specification (default specs/autozero_amp.toml)")
    size_command.add_argument("--out", help="design file to write (default designs/KIT/autozero_amp.toml)")
    size_command.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one a core)")
    args = parser.parse_args(argv)

    if args.command == "antenna":
        return run_antenna(args.kit)
    if args.command == "size":
        return run_size(args.kit, args.spec, args.out, args.jobs)

    try:
        written = build(ROOT, args.kit, args.design, layout=not args.no_layout)
    except (kits.KitError, design.DesignError, limits.LimitsError) as error:
        print(f"talus-gate: {error}", file=sys.stderr)
        return 2
    except BuildError as error:
        print(f"talus-gate: build failed: {error}", file=sys.stderr)
        return 1
    here = Path.cwd().resolve()
    for path in written:
        print(f"wrote {path.relative_to(here) if path.is_relative_to(here) else path}")
    return 0


def _shown(path):
    path = Path(path).resolve()
    for base in (ROOT, Path.cwd().resolve()):
        if path.is_relative_to(base):
            return path.relative_to(base).as_posix()
    return path.as_posix()


def hand_written(path):
    """True for a design file whose banner does not name the sizing tool."""
    banner = Path(path).read_text().split("\n\n", 1)[0]
    return "Generated by talus-gate size" not in banner


def hold(work):
    """Lock on a sizing work folder, or None while another run holds it."""
    work.mkdir(parents=True, exist_ok=True)
    handle = os.fdopen(os.open(work / "lock", os.O_RDWR | os.O_CREAT, 0o644), "r+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    handle.truncate()
    handle.write(f"{os.getpid()}\n")
    handle.flush()
    return handle


def holder(work):
    try:
        found = (work / "lock").read_text().strip()
    except OSError:
        return ""
    return f" (process {found})" if found.isdigit() else ""


def replace_files(texts):
    """Write each text beside its file under a temporary name, then rename it over the file."""
    parts = []
    try:
        for path, text in texts:
            part = path.with_name(f".{path.name}.{os.getpid()}.part")
            parts.append(part)
            part.write_text(text)
        for part, (path, _) in zip(parts, texts):
            os.replace(part, path)
    finally:
        for part in parts:
            part.unlink(missing_ok=True)


def run_size(kit_name, spec_file=None, out_file=None, jobs=None):
    from . import sizing

    spec_path = Path(spec_file) if spec_file else ROOT / "specs" / f"{CELL}.toml"
    try:
        kit = kits.get_kit(kit_name)
        wanted = specification.load(spec_path)
        wanted.vdd(kit.name)
    except (kits.KitError, specification.SpecError) as error:
        print(f"talus-gate: {error}", file=sys.stderr)
        return 2
    out = Path(out_file) if out_file else design_path(ROOT, kit.name)
    report = out.with_name(out.stem + ".sizing.md")

    # work folder, one run at a time
    work = ROOT / "build" / "sizing" / kit.name / out.stem
    try:
        lock = hold(work)
    except OSError as error:
        print(f"talus-gate: cannot lock {_shown(work)}: {error.strerror}", file=sys.stderr)
        return 2
    if lock is None:
        print(f"talus-gate: another size run{holder(work)} holds {_shown(work)}; this run stops without sizing",
              file=sys.stderr)
        return 2

    with lock:
        try:
            result = sizing.size(ROOT, wanted, kit, jobs=jobs, work=work)
        except (limits.LimitsError, sizing.Unreachable) as error:
            print(f"talus-gate: {error}", file=sys.stderr)
            return 2
        except sizing.Unsettled as error:
            committed = design_path(ROOT, kit.name)
            try:
                lines = sizing.failure_lines(error.cause, error.verdicts, _shown(committed),
                                             hand_written(committed), error.pending)
            except OSError as fault:
                lines = [f"sizing failed: {error.cause}; {_shown(committed)} cannot be read ({fault.strerror})"]
            except sizing.SizingError as fault:
                lines = [f"sizing failed: {fault}"]
            for line in lines:
                print(f"talus-gate: {line}", file=sys.stderr)
            return 1
        except sizing.SizingError as error:
            print(f"talus-gate: sizing failed: {error}", file=sys.stderr)
            return 1

        # design and report
        text = sizing.design_text(result, _shown(spec_path), report.name, out.name)
        design.check(tomllib.loads(text), str(out))
        report_body = sizing.report_text(result, _shown(spec_path), out.name, kit)
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
            replace_files([(report, report_body), (out, text)])
        except OSError as error:
            print(f"talus-gate: cannot write {_shown(out)} and its report: {error.strerror}", file=sys.stderr)
            return 1
    print(f"wrote {_shown(out)}")
    print(f"wrote {_shown(report)}")
    return 0


def run_antenna(kit_name):
    try:
        kit = kits.get_kit(kit_name)
        result = ANTENNA_CHECKS[kit.name](ROOT, kit, CELL, ROOT / "build" / kit_name)
    except kits.KitError as error:
        print(f"talus-gate: {error}", file=sys.stderr)
        return 2
    except antenna.AntennaError as error:
        print(f"talus-gate: antenna check failed: {error}", file=sys.stderr)
        return 2
    for line in result.lines():
        print(line)
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main())
