# ---------------------------------------------------------------------------
# limits.py : rows of the copied locked limits files
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path


class LimitsError(ValueError):
    pass


def limits_file(root, kit):
    return Path(root) / "signoff" / f"autozero_{kit.name}.limits.toml"


def _read(path):
    if not path.is_file():
        raise LimitsError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path} cannot be read: {error}") from error


def row(root, kit, name):
    path = limits_file(root, kit)
    table = _read(path)
    found = [spec for spec in table.get("spec", []) if spec.get("name") == name]
    if len(found) != 1:
        raise LimitsError(f"{path}: {len(found)} rows named '{name}', not one")
    return found[0]


def gain_window(root, kit):
    """The midband gain row's bounds in dB."""
    gain = row(root, kit, "gain_db")
    low, high = gain.get("min"), gain.get("max")
    for key, value in (("min", low), ("max", high)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LimitsError(f"{limits_file(root, kit)}: gain_db has no numeric '{key}'")
    if not low < high:
        raise LimitsError(f"{limits_file(root, kit)}: gain_db min {low} is not below max {high}")
    return float(low), float(high)


def _value(path, where, table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LimitsError(f"{path}: {where} has no numeric '{key}'")
    return float(value)


def corners(root, kit):
    """The locked corners: name, process, vdd, temp and bias_scale."""
    path = limits_file(root, kit)
    found = []
    for corner in _read(path).get("corner", []):
        name = corner.get("name")
        if not isinstance(name, str) or not isinstance(corner.get("process"), str):
            raise LimitsError(f"{path}: a corner has no name or process")
        params = corner.get("params", {})
        found.append({
            "name": name,
            "process": corner["process"],
            "vdd": _value(path, f"corner {name}", corner, "vdd"),
            "temp": _value(path, f"corner {name}", corner, "temp"),
            "bias_scale": _value(path, f"corner {name}", params, "bias_scale"),
        })
    if not found:
        raise LimitsError(f"{path}: no corners")
    return found


def locked_rows(root, kit):
    path = limits_file(root, kit)
    return [dict(spec) for spec in _read(path).get("spec", [])]


def project_rows(root, kit):
    """The project's own [[spec]] rows of signoff/autozero_KIT.toml."""
    path = Path(root) / "signoff" / f"autozero_{kit.name}.toml"
    return [dict(spec) for spec in _read(path).get("spec", [])]


def pending_keys(root):
    """The keys of signoff/pending, the project's one list of what is not met or not built."""
    path = Path(root) / "signoff" / "pending"
    if not path.is_file():
        raise LimitsError(f"{path} does not exist")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise LimitsError(f"{path}, line {number}: a key with no reason")
        keys.append(words[0])
    return keys
