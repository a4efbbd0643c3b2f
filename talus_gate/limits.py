# ---------------------------------------------------------------------------
# limits.py : rows of the copied locked limits files
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path


class LimitsError(ValueError):
    pass


def limits_file(root, kit):
    return Path(root) / "signoff" / f"autozero_{kit.name}.limits.toml"


def row(root, kit, name):
    path = limits_file(root, kit)
    if not path.is_file():
        raise LimitsError(f"limits file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"limits file {path} cannot be read: {error}") from error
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
