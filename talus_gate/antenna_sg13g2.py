# ---------------------------------------------------------------------------
# antenna_sg13g2.py : KLayout antenna check of the SG13G2 layout
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from talus_gate.antenna import AntennaError, summary
from talus_gate.render import render

DRC_FOLDER   = "libs.tech/klayout/tech/drc"
DECK         = "rule_decks/antenna.drc"
RULES        = "rule_decks/sg13g2_tech_default.json"
RUNNER       = "run_drc.py"
NET_TEMPLATE = "sg13g2/antenna_net.py.j2"
NET          = "fg"
RUN_FOLDER   = "antenna"
MINUTES      = 10
THREADS      = 1
TOLERANCE    = 1e-9

# KLayout writes the deck's own ratio of a net onto each marker as properties,
# but the deck marks only nets over a limit. The second run therefore takes
# the deck unchanged with every antenna ratio of its rule file divided by this
# number, so that every gate with metal is marked, and reads the marker on
# fg's gate, which repeats no derivation of the deck and is exact.
DIVISOR = 1_000_000
RATIO_RULES = ("Ant_a", "Ant_b", "Ant_c", "Ant_d", "Ant_e", "Ant_f")

# ---------------------------------------------------------------------------
# Rules of the deck
# ---------------------------------------------------------------------------

# Property that holds the figure of each rule's markers. Metal and via
# ratios are cumulative from Metal1 and Via1 up, each layer measured with the
# connections below it only. Ant.b and Ant.d judge a net without a
# protection diode, Ant.e and Ant.f a net with one.
METALS = {
    "Metal1":    "m1_ratio",
    "Metal2":    "sum_m1_m2",
    "Metal3":    "sum_m1_m3",
    "Metal4":    "sum_m1_m4",
    "Metal5":    "sum_m1_m5",
    "TopMetal1": "sum_m1_tm1",
    "TopMetal2": "sum_m1_tm2",
}
VIAS = {
    "Via1":    "sum_v1",
    "Via2":    "sum_v1_v2",
    "Via3":    "sum_v1_v3",
    "Via4":    "sum_v1_v4",
    "TopVia1": "sum_v1_tv1",
    "TopVia2": "sum_v1_tv2",
}


@dataclass(frozen=True)
class Rule:
    name: str
    figure: str     # property with the ratio, or "" for a rule without one
    shape: str      # net shape the marker is drawn on: gate, field_poly, cont or ""
    metal: bool     # one rule of each metal step applies to every gate with metal


def _rules():
    rules = [Rule("Ant.a", "ratio", "field_poly", False), Rule("Ant.c", "ratio", "cont", False)]
    for layer, figure in METALS.items():
        rules += [Rule(f"Ant.b_{layer}", figure, "gate", True), Rule(f"Ant.e_{layer}", figure, "gate", True)]
    for layer, figure in VIAS.items():
        rules += [Rule(f"Ant.d_{layer}", figure, "gate", False), Rule(f"Ant.f_{layer}", figure, "gate", False)]
    rules += [Rule(name, "", "", False) for name in ("Ant.g", "Ant.h", "Ant.i")]
    return {rule.name: rule for rule in rules}


RULE_TABLE = _rules()
ORDER = list(RULE_TABLE)

# ---------------------------------------------------------------------------
# Report database
# ---------------------------------------------------------------------------

VALUE   = re.compile(r"^\[#(\w+)\] float: (\S+)$")
SHAPE   = re.compile(r"^(polygon|box): \((.*)\)$")
LIMIT   = re.compile(r"(?:=|:) (\S+?)\.?$")


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    points: frozenset
    values: tuple

    def value(self, name):
        found = dict(self.values)
        if name not in found:
            raise AntennaError(f"a marker of {self.rule} carries no {name}")
        return found[name]

    def centre(self):
        xs = [x for x, _ in self.points]
        ys = [y for _, y in self.points]
        return (min(xs) + max(xs)) / 2 / 1e4, (min(ys) + max(ys)) / 2 / 1e4


@dataclass
class Report:
    limits: dict
    markers: list


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise AntennaError(f"unreadable figure {text!r} in {where}")
    return value


def points(text, where):
    """Vertices of a KLayout polygon or box text, on a grid of 0.1 nm."""
    found = set()
    for part in re.split(r"[;/]", text):
        coordinates = part.split(",")
        if len(coordinates) != 2:
            raise AntennaError(f"unreadable shape {text!r} in {where}")
        try:
            x, y = (float(value) for value in coordinates)
        except ValueError:
            raise AntennaError(f"unreadable shape {text!r} in {where}") from None
        found.add((round(x * 1e4), round(y * 1e4)))
    if len(found) < 2:
        raise AntennaError(f"unreadable shape {text!r} in {where}")
    return frozenset(found)


def _text(element, tag, where):
    child = element.find(tag)
    if child is None or child.text is None:
        raise AntennaError(f"{where} has no {tag}")
    return child.text.strip()


def read_report(path):
    """Rule limits from the category texts and every marker of a .lyrdb report."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"the report {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"the report {path} is not readable XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"the report {path} is not a KLayout report database")

    # rules and limits
    limits = {}
    for category in root.find("categories").findall("category"):
        name = _text(category, "name", f"a category of {path}")
        if name not in RULE_TABLE:
            raise AntennaError(f"unknown rule {name} in {path}")
        if RULE_TABLE[name].figure:
            description = _text(category, "description", f"rule {name} of {path}")
            match = LIMIT.search(description)
            if not match:
                raise AntennaError(f"no limit in the text of rule {name}: {description!r}")
            limits[name] = _float(match.group(1), f"the text of rule {name}")
    missing = [name for name, rule in RULE_TABLE.items() if rule.figure and name not in limits]
    if missing:
        raise AntennaError(f"the report {path} lacks the rules {', '.join(missing)}")

    # markers
    markers = []
    for item in root.find("items").findall("item"):
        rule = _text(item, "category", f"an item of {path}").strip("'")
        if rule not in RULE_TABLE:
            raise AntennaError(f"a marker of unknown rule {rule} in {path}")
        cell = _text(item, "cell", f"a marker of {rule}")
        shape, values = None, []
        values_element = item.find("values")
        for value in values_element.findall("value") if values_element is not None else []:
            text = (value.text or "").strip()
            number, outline = VALUE.match(text), SHAPE.match(text)
            if number:
                values.append((number.group(1), _float(number.group(2), f"a marker of {rule}")))
            elif outline and shape is None:
                shape = points(outline.group(2), f"a marker of {rule}")
            else:
                raise AntennaError(f"unparsed value {text!r} in a marker of {rule}")
        if shape is None:
            raise AntennaError(f"a marker of {rule} has no shape")
        markers.append(Marker(rule, cell, shape, tuple(values)))
    return Report(limits, markers)


# ---------------------------------------------------------------------------
# Shapes of the net
# ---------------------------------------------------------------------------

NET_LINE   = re.compile(r"^ANTENNA SHAPE (gate|field_poly|cont) \((.*)\)$")
NET_IGNORE = re.compile(r"^ANTENNA DBU \S+$")


def parse_net(text):
    """Polygons of the net by kind, from the output of the net script."""
    lines = [line for line in text.splitlines() if line.strip()]
    failed = next((line for line in lines if line.startswith("ANTENNA FAILED")), None)
    if failed:
        raise AntennaError(f"the net script stopped: {failed}")
    starts = [k for k, line in enumerate(lines) if line == f"ANTENNA NET {NET}"]
    ends = [k for k, line in enumerate(lines) if line == "ANTENNA DONE"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise AntennaError(f"the net script's output holds no single section of {NET}")
    shapes = {"gate": set(), "field_poly": set(), "cont": set()}
    for line in lines[starts[0] + 1:ends[0]]:
        match = NET_LINE.match(line)
        if match:
            shapes[match.group(1)].add(points(match.group(2), f"the {NET} net"))
        elif not NET_IGNORE.match(line):
            raise AntennaError(f"unparsed line in the {NET} net: {line!r}")
    if not shapes["gate"]:
        raise AntennaError(f"the {NET} net has no gate")
    return shapes


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

@dataclass
class Violation:
    marker: Marker
    limit: float

    def describe(self):
        x, y = self.marker.centre()
        rule = RULE_TABLE[self.marker.rule]
        figure = ""
        if rule.figure:
            figure = f": ratio {self.marker.value(rule.figure):.1f} >= limit {self.limit:g}"
        return f"antenna: violation {self.marker.rule} in {self.marker.cell}{figure}, at ({x:.2f}, {y:.2f}) um"


@dataclass
class Result:
    ratio: float
    limit: float
    rule: str
    violations: list = field(default_factory=list)

    def lines(self):
        return ([violation.describe() for violation in self.violations]
                + [summary(NET, self.ratio, self.limit, self.rule, len(self.violations))])


def _close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def worst(candidates):
    """The (ratio, limit, rule) nearest its limit; the lowest rule of the deck wins a tie."""
    return max(candidates, key=lambda found: (found[0] / found[1], -ORDER.index(found[2])))


def judge(kit, divided, net, divisor=DIVISOR):
    """Violations from the kit's run, and the worst ratio of the net from the divided run."""
    for name, limit in kit.limits.items():
        if not _close(divided.limits[name] * divisor, limit):
            raise AntennaError(f"the divided run has limit {divided.limits[name]:g} for {name}, "
                               f"not {limit:g} / {divisor}")

    # kit's violations
    violations = []
    for marker in kit.markers:
        rule = RULE_TABLE[marker.rule]
        limit = kit.limits.get(marker.rule, math.nan)
        if rule.figure and not marker.value(rule.figure) >= limit * (1 - TOLERANCE):
            raise AntennaError(f"a marker of {marker.rule} has ratio {marker.value(rule.figure):g}, "
                               f"under its limit {limit:g}")
        violations.append(Violation(marker, limit))

    # ratios of the net
    candidates = []
    for marker in divided.markers:
        rule = RULE_TABLE[marker.rule]
        if rule.figure and marker.points in net[rule.shape]:
            candidates.append((marker.value(rule.figure), kit.limits[marker.rule], marker.rule))
    found = {name for _, _, name in candidates}
    if not any(RULE_TABLE[name].shape == "gate" for name in found):
        raise AntennaError(f"no gate of {NET} is in the divided run's report")
    for needed in ("Ant.a", "Ant.c"):
        if needed not in found:
            raise AntennaError(f"no marker of {needed} is on the {NET} net in the divided run's report")
    for layer in METALS:
        if not found & {f"Ant.b_{layer}", f"Ant.e_{layer}"}:
            raise AntennaError(f"no marker of {layer} is on the {NET} net in the divided run's report")

    # both runs agree on the net
    broken = {marker.rule for marker in kit.markers}
    for ratio, limit, name in candidates:
        if ratio >= limit * (1 + TOLERANCE) and name not in broken:
            raise AntennaError(f"the kit's run passes {name}, whose ratio {ratio:g} on {NET} "
                               f"is over its limit {limit:g}")

    ratio, limit, name = worst(candidates)
    return Result(ratio, limit, name, violations)


# ---------------------------------------------------------------------------
# KLayout runs
# ---------------------------------------------------------------------------

def divided_rules(rules_text, divisor=DIVISOR):
    """The kit's rule file with every antenna ratio divided."""
    rules = json.loads(rules_text)
    values = rules.get("drc_rules", {})
    for name in RATIO_RULES:
        if name not in values:
            raise AntennaError(f"the kit's rule file has no {name}")
        values[name] = _float(str(values[name]), f"rule {name} of the kit's rule file") / divisor
    return json.dumps(rules, indent=4) + "\n"


def _run(command, folder, name):
    """Run one tool in folder, keeping its output there."""
    log = folder / f"{name}.out"
    try:
        run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise AntennaError(f"{command[0]} is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AntennaError(f"{name} ran longer than {MINUTES} minutes; see {folder}") from None
    log.write_text(run.stdout)
    return run, log


def _python():
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not shutil.which(python):
        raise AntennaError("PYTHON_EXE does not name a Python with the klayout module, "
                           "which the kit's run_drc.py needs")
    return python


def check(root, kit, cell, build_dir):
    """Run the kit's deck, the divided deck and the net script on the built GDS, and judge them."""
    root, build_dir = Path(root), Path(build_dir)
    gds = (build_dir / f"{cell}.gds").resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise AntennaError(f"no layout to check: {gds} is missing or empty")
    drc = kit.path(DRC_FOLDER)
    for path in (drc / RUNNER, drc / DECK, drc / RULES):
        if not path.is_file():
            raise AntennaError(f"the kit's file {path} is missing")
    python = _python()
    klayout = shutil.which("klayout")
    if not klayout:
        raise AntennaError("klayout is not installed or not on PATH")

    work = build_dir / RUN_FOLDER
    shutil.rmtree(work, ignore_errors=True)
    folders = {name: work / name for name in ("kit", "divided", "net")}
    for folder in folders.values():
        folder.mkdir(parents=True)

    # kit's deck as shipped
    folder = folders["kit"]
    run, log = _run([python, str(drc / RUNNER), f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder}",
                     "--antenna_only", "--mp=1", f"--density_thr={THREADS}"], folder, "run_drc")
    if run.returncode not in (0, 1):
        raise AntennaError(f"run_drc.py exited with status {run.returncode}; see {log}")
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"run_drc.py wrote {len(reports)} reports, not 1; see {log}")
    kit_report = read_report(reports[0])
    if (run.returncode == 1) != bool(kit_report.markers):
        raise AntennaError(f"run_drc.py exited with status {run.returncode} on a report with "
                           f"{len(kit_report.markers)} markers; see {log}")

    # same deck with divided rules
    folder = folders["divided"]
    rules = folder / "antenna_rules_divided.json"
    rules.write_text(divided_rules((drc / RULES).read_text()))
    report = folder / f"{cell}_antenna_divided.lyrdb"

    # The flat mode puts every marker in the top cell's coordinates, where the
    # net's shapes are; the ratios do not depend on the mode.
    switches = {"input": gds, "topcell": cell, "report": report, "log": folder / "antenna.log",
                "threads": THREADS, "run_mode": "flat", "drc_json_default": rules, "drc_json": rules}
    command = [klayout, "-b", "-r", str(drc / DECK)]
    for name, value in switches.items():
        command += ["-rd", f"{name}={value}"]
    run, log = _run(command, folder, "klayout")
    if run.returncode != 0:
        raise AntennaError(f"klayout exited with status {run.returncode} on the divided deck; see {log}")
    divided = read_report(report)

    # shapes of the net
    folder = folders["net"]
    script = folder / "antenna_net.py"
    script.write_text(render(root, NET_TEMPLATE, gds=str(gds), cell=cell, net=NET))
    run, log = _run([klayout, "-b", "-r", str(script)], folder, "klayout")
    if run.returncode != 0 and "ANTENNA FAILED" not in run.stdout:
        raise AntennaError(f"klayout exited with status {run.returncode} on the net script; see {log}")
    try:
        net = parse_net(run.stdout)
    except AntennaError as error:
        raise AntennaError(f"{error}; see {log}") from error

    return judge(kit_report, divided, net)
