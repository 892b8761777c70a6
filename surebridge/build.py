"""Build every cell's views"""

import argparse
import sys
from pathlib import Path

from . import blocks, cells
from .views import spice, xschem


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surebridge.build")
    parser.add_argument("--cells", default="cells.toml")
    parser.add_argument("--out", default="build")
    parser.add_argument("--gds", action="store_true")
    parser.add_argument("--netlist", action="store_true")
    parser.add_argument("--symbols", action="store_true")
    parser.add_argument("only", nargs="*", help="cell names (default: all)")
    args = parser.parse_args(argv)
    if not (args.gds or args.netlist or args.symbols):
        args.gds = args.netlist = args.symbols = True

    try:
        entries = cells.load(args.cells)
    except cells.CellsError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    if args.only:
        missing = set(args.only) - {e["name"] for e in entries}
        if missing:
            print(f"error: not in {args.cells}: {', '.join(sorted(missing))}", file=sys.stderr)
            return 2
        entries = [e for e in entries if e["name"] in args.only]

    out = Path(args.out)
    views = [(flag, folder, suffix) for flag, folder, suffix in
             ((args.gds, "gds", ".gds"), (args.netlist, "netlist", ".spice"),
              (args.symbols, "xschem", ".sym")) if flag]

    # drop views and stamps of cells that are no longer listed; the blocks' own are kept
    if not args.only:
        listed = {e["name"] for e in entries} | set(blocks.NAMES)
        for _, folder, suffix in views:
            endings = (suffix, cells.STAMP_SUFFIX) if folder in cells.STAMPED else (suffix,)
            for path in sorted(found for ending in endings for found in (out / folder).glob(f"*{ending}")):
                if path.stem not in listed:
                    path.unlink()
                    print(f"removed {path}", flush=True)

    for entry in entries:
        try:
            primitive = cells.build(entry)
        except cells.CellsError as err:
            print(f"error: {err}", file=sys.stderr)
            return 2
        writers = {"gds": primitive.drawing.write,
                   "netlist": lambda path: spice.write(primitive, path),
                   "xschem": lambda path: xschem.write(primitive, path)}
        for _, folder, suffix in views:
            # write each view and its stamp
            where = out / folder
            where.mkdir(parents=True, exist_ok=True)
            if folder in cells.STAMPED:
                cells.clear_stamp(entry, where)
            writers[folder](where / f"{primitive.name}{suffix}")
            if folder in cells.STAMPED:
                cells.write_stamp(entry, where)
        print(f"built {primitive.name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
