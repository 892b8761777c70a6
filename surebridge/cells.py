"""The cell list and its generators"""

import json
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


# Views built with a stamp of their entry beside each cell: the ones that
# the layout checks read
STAMPED = ("gds", "netlist")
STAMP_SUFFIX = ".entry"
STAMP_KEYS = ("name", "generator", "params")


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


# Build stamps
def canonical(value):
    """One line of JSON with sorted keys.

    Numbers keep their type, so 4 and 4.0 differ: a count takes 4 and
    refuses 4.0. Dates and times, which no generator takes, become text.
    """
    return json.dumps(value, sort_keys=True, separators=(",", ":"),
                      default=lambda other: f"{type(other).__name__} {other.isoformat()}")


def stamp(entry):
    """The stamp of an entry: its name, generator and parameters, as canonical JSON."""
    return canonical({key: entry[key] for key in STAMP_KEYS})


def stamp_path(folder, name):
    return Path(folder) / f"{name}{STAMP_SUFFIX}"


def clear_stamp(entry, folder):
    # a view cut short by a failed write is then left with no stamp
    stamp_path(folder, entry["name"]).unlink(missing_ok=True)


def write_stamp(entry, folder):
    path = stamp_path(folder, entry["name"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stamp(entry) + "\n")


def differences(built, entry):
    """What the built entry and the listed one hold differently, key by key."""
    found = []
    for key in ("name", "generator"):
        if canonical(built[key]) != canonical(entry[key]):
            found.append(f"{key} built {canonical(built[key])}, listed {canonical(entry[key])}")
    params = entry["params"]
    for key in sorted(set(built["params"]) | set(params)):
        old = canonical(built["params"][key]) if key in built["params"] else "unset"
        new = canonical(params[key]) if key in params else "unset"
        if old != new:
            found.append(f"{key} built {old}, listed {new}")
    return ", ".join(found)


def stamp_problem(entry, folder):
    """None where folder holds the stamp of this entry; else why its view
    cannot be judged against it."""
    path = stamp_path(folder, entry["name"])
    if not path.is_file():
        return f"{path}: no such file, so the entry that the view was built from is unknown"
    try:
        built = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as err:
        return f"{path}: unreadable stamp ({err})"
    if (not isinstance(built, dict) or sorted(built) != sorted(STAMP_KEYS)
            or not isinstance(built["params"], dict)):
        return f"{path}: garbled stamp, not one table of {', '.join(STAMP_KEYS)}"
    if canonical(built) == stamp(entry):
        return None
    return f"{path}: built from another entry ({differences(built, entry)})"
