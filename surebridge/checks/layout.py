"""Layout check helpers"""

import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import cells
from ..tech import LAYERS

KIT_PREFIX = "sky130_fd_pr__"

# Model stems of each device kind, its terminal count and its body terminal
DEVICE_KINDS = {
    "mos": (("nfet_", "pfet_"), 4, 3),
    "res": (("res_xhigh_po_",), 3, 2),
    "mim": (("cap_mim_m3_",), 2, None),
}


@dataclass
class Net:
    ident: int
    name: str
    shown: str


# Conductors joined through their cuts, where "heads" is poly less the
# resistor bodies and via3 over capm lands on the top plate, not on met3
DRAWN = ("diff", "poly", "poly_res", "licon", "tap", "li1", "mcon", "met1", "via", "met2", "via2", "met3",
         "via3", "capm", "met4")
STACK = (("heads", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3_metal"), ("via3_metal", "met4"), ("capm", "via3_capm"), ("via3_capm", "met4"))
METALS = ("li1", "met1", "met2", "met3", "met4")


def stack(layout, cell):
    """A netlist extractor with the conductors joined and the metals labelled."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name) for name in DRAWN}
    derived = {"heads": layers["poly"] - layers["poly_res"],
               "sd": layers["diff"] - layers["poly"],
               "via3_metal": layers["via3"] - layers["capm"],
               "via3_capm": layers["via3"] & layers["capm"]}
    for name, shapes in derived.items():
        l2n.register(shapes, name)
    layers.update(derived)

    # connect the stack and the labels of every metal
    for lower, upper in STACK:
        l2n.connect(layers[lower])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[upper])
    for metal in METALS:
        pin = f"{metal}_pin"
        shapes = l2n.make_polygon_layer(layout.layer(*LAYERS[pin]), pin)
        labels = l2n.make_text_layer(layout.layer(*LAYERS[pin]), f"{pin}_text")
        l2n.connect(shapes)
        l2n.connect(shapes, layers[metal])
        l2n.connect(labels, layers[metal])
        l2n.connect(labels, shapes)
    return l2n, layers


def top_circuit(l2n):
    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        raise CheckError("extraction found no circuit")
    return circuit


def copy_net(net):
    # copy the net out, because it dies with l2n
    return None if net is None else Net(net.cluster_id, net.name, net.expanded_name())


def owners(l2n, circuit, layer, pieces):
    """The net of each piece of one layer, keyed by the piece's box."""
    found = {}
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, layer, True)
        if shapes.is_empty():
            continue
        for piece in pieces.overlapping(shapes).each():
            found[piece.bbox()] = copy_net(net)
    return found


class CheckError(Exception):
    """A file, cell or structure that a check cannot read or identify."""


@dataclass
class Line:
    """A PASS or FAIL line; passed None marks a cell that the check leaves out."""
    passed: bool | None
    text: str


@dataclass
class Instance:
    name: str
    nets: list
    model: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


def um(nm, digits=3):
    return f"{float(nm) / 1000:.{digits}f}"


def point_um(x, y):
    return f"({um(x)}, {um(y)})"


def read_top(path):
    """A GDS file's layout and its one top cell, as drawn."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as err:
        raise CheckError(f"{path}: unreadable layout ({err})") from None
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: empty layout (no cells)")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def read_gds(path):
    """The top cell of a GDS file, flattened."""
    layout, top = read_top(path)
    top.flatten(-1, True)
    if top.bbox().empty():
        raise CheckError(f"{path}: empty layout (no shapes in {top.name})")
    return layout, top


def region(layout, cell, name):
    """The merged shapes of one layer of LAYERS."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def texts(layout, cell, name):
    """Text strings and positions on one layer of LAYERS."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_pos))
    return found


def _lines(path):
    """Numbered lines with SPICE continuations joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CheckError(f"{path}: unreadable netlist ({err})") from None
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        else:
            joined.append((number, line))
    return joined


def read_netlist(path, name):
    """The subcircuit called name from a SPICE file; any other card is an error."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    found = {}
    current = None
    for number, line in _lines(path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and current is None and len(words) > 1:
            current = Subckt(words[1], words[2:], [])
        elif head == ".ends" and current is not None and words[1:] in ([], [current.name]):
            found[current.name] = current
            current = None
        elif head.startswith("x") and current is not None:
            current.instances.append(_instance(path, number, words))
        else:
            raise CheckError(f"{path}:{number}: unparsed line {line!r}")
    if current is not None:
        raise CheckError(f"{path}: subcircuit {current.name} has no .ends line")
    if name not in found:
        listed = ", ".join(found) or "none"
        raise CheckError(f"{path}: no subcircuit {name} (found: {listed})")
    return found[name]


def _instance(path, number, words):
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    if any("=" not in word for word in words[len(positional):]):
        raise CheckError(f"{path}:{number}: unparsed line {' '.join(words)!r}")
    if len(positional) < 3:
        raise CheckError(f"{path}:{number}: instance with no nets or model")
    return Instance(positional[0], positional[1:-1], positional[-1])


def device_kind(instance):
    """The kind of a kit device from its model name, or None."""
    if not instance.model.startswith(KIT_PREFIX):
        return None
    stem = instance.model[len(KIT_PREFIX):]
    for kind, (stems, _, _) in DEVICE_KINDS.items():
        if stem.startswith(stems):
            return kind
    return None


def kit_devices(subckt, kind=None):
    """The subcircuit's X lines, kit devices of one kind, each with its kind's terminals."""
    if not subckt.instances:
        raise CheckError(f"subcircuit {subckt.name} has no devices")
    found = set()
    for instance in subckt.instances:
        if not instance.model.startswith(KIT_PREFIX):
            raise CheckError(f"{instance.name} of {subckt.name} is {instance.model}, not a kit device")
        own = device_kind(instance)
        if own is None:
            raise CheckError(f"{instance.name} of {subckt.name} is {instance.model}, "
                             f"of no known kind ({', '.join(DEVICE_KINDS)})")
        if kind is not None and own != kind:
            raise CheckError(f"{instance.name} of {subckt.name} is {instance.model}, not a {kind} device")
        terminals = DEVICE_KINDS[own][1]
        if len(instance.nets) != terminals:
            raise CheckError(f"{instance.name} of {subckt.name} has {len(instance.nets)} terminals, "
                             f"not {terminals}")
        found.add(own)
    if len(found) > 1:
        raise CheckError(f"subcircuit {subckt.name} mixes device kinds {', '.join(sorted(found))}")
    return subckt.instances


def subckt_kind(subckt):
    """The one device kind of a subcircuit."""
    return device_kind(kit_devices(subckt)[0])


def body_net(subckt, kind="mos"):
    """The one body net of every device.

    A kind with no body terminal (a MIM capacitor) takes the one port that no
    device uses.
    """
    devices = kit_devices(subckt, kind)
    index = DEVICE_KINDS[kind][2]
    if index is None:
        used = {net for instance in devices for net in instance.nets}
        free = [port for port in subckt.ports if port not in used]
        if len(free) != 1:
            raise CheckError(f"{subckt.name} has {len(free)} ports that no device uses "
                             f"({', '.join(free) or 'none'}), not one body net")
        return free[0]
    bodies = sorted({instance.nets[index] for instance in devices})
    if len(bodies) != 1:
        raise CheckError(f"devices of {subckt.name} sit on {len(bodies)} body nets ({', '.join(bodies)})")
    return bodies[0]


def resistor_bodies(layout, cell):
    """Poly under the resistor markers poly_res and urpm."""
    marked = region(layout, cell, "poly") & region(layout, cell, "poly_res")
    stray = marked - region(layout, cell, "urpm")
    if not stray.is_empty():
        box = stray.bbox()
        raise CheckError(f"poly under poly_res lies outside urpm within "
                         f"{point_um(box.left, box.bottom)}-{point_um(box.right, box.top)} um")
    return marked


def report(lines):
    """Print PASS, FAIL and SKIP lines; 1 on any failure or on nothing checked."""
    if not lines:
        print("FAIL: nothing was checked", flush=True)
        return 1
    for line in lines:
        word = "SKIP" if line.passed is None else "PASS" if line.passed else "FAIL"
        print(f"{word} {line.text}", flush=True)
    return 0 if all(line.passed is not False for line in lines) else 1


def run_cell(check, label, gds, netlist, **options):
    """One cell's lines; a check that cannot run gives a FAIL line."""
    try:
        return check(gds, netlist, **options)
    except CheckError as err:
        return [Line(False, f"{label}: {err}")]
    # report a crash as a failure so that the other cells still run
    except Exception as err:
        return [Line(False, f"{label}: check crashed ({type(err).__name__}: {err})")]


def built_from(entry, build):
    """Problems of the stamps beside a listed cell's views: a view built from
    another entry, or from one that nothing records, is not judged."""
    problems = [cells.stamp_problem(entry, Path(build) / folder) for folder in cells.STAMPED]
    return [problem for problem in problems if problem]


def main(argv, prog, check, generators, options=None):
    """Command line shared by the checks: --cells and --build, or GDS NETLIST.

    generators maps each generator the check applies to onto the keyword
    arguments that its cells are checked with. With --cells, a cell's views
    are judged only where their stamps say that they were built from its
    entry as listed now.
    """
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("files", nargs="*", metavar="GDS NETLIST", help="one cell's layout and netlist")
    parser.add_argument("--cells", help="cell list, every cell of a listed generator is checked")
    parser.add_argument("--build", default="build", help="folder with gds/ and netlist/ views")
    for flag, help_text in (options or {}).items():
        parser.add_argument(flag, help=help_text)
    args = parser.parse_args(argv)
    extra = {flag.lstrip("-"): getattr(args, flag.lstrip("-")) for flag in (options or {})}
    extra = {key: value for key, value in extra.items() if value is not None}

    # check one cell
    if not args.cells:
        if len(args.files) != 2:
            parser.error("give GDS NETLIST, or --cells with --build")
        gds, netlist = args.files
        return report(run_cell(check, Path(gds).stem, gds, netlist, **extra))

    # check every listed cell of the check's generators
    if args.files:
        parser.error("give either GDS NETLIST or --cells, not both")
    try:
        entries = cells.load(args.cells)
    except cells.CellsError as err:
        return report([Line(False, str(err))])
    chosen = [entry for entry in entries if entry["generator"] in generators]
    if not chosen:
        listed = ", ".join(generators)
        return report([Line(False, f"{args.cells}: no cell uses the generators {listed}")])
    build = Path(args.build)
    status = 0
    for entry in chosen:
        name = entry["name"]
        stale = built_from(entry, build)
        if stale:
            status |= report([Line(False, f"{name}: {'; '.join(stale)}: run make views")])
            continue
        keywords = dict(generators[entry["generator"]], **extra)
        lines = run_cell(check, name, build / "gds" / f"{name}.gds",
                         build / "netlist" / f"{name}.spice", **keywords)
        status |= report(lines)
    return status
