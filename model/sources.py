"""Digests of the netlists and corner parameters that a generated table was made from."""

import hashlib
import json
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/siatick.limits.toml"
MARK = "# sources digest "


class StaleTable(ValueError):
    """A table made from netlists or parameters other than the tree's."""


def corner_parameters(name, root=ROOT):
    """The corner's process, supply, temperature and parameters as the locked limits give them."""
    limits = tomllib.loads((Path(root) / LIMITS).read_text())
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return _floats(corner)
    raise ValueError(f"{LIMITS} has no corner {name!r}")


def digest(parameters, root=ROOT):
    """sha256 over every netlist in spice/ and the parameters, which must be plain data."""
    root = Path(root)
    netlists = sorted((root / "spice").glob("*.sp"))
    if not netlists:
        raise ValueError(f"no netlists under {root / 'spice'}")
    text = hashlib.sha256()
    for path in netlists:
        text.update(path.relative_to(root).as_posix().encode() + b"\0")
        text.update(path.read_bytes() + b"\0")
    text.update(json.dumps(parameters, sort_keys=True).encode())
    return text.hexdigest()


def run_corner(name, vdd, temp, root=ROOT, **params):
    """The corner as a bench ran it, in the form of corner_parameters, so that a run at the
    corner's own values gives the same digest and a run at other values another."""
    corner = corner_parameters(name, root)
    return _floats(dict(corner, vdd=vdd, temp=temp, params=dict(corner.get("params", {}), **params)))


def _floats(value):
    if isinstance(value, dict):
        return {key: _floats(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_floats(item) for item in value]
    if isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    return value


def table_digest(corners, root=ROOT, **settings):
    """Digest of a table made at the named corners with the given settings (plain data)."""
    parameters = {"corners": [corner_parameters(name, root) for name in corners], **settings}
    return digest(parameters, root)


def line(value):
    return f"{MARK}{value}"


def recorded(text):
    """The digest in the table's leading comment lines, or None."""
    for row in text.splitlines():
        if not row.startswith("#"):
            break
        if row.startswith(MARK):
            return row[len(MARK):].strip()
    return None


def check(path, expected, remedy):
    """Refuse a table whose recorded digest is missing or differs from the tree's."""
    path = Path(path)
    if not path.is_file():
        raise StaleTable(f"{path} is missing; {remedy} writes it")
    found = recorded(path.read_text())
    if found is None:
        raise StaleTable(f"{path} records no digest of its sources; regenerate it with {remedy}")
    if found != expected:
        raise StaleTable(f"{path} was made from other netlists or corner parameters than the tree's "
                         f"(recorded {found[:12]}, tree {expected[:12]}); regenerate it with {remedy}")
