# ---------------------------------------------------------------------------
# design.py : reads and checks a sized design file
# ---------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from .kits import KITS

DEVICES = ("P0", "Pn", "Pb", "Ps", "Psh", "M1", "N0", "M2", "Nw", "M2c")
DEVICE_TYPES = {
    "P0": "pfet", "Pn": "pfet", "Pb": "pfet", "Ps": "pfet", "Psh": "pfet",
    "M1": "pfet", "N0": "nfet", "M2": "nfet", "Nw": "nfet", "M2c": "nfet",
}
CAPACITOR_KEYS = ("unit_w", "unit_l", "c1_units", "c2_units", "bypass_w", "bypass_l")
MODEL_KEYS = ("vx", "vinj", "alpha", "itun0", "iinj0", "vfg0", "vsd0", "n")
BENCH_KEYS = ("ibias", "cload", "supply_r", "supply_l", "mirror_w", "mirror_l")
DRAWN_CAPACITOR_KEYS = ("unit_w", "unit_l", "bypass_w", "bypass_l")
DRAWN_BENCH_KEYS = ("mirror_w", "mirror_l")
MAX_FINGER = 10.0    # um, widest finger the layout draws


class DesignError(ValueError):
    pass


def _number(table, key, where, positive=True):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def _table(design, key, where):
    table = design.get(key, {})
    if not isinstance(table, dict):
        raise DesignError(f"{where}: '{key}' must be a table, not {table!r}")
    return table


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


def fingers(width):
    return max(1, math.ceil(width / MAX_FINGER - 1e-9))


def _on_grid(value, grid):
    steps = value / grid
    return round(steps) >= 1 and abs(steps - round(steps)) < 1e-6


def _drawn(table, key, where, kit):
    value = table[key]
    if not _on_grid(value, kit.grid):
        raise DesignError(f"{where}: '{key}' = {value} um is off the {kit.grid:g} um manufacturing grid of {kit.name}")


def check(design, source="design"):
    for key in ("kit", "cell"):
        if not isinstance(design.get(key), str):
            raise DesignError(f"{source}: '{key}' must be a string")
    kit = KITS.get(design["kit"])
    if kit is None:
        known = ", ".join(sorted(KITS))
        raise DesignError(f"{source}: sized for kit '{design['kit']}', which has no kit facts (known: {known})")

    devices = design.get("device")
    if not isinstance(devices, dict):
        raise DesignError(f"{source}: no [device.*] tables")
    for name in DEVICES:
        if name not in devices:
            raise DesignError(f"{source}: device {name} is missing")
        where = f"{source}: device {name}"
        table = _table(devices, name, where)
        if table.get("type") != DEVICE_TYPES[name]:
            raise DesignError(f"{where}: type must be '{DEVICE_TYPES[name]}'")
        _number(table, "w", where)
        _number(table, "l", where)
        _count(table, "count", where)
        _drawn(table, "w", where, kit)
        _drawn(table, "l", where, kit)
        count = fingers(table["w"])
        if not _on_grid(table["w"] / count, kit.grid):
            raise DesignError(f"{where}: 'w' = {table['w']} um in {count} fingers of {table['w'] / count:.6g} um "
                              f"puts each finger off the {kit.grid:g} um manufacturing grid of {kit.name}")
    extra = sorted(set(devices) - set(DEVICES))
    if extra:
        raise DesignError(f"{source}: unknown devices {', '.join(extra)}")

    capacitor = _table(design, "capacitor", source)
    for key in CAPACITOR_KEYS:
        if key.endswith("_units"):
            _count(capacitor, key, f"{source}: [capacitor]")
        else:
            _number(capacitor, key, f"{source}: [capacitor]")
    for key in DRAWN_CAPACITOR_KEYS:
        _drawn(capacitor, key, f"{source}: [capacitor]", kit)

    model = _table(design, "model", source)
    for key in MODEL_KEYS:
        _number(model, key, f"{source}: [model]", positive=key != "vfg0")
    if not 0 < model["alpha"] <= 1:
        raise DesignError(f"{source}: [model] alpha must lie in (0, 1]")

    bench = _table(design, "bench", source)
    for key in BENCH_KEYS:
        _number(bench, key, f"{source}: [bench]")
    for key in DRAWN_BENCH_KEYS:
        _drawn(bench, key, f"{source}: [bench]", kit)
    return design


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        design = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"design file {path} cannot be read: {error}") from error
    return check(design, str(path))
