"""Source wiring of a pair's fingers in an extracted netlist"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Side of each gate net
SIDES = {"G1": "A", "G2": "B"}
SOURCE = "S"
PAIR_PORTS = ["DA", "DB", "G1", "G2", "S", "B"]

# SPICE value suffixes, longest first so that meg wins over m
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12))
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?")


class WiringError(Exception):
    pass


@dataclass
class Finger:
    """One active finger: its side, name, source node, the resistance from
    the S port to that node, and the node's voltage against the port."""
    side: str
    name: str
    node: str
    ohm: float = 0.0
    volts: float = 0.0


@dataclass
class Wiring:
    cell: str
    polarity: str
    fingers: list

    def mean(self, side):
        return float(np.mean([finger.volts for finger in self.fingers if finger.side == side]))

    @property
    def difference(self):
        """A's mean source voltage less B's."""
        return self.mean("A") - self.mean("B")


def value(text, where):
    """A SPICE number with its suffix: 1.5k, 2meg, 37.6"""
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"{where}: {text!r} is no number")
    number, rest = float(match.group(0)), text.lower()[match.end():]
    for suffix, scale in SUFFIXES:
        if rest.startswith(suffix):
            return number * scale
    if rest:
        raise WiringError(f"{where}: {text!r} is no number")
    return number


def base(node):
    """The net of a node: S__label3xt4 -> S"""
    return node.split("__")[0]


def subckt_lines(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    lines = text.replace("\r\n", "\n").replace("\n+", " ").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for inner in lines[index + 1:]:
                first = inner.split()[0].lower() if inner.split() else ""
                if first == ".ends":
                    return words[2:], body
                if first == ".subckt":
                    break
                body.append(inner)
            raise WiringError(f"{cell} has no .ends")
    raise WiringError(f"no subcircuit {cell}")


def read(text, cell):
    """The active fingers of a pair and the resistors among its S pieces.

    A finger of G1 is A's, of G2 B's; it must lie between S and a drain.
    Dummies, with their gates on the body, are left out.
    """
    ports, body = subckt_lines(text, cell)
    if ports != PAIR_PORTS:
        raise WiringError(f"{cell} has ports {' '.join(ports)}, not a pair's {' '.join(PAIR_PORTS)}")
    fingers, resistors, models = [], [], set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{cell}: {words[0]}"
        kind = words[0][0].upper()
        if kind in "XM" and len(words) >= 6 and "fet" in words[5]:
            drain, gate, source = words[1:4]
            models.add(words[5])
            if base(gate) not in SIDES:
                continue
            ends = [node for node in (drain, source) if base(node) == SOURCE]
            if len(ends) != 1:
                raise WiringError(f"{where} of {base(gate)} lies between {base(drain)} and {base(source)}, "
                                  f"not {SOURCE} and a drain")
            fingers.append(Finger(SIDES[base(gate)], words[0], ends[0]))
        elif kind == "R":
            if len(words) < 4:
                raise WiringError(f"{where} has no value")
            ohm = value(words[3], where)
            if ohm <= 0:
                raise WiringError(f"{where} has {words[3]} ohm")
            first, second = words[1:3]
            if (base(first) == SOURCE) != (base(second) == SOURCE):
                raise WiringError(f"{where} joins {first} to {second}")
            if base(first) == SOURCE:
                resistors.append((first, second, ohm))
    counts = [sum(finger.side == side for finger in fingers) for side in "AB"]
    if not counts[0] or counts[0] != counts[1]:
        raise WiringError(f"{cell} has {counts[0]} fingers of A and {counts[1]} of B")
    polarities = {"n" if "nfet" in model else "p" if "pfet" in model else "?" for model in models}
    if len(polarities) != 1 or "?" in polarities:
        raise WiringError(f"{cell} holds models {', '.join(sorted(models))}, not fets of one polarity")
    return fingers, resistors, polarities.pop()


def conductances(resistors, nodes):
    """The nodal matrix of the S pieces, the port S among them."""
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, ohm in resistors:
        i, j = index[first], index[second]
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm
    return matrix


def unjoined(resistors, nodes):
    """Nodes that no path of resistors joins to the port."""
    reached, edges = {SOURCE}, {}
    for first, second, _ in resistors:
        edges.setdefault(first, []).append(second)
        edges.setdefault(second, []).append(first)
    todo = [SOURCE]
    while todo:
        for other in edges.get(todo.pop(), []):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    return [node for node in nodes if node not in reached]


def solve(text, cell, tail):
    """Each finger's source voltage with the tail split evenly over the
    fingers, and each source node's resistance from the port.

    The S port is the reference. An nfet pair's fingers push their current
    into the S pieces and a pfet pair's draw it out, so an nfet pair's
    sources stand above the port and a pfet pair's below it.
    """
    fingers, resistors, polarity = read(text, cell)
    nodes = sorted({SOURCE} | {node for first, second, _ in resistors for node in (first, second)}
                   | {finger.node for finger in fingers})
    loose = unjoined(resistors, nodes)
    if loose:
        raise WiringError(f"{cell}: {', '.join(loose)} joined to no path of resistors to {SOURCE}")
    index = {node: number for number, node in enumerate(nodes)}
    inner = [number for node, number in index.items() if node != SOURCE]
    matrix = conductances(resistors, nodes)[np.ix_(inner, inner)]
    row = {number: place for place, number in enumerate(inner)}

    # the tail split evenly
    per_finger = tail / len(fingers)
    sign = 1.0 if polarity == "n" else -1.0
    injected = np.zeros(len(inner))
    for finger in fingers:
        if finger.node != SOURCE:
            injected[row[index[finger.node]]] += sign * per_finger
    volts = np.linalg.solve(matrix, injected) if inner else injected
    ohms = np.linalg.inv(matrix).diagonal() if inner else np.zeros(0)
    for finger in fingers:
        if finger.node != SOURCE:
            place = row[index[finger.node]]
            finger.volts, finger.ohm = float(volts[place]), float(ohms[place])
    return Wiring(cell, polarity, fingers)


def pair_cells(text):
    """Every subcircuit with a pair's ports, in order."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[2:] == PAIR_PORTS:
            found.append(words[1])
    return found


def report(wiring, tail, slope):
    """The fingers of each side, then the sides' means and the offset at the gate."""
    print(f"{wiring.cell}: {wiring.polarity}fet, {len(wiring.fingers) // 2} fingers a side, "
          f"{tail / 2 * 1e6:g} uA a side", flush=True)
    for side in "AB":
        for finger in sorted((finger for finger in wiring.fingers if finger.side == side), key=lambda item: item.node):
            print(f"  {side} {finger.name:6s} {finger.node:24s} {finger.ohm:9.2f} ohm {finger.volts * 1e6:10.2f} uV",
                  flush=True)
    print(f"  source mean A {wiring.mean('A') * 1e6:.2f} uV, B {wiring.mean('B') * 1e6:.2f} uV, "
          f"A - B {wiring.difference * 1e6:.2f} uV; at the gate x {slope:g}: "
          f"{wiring.difference * slope * 1e6:.2f} uV", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/study/pair_wiring.py",
                                     description="solve the S wiring of pairs extracted with resistance")
    parser.add_argument("netlist", help="an extracted netlist: signoff extract or a bench run's cells.spice")
    parser.add_argument("cells", nargs="*", help="pair cells (default: every subcircuit with a pair's ports)")
    parser.add_argument("--tail", type=float, default=10e-6, help="tail current in A, split evenly (default 10u)")
    parser.add_argument("--slope", type=float, default=1.0,
                        help="gate offset per volt of source difference, 1 + gmb/gm (default 1)")
    args = parser.parse_args(argv)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise WiringError(f"{path}: no such file")
        text = path.read_text()
        names = args.cells or pair_cells(text)
        if not names:
            raise WiringError(f"{path} holds no subcircuit with a pair's ports")
        for name in names:
            report(solve(text, name, args.tail), args.tail, args.slope)
    except WiringError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
