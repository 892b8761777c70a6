"""Finding the input pairs' fingers on an extracted netlist, and the deck pointed at them"""

from pathlib import Path

import pytest

from surebridge.measure import extracted
from surebridge.measure.extracted import ProbeError

CASES = Path(__file__).parent / "cases" / "extracted"
ROOT = Path(__file__).resolve().parents[1]
FOLLOWER = ROOT / "benches" / "ota" / "study" / "follower.sp"


def fets(text=None):
    return extracted.subckt_fets(text if text is not None else (CASES / "pairs.spice").read_text(), "sb_ota")


def names(fingers):
    return sorted(name for name, _, _ in fingers)


def test_each_pair_is_found_by_its_nets_with_its_continued_finger():
    n_pair = extracted.pair_fingers(fets(), *extracted.PAIRS["n_pair_ua"])
    p_pair = extracted.pair_fingers(fets(), *extracted.PAIRS["p_pair_ua"])
    print(names(n_pair), names(p_pair), flush=True)
    assert names(n_pair) == ["X1", "X2", "X5", "X6"]
    assert names(p_pair) == ["X3", "X4", "X7", "X8"]


def test_only_the_named_subcircuit_is_read():
    found = fets()
    assert len(found) == 11
    assert ("X0", ("VSS", "VSS", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8") in found


@pytest.mark.parametrize("dropped, sides", [("X1", "INP 1, INN 2"), ("X2", "INP 2, INN 1")])
def test_a_side_short_of_fingers_is_refused(dropped, sides):
    kept = [fet for fet in fets() if fet[0] != dropped]
    with pytest.raises(ProbeError, match=f"the nfet pair on tn has fingers {sides}"):
        extracted.pair_fingers(kept, *extracted.PAIRS["n_pair_ua"])


def test_a_pair_with_no_finger_is_refused():
    with pytest.raises(ProbeError, match="the pfet pair on tq has fingers INP 0, INN 0"):
        extracted.pair_fingers(fets(), "pfet", ("INP", "INN"), "tq")


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit sb_ota"),
    (".subckt other A\n.ends\n", "no subcircuit sb_ota"),
    (".subckt sb_ota A\nX1 a INP tn sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
     "X1: a fet with 3 nodes, not drain, gate, source and body"),
    ("+ w=1\n.subckt sb_ota A\n.ends\n", "a continuation line with nothing before it"),
    (".subckt\n", "a .subckt line without a name"),
])
def test_a_garbled_netlist_is_refused(text, message):
    with pytest.raises(ProbeError, match=message):
        fets(text)


def test_current_is_the_sum_of_every_finger_in_uA():
    fingers = [("X5", ("fa", "INN", "tn", "VSS"), "sky130_fd_pr__nfet_01v8"),
               ("X13", ("tp", "INP", "gb", "tp"), "sky130_fd_pr__pfet_01v8_lvt")]
    assert extracted.current_of(fingers) == ("(abs(@m.xdut.x5.msky130_fd_pr__nfet_01v8[id]) + "
                                             "abs(@m.xdut.x13.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e6")


def test_the_follower_deck_is_pointed_at_the_fingers():
    deck = extracted.retarget(FOLLOWER.read_text(), {"n_pair_ua": "(abs(@m.xdut.x1.mn[id])) * 1e6",
                                                      "p_pair_ua": "(abs(@m.xdut.x3.mp[id])) * 1e6"})
    lines = deck.splitlines()
    print(*[line for line in lines if line.startswith(("save", "let"))], sep="\n", flush=True)
    assert "save v(out) v(inp) @m.xdut.x1.mn[id] @m.xdut.x3.mp[id]" in lines
    assert "let n_pair_ua = (abs(@m.xdut.x1.mn[id])) * 1e6" in lines
    assert "let p_pair_ua = (abs(@m.xdut.x3.mp[id])) * 1e6" in lines
    assert "xn_pair" not in deck and "xp_pair" not in deck
    assert len(lines) == len(FOLLOWER.read_text().splitlines())


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace("let p_pair_ua", "let q_pair_ua"), "0 let lines of p_pair_ua, not one"),
    (lambda deck: deck.replace("tran ", "save v(out)\ntran "), "2 save lines, not one"),
])
def test_a_deck_without_its_lines_is_refused(change, message):
    with pytest.raises(ProbeError, match=message):
        extracted.retarget(change(FOLLOWER.read_text()), {"n_pair_ua": "1", "p_pair_ua": "2"})


def test_run_deck_includes_header_and_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    fingers = extracted.write_run(FOLLOWER, header, CASES / "pairs.spice", "sb_ota", tmp_path)
    text = (tmp_path / "run.sp").read_text()
    print(text[:400], flush=True)
    assert {name: len(found) for name, found in fingers.items()} == {"n_pair_ua": 4, "p_pair_ua": 4}
    assert text.startswith("* follower.sp on the extracted sb_ota")
    assert text.splitlines()[1:3] == [f".include {header}", f".include {CASES / 'pairs.spice'}"]


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(ProbeError, match="no-such.spice: no such file"):
        extracted.write_run(FOLLOWER, FOLLOWER, tmp_path / "no-such.spice", "sb_ota", tmp_path)


def test_failed_run_raises_and_a_good_one_passes(tmp_path):
    (tmp_path / "run.sp").write_text("* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    extracted.run(tmp_path)
    (tmp_path / "run.sp").write_text("* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nosuch) * 2\n.endc\n.end\n")
    with pytest.raises(ProbeError, match="ngspice exited with"):
        extracted.run(tmp_path)


@pytest.mark.parametrize("line, failed", [
    ("Error: no such vector v(nosuch)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", True),
    ("tran simulation(s) aborted", True),
    ("Warning from checkvalid: vector nosuch is not available or has zero length.", True),
    ("Warning: singular matrix:  check node xdut.cz", False),
    ("n_off_v = 0.48759", False),
])
def test_ngspice_failure_words(line, failed):
    assert bool(extracted.FAILED.match(line)) is failed


def test_without_signoff_environment_it_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert extracted.main([str(FOLLOWER)]) == 1
    assert "not set" in capsys.readouterr().err
