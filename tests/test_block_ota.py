"""The OTA's netlist from primitive cells"""

import re
import shutil
from collections import Counter

import pytest

from surebridge import cells
from surebridge.blocks import ota


@pytest.fixture(scope="module")
def text():
    return ota.netlist(ota.load())


def block_lines(text):
    body = text[text.index(f".subckt {ota.NAME} "):]
    return body.splitlines()[1:-1]


def test_block_holds_only_primitive_instances(text):
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M)) - {ota.NAME}
    listed = {entry["name"] for entry in cells.load(ota.ROOT / "cells.toml")}
    lines = block_lines(text)
    print(f"{len(lines)} instances of {len(defined)} cells", flush=True)
    assert defined <= listed, sorted(defined - listed)
    for line in lines:
        assert line.startswith("X"), f"not a subcircuit instance: {line}"
        assert line.split()[-1] in defined, line
        assert "=" not in line, f"a parameter on an instance of the project's own cell: {line}"


def test_every_net_joins_two_pins_and_every_port_is_used(text):
    header = text[text.index(f".subckt {ota.NAME} "):].splitlines()[0].split()[2:]
    assert tuple(header) == ota.PORTS
    uses = Counter(net for line in block_lines(text) for net in line.split()[1:-1])
    print(dict(uses), flush=True)
    for port in ota.PORTS:
        assert uses[port] >= 1, port
    lonely = [net for net, count in uses.items() if count < 2 and net not in ota.PORTS]
    assert not lonely, f"nets on a single pin: {lonely}"


def test_built_netlist_is_the_written_one(text, tmp_path):
    out = tmp_path / "sb_ota.spice"
    assert ota.main(["--out", str(out), "--schematic", str(tmp_path / "sb_ota.sch"),
                     "--gds", str(tmp_path / "sb_ota.gds")]) == 0
    assert out.read_text() == text


def test_missing_design_fails(tmp_path):
    with pytest.raises(ota.BlockError, match="no such file"):
        ota.load(tmp_path / "ota.toml")
    assert ota.main(["--design", str(tmp_path / "ota.toml"), "--out", str(tmp_path / "x.spice")]) == 2


def test_design_without_its_miller_capacitor_fails(tmp_path):
    text = ota.DESIGN_FILE.read_text()
    cut = text[:text.index("[miller]")] + text[text.index("[nulling]"):]
    (tmp_path / "ota.toml").write_text(cut)
    with pytest.raises(ota.BlockError, match=r"no \[miller\] table"):
        ota.load(tmp_path / "ota.toml")


def test_part_the_block_does_not_know_fails():
    parts = ota.load() + [("spare", "mos", {"device": "nfet_01v8", "w": 1.0, "l": 1.0, "nf": 1})]
    with pytest.raises(ota.BlockError, match=r"unknown \['spare'\]"):
        ota.instances(parts)


def test_part_of_another_generator_fails():
    # the tail as a pair has ports the block does not connect
    parts = [(name, "pair", {"device": "nfet_01v8", "w": 1.0, "l": 8.0, "nf": 4}) if name == "tail_n"
             else (name, generator, params) for name, generator, params in ota.load()]
    with pytest.raises(ota.BlockError, match="tail_n: sb_pair_nfet_w1_l8_nf4_d2 has ports DA DB G1 G2 S B"):
        ota.instances(parts)


def test_follower_study_counts_every_input_finger():
    # the study probes one finger of each input pair and scales it by the
    # pair's finger count, which the design point sets
    deck = (ota.ROOT / "benches" / "ota" / "study" / "follower.sp").read_text()
    parts = {name: params for name, _, params in ota.load()}
    for pair, model in (("n_pair", "nfet_01v8"), ("p_pair", "pfet_01v8_lvt")):
        found = re.search(rf"@m\.xdut\.x{pair}\.xm\d+\.msky130_fd_pr__{model}\[id\]\) \* (\d+) \* 1e6", deck)
        assert found, f"no scaled probe of {pair} in follower.sp"
        print(f"{pair}: scaled by {found.group(1)}, {parts[pair]['nf']} fingers a side", flush=True)
        assert int(found.group(1)) == 2 * parts[pair]["nf"]


def test_offset_study_deck_is_the_generated_one():
    # the deck names each pair's fingers by instance, so it must follow the cells' own order
    import importlib.util
    path = ota.ROOT / "benches" / "ota" / "study" / "offset_deck.py"
    spec = importlib.util.spec_from_file_location("offset_deck", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    print(f"comparing {module.OUT.name} with its generator", flush=True)
    assert module.OUT.read_text() == module.deck()
