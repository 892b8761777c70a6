"""The cell list and its generators"""

import tomllib
from pathlib import Path

from .primitives import chopper as chopper_module
from .primitives import guard as guard_module
from .primitives import mim as mim_module
from .primitives import mirror as mirror_module
from .primitives import mos as mos_module
from .primitives import pair as pair_module
from .primitives import rstring as rstring_module

GENERATORS = {
    "mos": mos_module.mos,
    "mos_ring": mos_module.mos_ring,
    "guard": guard_module.guard,
    "pair": pair_module.pair,
    "mirror": mirror_module.mirror,
    "chopper": chopper_module.chopper,
    "rstring": rstring_module.rstring,
    "mim": mim_module.mim,
}


class CellsError(ValueError):
    pass


def load(path="cells.toml"):
    """Read cells.toml; every entry needs a name, a known generator and params."""
    path = Path(path)
    if not path.is_file():
        raise CellsError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CellsError(f"{path}: not valid TOML ({err})") from None
    unknown = set(data) - {"cell"}
    if unknown:
        raise CellsError(f"{path}: unknown top-level keys {sorted(unknown)}")
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise CellsError(f"{path}: no [[cell]] entries")
    seen = set()
    for index, entry in enumerate(entries, 1):
        where = f"{path}: cell {index}"
        if not isinstance(entry, dict):
            raise CellsError(f"{where}: not a table")
        extra = set(entry) - {"name", "generator", "params"}
        if extra:
            raise CellsError(f"{where}: unknown keys {sorted(extra)}")
        for key in ("name", "generator", "params"):
            if key not in entry:
                raise CellsError(f"{where}: missing '{key}'")
        if not isinstance(entry["name"], str) or not entry["name"]:
            raise CellsError(f"{where}: 'name' must be a non-empty string")
        if entry["generator"] not in GENERATORS:
            raise CellsError(f"{where} ({entry['name']}): unknown generator "
                             f"{entry['generator']!r}; known: {', '.join(GENERATORS)}")
        if not isinstance(entry["params"], dict):
            raise CellsError(f"{where} ({entry['name']}): 'params' must be a table")
        if entry["name"] in seen:
            raise CellsError(f"{where}: {entry['name']} is listed twice")
        seen.add(entry["name"])
    return entries


def build(entry):
    """Run one entry's generator; the drawn name must equal the listed one."""
    generator = GENERATORS[entry["generator"]]
    try:
        primitive = generator(**entry["params"])
    except TypeError as err:
        raise CellsError(f"{entry['name']}: bad parameters ({err})") from None
    except ValueError as err:
        raise CellsError(f"{entry['name']}: {err}") from None
    if primitive.name != entry["name"]:
        raise CellsError(f"{entry['name']}: the generator names this cell {primitive.name}")
    return primitive


def names(path="cells.toml"):
    return [entry["name"] for entry in load(path)]
