"""Device currents on an extracted netlist, whose devices Magic names anew

The follower study probes the input pairs' currents. On the schematic a
deck names one finger of each pair; the extracted netlist is flat and
numbers its devices, so this module finds every finger of each pair by its
nets, points a copy of the schematic's deck at them, runs it with ngspice in
the bench's folder and prints the deck's figures. It is a signoff command
bench, and runs on the system Python.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import ota

KIT_PREFIX = "sky130_fd_pr__"

# each input pair: its polarity, the gates of its two sides and its common source
PAIRS = {
    "n_pair_ua": ("nfet", ("INP", "INN"), "tn"),
    "p_pair_ua": ("pfet", ("INP", "INN"), "tp"),
}

# ngspice's words for a run that went wrong, a vector it could not find among them
FAILED = re.compile(r"^\s*(error\b|warning from checkvalid|.*\baborted\b|.*timestep too small)", re.IGNORECASE)


class ProbeError(ValueError):
    """A netlist or deck that the probes cannot be found or written in."""


def logical_lines(text):
    """The netlist's lines with continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ProbeError(f"a continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_fets(text, name):
    """Each kit fet of a subcircuit as (instance, (d, g, s, b), model)."""
    body, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"a .subckt line without a name: {line!r}")
            inside = words[1] == name
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if not found:
        raise ProbeError(f"the netlist holds no subcircuit {name}")
    fets = []
    for words in body:
        model = next((word for word in words[1:] if word.startswith(KIT_PREFIX)), None)
        if not words[0].lower().startswith("x") or model is None or "fet" not in model:
            continue
        nodes = words[1:words.index(model)]
        if len(nodes) != 4:
            raise ProbeError(f"{words[0]}: a fet with {len(nodes)} nodes, not drain, gate, source and body")
        fets.append((words[0], tuple(nodes), model))
    return fets


def pair_fingers(fets, polarity, gates, tail):
    """The fingers of one pair: fets of the polarity whose gate is one of
    gates and whose drain or source is tail; each side must have as many."""
    fingers = [fet for fet in fets if polarity in fet[2] and fet[1][1] in gates and tail in (fet[1][0], fet[1][2])]
    counts = {gate: sum(1 for fet in fingers if fet[1][1] == gate) for gate in gates}
    if not all(counts.values()) or len(set(counts.values())) != 1:
        sides = ", ".join(f"{gate} {count}" for gate, count in counts.items())
        raise ProbeError(f"the {polarity} pair on {tail} has fingers {sides}; each side needs as many, at least one")
    return fingers


def current_of(fingers, instance="xdut"):
    """An ngspice expression of the fingers' summed drain currents, in uA."""
    terms = [f"abs(@m.{instance}.{name.lower()}.m{model}[id])" for name, _, model in fingers]
    return "(" + " + ".join(terms) + ") * 1e6"


def retarget(deck, currents):
    """The deck with its save line and its let line of each current pointed
    at the found fingers; each line must be there once."""
    lines = deck.splitlines()

    def only(test, what):
        found = [k for k, line in enumerate(lines) if test(line.strip())]
        if len(found) != 1:
            raise ProbeError(f"the deck has {len(found)} {what}, not one")
        return found[0]

    save = only(lambda line: line.startswith("save "), "save lines")
    vectors = [word for word in lines[save].split()[1:] if not word.startswith("@")]
    probes = [probe for expression in currents.values() for probe in re.findall(r"@[^)\s]+\]", expression)]
    lines[save] = "save " + " ".join(vectors + probes)
    for name, expression in currents.items():
        index = only(lambda line, name=name: re.match(rf"let\s+{re.escape(name)}\s*=", line), f"let lines of {name}")
        lines[index] = f"let {name} = {expression}"
    return "\n".join(lines) + "\n"


def write_run(deck_path, header, netlist, cell, folder):
    """run.sp in folder: a title, the header and the netlist, and the deck
    pointed at the pairs' fingers. Returns the fingers of each pair."""
    deck_path, netlist = Path(deck_path), Path(netlist)
    for path in (deck_path, Path(header), netlist):
        if not path.is_file():
            raise ProbeError(f"{path}: no such file")
    fets = subckt_fets(netlist.read_text(), cell)
    fingers = {name: pair_fingers(fets, *pair) for name, pair in PAIRS.items()}
    deck = retarget(deck_path.read_text(), {name: current_of(found) for name, found in fingers.items()})
    title = f"* {deck_path.name} on the extracted {cell}, written by surebridge.measure.extracted\n"
    (Path(folder) / "run.sp").write_text(f"{title}.include {header}\n.include {netlist}\n{deck}")
    return fingers


def run(folder):
    """ngspice on run.sp in folder; a failed run raises."""
    log = Path(folder) / "run.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    bad = [line for line in log.read_text(errors="replace").splitlines() if FAILED.match(line)]
    if code or bad:
        raise ProbeError(f"ngspice exited with {code} in {folder}" + (f": {bad[0].strip()}" if bad else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surebridge.measure.extracted",
                                     description="run the follower deck on an extracted OTA with its pairs' "
                                                 "fingers found by their nets, and print its figures")
    parser.add_argument("deck", type=Path, help="the schematic's follower deck")
    parser.add_argument("--cell", default="sb_ota")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"extracted: {', '.join(missing)} not set; this runs as a signoff command bench",
              file=sys.stderr, flush=True)
        return 1
    header, netlist, folder = (os.environ[name] for name in names)
    try:
        fingers = write_run(args.deck, header, netlist, args.cell, folder)
        run(folder)
        lines = ota.figures("follower", folder)
    except (ProbeError, ota.MeasureError) as error:
        print(f"extracted: {error}", file=sys.stderr, flush=True)
        return 1
    for name, found in fingers.items():
        print(f"{name.removesuffix('_ua')}_fingers = {len(found)}", flush=True)
    for name, value in lines:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
