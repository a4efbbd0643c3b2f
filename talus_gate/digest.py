# ---------------------------------------------------------------------------
# digest.py : fingerprint of every file a sizing reads
# ---------------------------------------------------------------------------

import hashlib
import sys
from pathlib import Path

# The kits' models and cells lie outside the tree and are not part of it.
READ = ("talus_gate/**/*.py", "templates/**/*.j2", "signoff/*.limits.toml", "signoff/autozero_*.toml",
        "signoff/pending")


class DigestError(RuntimeError):
    pass


def inputs(root, specs):
    root = Path(root).resolve()
    found = {path for pattern in READ for path in root.glob(pattern) if "__pycache__" not in path.parts}
    for spec in specs:
        path = (root / spec).resolve()
        if not path.is_file():
            raise DigestError(f"no specification {spec}")
        found.add(path)
    if not any(path.suffix == ".py" for path in found):
        raise DigestError(f"no package under {root}")
    return sorted(found)


def digest(root, specs):
    """SHA-256 over the relative name and bytes of each file, in name order."""
    root = Path(root).resolve()
    total = hashlib.sha256()
    for path in inputs(root, specs):
        total.update(path.relative_to(root).as_posix().encode() + b"\0")
        total.update(path.read_bytes() + b"\0")
    return total.hexdigest()


def main(argv=None):
    specs = sys.argv[1:] if argv is None else argv
    root = Path(__file__).resolve().parents[1]
    try:
        print(digest(root, specs))
    except DigestError as error:
        print(f"digest: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
