# ---------------------------------------------------------------------------
# design.py : reads and checks a sized design file
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

DEVICES = ("P0", "Pn", "Pb", "Ps", "Psh", "M1", "N0", "M2", "Nw", "M2c")
DEVICE_TYPES = {
    "P0": "pfet", "Pn": "pfet", "Pb": "pfet", "Ps": "pfet", "Psh": "pfet",
    "M1": "pfet", "N0": "nfet", "M2": "nfet", "Nw": "nfet", "M2c": "nfet",
}
CAPACITOR_KEYS = ("unit_w", "unit_l", "c1_units", "c2_units", "bypass_w", "bypass_l")
MODEL_KEYS = ("vx", "vinj", "alpha", "itun0", "iinj0", "vfg0", "vsd0", "n")
BENCH_KEYS = ("ibias", "cload", "supply_r", "supply_l", "mirror_w", "mirror_l")


class DesignError(ValueError):
    pass


def _number(table, key, where, positive=True):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


def check(design, source="design"):
    for key in ("kit", "cell"):
        if not isinstance(design.get(key), str):
            raise DesignError(f"{source}: '{key}' must be a string")

    devices = design.get("device")
    if not isinstance(devices, dict):
        raise DesignError(f"{source}: no [device.*] tables")
    for name in DEVICES:
        if name not in devices:
            raise DesignError(f"{source}: device {name} is missing")
        table = devices[name]
        where = f"{source}: device {name}"
        if table.get("type") != DEVICE_TYPES[name]:
            raise DesignError(f"{where}: type must be '{DEVICE_TYPES[name]}'")
        _number(table, "w", where)
        _number(table, "l", where)
        _count(table, "count", where)
    extra = sorted(set(devices) - set(DEVICES))
    if extra:
        raise DesignError(f"{source}: unknown devices {', '.join(extra)}")

    capacitor = design.get("capacitor", {})
    for key in CAPACITOR_KEYS:
        if key.endswith("_units"):
            _count(capacitor, key, f"{source}: [capacitor]")
        else:
            _number(capacitor, key, f"{source}: [capacitor]")

    model = design.get("model", {})
    for key in MODEL_KEYS:
        _number(model, key, f"{source}: [model]", positive=key != "vfg0")
    if not 0 < model["alpha"] <= 1:
        raise DesignError(f"{source}: [model] alpha must lie in (0, 1]")

    bench = design.get("bench", {})
    for key in BENCH_KEYS:
        _number(bench, key, f"{source}: [bench]")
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
