# ---------------------------------------------------------------------------
# cli.py : talus-gate command line
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from . import antenna, antenna_sg13g2, benches, design, kits, limits, spec as specification

CELL = "autozero_amp"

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
    }
    return kit, sized, views


def build(root, kit_name, design_file=None, layout=True):
    from . import layout as drawing

    root = Path(root).resolve()
    kit, sized, views = render_views(root, kit_name, design_file)
    if layout:
        try:
            drawing.plan(sized)
        except (KeyError, TypeError) as error:
            raise design.DesignError(f"design cannot be laid out: {error!r}") from error
        except drawing.LayoutError as error:
            raise BuildError(f"design cannot be laid out: {error}") from error
    folder = root / "build" / kit_name
    folder.mkdir(parents=True, exist_ok=True)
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
    build_command.add_argument("--design", help="design file (default designs/KIT/autozero_amp.toml)")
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


def run_size(kit_name, spec_file=None, out_file=None, jobs=None):
    from . import sizing

    spec_path = Path(spec_file) if spec_file else ROOT / "specs" / f"{CELL}.toml"
    try:
        kit = kits.get_kit(kit_name)
        wanted = specification.load(spec_path)
        wanted.vdd(kit.name)
        out = Path(out_file) if out_file else design_path(ROOT, kit.name)
        report = out.with_name(out.stem + ".sizing.md")
        work = ROOT / "build" / "sizing" / kit.name / out.stem
        result = sizing.size(ROOT, wanted, kit, jobs=jobs, work=work)
    except (kits.KitError, specification.SpecError, limits.LimitsError, sizing.Unreachable) as error:
        print(f"talus-gate: {error}", file=sys.stderr)
        return 2
    except sizing.SizingError as error:
        print(f"talus-gate: sizing failed: {error}", file=sys.stderr)
        return 1

    text = sizing.design_text(result, _shown(spec_path), report.name, out.name)
    design.check(tomllib.loads(text), str(out))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    report.write_text(sizing.report_text(result, _shown(spec_path), out.name, kit))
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
