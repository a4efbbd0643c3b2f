# ---------------------------------------------------------------------------
# antenna.py : Magic antenna check of the built layout
# ---------------------------------------------------------------------------

import math
import re
import shlex
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from talus_gate import magic
from talus_gate.render import render

TEMPLATE = "sky130/antenna.tcl.j2"
MAGIC_MINUTES = 5
NET = "fg"
TOLERANCE = 1e-5    # Magic prints ratios to six digits

# Magic prints the ratio of a net only when the net breaks a rule. The second
# run divides every antenna ratio of the kit by this number, so that every
# net with metal breaks one; the effective ratio it prints does not depend on
# the divisor, and its limit times the divisor is the kit's limit.
DIVISOR = 1_000_000

HEADER = re.compile(r"^==== magic run (\d) of 2: (.*)$")
RUN_NAMES = ("the kit's antenna rules", f"the kit's antenna rules divided by {DIVISOR}")

CELL_LINE  = re.compile(r"^Cell: (\S+)$")
PLANE_LINE = re.compile(r"^Antenna violation detected at plane (\S+( contact)?)$")
RATIO_LINE = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")
GATE_LINE  = re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
AREA_LINE  = re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
PROGRESS   = re.compile(r"^\s*\d+ gates analyzed\.$")
START, END = "Running antenna checks.", "antennacheck finished."


class AntennaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    """One block of antennacheck's debug report: a net over its limit on one plane."""
    cell: str
    plane: str
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple

    @property
    def key(self):
        return self.cell, self.plane, self.gate


@dataclass
class Run:
    unit: float
    entries: list
    net_rects: set


@dataclass
class Violation:
    entry: Entry
    on_net: bool
    unit: float

    def describe(self):
        x1, y1, x2, y2 = (value * self.unit for value in self.entry.gate)
        where = NET if self.on_net else f"the gate net of {self.entry.cell}"
        return (f"antenna: violation on {where} at {self.entry.plane}: ratio {self.entry.ratio:.1f} "
                f"> limit {self.entry.limit:g}, gate of {self.entry.cell} at "
                f"({(x1 + x2) / 2:.2f}, {(y1 + y2) / 2:.2f}) um")


@dataclass
class Result:
    ratio: float
    limit: float
    plane: str
    violations: list = field(default_factory=list)

    def lines(self):
        return ([violation.describe() for violation in self.violations]
                + [summary(NET, self.ratio, self.limit, self.plane, len(self.violations))])


def summary(net, ratio, limit, where, count):
    """The closing line of every kit's antenna check."""
    return (f"antenna: {net} ratio {ratio:.1f} (limit {limit:g}) on {where}, "
            f"{count} violation{'' if count == 1 else 's'}")


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def divided_rules(tech_text, divisor=DIVISOR):
    """The Magic tech file with every number of its antenna lines divided."""
    lines, found = [], 0
    for line in tech_text.splitlines():
        words = line.split()
        if words and words[0] == "antenna":
            found += 1
            words = [_divide(word, divisor) for word in words]
            line = " " + " ".join(words)
        lines.append(line)
    if not found:
        raise AntennaError("the kit's Magic tech file has no antenna rules")
    return "\n".join(lines) + "\n"


def _divide(word, divisor):
    # Fixed point, because the tech reader may not take an exponent.
    try:
        value = float(word)
    except ValueError:
        return word
    return f"{value / divisor:.15f}".rstrip("0").rstrip(".") or "0"


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise AntennaError(f"unreadable figure in Magic's report: {line!r}")
    return value


def _once(lines, text):
    places = [k for k, line in enumerate(lines) if line.strip() == text]
    if len(places) != 1:
        raise AntennaError(f"Magic's output holds {len(places)} lines '{text}', not one")
    return places[0]


def _entries(lines):
    entries, k = [], 0
    patterns = (CELL_LINE, PLANE_LINE, RATIO_LINE, GATE_LINE, AREA_LINE)
    while k < len(lines):
        if PROGRESS.match(lines[k]):
            k += 1
            continue
        block = lines[k:k + len(patterns)] + [""] * len(patterns)
        matches = []
        for pattern, line in zip(patterns, block):
            match = pattern.match(line)
            if not match:
                raise AntennaError(f"unparsed line in Magic's antenna report: {line!r}")
            matches.append(match)
        cell, plane, ratio, gate, antenna = matches
        entries.append(Entry(
            cell.group(1), plane.group(1),
            _number(ratio.group(1), block[2]), _number(ratio.group(2), block[2]),
            tuple(int(value) for value in gate.groups()),
            tuple(int(value) for value in antenna.groups()),
        ))
        k += len(patterns)
    return entries


def _net(lines):
    """Rectangles and labels of the net as Magic saved its selection."""
    rects, labels, layer = set(), set(), None
    for line in lines:
        words = line.split()
        if not words or words[0] in ("magic", "tech", "magscale", "timestamp", "port"):
            continue
        if words[0] == "<<" and len(words) == 3 and words[2] == ">>":
            layer = words[1]
        elif words[0] == "rect" and len(words) == 5 and layer:
            try:
                rects.add((layer, tuple(int(value) for value in words[1:])))
            except ValueError:
                raise AntennaError(f"unparsed line in the {NET} net: {line!r}") from None
        elif words[0] in ("flabel", "rlabel") and len(words) >= 7:
            labels.add((words[1], words[-1]))
        else:
            raise AntennaError(f"unparsed line in the {NET} net: {line!r}")
    rects = {(layer, rect) for layer, rect in rects if layer != "checkpaint"}
    if not rects:
        raise AntennaError(f"Magic's selection of {NET} holds no paint")
    return rects, labels


def parse_run(text, with_net):
    """One Magic run: its unit, the blocks of its antenna report and, if printed, the paint of the net."""
    lines = text.splitlines()
    failed = next((line for line in lines if line.startswith("ANTENNA FAILED")), None)
    if failed:
        raise AntennaError(f"magic stopped: {failed}")
    done = _once(lines, "ANTENNA DONE")

    units = [line.split() for line in lines if line.startswith("ANTENNA UNIT")]
    if len(units) != 1 or len(units[0]) != 3:
        raise AntennaError("Magic's output holds no single 'ANTENNA UNIT' line")
    unit = _number(units[0][2], " ".join(units[0]))
    if unit == 0:
        raise AntennaError("Magic reports a unit of 0 um")

    start, end = _once(lines, START), _once(lines, END)
    if not start < end < done:
        raise AntennaError("the sections of Magic's output are out of order")
    entries = _entries(lines[start + 1:end])
    if not with_net:
        return Run(unit, entries, set())

    net_start, net_end = _once(lines, f"ANTENNA NET {NET}"), _once(lines, "ANTENNA NET END")
    if not end < net_start < net_end < done:
        raise AntennaError("the sections of Magic's output are out of order")
    rects, labels = _net(lines[net_start + 1:net_end])
    if not any(text == NET for _, text in labels):
        raise AntennaError(f"the net Magic selected does not carry the {NET} label")
    return Run(unit, entries, rects)


def split_log(text):
    """The output of the two Magic runs in a log, in order."""
    runs, current = [], None
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            if int(header.group(1)) != len(runs) + 1 or header.group(2) != RUN_NAMES[len(runs)]:
                raise AntennaError(f"unexpected run header in the log: {line!r}")
            current = []
            runs.append(current)
        elif current is not None:
            current.append(line)
    if len(runs) != 2:
        raise AntennaError(f"the log holds {len(runs)} Magic runs, not 2")
    return ["\n".join(run) + "\n" for run in runs]


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

def _close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def judge(kit, divided, divisor=DIVISOR):
    """Violations from the kit's rules, and the worst ratio of the net from the divided rules."""
    by_key = {entry.key: entry for entry in divided.entries}
    for entry in kit.entries:
        twin = by_key.get(entry.key)
        if twin is None or not _close(twin.ratio, entry.ratio) or not _close(twin.limit * divisor, entry.limit):
            raise AntennaError(f"the divided rules do not repeat the violation of {entry.cell} at {entry.plane}")
    broken = {entry.key for entry in kit.entries}
    for entry in divided.entries:
        if entry.ratio > entry.limit * divisor * (1 + TOLERANCE) and entry.key not in broken:
            raise AntennaError(f"the kit's rules pass {entry.cell} at {entry.plane}, "
                               f"whose ratio {entry.ratio:g} is over {entry.limit * divisor:g}")

    # A gate rectangle that Magic prints is one tile of the gate's paint, and
    # the saved selection holds the same tiles.
    net_gates = {rect for _, rect in divided.net_rects}
    on_net = [entry for entry in divided.entries if entry.gate in net_gates]
    if not on_net:
        raise AntennaError(f"no gate of {NET} is in Magic's report")
    worst = max(on_net, key=lambda entry: entry.ratio / entry.limit)

    violations = [Violation(entry, entry.gate in net_gates, kit.unit) for entry in kit.entries]
    return Result(worst.ratio, worst.limit * divisor, worst.plane, violations)


def report(log_text):
    kit_text, divided_text = split_log(log_text)
    kit, divided = parse_run(kit_text, with_net=False), parse_run(divided_text, with_net=True)
    return judge(kit, divided)


# ---------------------------------------------------------------------------
# Magic runs
# ---------------------------------------------------------------------------

def check(root, kit, cell, build_dir):
    """Run both Magic checks on the built GDS, write the log and judge it."""
    root, build_dir = Path(root), Path(build_dir)
    gds = (build_dir / f"{cell}.gds").resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise AntennaError(f"no layout to check: {gds} is missing or empty")
    rcfile = kit.path("libs.tech/magic") / f"{kit.pdk}.magicrc"
    tech = kit.path("libs.tech/magic") / f"{kit.pdk}.tech"
    for path in (rcfile, tech):
        if not path.is_file():
            raise AntennaError(f"the kit's Magic file {path} is missing")
    log = build_dir / f"{cell}.antenna.log"
    log.unlink(missing_ok=True)

    # Magic leaves extraction files where it runs, so each run gets a
    # folder of its own.
    sections = []
    with tempfile.TemporaryDirectory(prefix=f"{cell}.antenna.", dir=build_dir) as work:
        for number, name in enumerate(RUN_NAMES, start=1):
            folder = Path(work) / f"run{number}"
            folder.mkdir()
            rules = None
            if number == 2:
                rules = folder / f"{kit.pdk}.divided.tech"
                rules.write_text(divided_rules(tech.read_text()))
                rules = str(rules)
            script = folder / "antenna.tcl"
            script.write_text(render(root, TEMPLATE, cell=cell, gds=str(gds), net=NET, tech=rules,
                                     divisor=DIVISOR))
            try:
                run = magic.run(kit, script, folder, MAGIC_MINUTES)
            except magic.MagicError as error:
                log.write_text("".join(sections))
                raise AntennaError(str(error)) from error
            output = run.stdout if run.stdout.endswith("\n") else run.stdout + "\n"
            invoked = shlex.join(magic.command(kit, script))
            sections.append(f"==== magic run {number} of 2: {name}\n$ {invoked}\n{output}")
            if run.returncode != 0:
                log.write_text("".join(sections))
                raise AntennaError(f"magic exited with status {run.returncode} in run {number}; see {log}")
    log.write_text("".join(sections))

    try:
        return report(log.read_text())
    except AntennaError as error:
        raise AntennaError(f"{error}; see {log}") from error
