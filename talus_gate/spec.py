# ---------------------------------------------------------------------------
# spec.py : reads and checks the specification table
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

TOP_KEYS = ("cell", "row", "supply", "temperature", "bias", "load", "model")
ROW_KEYS = ("name", "min", "max", "unit", "about", "stretch")
MODEL_KEYS = ("vx", "vinj", "alpha", "itun0", "iinj0")
REQUIRED_ROWS = {
    "gain_db": ("min", "max"),
    "corner_hz": ("max",),
    "psrr_10k_db": ("min",),
    "supply_current_ua": ("max",),
    "area_um2": ("max",),
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    min: float | None
    max: float | None
    unit: str
    about: str
    stretch: bool


@dataclass(frozen=True)
class Spec:
    path: str
    cell: str
    rows: dict
    supply: dict
    supply_tolerance: float
    temp_min: float
    temp_max: float
    ibias: float
    bias_tolerance: float
    cload: float
    model: dict
    model_source: dict

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"{self.path}: no row '{name}'")
        return self.rows[name]

    def vdd(self, kit_name):
        if kit_name not in self.supply:
            raise SpecError(f"{self.path}: [supply.nominal] gives no supply for kit '{kit_name}'")
        return self.supply[kit_name]

    def vdd_range(self, kit_name):
        nominal = self.vdd(kit_name)
        return (round(nominal * (1 - self.supply_tolerance), 9),
                round(nominal * (1 + self.supply_tolerance), 9))

    def bias_range(self):
        return round(1 - self.bias_tolerance, 9), round(1 + self.bias_tolerance, 9)

    def gain_window(self):
        gain = self.row("gain_db")
        return gain.min, gain.max


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _table(parent, key, where):
    if key not in parent:
        raise SpecError(f"{where}: [{key}] is missing")
    table = parent[key]
    if not isinstance(table, dict):
        raise SpecError(f"{where}: '{key}' must be a table, not {table!r}")
    return table


def _keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'")


def _number(table, key, where, positive=False):
    if key not in table:
        raise SpecError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{where}: '{key}' must be positive, not {value!r}")
    return float(value)


def _text(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: '{key}' is missing")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{where}: '{key}' must be a non-empty string, not {value!r}")
    return value


def _tolerance(table, where):
    percent = _number(table, "tolerance_pct", where)
    if not 0 <= percent < 100:
        raise SpecError(f"{where}: 'tolerance_pct' must lie in [0, 100), not {percent:g}")
    return percent / 100


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def _rows(table, source):
    found = table.get("row")
    if not isinstance(found, list) or not found:
        raise SpecError(f"{source}: no [[row]] tables")

    rows = {}
    for index, entry in enumerate(found, 1):
        if not isinstance(entry, dict):
            raise SpecError(f"{source}: row {index} must be a table")
        name = _text(entry, "name", f"{source}: row {index}")
        where = f"{source}: row '{name}'"
        if name in rows:
            raise SpecError(f"{where} appears twice")
        _keys(entry, ROW_KEYS, where)

        low = _number(entry, "min", where) if "min" in entry else None
        high = _number(entry, "max", where) if "max" in entry else None
        if low is None and high is None:
            raise SpecError(f"{where}: needs 'min' or 'max'")
        if low is not None and high is not None and not low < high:
            raise SpecError(f"{where}: 'min' {low:g} is not below 'max' {high:g}")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecError(f"{where}: 'stretch' must be true or false, not {stretch!r}")

        rows[name] = Row(name, low, high, _text(entry, "unit", where), _text(entry, "about", where), stretch)

    for name, bounds in REQUIRED_ROWS.items():
        if name not in rows:
            raise SpecError(f"{source}: required row '{name}' is missing")
        for key in bounds:
            if getattr(rows[name], key) is None:
                raise SpecError(f"{source}: row '{name}': '{key}' is missing")

    # The cell inverts, and the window is read as the magnitude of C1/C2.
    gain = rows["gain_db"]
    if not gain.min > 0:
        raise SpecError(f"{source}: row 'gain_db': the cell's gain is -C1/C2 and the window gives its magnitude, "
                        f"which must lie above 0 dB, not {gain.min:g} to {gain.max:g} dB")
    return rows


def _supply(table, source):
    where = f"{source}: [supply]"
    supply = _table(table, "supply", source)
    _keys(supply, ("tolerance_pct", "nominal"), where)
    tolerance = _tolerance(supply, where)

    nominal = _table(supply, "nominal", where)
    if not nominal:
        raise SpecError(f"{source}: [supply.nominal] names no kit")
    volts = {kit: _number(nominal, kit, f"{source}: [supply.nominal]", positive=True) for kit in nominal}
    return volts, tolerance


def _model(table, source):
    where = f"{source}: [model]"
    model = _table(table, "model", source)
    _keys(model, MODEL_KEYS + ("source",), where)
    values = {key: _number(model, key, where, positive=True) for key in MODEL_KEYS}
    if values["alpha"] > 1:
        raise SpecError(f"{where}: 'alpha' must lie in (0, 1], not {values['alpha']:g}")

    cited = _table(model, "source", where)
    _keys(cited, MODEL_KEYS, f"{source}: [model.source]")
    sources = {key: _text(cited, key, f"{source}: [model.source]") for key in MODEL_KEYS}
    return values, sources


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def parse(text, source):
    source = str(source)
    if isinstance(text, bytes):
        try:
            text = text.decode("utf-8")
        except UnicodeDecodeError as error:
            raise SpecError(f"{source}: not UTF-8 text (byte {error.start})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        cause = " ".join(str(error).split())
        raise SpecError(f"{source}: garbled TOML: {cause}") from error

    _keys(table, TOP_KEYS, source)
    cell = _text(table, "cell", source)
    rows = _rows(table, source)
    supply, supply_tolerance = _supply(table, source)

    where = f"{source}: [temperature]"
    temperature = _table(table, "temperature", source)
    _keys(temperature, ("min_c", "max_c"), where)
    temp_min = _number(temperature, "min_c", where)
    temp_max = _number(temperature, "max_c", where)
    if not temp_min < temp_max:
        raise SpecError(f"{where}: 'min_c' {temp_min:g} is not below 'max_c' {temp_max:g}")

    where = f"{source}: [bias]"
    bias = _table(table, "bias", source)
    _keys(bias, ("ibias", "tolerance_pct"), where)
    ibias = _number(bias, "ibias", where, positive=True)
    bias_tolerance = _tolerance(bias, where)

    where = f"{source}: [load]"
    load_table = _table(table, "load", source)
    _keys(load_table, ("cload",), where)
    cload = _number(load_table, "cload", where, positive=True)

    model, model_source = _model(table, source)
    return Spec(source, cell, rows, supply, supply_tolerance, temp_min, temp_max,
                ibias, bias_tolerance, cload, model, model_source)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: specification file does not exist")
    return parse(path.read_bytes(), path)
