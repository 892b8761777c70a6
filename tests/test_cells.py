"""The cell list and its errors"""

import tomllib

import pytest

from surebridge import build, cells

# case file, stage that refuses it, what the message must name
CASES = [
    pytest.param("cells_missing.toml", "load", ["cells_missing.toml", "no such file"], id="missing"),
    pytest.param("cells_garbled.toml", "load", ["cells_garbled.toml", "not valid TOML"], id="garbled"),
    pytest.param("cells_empty.toml", "load", ["cells_empty.toml", "no [[cell]] entries"], id="empty"),
    pytest.param("cells_no_name.toml", "load", ["cells_no_name.toml", "cell 1", "missing 'name'"],
                 id="no_name"),
    pytest.param("cells_no_generator.toml", "load",
                 ["cells_no_generator.toml", "cell 1", "missing 'generator'"], id="no_generator"),
    pytest.param("cells_no_params.toml", "load", ["cells_no_params.toml", "cell 1", "missing 'params'"],
                 id="no_params"),
    pytest.param("cells_unknown_generator.toml", "load",
                 ["cells_unknown_generator.toml", "sb_nfet_w0p42_l0p15_nf1", "unknown generator 'mosfet'"],
                 id="unknown_generator"),
    pytest.param("cells_unknown_key.toml", "load", ["cells_unknown_key.toml", "cell 1", "unknown keys ['nf']"],
                 id="unknown_key"),
    pytest.param("cells_unknown_table.toml", "load",
                 ["cells_unknown_table.toml", "unknown top-level keys ['cells']"], id="unknown_table"),
    pytest.param("cells_duplicate.toml", "load",
                 ["cells_duplicate.toml", "cell 2", "sb_nfet_w0p42_l0p15_nf1 is listed twice"], id="duplicate"),
    pytest.param("cells_refused_params.toml", "build", ["sb_pfetlvt_w0p42_l0p15_nf1", "l = 0.15", "poly.1b"],
                 id="refused_params"),
    pytest.param("cells_unknown_param.toml", "build",
                 ["sb_nfet_w0p42_l0p15_nf2", "bad parameters", "fingers"], id="unknown_param"),
    pytest.param("cells_refused_kit.toml", "build", ["sb_nfet_w0p42_l0p15_nf1", "nokit"],
                 id="refused_kit"),
    pytest.param("cells_name_mismatch.toml", "build",
                 ["sb_nfet_w0p42_l0p15", "names this cell sb_nfet_w0p42_l0p15_nf1"], id="name_mismatch"),
]


def written_files(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def check_words(message, words):
    for word in words:
        assert word in message, f"{word!r} missing from {message!r}"


def test_missing_case_is_absent(cases):
    assert not (cases / "cells_missing.toml").exists()


@pytest.mark.parametrize("case, stage, words", CASES)
def test_cells_error(case, stage, words, cases):
    path = cases / case
    if stage == "load":
        with pytest.raises(cells.CellsError) as caught:
            cells.load(path)
    else:
        entries = cells.load(path)
        assert len(entries) == 1
        with pytest.raises(cells.CellsError) as caught:
            cells.build(entries[0])
    check_words(str(caught.value), words)


@pytest.mark.parametrize("case, stage, words", CASES)
def test_build_exits_2(case, stage, words, cases, tmp_path, capsys):
    out = tmp_path / "out"
    status = build.main(["--cells", str(cases / case), "--out", str(out)])
    errors = capsys.readouterr().err
    assert status == 2
    check_words(errors, words)
    assert written_files(out) == []


def test_listed_cell_builds(primitive, entry):
    assert primitive.name == entry["name"]


def test_signoff_library_matches_cells(root):
    with open(root / "cells.toml", "rb") as handle:
        listed = [cell["name"] for cell in tomllib.load(handle)["cell"]]
    with open(root / "signoff" / "primitives.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]["cells"]
    assert listed, "cells.toml lists no cells"
    assert library == listed
